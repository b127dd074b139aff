strongarm decision time against overdrive, in both directions
.include circuits/strongarm.sp

.param tr=100p
.param tper={1/fclk}
.param tstrobe={tper/2}

* SUPPLY, STROBE AND THRESHOLD
* The strobe rises at tstrobe in each period; the input flips sign between periods so the
* output latch must change state.
vdd vdd 0 {vdd}
vck ck 0 pulse(0 {vdd} {tstrobe} {tr} {tr} {tper/2-tr} {tper})
vthp thp 0 {vcm+0.1}
vthn thn 0 {vcm-0.1}

* UP 1 MV
vip_n1up ip_n1up 0 pwl(0 {vcm+0.1+-0.0005} {tper} {vcm+0.1+-0.0005} {tper+tr} {vcm+0.1+0.0005})
vin_n1up in_n1up 0 pwl(0 {vcm-0.1--0.0005} {tper} {vcm-0.1--0.0005} {tper+tr} {vcm-0.1-0.0005})
x_n1up ip_n1up in_n1up thp thn ck q_n1up v_n1up vdd 0 strongarm
cq_n1up q_n1up 0 3f
cv_n1up v_n1up 0 3f
* DN 1 MV
vip_n1dn ip_n1dn 0 pwl(0 {vcm+0.1+0.0005} {tper} {vcm+0.1+0.0005} {tper+tr} {vcm+0.1+-0.0005})
vin_n1dn in_n1dn 0 pwl(0 {vcm-0.1-0.0005} {tper} {vcm-0.1-0.0005} {tper+tr} {vcm-0.1--0.0005})
x_n1dn ip_n1dn in_n1dn thp thn ck q_n1dn v_n1dn vdd 0 strongarm
cq_n1dn q_n1dn 0 3f
cv_n1dn v_n1dn 0 3f
* UP 5 MV
vip_n5up ip_n5up 0 pwl(0 {vcm+0.1+-0.0025} {tper} {vcm+0.1+-0.0025} {tper+tr} {vcm+0.1+0.0025})
vin_n5up in_n5up 0 pwl(0 {vcm-0.1--0.0025} {tper} {vcm-0.1--0.0025} {tper+tr} {vcm-0.1-0.0025})
x_n5up ip_n5up in_n5up thp thn ck q_n5up v_n5up vdd 0 strongarm
cq_n5up q_n5up 0 3f
cv_n5up v_n5up 0 3f
* DN 5 MV
vip_n5dn ip_n5dn 0 pwl(0 {vcm+0.1+0.0025} {tper} {vcm+0.1+0.0025} {tper+tr} {vcm+0.1+-0.0025})
vin_n5dn in_n5dn 0 pwl(0 {vcm-0.1-0.0025} {tper} {vcm-0.1-0.0025} {tper+tr} {vcm-0.1--0.0025})
x_n5dn ip_n5dn in_n5dn thp thn ck q_n5dn v_n5dn vdd 0 strongarm
cq_n5dn q_n5dn 0 3f
cv_n5dn v_n5dn 0 3f
* UP 20 MV
vip_n20up ip_n20up 0 pwl(0 {vcm+0.1+-0.01} {tper} {vcm+0.1+-0.01} {tper+tr} {vcm+0.1+0.01})
vin_n20up in_n20up 0 pwl(0 {vcm-0.1--0.01} {tper} {vcm-0.1--0.01} {tper+tr} {vcm-0.1-0.01})
x_n20up ip_n20up in_n20up thp thn ck q_n20up v_n20up vdd 0 strongarm
cq_n20up q_n20up 0 3f
cv_n20up v_n20up 0 3f
* DN 20 MV
vip_n20dn ip_n20dn 0 pwl(0 {vcm+0.1+0.01} {tper} {vcm+0.1+0.01} {tper+tr} {vcm+0.1+-0.01})
vin_n20dn in_n20dn 0 pwl(0 {vcm-0.1-0.01} {tper} {vcm-0.1-0.01} {tper+tr} {vcm-0.1--0.01})
x_n20dn ip_n20dn in_n20dn thp thn ck q_n20dn v_n20dn vdd 0 strongarm
cq_n20dn q_n20dn 0 3f
cv_n20dn v_n20dn 0 3f
* UP 100 MV
vip_n100up ip_n100up 0 pwl(0 {vcm+0.1+-0.05} {tper} {vcm+0.1+-0.05} {tper+tr} {vcm+0.1+0.05})
vin_n100up in_n100up 0 pwl(0 {vcm-0.1--0.05} {tper} {vcm-0.1--0.05} {tper+tr} {vcm-0.1-0.05})
x_n100up ip_n100up in_n100up thp thn ck q_n100up v_n100up vdd 0 strongarm
cq_n100up q_n100up 0 3f
cv_n100up v_n100up 0 3f
* DN 100 MV
vip_n100dn ip_n100dn 0 pwl(0 {vcm+0.1+0.05} {tper} {vcm+0.1+0.05} {tper+tr} {vcm+0.1+-0.05})
vin_n100dn in_n100dn 0 pwl(0 {vcm-0.1-0.05} {tper} {vcm-0.1-0.05} {tper+tr} {vcm-0.1--0.05})
x_n100dn ip_n100dn in_n100dn thp thn ck q_n100dn v_n100dn vdd 0 strongarm
cq_n100dn q_n100dn 0 3f
cv_n100dn v_n100dn 0 3f

.tran 2p {2*tper}

* DECISION TIME AFTER THE SECOND STROBE, AND q AHEAD OF valid
.meas tran tdec_n1up_ps trig v(ck) val={vdd/2} rise=2 targ v(v_n1up) val={vdd/2} rise=2
.meas tran tq_n1up_ps trig v(ck) val={vdd/2} rise=2 targ v(q_n1up) val={vdd/2} td={tper} rise=1
.meas tran q_n1up find v(q_n1up) at={2*tper-0.5n}
.meas tran tdec_n1dn_ps trig v(ck) val={vdd/2} rise=2 targ v(v_n1dn) val={vdd/2} rise=2
.meas tran tq_n1dn_ps trig v(ck) val={vdd/2} rise=2 targ v(q_n1dn) val={vdd/2} td={tper} fall=1
.meas tran q_n1dn find v(q_n1dn) at={2*tper-0.5n}
.meas tran tdec_n5up_ps trig v(ck) val={vdd/2} rise=2 targ v(v_n5up) val={vdd/2} rise=2
.meas tran tq_n5up_ps trig v(ck) val={vdd/2} rise=2 targ v(q_n5up) val={vdd/2} td={tper} rise=1
.meas tran q_n5up find v(q_n5up) at={2*tper-0.5n}
.meas tran tdec_n5dn_ps trig v(ck) val={vdd/2} rise=2 targ v(v_n5dn) val={vdd/2} rise=2
.meas tran tq_n5dn_ps trig v(ck) val={vdd/2} rise=2 targ v(q_n5dn) val={vdd/2} td={tper} fall=1
.meas tran q_n5dn find v(q_n5dn) at={2*tper-0.5n}
.meas tran tdec_n20up_ps trig v(ck) val={vdd/2} rise=2 targ v(v_n20up) val={vdd/2} rise=2
.meas tran tq_n20up_ps trig v(ck) val={vdd/2} rise=2 targ v(q_n20up) val={vdd/2} td={tper} rise=1
.meas tran q_n20up find v(q_n20up) at={2*tper-0.5n}
.meas tran tdec_n20dn_ps trig v(ck) val={vdd/2} rise=2 targ v(v_n20dn) val={vdd/2} rise=2
.meas tran tq_n20dn_ps trig v(ck) val={vdd/2} rise=2 targ v(q_n20dn) val={vdd/2} td={tper} fall=1
.meas tran q_n20dn find v(q_n20dn) at={2*tper-0.5n}
.meas tran tdec_n100up_ps trig v(ck) val={vdd/2} rise=2 targ v(v_n100up) val={vdd/2} rise=2
.meas tran tq_n100up_ps trig v(ck) val={vdd/2} rise=2 targ v(q_n100up) val={vdd/2} td={tper} rise=1
.meas tran q_n100up find v(q_n100up) at={2*tper-0.5n}
.meas tran tdec_n100dn_ps trig v(ck) val={vdd/2} rise=2 targ v(v_n100dn) val={vdd/2} rise=2
.meas tran tq_n100dn_ps trig v(ck) val={vdd/2} rise=2 targ v(q_n100dn) val={vdd/2} td={tper} fall=1
.meas tran q_n100dn find v(q_n100dn) at={2*tper-0.5n}

* POWER OVER THE SECOND PERIOD, ONE COMPARATOR
.meas tran ivdd avg i(vdd) from={tper} to={2*tper}
.meas tran power_one_uw param='-ivdd*vdd*1e6/8'
.end
