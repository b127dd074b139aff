dac decision latch and plate settling on 300 fF plates, with undecided and late comparators
.include circuits/dac.sp

.param tr=100p
.param tper={1/fclk}
.param t2={tper/2+0.5n}
.param tdead={t2+0.6n}
.param rref=50
.param step=0.85
.param half={vdd/2}
.options method=gear reltol=1e-4

* CASES
* Comparator outputs (1 = q high), the instant valid rises after p2, and the pins expected.
* The undecided and late cases hold stale outputs that point away from D = 0.
*         qh        ql        valid after p2   dh        dl
.param up_qh=1     up_ql=1   up_tv=-0.3n      up_dh=1   up_dl=1
.param down_qh=0   down_ql=0 down_tv=0.3n     down_dh=0 down_dl=0
.param mid_qh=0    mid_ql=1  mid_tv=0.3n      mid_dh=0  mid_dl=1
.param und_qh=1    und_ql=0  und_tv=20n       und_dh=0  und_dl=1
.param late_qh=1   late_ql=0 late_tv=1.0n     late_dh=0 late_dl=1

* SUPPLY, PHASES AND REFERENCES
* p2 and p2d are ideal here, p2d at the latest deadline; the chain deck takes them from clkgen.
* The run starts from zero (uic) with p1 as the lead-in, in which a bench switch precharges
* each plate a full over-range step away from where it must go.
vdd vdd 0 {vdd}
vp2 p2 0 pulse(0 {vdd} {t2} {tr} {tr} {tper/2-tr} {tper})
vp2d p2d 0 pulse(0 {vdd} {tdead} {tr} {tr} {tper/2-tr} {tper})
vpre pre 0 pulse({vdd} 0 {tper/2} {tr} {tr} {tper} {2*tper})
vrp rp0 0 {vcm+0.4}
vrn rn0 0 {vcm-0.4}
.model precharge sw vt={vdd/2} vh=0.05 ron=100 roff=1e12

* ONE CASE
* err is the largest distance of a plate from the ideal reference that the case expects.
.subckt case p2 p2d pre rp0 rn0 vdd qhigh=0 qlow=0 tvalid=0 dhigh=0 dlow=1
vqh qh 0 {qhigh*vdd}
vql ql 0 {qlow*vdd}
vvalid valid 0 pulse(0 {vdd} {t2+tvalid} {tr} {tr} {tper} {2*tper})
rrp rp0 rp {rref}
rrn rn0 rn {rref}
xdac qh valid ql valid p2 p2d rp rn pa pb na nb dh dl vdd 0 dac
cdh dh 0 20f
cdl dl 0 20f
vsa sa 0 {vcm+(0.4-step)*(2*dlow-1)}
vsb sb 0 {vcm+(0.4-step)*(2*dhigh-1)}
vsna sna 0 {vcm-(0.4-step)*(2*dlow-1)}
vsnb snb 0 {vcm-(0.4-step)*(2*dhigh-1)}
spa sa pa pre 0 precharge
spb sb pb pre 0 precharge
sna sna na pre 0 precharge
snb snb nb pre 0 precharge
cpa pa 0 300f
cpb pb 0 300f
cna na 0 300f
cnb nb 0 300f
berr err 0 v='v(p2) > half ? max(max(abs(v(pa)-vcm-0.4*(2*dlow-1)), abs(v(pb)-vcm-0.4*(2*dhigh-1))), max(abs(v(na)-vcm+0.4*(2*dlow-1)), abs(v(nb)-vcm+0.4*(2*dhigh-1)))) : 0'
.ends case

xup p2 p2d pre rp0 rn0 vdd case qhigh={up_qh} qlow={up_ql} tvalid={up_tv} dhigh={up_dh} dlow={up_dl}
xdown p2 p2d pre rp0 rn0 vdd case qhigh={down_qh} qlow={down_ql} tvalid={down_tv} dhigh={down_dh} dlow={down_dl}
xmid p2 p2d pre rp0 rn0 vdd case qhigh={mid_qh} qlow={mid_ql} tvalid={mid_tv} dhigh={mid_dh} dlow={mid_dl}
xund p2 p2d pre rp0 rn0 vdd case qhigh={und_qh} qlow={und_ql} tvalid={und_tv} dhigh={und_dh} dlow={und_dl}
xlate p2 p2d pre rp0 rn0 vdd case qhigh={late_qh} qlow={late_ql} tvalid={late_tv} dhigh={late_dh} dlow={late_dl}

.tran 10p {tper+0.4n} 0 20p uic

* SETTLING FROM p2 RISING (NS), WORST PLATE OF EACH CASE
* Within 1% of the step (the DAC edge) and within 1 mV, both against the ideal reference.
.meas tran c_up when v(xup.err)={0.01*step} fall=last
.meas tran m_up when v(xup.err)=1m fall=last
.meas tran c_down when v(xdown.err)={0.01*step} fall=last
.meas tran m_down when v(xdown.err)=1m fall=last
.meas tran c_mid when v(xmid.err)={0.01*step} fall=last
.meas tran m_mid when v(xmid.err)=1m fall=last
.meas tran c_und when v(xund.err)={0.01*step} fall=last
.meas tran m_und when v(xund.err)=1m fall=last
.meas tran c_late when v(xlate.err)={0.01*step} fall=last
.meas tran m_late when v(xlate.err)=1m fall=last
.meas tran settle_1pct_up param='(c_up-t2-tr/2)*1e9'
.meas tran settle_1mv_up param='(m_up-t2-tr/2)*1e9'
.meas tran settle_1pct_down param='(c_down-t2-tr/2)*1e9'
.meas tran settle_1mv_down param='(m_down-t2-tr/2)*1e9'
.meas tran settle_1pct_mid param='(c_mid-t2-tr/2)*1e9'
.meas tran settle_1mv_mid param='(m_mid-t2-tr/2)*1e9'
.meas tran settle_1pct_und param='(c_und-t2-tr/2)*1e9'
.meas tran settle_1mv_und param='(m_und-t2-tr/2)*1e9'
.meas tran settle_1pct_late param='(c_late-t2-tr/2)*1e9'
.meas tran settle_1mv_late param='(m_late-t2-tr/2)*1e9'

* PINS AT THE END OF p2 (V)
.meas tran dh_up find v(xup.dh) at={tper}
.meas tran dl_up find v(xup.dl) at={tper}
.meas tran dh_down find v(xdown.dh) at={tper}
.meas tran dl_down find v(xdown.dl) at={tper}
.meas tran dh_mid find v(xmid.dh) at={tper}
.meas tran dl_mid find v(xmid.dl) at={tper}
.meas tran dh_und find v(xund.dh) at={tper}
.meas tran dl_und find v(xund.dl) at={tper}
.meas tran dh_late find v(xlate.dh) at={tper}
.meas tran dl_late find v(xlate.dl) at={tper}

* TIME CONSTANT OF ONE SWITCH PAIR (NS), FROM THE 10% AND 1% CROSSINGS
.meas tran tp10 when v(xup.pa)={vcm+0.4-0.1*step} rise=1 td={t2}
.meas tran tp1 when v(xup.pa)={vcm+0.4-0.01*step} rise=1 td={t2}
.meas tran tau_pmos_ns param='(tp1-tp10)/log(10)*1e9'
.meas tran tn10 when v(xup.na)={vcm-0.4+0.1*step} fall=1 td={t2}
.meas tran tn1 when v(xup.na)={vcm-0.4+0.01*step} fall=1 td={t2}
.meas tran tau_nmos_ns param='(tn1-tn10)/log(10)*1e9'

* SWITCHES OFF IN p1: REFERENCE CURRENT BEFORE p2 (A)
.meas tran iref_p1_max max par('abs(i(vrp))+abs(i(vrn))') from={tper/2+0.5n} to={t2-0.05n}

* POWER, ONE PERIOD, LOGIC AND DRIVERS ONLY
.meas tran ivdd avg i(vdd) from=0.2n to={tper+0.2n}
.meas tran power_uw param='-ivdd*vdd*1e6/5'
.end
