strongarm decision time against overdrive, in both directions
.include circuits/strongarm.sp

.param tr=100p
.param tper={1/fclk}
.param tstrobe={tper/2}
.param half={vdd/2}
.options method=gear reltol=1e-4

* OVERDRIVES, V
.param od1=1m od2=5m od3=20m od4=100m

* SUPPLY, STROBE AND THRESHOLD
* The run starts from zero (uic); the first strobe is a lead-in that sets each output latch
* against the decision read at the second strobe. The input flips sign between the strobes.
vdd vdd 0 {vdd}
vck ck 0 pulse(0 {vdd} {tstrobe} {tr} {tr} {tper/2-tr} {tper})
vthp thp 0 {vcm+0.1}
vthn thn 0 {vcm-0.1}

* COMPARATORS
* q and valid carry the DAC's input load; qx is the DAC's complement of q, which must
* settle before valid rises.
.subckt case ck thp thn q valid qx vdd od=1m sign=1
vip ip 0 pwl(0 {vcm+0.1-sign*od/2} {tper} {vcm+0.1-sign*od/2} {tper+tr} {vcm+0.1+sign*od/2})
vin in 0 pwl(0 {vcm-0.1+sign*od/2} {tper} {vcm-0.1+sign*od/2} {tper+tr} {vcm-0.1-sign*od/2})
xcmp ip in thp thn ck q valid vdd 0 strongarm
XNX qx q 0 0 sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPX qx q vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
cq q 0 4f
cvalid valid 0 7f
.ends case
x1up ck thp thn q1up v1up qx1up vdd case od={od1} sign=1
x1dn ck thp thn q1dn v1dn qx1dn vdd case od={od1} sign=-1
x2up ck thp thn q2up v2up qx2up vdd case od={od2} sign=1
x2dn ck thp thn q2dn v2dn qx2dn vdd case od={od2} sign=-1
x3up ck thp thn q3up v3up qx3up vdd case od={od3} sign=1
x3dn ck thp thn q3dn v3dn qx3dn vdd case od={od3} sign=-1
x4up ck thp thn q4up v4up qx4up vdd case od={od4} sign=1
x4dn ck thp thn q4dn v4dn qx4dn vdd case od={od4} sign=-1

.tran 10p {2*tper} 0 20p uic

* DECISION TIME AFTER THE SECOND STROBE (NS)
* q must have settled before valid rises: a rising q, seen through the DAC's complement,
* must lead valid, and a q that stays low must not glitch.
.meas tran t_strobe when v(ck)={half} rise=2
.meas tran tv1up when v(v1up)={half} rise=2
.meas tran tx1up when v(qx1up)={half} fall=1 td={1.5*tper}
.meas tran tv1dn when v(v1dn)={half} rise=2
.meas tran tv2up when v(v2up)={half} rise=2
.meas tran tx2up when v(qx2up)={half} fall=1 td={1.5*tper}
.meas tran tv2dn when v(v2dn)={half} rise=2
.meas tran tv3up when v(v3up)={half} rise=2
.meas tran tx3up when v(qx3up)={half} fall=1 td={1.5*tper}
.meas tran tv3dn when v(v3dn)={half} rise=2
.meas tran tv4up when v(v4up)={half} rise=2
.meas tran tx4up when v(qx4up)={half} fall=1 td={1.5*tper}
.meas tran tv4dn when v(v4dn)={half} rise=2
.meas tran tdec_1mv_up param='(tv1up-t_strobe)*1e9'
.meas tran tdec_1mv_dn param='(tv1dn-t_strobe)*1e9'
.meas tran tdec_5mv_up param='(tv2up-t_strobe)*1e9'
.meas tran tdec_5mv_dn param='(tv2dn-t_strobe)*1e9'
.meas tran tdec_20mv_up param='(tv3up-t_strobe)*1e9'
.meas tran tdec_20mv_dn param='(tv3dn-t_strobe)*1e9'
.meas tran tdec_100mv_up param='(tv4up-t_strobe)*1e9'
.meas tran tdec_100mv_dn param='(tv4dn-t_strobe)*1e9'
.meas tran lead_1mv_up param='(tv1up-tx1up)*1e9'
.meas tran q_1mv_dn_peak max v(q1dn) from={1.5*tper} to={2*tper}
.meas tran lead_5mv_up param='(tv2up-tx2up)*1e9'
.meas tran q_5mv_dn_peak max v(q2dn) from={1.5*tper} to={2*tper}
.meas tran lead_20mv_up param='(tv3up-tx3up)*1e9'
.meas tran q_20mv_dn_peak max v(q3dn) from={1.5*tper} to={2*tper}
.meas tran lead_100mv_up param='(tv4up-tx4up)*1e9'
.meas tran q_100mv_dn_peak max v(q4dn) from={1.5*tper} to={2*tper}

* POWER OVER THE SECOND PERIOD, ONE COMPARATOR
.meas tran ivdd avg i(vdd) from={tper} to={2*tper}
.meas tran power_one_uw param='-ivdd*vdd*1e6/8'
.end
