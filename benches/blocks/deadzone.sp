Dead-zone voltage of every code: both main lines against the trip point, DC
.include circuits/tripref.sp
.include circuits/dzladder.sp
.include circuits/dzbias.sp
.option method=gear reltol=1e-4

* SUPPLY
vsup vdd 0 dc {vdd}

* BLOCKS
xref vt vtcm vdd 0 tripref
xladder vt h0 h1 h2 h3 h4 l0 l1 l2 l3 l4 vtcm ch cl ra 0 dzladder
xbias dz0 dz1 dz2 dz3 h0 h1 h2 h3 h4 l0 l1 l2 l3 l4 ch cl ra vt vtcm vbh vbl vbhcm vblcm vdd 0 dzbias

* CODE
* One source carries the code and the bench splits it into dz3..dz0.
vcode code 0 dc 0
bdz0 dz0 0 v = {vdd} * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))
bdz1 dz1 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bdz2 dz2 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bdz3 dz3 0 v = {vdd} * floor((v(code) + 0.5) / 8)

.control
save vt vbh vbl
dc vcode 0 15 1
let high = 1e3 * (v(vbh) - v(vt))
let low = 1e3 * (v(vt) - v(vbl))
let code = 0
while code < 16
  let x = high[code]
  let y = low[code]
  echo "vx_high_mv_$&code = $&x"
  echo "vx_low_mv_$&code = $&y"
  let code = code + 1
end
rusage time
.endc
.end
