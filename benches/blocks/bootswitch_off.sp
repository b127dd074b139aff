bootswitch off-state hold with either terminal swinging rail to rail
.include circuits/bootswitch.sp

.param tr=100p
.param ton=4n
.param toff=14n
.param tmove=16n
.param tend=23.9n

* SUPPLY AND CLOCK
* One track phase from ton to toff, then the off phase in which one terminal moves.
vdd vdd 0 {vdd}
vck ck 0 pwl(0 0 {ton} 0 {ton+tr} {vdd} {toff} {vdd} {toff+tr} 0)
vckb ckb 0 pwl(0 {vdd} {ton} {vdd} {ton+tr} 0 {toff} 0 {toff+tr} {vdd})

* INPUT MOVES, OUTPUT HOLDS
vina ina 0 pwl(0 0.1 {tmove} 0.1 {tmove+1n} {vdd})
xa ina outa ck ckb vdd 0 bootswitch
ca outa 0 600f
vinb inb 0 pwl(0 {vdd-0.1} {tmove} {vdd-0.1} {tmove+1n} 0)
xb inb outb ck ckb vdd 0 bootswitch
cb outb 0 600f

* OUTPUT MOVES, INPUT HOLDS
* The Cf switch sees this when the ringamp output swings in the amplify phase.
voutc outc 0 pwl(0 0.1 {tmove} 0.1 {tmove+1n} {vdd})
xc inc outc ck ckb vdd 0 bootswitch
cc inc 0 600f
voutd outd 0 pwl(0 {vdd-0.1} {tmove} {vdd-0.1} {tmove+1n} 0)
xd ind outd ck ckb vdd 0 bootswitch
cd ind 0 600f

.option rshunt=1e12
.tran 5p {tend+0.1n}

* HELD VOLTAGE CHANGE FROM JUST AFTER TURN-OFF TO THE END
.meas tran a0 find v(outa) at={toff+1n}
.meas tran a1 find v(outa) at={tend}
.meas tran hold_in_up_mv param='(a1-a0)*1e3'
.meas tran b0 find v(outb) at={toff+1n}
.meas tran b1 find v(outb) at={tend}
.meas tran hold_in_down_mv param='(b1-b0)*1e3'
.meas tran c0 find v(inc) at={toff+1n}
.meas tran c1 find v(inc) at={tend}
.meas tran hold_out_up_mv param='(c1-c0)*1e3'
.meas tran d0 find v(ind) at={toff+1n}
.meas tran d1 find v(ind) at={tend}
.meas tran hold_out_down_mv param='(d1-d0)*1e3'
.meas tran gate_off_max_v max v(xa.gate) from={toff+1n} to={tend}
.end
