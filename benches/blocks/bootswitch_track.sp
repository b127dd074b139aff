bootswitch track time constant on one half of the stage, and supply power
.include circuits/bootswitch.sp

.param tr=100p
.param tper={1/fclk}
.param vt=0.5
.param vlow={vcm-0.45}
.param vhigh={vcm+0.45}
.param vstep={vhigh-vlow}

* SUPPLIES AND CLOCK
* ck is high for the track phase from 4 ns and again one period later.
vdd vdd 0 {vdd}
vtrip vt 0 {vt}
vck ck 0 pulse(0 {vdd} 4n {tr} {tr} {tper/2-tr} {tper})
vckb ckb 0 pulse({vdd} 0 4n {tr} {tr} {tper/2-tr} {tper})

* RISING HALF
* The input steps by the full over-range while the switches are off.
vinr inr 0 pwl(0 {vlow} {4n+0.75*tper} {vlow} {4n+0.75*tper+tr} {vhigh})
xfr inr pfr ck ckb vdd 0 bootswitch
xar inr par ck ckb vdd 0 bootswitch
xbr inr pbr ck ckb vdd 0 bootswitch
xxr vt xr ck ckb vdd 0 bootswitch
cfr pfr xr 600f
car par xr 300f
cbr pbr xr 300f
efr qfr 0 pfr xr 1
ear qar 0 par xr 1

* FALLING HALF
vinf inf 0 pwl(0 {vhigh} {4n+0.75*tper} {vhigh} {4n+0.75*tper+tr} {vlow})
xff inf pff ck ckb vdd 0 bootswitch
xaf inf paf ck ckb vdd 0 bootswitch
xbf inf pbf ck ckb vdd 0 bootswitch
xxf vt xf ck ckb vdd 0 bootswitch
cff pff xf 600f
caf paf xf 300f
cbf pbf xf 300f
eff qff 0 pff xf 1
eaf qaf 0 paf xf 1

.option rshunt=1e12
.tran 5p {4n+2*tper}

* TIME CONSTANTS
* From the 10% and 1% crossings of the charge on each capacitor, measured in the second track phase.
.meas tran cf_r10 when v(qfr)={vhigh-vt-0.1*vstep} rise=1 td={4n+tper}
.meas tran cf_r01 when v(qfr)={vhigh-vt-0.01*vstep} rise=1 td={4n+tper}
.meas tran tau_cf_rise_ns param='(cf_r01-cf_r10)/log(10)*1e9'
.meas tran cs_r10 when v(qar)={vhigh-vt-0.1*vstep} rise=1 td={4n+tper}
.meas tran cs_r01 when v(qar)={vhigh-vt-0.01*vstep} rise=1 td={4n+tper}
.meas tran tau_cs_rise_ns param='(cs_r01-cs_r10)/log(10)*1e9'
.meas tran cf_f10 when v(qff)={vlow-vt+0.1*vstep} fall=1 td={4n+tper}
.meas tran cf_f01 when v(qff)={vlow-vt+0.01*vstep} fall=1 td={4n+tper}
.meas tran tau_cf_fall_ns param='(cf_f01-cf_f10)/log(10)*1e9'
.meas tran cs_f10 when v(qaf)={vlow-vt+0.1*vstep} fall=1 td={4n+tper}
.meas tran cs_f01 when v(qaf)={vlow-vt+0.01*vstep} fall=1 td={4n+tper}
.meas tran tau_cs_fall_ns param='(cs_f01-cs_f10)/log(10)*1e9'

* TRACKING ERROR AT THE END OF THE PHASE
.meas tran err_cf_rise_mv find par('(v(inr)-vt-v(qfr))*1e3') at={4n+1.5*tper-0.2n}
.meas tran err_cf_fall_mv find par('(v(inf)-vt-v(qff))*1e3') at={4n+1.5*tper-0.2n}

* POWER
* Eight switches over one full period; the clock sources' charge belongs to the clock generator.
.meas tran ivdd avg i(vdd) from={4n+tper} to={4n+2*tper}
.meas tran power_8_uw param='-ivdd*vdd*1e6'
.meas tran pck avg par('-v(ck)*i(vck)-v(ckb)*i(vckb)') from={4n+tper} to={4n+2*tper}
.meas tran clock_power_8_uw param='pck*1e6'
.end
