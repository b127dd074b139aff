dead-zone ladder: line offsets from the trip points at every code
.include circuits/tripref.sp
.include circuits/dzladder.sp
.include circuits/dzbias.sp
.csparam supply = {vdd}
.option method=gear reltol=1e-4

vsup vdd 0 {vdd}
xref vt vtcm vdd 0 tripref
xladder vt h0 h1 h2 h3 h4 l0 l1 l2 l3 l4 vtcm ch cl ra 0 dzladder
xbias dz0 dz1 dz2 dz3 h0 h1 h2 h3 h4 l0 l1 l2 l3 l4 ch cl ra vt vtcm vbh vbl vbhcm vblcm vdd 0 dzbias

* CODE
* One source carries the code, split into dz3..dz0.
vcode code 0 0
bdz0 dz0 0 v = {vdd} * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))
bdz1 dz1 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bdz2 dz2 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bdz3 dz3 0 v = {vdd} * floor((v(code) + 0.5) / 8)

.control
dc vcode 0 15 1
let high = v(vbh) - v(vt)
let low = v(vt) - v(vbl)

* MONOTONICITY
* A code counts when a line that is not clipped at its rail (within 20 mV) fails to move past
* the previous code's level in the direction of the first step.
let free_high = v(vbh) lt supply - 0.02
let free_low = v(vbl) gt 0.02
let step_high = (high[1,15] - high[0,14]) * (2 * (high[1] gt high[0]) - 1)
let step_low = (low[1,15] - low[0,14]) * (2 * (low[1] gt low[0]) - 1)
let bad = ((step_high le 0) & free_high[1,15]) | ((step_low le 0) & free_low[1,15])
let nonmonotonic_steps = mean(bad) * length(bad)
let step_min = min(vecmin(step_high + 1 - free_high[1,15]), vecmin(step_low + 1 - free_low[1,15]))
let vx_high_0 = high[0]
let vx_high_15 = high[15]
let vx_low_0 = low[0]
let vx_low_15 = low[15]
echo "nonmonotonic_steps = $&nonmonotonic_steps"
echo "step_min = $&step_min"
echo "vx_high_0 = $&vx_high_0"
echo "vx_high_15 = $&vx_high_15"
echo "vx_low_0 = $&vx_low_0"
echo "vx_low_15 = $&vx_low_15"
.endc
.end
