ringamp open-loop gain against output level, and trip point against the replica
.include circuits/ringamp.sp
.include circuits/tripref.sp

.param vx27=0.48
.param slope=0.9e-3
.options method=gear reltol=1e-6 vntol=1e-9 abstol=1e-15

vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
ven en 0 {vdd}
venb enb 0 0
xref vt vtcm vdd 0 tripref
bvbh vbh 0 v = min(v(vt) + {vx27} - {slope}*(temper - 27), {vdd})
bvbl vbl 0 v = max(v(vt) - {vx27} + {slope}*(temper - 27), 0)
xamp in out vbh vbl en enb vdd 0 ringamp

* DC LOOP, AC BREAK
* The inductor closes the loop at DC with out = in + vsh, and the capacitor
* opens it at 1 Hz so that v(out)/v(in) is the open-loop gain at that level.
lfb out fb 1e9
vsh fb in 0
cin in drive 1
vac drive 0 dc 0 ac 1

.control
* Results pass between analyses as shell variables because every analysis opens a new plot.
op
let trip = v(in)
let offset = (v(in) - v(vt))*1e3
set level = $&v(vcm)
set trip = $&trip
echo trip_v = $&trip
echo vt_v = $&v(vt)
echo trip_offset_mv = $&offset
set gmid = 0
set gmin = 1000
foreach step -0.4 -0.3 -0.2 -0.1 0 0.1 0.2 0.3 0.4
  let shift = $level + $step - $trip
  alter vsh dc = $&shift
  op
  let shift = $level + $step - v(in)
  alter vsh dc = $&shift
  ac lin 1 1 1
  let gain = db(v(out))
  let level_out = $level + $step
  echo gain_db_at_$step = $&gain
  if $step = 0
    set gmid = $&gain
  end
  if gain < $gmin
    set gmin = $&gain
  end
end
let droop = $gmid - $gmin
let swing_low = $level - 0.4
echo gain_mid_db = $gmid
echo gain_droop_db = $&droop
echo vds_min_v = $&swing_low
.endc
.end
