dzbias lines against the trip points: every code, slope, settling, start-up and supply current
.include circuits/tripref.sp
.include circuits/dzladder.sp
.include circuits/dzbias.sp
.csparam supply = {vdd}
.option method=gear reltol=1e-4

* SUPPLY
* The DC analyses take the dc value. The transient starts from 0 V with uic and ramps the supply,
* so that one run gives the start-up, then the code steps and the gate-load droop.
.param ramp=2n
vsup vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vbias vdd vddbias 0

* BLOCKS
xref vt vtcm vdd 0 tripref
xladder vt h0 h1 h2 h3 h4 l0 l1 l2 l3 l4 vtcm ch cl ra 0 dzladder
xbias dz0 dz1 dz2 dz3 h0 h1 h2 h3 h4 l0 l1 l2 l3 l4 ch cl ra vt vtcm vbh vbl vbhcm vblcm vddbias 0 dzbias
* An unloaded replica shows how far the bias pulls vt and vtcm.
xfree vtfree vtcmfree vdd 0 tripref

* CODE
* One source carries the code, and the bench splits it into dz3..dz0. The transient holds code 3,
* where no corner clips a line, steps to 4 at tcode, which flips three bits, and back at tback.
* The DC table sweeps the source's dc value.
.param tcode=300n tback=500n
vcode code 0 dc 0 pwl(0 3 {tcode} 3 {tcode + 0.1n} 4 {tback} 4 {tback + 0.1n} 3)
bdz0 dz0 0 v = {vdd} * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))
bdz1 dz1 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bdz2 dz2 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bdz3 dz3 0 v = {vdd} * floor((v(code) + 0.5) / 8)

* SWITCHED GATE LOADS
* The pair gates of the two main ringamps (one ringamp_cm on the CMFB lines) sit on the opposite
* rail through p1 and join their line at p2 rising, as behind the ringamps' series switches.
.param cgh=7f cgl=14f cghcm=1.2f cglcm=2.3f
vp2 p2 0 pulse(0 1 10n 100p 100p 9.7n 20n)
vp1 p1 0 pulse(1 0 9.8n 100p 100p 10.1n 20n)
.model gate_switch sw vt=0.5 vh=0.1 ron=500 roff=1e12
cgh gh 0 {cgh}
sclamph gh 0 p1 0 gate_switch
sloadh gh vbh p2 0 gate_switch
cgl gl 0 {cgl}
sclampl gl vdd p1 0 gate_switch
sloadl gl vbl p2 0 gate_switch
cghcm ghcm 0 {cghcm}
sclamphcm ghcm 0 p1 0 gate_switch
sloadhcm ghcm vbhcm p2 0 gate_switch
cglcm glcm 0 {cglcm}
sclamplcm glcm vdd p1 0 gate_switch
sloadlcm glcm vblcm p2 0 gate_switch

.control
* EVERY CODE
save all @n.xbias.xmn1.nsg13_lv_nmos[ids]
dc vcode 0 15 1
let high = v(vbh) - v(vt)
let low = v(vt) - v(vbl)
let cm_high = v(vbhcm) - v(vtcm)
let cm_low = v(vtcm) - v(vblcm)
let code = 0
while code < 16
  let x = high[code]
  let y = low[code]
  echo "vx_high_$&code = $&x"
  echo "vx_low_$&code = $&y"
  let code = code + 1
end
let x = cm_high[0]
let y = cm_low[0]
let core_current = @n.xbias.xmn1.nsg13_lv_nmos[ids]
let core_current_0 = vecmin(core_current)
let vt_shift = vecmax(abs(v(vt) - v(vtfree)))
let vtcm_shift = vecmax(abs(v(vtcm) - v(vtcmfree)))
echo "vx_cm_high = $&x"
echo "vx_cm_low = $&y"
echo "core_current = $&core_current_0"
echo "vt_shift = $&vt_shift"
echo "vtcm_shift = $&vtcm_shift"

* MONOTONICITY
* A code counts when a line that is not clipped at its rail (within 20 mV) fails to move past
* the previous code's level in the direction of the first step. Clipped codes are counted apart.
let free_high = v(vbh) lt supply - 0.02
let free_low = v(vbl) gt 0.02
let step_high = (high[1,15] - high[0,14]) * (2 * (high[1] gt high[0]) - 1)
let step_low = (low[1,15] - low[0,14]) * (2 * (low[1] gt low[0]) - 1)
let bad = ((step_high le 0) & free_high[1,15]) | ((step_low le 0) & free_low[1,15])
let nonmonotonic_steps = mean(bad) * length(bad)
let clipped = (1 - free_high) | (1 - free_low)
let clipped_codes = mean(clipped) * length(clipped)
let step_min = min(vecmin(step_high + 1 - free_high[1,15]), vecmin(step_low + 1 - free_low[1,15]))
let step_max = max(vecmax(step_high * free_high[1,15]), vecmax(step_low * free_low[1,15]))
echo "nonmonotonic_steps = $&nonmonotonic_steps"
echo "clipped_codes = $&clipped_codes"
echo "step_min = $&step_min"
echo "step_max = $&step_max"

* START-UP, CODE STEPS AND GATE LOAD
* Every line is read in p1, 0.5 ns before p2 rises, where the gate load has long recovered.
tran 0.05n 600n uic
meas tran isupply avg i(vbias) from=420n to=480n
let supply_current = -isupply
echo "supply_current = $&supply_current"
foreach line vbh vbl vbhcm vblcm
  meas tran settled find v($line) at=289.5n
  let cycles = 0
  let cycle = 14
  while cycle > 0
    let when = cycle * 20n + 9.5n
    meas tran sample find v($line) at=$&when
    if abs(sample - settled) gt 2e-3 & cycles = 0
      let cycles = cycle + 1
    end
    let cycle = cycle - 1
  end
  echo "startup_cycles_$line = $&cycles"

* droop at p2 rising and its recovery
  meas tran before find v($line) at=449.5n
  meas tran lowest min v($line) from=450n to=452n
  meas tran highest max v($line) from=450n to=452n
  meas tran early find v($line) at=452n
  meas tran late find v($line) at=458n
  let droop = max(abs(lowest - before), abs(highest - before))
  let tau_droop = 6n / ln(abs((early - before) / (late - before)))
  echo "droop_$line = $&droop"
  echo "tau_droop_$line = $&tau_droop"

end

* CODE 7 TO 8 AND BACK, AGAINST THE SETTLED LEVEL OF EACH CODE
foreach line vbh vbl
  meas tran final_up find v($line) at=489.5n
  meas tran final_down find v($line) at=589.5n
  meas tran up_early find v($line) at=302n
  meas tran up_late find v($line) at=309.5n
  meas tran up_cycle find v($line) at=329.5n
  meas tran down_early find v($line) at=502n
  meas tran down_late find v($line) at=509.5n
  meas tran down_cycle find v($line) at=529.5n
  let tau_up = 7.5n / ln(abs((up_early - final_up) / (up_late - final_up)))
  let tau_down = 7.5n / ln(abs((down_early - final_down) / (down_late - final_down)))
  let error_up = up_cycle - final_up
  let error_down = down_cycle - final_down
  echo "tau_code_up_$line = $&tau_up"
  echo "tau_code_down_$line = $&tau_down"
  echo "code_error_up_$line = $&error_up"
  echo "code_error_down_$line = $&error_down"
end

* SLOPE AT BOTH END CODES
* The plots are dc1 (the table), tran1, then dc2 at -40 C and dc3 at 125 C.
set temp = -40
dc vcode 0 15 15
set temp = 125
dc vcode 0 15 15
let slope_high = (dc3.v(vbh) - dc3.v(vt) - dc2.v(vbh) + dc2.v(vt)) / 165
let slope_low = (dc3.v(vt) - dc3.v(vbl) - dc2.v(vt) + dc2.v(vbl)) / 165
let slope_cm_high = (dc3.v(vbhcm) - dc3.v(vtcm) - dc2.v(vbhcm) + dc2.v(vtcm)) / 165
let slope_cm_low = (dc3.v(vtcm) - dc3.v(vblcm) - dc2.v(vtcm) + dc2.v(vblcm)) / 165
let slope_high_0 = slope_high[0]
let slope_low_0 = slope_low[0]
let slope_high_15 = slope_high[1]
let slope_low_15 = slope_low[1]
let slope_cm_high_0 = slope_cm_high[0]
let slope_cm_low_0 = slope_cm_low[0]
echo "slope_high_0 = $&slope_high_0"
echo "slope_low_0 = $&slope_low_0"
echo "slope_high_15 = $&slope_high_15"
echo "slope_low_15 = $&slope_low_15"
echo "slope_cm_high = $&slope_cm_high_0"
echo "slope_cm_low = $&slope_cm_low_0"
.endc
.end
