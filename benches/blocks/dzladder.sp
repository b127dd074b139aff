dzladder taps, current and noise
.include circuits/dzladder.sp

vsup vdd 0 {vdd} ac 1
xladder vdd 0 tl0 tl1 tl2 tl3 tl4 tl5 tl6 tl7 tl8 tl9 tl10 tl11 tl12 tl13 tl14 tl15 th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 tcl tch dzladder

.control
* SUPPLY CURRENT
tran 0.1n 20n
meas tran isupply avg i(vsup) from=5n to=20n
let ladder_current = -isupply
echo "ladder_current = $&ladder_current"

* TAPS
op
let supply = v(vdd)
let dv_first = v(tl0)
let dv_last = v(tl15)
let dv_cm = v(tcl)
let dv_first_high = supply - v(th0)
let dv_last_high = supply - v(th15)
let dv_cm_high = supply - v(tch)
let ratio_first = dv_first / supply
let ratio_last = dv_last / supply
let step_min = 1
let step_max = 0
let asymmetry = 0
let code = 1
while code < 16
  let below = code - 1
  let step = v(tl$&code) - v(tl$&below)
  let step_high = v(th$&below) - v(th$&code)
  let step_min = min(step_min, min(step, step_high))
  let step_max = max(step_max, max(step, step_high))
  let code = code + 1
end
let code = 0
while code < 16
  let asymmetry = max(asymmetry, abs(v(tl$&code) - supply + v(th$&code)))
  let code = code + 1
end
let asymmetry = max(asymmetry, abs(v(tcl) - supply + v(tch)))
echo "supply = $&supply"
echo "dv_first = $&dv_first"
echo "dv_last = $&dv_last"
echo "dv_cm = $&dv_cm"
echo "dv_first_high = $&dv_first_high"
echo "dv_last_high = $&dv_last_high"
echo "dv_cm_high = $&dv_cm_high"
echo "ratio_first = $&ratio_first"
echo "ratio_last = $&ratio_last"
echo "step_min = $&step_min"
echo "step_max = $&step_max"
echo "asymmetry = $&asymmetry"

* NOISE AT THE TOP LOW TAP
* The source resistance there is (vdd - v) v / (vdd I); rppd must show 4kTR of it.
let source_resistance = (supply - dv_last) * dv_last / (supply * -i(vsup))
echo "source_resistance = $&source_resistance"
noise v(tl15) vsup lin 2 1meg 1.001meg
setplot noise1
let density = onoise_spectrum[0]
echo "noise_density = $&density"
.endc
.end
