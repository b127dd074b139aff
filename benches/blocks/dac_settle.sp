dac decision latch and plate settling on 300 fF plates, with undecided and late comparators
.include circuits/dac.sp

.param tr=100p
.param tper={1/fclk}
.param t2={tper/2+0.5n}
.param tdead={t2+0.6n}
.param rref=50
.param step=0.85

* SUPPLY AND PHASES
* p2 and p2d are ideal here; the joint deck takes them from clkgen. The plates start a full
* over-range step away from where they must go, precharged by a bench switch in p1.
vdd vdd 0 {vdd}
vp2 p2 0 pwl(0 0 {t2} 0 {t2+tr} {vdd} {tper+0.5n} {vdd} {tper+0.5n+tr} 0)
vp2d p2d 0 pwl(0 0 {tdead} 0 {tdead+tr} {vdd} {tper+0.5n} {vdd} {tper+0.5n+tr} 0)
vpre pre 0 pwl(0 {vdd} {tper/2} {vdd} {tper/2+tr} 0)
.model precharge sw vt={vdd/2} vh=0.05 ron=100 roff=1e12

* UP
vqh_up qh_up 0 {1*vdd}
vvh_up vh_up 0 pwl(0 0 {t2+-0.3n} 0 {t2+-0.3n+tr} {vdd} {tper+1n} {vdd} {tper+1n+tr} 0)
vql_up ql_up 0 {1*vdd}
vvl_up vl_up 0 pwl(0 0 {t2+-0.3n} 0 {t2+-0.3n+tr} {vdd} {tper+1n} {vdd} {tper+1n+tr} 0)
vrp_up rp0_up 0 {vcm+0.4}
rrp_up rp0_up rp_up {rref}
vrn_up rn0_up 0 {vcm-0.4}
rrn_up rn0_up rn_up {rref}
x_up qh_up vh_up ql_up vl_up p2 p2d rp_up rn_up pa_up pb_up na_up nb_up dh_up dl_up vdd 0 dac
cdh_up dh_up 0 20f
cdl_up dl_up 0 20f
vst_pa_up st_pa_up 0 {vcm+0.4-step}
s_pa_up st_pa_up pa_up pre 0 precharge
c_pa_up pa_up 0 300f
vst_pb_up st_pb_up 0 {vcm+0.4-step}
s_pb_up st_pb_up pb_up pre 0 precharge
c_pb_up pb_up 0 300f
vst_na_up st_na_up 0 {vcm-0.4+step}
s_na_up st_na_up na_up pre 0 precharge
c_na_up na_up 0 300f
vst_nb_up st_nb_up 0 {vcm-0.4+step}
s_nb_up st_nb_up nb_up pre 0 precharge
c_nb_up nb_up 0 300f

* DOWN
vqh_down qh_down 0 {0*vdd}
vvh_down vh_down 0 pwl(0 0 {t2+0.3n} 0 {t2+0.3n+tr} {vdd} {tper+1n} {vdd} {tper+1n+tr} 0)
vql_down ql_down 0 {0*vdd}
vvl_down vl_down 0 pwl(0 0 {t2+0.3n} 0 {t2+0.3n+tr} {vdd} {tper+1n} {vdd} {tper+1n+tr} 0)
vrp_down rp0_down 0 {vcm+0.4}
rrp_down rp0_down rp_down {rref}
vrn_down rn0_down 0 {vcm-0.4}
rrn_down rn0_down rn_down {rref}
x_down qh_down vh_down ql_down vl_down p2 p2d rp_down rn_down pa_down pb_down na_down nb_down dh_down dl_down vdd 0 dac
cdh_down dh_down 0 20f
cdl_down dl_down 0 20f
vst_pa_down st_pa_down 0 {vcm-0.4+step}
s_pa_down st_pa_down pa_down pre 0 precharge
c_pa_down pa_down 0 300f
vst_pb_down st_pb_down 0 {vcm-0.4+step}
s_pb_down st_pb_down pb_down pre 0 precharge
c_pb_down pb_down 0 300f
vst_na_down st_na_down 0 {vcm+0.4-step}
s_na_down st_na_down na_down pre 0 precharge
c_na_down na_down 0 300f
vst_nb_down st_nb_down 0 {vcm+0.4-step}
s_nb_down st_nb_down nb_down pre 0 precharge
c_nb_down nb_down 0 300f

* MID
vqh_mid qh_mid 0 {0*vdd}
vvh_mid vh_mid 0 pwl(0 0 {t2+0.3n} 0 {t2+0.3n+tr} {vdd} {tper+1n} {vdd} {tper+1n+tr} 0)
vql_mid ql_mid 0 {1*vdd}
vvl_mid vl_mid 0 pwl(0 0 {t2+0.3n} 0 {t2+0.3n+tr} {vdd} {tper+1n} {vdd} {tper+1n+tr} 0)
vrp_mid rp0_mid 0 {vcm+0.4}
rrp_mid rp0_mid rp_mid {rref}
vrn_mid rn0_mid 0 {vcm-0.4}
rrn_mid rn0_mid rn_mid {rref}
x_mid qh_mid vh_mid ql_mid vl_mid p2 p2d rp_mid rn_mid pa_mid pb_mid na_mid nb_mid dh_mid dl_mid vdd 0 dac
cdh_mid dh_mid 0 20f
cdl_mid dl_mid 0 20f
vst_pa_mid st_pa_mid 0 {vcm+0.4-step}
s_pa_mid st_pa_mid pa_mid pre 0 precharge
c_pa_mid pa_mid 0 300f
vst_pb_mid st_pb_mid 0 {vcm-0.4+step}
s_pb_mid st_pb_mid pb_mid pre 0 precharge
c_pb_mid pb_mid 0 300f
vst_na_mid st_na_mid 0 {vcm-0.4+step}
s_na_mid st_na_mid na_mid pre 0 precharge
c_na_mid na_mid 0 300f
vst_nb_mid st_nb_mid 0 {vcm+0.4-step}
s_nb_mid st_nb_mid nb_mid pre 0 precharge
c_nb_mid nb_mid 0 300f

* UNDECIDED
vqh_undecided qh_undecided 0 {1*vdd}
vvh_undecided vh_undecided 0 0
vql_undecided ql_undecided 0 {0*vdd}
vvl_undecided vl_undecided 0 0
vrp_undecided rp0_undecided 0 {vcm+0.4}
rrp_undecided rp0_undecided rp_undecided {rref}
vrn_undecided rn0_undecided 0 {vcm-0.4}
rrn_undecided rn0_undecided rn_undecided {rref}
x_undecided qh_undecided vh_undecided ql_undecided vl_undecided p2 p2d rp_undecided rn_undecided pa_undecided pb_undecided na_undecided nb_undecided dh_undecided dl_undecided vdd 0 dac
cdh_undecided dh_undecided 0 20f
cdl_undecided dl_undecided 0 20f
vst_pa_undecided st_pa_undecided 0 {vcm+0.4-step}
s_pa_undecided st_pa_undecided pa_undecided pre 0 precharge
c_pa_undecided pa_undecided 0 300f
vst_pb_undecided st_pb_undecided 0 {vcm-0.4+step}
s_pb_undecided st_pb_undecided pb_undecided pre 0 precharge
c_pb_undecided pb_undecided 0 300f
vst_na_undecided st_na_undecided 0 {vcm-0.4+step}
s_na_undecided st_na_undecided na_undecided pre 0 precharge
c_na_undecided na_undecided 0 300f
vst_nb_undecided st_nb_undecided 0 {vcm+0.4-step}
s_nb_undecided st_nb_undecided nb_undecided pre 0 precharge
c_nb_undecided nb_undecided 0 300f

* LATE
vqh_late qh_late 0 {1*vdd}
vvh_late vh_late 0 pwl(0 0 {t2+1.0n} 0 {t2+1.0n+tr} {vdd} {tper+1n} {vdd} {tper+1n+tr} 0)
vql_late ql_late 0 {0*vdd}
vvl_late vl_late 0 pwl(0 0 {t2+1.0n} 0 {t2+1.0n+tr} {vdd} {tper+1n} {vdd} {tper+1n+tr} 0)
vrp_late rp0_late 0 {vcm+0.4}
rrp_late rp0_late rp_late {rref}
vrn_late rn0_late 0 {vcm-0.4}
rrn_late rn0_late rn_late {rref}
x_late qh_late vh_late ql_late vl_late p2 p2d rp_late rn_late pa_late pb_late na_late nb_late dh_late dl_late vdd 0 dac
cdh_late dh_late 0 20f
cdl_late dl_late 0 20f
vst_pa_late st_pa_late 0 {vcm+0.4-step}
s_pa_late st_pa_late pa_late pre 0 precharge
c_pa_late pa_late 0 300f
vst_pb_late st_pb_late 0 {vcm-0.4+step}
s_pb_late st_pb_late pb_late pre 0 precharge
c_pb_late pb_late 0 300f
vst_na_late st_na_late 0 {vcm-0.4+step}
s_na_late st_na_late na_late pre 0 precharge
c_na_late na_late 0 300f
vst_nb_late st_nb_late 0 {vcm+0.4-step}
s_nb_late st_nb_late nb_late pre 0 precharge
c_nb_late nb_late 0 300f

.tran 2p {tper+0.4n}

* SETTLING FROM p2 RISING, WORST PLATE OF EACH CASE
* Within 1% of the step (the DAC edge) and within 1 mV, both against the ideal reference.
.meas tran c_up_pa when v(pa_up)={vcm+0.4-0.01*step} rise=1 td={t2}
.meas tran m_up_pa when v(pa_up)={vcm+0.4-1m} rise=1 td={t2}
.meas tran c_up_pb when v(pb_up)={vcm+0.4-0.01*step} rise=1 td={t2}
.meas tran m_up_pb when v(pb_up)={vcm+0.4-1m} rise=1 td={t2}
.meas tran c_up_na when v(na_up)={vcm-0.4+0.01*step} fall=1 td={t2}
.meas tran m_up_na when v(na_up)={vcm-0.4+1m} fall=1 td={t2}
.meas tran c_up_nb when v(nb_up)={vcm-0.4+0.01*step} fall=1 td={t2}
.meas tran m_up_nb when v(nb_up)={vcm-0.4+1m} fall=1 td={t2}
.meas tran settle_1pct_up_ns param='(max(max(c_up_pa,c_up_pb),max(c_up_na,c_up_nb))-t2-tr/2)*1e9'
.meas tran settle_1mv_up_ns param='(max(max(m_up_pa,m_up_pb),max(m_up_na,m_up_nb))-t2-tr/2)*1e9'
.meas tran dh_up find v(dh_up) at={tper}
.meas tran dl_up find v(dl_up) at={tper}
.meas tran c_down_pa when v(pa_down)={vcm-0.4+0.01*step} fall=1 td={t2}
.meas tran m_down_pa when v(pa_down)={vcm-0.4+1m} fall=1 td={t2}
.meas tran c_down_pb when v(pb_down)={vcm-0.4+0.01*step} fall=1 td={t2}
.meas tran m_down_pb when v(pb_down)={vcm-0.4+1m} fall=1 td={t2}
.meas tran c_down_na when v(na_down)={vcm+0.4-0.01*step} rise=1 td={t2}
.meas tran m_down_na when v(na_down)={vcm+0.4-1m} rise=1 td={t2}
.meas tran c_down_nb when v(nb_down)={vcm+0.4-0.01*step} rise=1 td={t2}
.meas tran m_down_nb when v(nb_down)={vcm+0.4-1m} rise=1 td={t2}
.meas tran settle_1pct_down_ns param='(max(max(c_down_pa,c_down_pb),max(c_down_na,c_down_nb))-t2-tr/2)*1e9'
.meas tran settle_1mv_down_ns param='(max(max(m_down_pa,m_down_pb),max(m_down_na,m_down_nb))-t2-tr/2)*1e9'
.meas tran dh_down find v(dh_down) at={tper}
.meas tran dl_down find v(dl_down) at={tper}
.meas tran c_mid_pa when v(pa_mid)={vcm+0.4-0.01*step} rise=1 td={t2}
.meas tran m_mid_pa when v(pa_mid)={vcm+0.4-1m} rise=1 td={t2}
.meas tran c_mid_pb when v(pb_mid)={vcm-0.4+0.01*step} fall=1 td={t2}
.meas tran m_mid_pb when v(pb_mid)={vcm-0.4+1m} fall=1 td={t2}
.meas tran c_mid_na when v(na_mid)={vcm-0.4+0.01*step} fall=1 td={t2}
.meas tran m_mid_na when v(na_mid)={vcm-0.4+1m} fall=1 td={t2}
.meas tran c_mid_nb when v(nb_mid)={vcm+0.4-0.01*step} rise=1 td={t2}
.meas tran m_mid_nb when v(nb_mid)={vcm+0.4-1m} rise=1 td={t2}
.meas tran settle_1pct_mid_ns param='(max(max(c_mid_pa,c_mid_pb),max(c_mid_na,c_mid_nb))-t2-tr/2)*1e9'
.meas tran settle_1mv_mid_ns param='(max(max(m_mid_pa,m_mid_pb),max(m_mid_na,m_mid_nb))-t2-tr/2)*1e9'
.meas tran dh_mid find v(dh_mid) at={tper}
.meas tran dl_mid find v(dl_mid) at={tper}
.meas tran c_undecided_pa when v(pa_undecided)={vcm+0.4-0.01*step} rise=1 td={t2}
.meas tran m_undecided_pa when v(pa_undecided)={vcm+0.4-1m} rise=1 td={t2}
.meas tran c_undecided_pb when v(pb_undecided)={vcm-0.4+0.01*step} fall=1 td={t2}
.meas tran m_undecided_pb when v(pb_undecided)={vcm-0.4+1m} fall=1 td={t2}
.meas tran c_undecided_na when v(na_undecided)={vcm-0.4+0.01*step} fall=1 td={t2}
.meas tran m_undecided_na when v(na_undecided)={vcm-0.4+1m} fall=1 td={t2}
.meas tran c_undecided_nb when v(nb_undecided)={vcm+0.4-0.01*step} rise=1 td={t2}
.meas tran m_undecided_nb when v(nb_undecided)={vcm+0.4-1m} rise=1 td={t2}
.meas tran settle_1pct_undecided_ns param='(max(max(c_undecided_pa,c_undecided_pb),max(c_undecided_na,c_undecided_nb))-t2-tr/2)*1e9'
.meas tran settle_1mv_undecided_ns param='(max(max(m_undecided_pa,m_undecided_pb),max(m_undecided_na,m_undecided_nb))-t2-tr/2)*1e9'
.meas tran dh_undecided find v(dh_undecided) at={tper}
.meas tran dl_undecided find v(dl_undecided) at={tper}
.meas tran c_late_pa when v(pa_late)={vcm+0.4-0.01*step} rise=1 td={t2}
.meas tran m_late_pa when v(pa_late)={vcm+0.4-1m} rise=1 td={t2}
.meas tran c_late_pb when v(pb_late)={vcm-0.4+0.01*step} fall=1 td={t2}
.meas tran m_late_pb when v(pb_late)={vcm-0.4+1m} fall=1 td={t2}
.meas tran c_late_na when v(na_late)={vcm-0.4+0.01*step} fall=1 td={t2}
.meas tran m_late_na when v(na_late)={vcm-0.4+1m} fall=1 td={t2}
.meas tran c_late_nb when v(nb_late)={vcm+0.4-0.01*step} rise=1 td={t2}
.meas tran m_late_nb when v(nb_late)={vcm+0.4-1m} rise=1 td={t2}
.meas tran settle_1pct_late_ns param='(max(max(c_late_pa,c_late_pb),max(c_late_na,c_late_nb))-t2-tr/2)*1e9'
.meas tran settle_1mv_late_ns param='(max(max(m_late_pa,m_late_pb),max(m_late_na,m_late_nb))-t2-tr/2)*1e9'
.meas tran dh_late find v(dh_late) at={tper}
.meas tran dl_late find v(dl_late) at={tper}

* TIME CONSTANT OF ONE SWITCH PAIR, FROM THE 10% AND 1% CROSSINGS
.meas tran tp10 when v(pa_up)={vcm+0.4-0.1*step} rise=1 td={t2}
.meas tran tau_pmos_ns param='(c_up_pa-tp10)/log(10)*1e9'
.meas tran tn10 when v(na_up)={vcm-0.4+0.1*step} fall=1 td={t2}
.meas tran tau_nmos_ns param='(c_up_na-tn10)/log(10)*1e9'

* SWITCHES OFF IN p1: reference current before p2
.meas tran iref_p1_max max par('abs(i(vrp_up))+abs(i(vrn_up))+abs(i(vrp_undecided))+abs(i(vrn_undecided))') from={tper/2+0.5n} to={t2-0.05n}

* POWER, ONE PERIOD, LOGIC AND DRIVERS ONLY
.meas tran ivdd avg i(vdd) from=0.2n to={tper+0.2n}
.meas tran power_uw param='-ivdd*vdd*1e6/5'
.end
