bootswitch on-resistance and gate drive against the input level
.include circuits/bootswitch.sp

.param tr=100p
.param iprobe=10u

* SUPPLY AND CLOCK
vdd vdd 0 {vdd}
vck ck 0 pwl(0 0 4n 0 {4n+tr} {vdd})
vckb ckb 0 pwl(0 {vdd} 4n {vdd} {4n+tr} 0)

* ONE SWITCH PER INPUT LEVEL
* The probe current starts once the switch is on, so the output never floats.
vin_lo in_lo 0 0.1
xs_lo in_lo out_lo ck ckb vdd 0 bootswitch
iprobe_lo out_lo 0 pwl(0 0 6n 0 7n {iprobe})
cl_lo out_lo 0 100f
vin_m45 in_m45 0 {vcm-0.45}
xs_m45 in_m45 out_m45 ck ckb vdd 0 bootswitch
iprobe_m45 out_m45 0 pwl(0 0 6n 0 7n {iprobe})
cl_m45 out_m45 0 100f
vin_m20 in_m20 0 {vcm-0.2}
xs_m20 in_m20 out_m20 ck ckb vdd 0 bootswitch
iprobe_m20 out_m20 0 pwl(0 0 6n 0 7n {iprobe})
cl_m20 out_m20 0 100f
vin_mid in_mid 0 {vcm}
xs_mid in_mid out_mid ck ckb vdd 0 bootswitch
iprobe_mid out_mid 0 pwl(0 0 6n 0 7n {iprobe})
cl_mid out_mid 0 100f
vin_p20 in_p20 0 {vcm+0.2}
xs_p20 in_p20 out_p20 ck ckb vdd 0 bootswitch
iprobe_p20 out_p20 0 pwl(0 0 6n 0 7n {iprobe})
cl_p20 out_p20 0 100f
vin_p45 in_p45 0 {vcm+0.45}
xs_p45 in_p45 out_p45 ck ckb vdd 0 bootswitch
iprobe_p45 out_p45 0 pwl(0 0 6n 0 7n {iprobe})
cl_p45 out_p45 0 100f
vin_hi in_hi 0 1.0
xs_hi in_hi out_hi ck ckb vdd 0 bootswitch
iprobe_hi out_hi 0 pwl(0 0 6n 0 7n {iprobe})
cl_hi out_hi 0 100f

.tran 10p 14n
.meas tran vin_lo find v(in_lo) at=13n
.meas tran ron_lo_ohm find par('(v(in_lo)-v(out_lo))/iprobe') at=13n
.meas tran drive_lo_v find par('v(xs_lo.gate)-v(in_lo)') at=13n
.meas tran vin_m45 find v(in_m45) at=13n
.meas tran ron_m45_ohm find par('(v(in_m45)-v(out_m45))/iprobe') at=13n
.meas tran drive_m45_v find par('v(xs_m45.gate)-v(in_m45)') at=13n
.meas tran vin_m20 find v(in_m20) at=13n
.meas tran ron_m20_ohm find par('(v(in_m20)-v(out_m20))/iprobe') at=13n
.meas tran drive_m20_v find par('v(xs_m20.gate)-v(in_m20)') at=13n
.meas tran vin_mid find v(in_mid) at=13n
.meas tran ron_mid_ohm find par('(v(in_mid)-v(out_mid))/iprobe') at=13n
.meas tran drive_mid_v find par('v(xs_mid.gate)-v(in_mid)') at=13n
.meas tran vin_p20 find v(in_p20) at=13n
.meas tran ron_p20_ohm find par('(v(in_p20)-v(out_p20))/iprobe') at=13n
.meas tran drive_p20_v find par('v(xs_p20.gate)-v(in_p20)') at=13n
.meas tran vin_p45 find v(in_p45) at=13n
.meas tran ron_p45_ohm find par('(v(in_p45)-v(out_p45))/iprobe') at=13n
.meas tran drive_p45_v find par('v(xs_p45.gate)-v(in_p45)') at=13n
.meas tran vin_hi find v(in_hi) at=13n
.meas tran ron_hi_ohm find par('(v(in_hi)-v(out_hi))/iprobe') at=13n
.meas tran drive_hi_v find par('v(xs_hi.gate)-v(in_hi)') at=13n
.end
