dzmux bias lines: tap error, path resistance, droop under switched gate load
.include circuits/dzladder.sp
.include circuits/dzmux.sp
.csparam supply = {vdd}

vsup vdd 0 {vdd} ac 1
vdz0 dz0 0 0
vdz1 dz1 0 0
vdz2 dz2 0 0
vdz3 dz3 0 0
xladder vdd 0 tl0 tl1 tl2 tl3 tl4 tl5 tl6 tl7 tl8 tl9 tl10 tl11 tl12 tl13 tl14 tl15 th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 tcl tch dzladder
xmux dz0 dz1 dz2 dz3 tl0 tl1 tl2 tl3 tl4 tl5 tl6 tl7 tl8 tl9 tl10 tl11 tl12 tl13 tl14 tl15 th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 tcl tch vbl vbh vblcm vbhcm vdd 0 dzmux

* TEST CURRENT FOR THE PATH RESISTANCE
itestl 0 vbl 0
itesth vbh 0 0

* SWITCHED GATE LOAD
* Each line gets 10 fF from the opposite rail at every p2 rising, as the pair gates do after their clamp.
vp2 p2 0 pulse(0 1 20n 100p 100p 9.7n 20n)
vp1 p1 0 pulse(1 0 19.8n 100p 100p 10.1n 20n)
.model gate_switch sw vt=0.5 vh=0.1 ron=500 roff=1e12
cgl gl 0 10f
sclampl gl vdd p1 0 gate_switch
sloadl gl vbl p2 0 gate_switch
cgh gh 0 10f
sclamph gh 0 p1 0 gate_switch
sloadh gh vbh p2 0 gate_switch
cglcm glcm 0 10f
sclamplcm glcm vdd p1 0 gate_switch
sloadlcm glcm vblcm p2 0 gate_switch
cghcm ghcm 0 10f
sclamphcm ghcm 0 p1 0 gate_switch
sloadhcm ghcm vbhcm p2 0 gate_switch

.option method=gear reltol=1e-4

.control
foreach code 0 5 10 15
  let c = $code
  let bit0 = c - 2 * floor(c / 2)
  let bit1 = floor(c / 2) - 2 * floor(c / 4)
  let bit2 = floor(c / 4) - 2 * floor(c / 8)
  let bit3 = floor(c / 8)
  let level0 = bit0 * supply
  let level1 = bit1 * supply
  let level2 = bit2 * supply
  let level3 = bit3 * supply
  alter vdz0 dc = $&level0
  alter vdz1 dc = $&level1
  alter vdz2 dc = $&level2
  alter vdz3 dc = $&level3

* PATH RESISTANCE, TAP THROUGH FOUR SWITCHES
  op
  let tap_error_l = v(vbl) - v(tl$code)
  let tap_error_h = v(vbh) - v(th$code)
  let tap_error_lcm = v(vblcm) - v(tcl)
  let tap_error_hcm = v(vbhcm) - v(tch)
  let dv_l = v(vbl)
  let dv_h = v(vdd) - v(vbh)
  echo "code_$code = $&c"
  echo "dv_l_$code = $&dv_l"
  echo "dv_h_$code = $&dv_h"
  echo "tap_error_l_$code = $&tap_error_l"
  echo "tap_error_h_$code = $&tap_error_h"
  echo "tap_error_lcm_$code = $&tap_error_lcm"
  echo "tap_error_hcm_$code = $&tap_error_hcm"
  set quiet_l = "$&v(vbl)"
  set quiet_h = "$&v(vbh)"
  set error_l = "$&tap_error_l"
  set error_h = "$&tap_error_h"
  alter itestl dc = 1u
  alter itesth dc = 1u
  op
  let ron_l = (v(vbl) - v(tl$code) - $error_l) / 1u
  let ron_h = (v(th$code) - v(vbh) + $error_h) / 1u
  let rsource_l = (v(vbl) - $quiet_l) / 1u
  let rsource_h = ($quiet_h - v(vbh)) / 1u
  alter itestl dc = 0
  alter itesth dc = 0
  echo "ron_l_$code = $&ron_l"
  echo "ron_h_$code = $&ron_h"
  echo "rsource_l_$code = $&rsource_l"
  echo "rsource_h_$code = $&rsource_h"

* DROOP, LAST OF TEN CYCLES
  tran 0.05n 220n 0 0.05n
  meas tran isupply avg i(vsup) from=5n to=19.5n
  let supply_current = -isupply
  echo "supply_current_$code = $&supply_current"
  foreach line vbl vbh vblcm vbhcm
    meas tran quiet find v($line) at=19.5n
    meas tran before find v($line) at=199.7n
    meas tran low min v($line) from=200n to=219.7n
    meas tran high max v($line) from=200n to=219.7n
    meas tran early find v($line) at=203n
    meas tran late find v($line) at=208n
    meas tran settled find v($line) at=209n
    let droop = max(abs(low - before), abs(high - before))
    let shift = before - quiet
    let at_settle = settled - quiet
    let tau = 5n / ln(abs((early - quiet) / (late - quiet)))
    echo "droop_{$line}_$code = $&droop"
    echo "shift_{$line}_$code = $&shift"
    echo "settle_dev_{$line}_$code = $&at_settle"
    echo "tau_{$line}_$code = $&tau"
  end
  destroy all
end

* NOISE AT VBL, CODE 15
noise v(vbl) vsup dec 10 1k 10g
setplot noise2
let noise_vbl = onoise_total
echo "noise_vbl_rms = $&noise_vbl"
setplot noise1
let density = onoise_spectrum[0]
echo "noise_vbl_density_1k = $&density"
.endc
.end
