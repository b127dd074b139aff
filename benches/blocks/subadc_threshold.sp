subadc thresholds from slow input ramps, and kickback into 50 ohm sources
.include circuits/strongarm.sp
.include circuits/subadc.sp

.param tr=100p
.param tper={1/fclk}
.param tstart=21n
.param ncycles=20
.param span=80m
.param half={vdd/2}
.options method=gear reltol=1e-4

* SUPPLY, STROBE AND REFERENCES
* The strobe rises half a period after each clk rise, as p1eb does. The run starts from zero
* and waits for the tap decoupling to charge before the first strobe.
vdd vdd 0 {vdd}
vck ck 0 pulse(0 {vdd} {tstart+tper/2} {tr} {tr} {tper/2-tr} {tper})
vrp rp0 0 {vcm+0.4}
rrp rp0 rp 50
vrn rn0 0 {vcm-0.4}
rrn rn0 rn 50

* UPPER THRESHOLD
* vin_d climbs from 0.2 V - span/2 by span/ncycles a period.
vuip uip0 0 pwl(0 {vcm+0.1-span/4} {tstart} {vcm+0.1-span/4} {tstart+ncycles*tper} {vcm+0.1+span/4})
vuin uin0 0 pwl(0 {vcm-0.1+span/4} {tstart} {vcm-0.1+span/4} {tstart+ncycles*tper} {vcm-0.1-span/4})
ruip uip0 uip 50
ruin uin0 uin 50
xupper uip uin ck rp rn uqh uvh uql uvl vdd 0 subadc

* LOWER THRESHOLD
vlip lip0 0 pwl(0 {vcm-0.1-span/4} {tstart} {vcm-0.1-span/4} {tstart+ncycles*tper} {vcm-0.1+span/4})
vlin lin0 0 pwl(0 {vcm+0.1+span/4} {tstart} {vcm+0.1+span/4} {tstart+ncycles*tper} {vcm+0.1-span/4})
rlip lip0 lip 50
rlin lin0 lin 50
xlower lip lin ck rp rn lqh lvh lql lvl vdd 0 subadc

.tran 10p {tstart+(ncycles+0.5)*tper} 0 50p uic

* THRESHOLDS
* q is cleared in every reset phase, so its first rise marks the crossing; the input at that
* strobe is the threshold. The first strobe is skipped: after the long reset of the lead-in
* it can decide against 40 mV of input.
.meas tran t_upper when v(uqh)={half} rise=1 td={tstart+tper}
.meas tran t_lower when v(lql)={half} rise=1 td={tstart+tper}
.meas tran threshold_upper_mv param='(0.2-span/2+span/ncycles*(floor((t_upper-tstart-tper/2)/tper)+0.5))*1e3'
.meas tran threshold_lower_mv param='(-0.2-span/2+span/ncycles*(floor((t_lower-tstart-tper/2)/tper)+0.5))*1e3'

* KICKBACK
* Largest excursion of the inputs and of the tap difference away from their sources.
.meas tran kick_input_mv max par('abs(v(uip)-v(uip0))*1e3') from={tstart+tper} to={tstart+3*tper}
.meas tran kick_input_diff_mv max par('abs(v(uip)-v(uin)-v(uip0)+v(uin0))*1e3') from={tstart+tper} to={tstart+3*tper}
.meas tran kick_taps_mv max par('abs(v(xupper.taph)-v(xupper.tapl)-0.2*(v(rp)-v(rn))/0.8)*1e3') from={tstart+tper} to={tstart+3*tper}

* POWER, TWO COMPARATORS WITH THEIR DIVIDER
.meas tran ivdd avg i(vdd) from={tstart+tper} to={tstart+3*tper}
.meas tran comparators_uw param='-ivdd*vdd*1e6/2'
.meas tran irp avg i(vrp) from={tstart+tper} to={tstart+3*tper}
.meas tran divider_uw param='-irp*0.8*1e6/2'
.end
