decision chain: clkgen, subadc and dac with 300 fF plates, four input levels
.include circuits/clkgen.sp
.include circuits/strongarm.sp
.include circuits/subadc.sp
.include circuits/dac.sp

.param tr=100p
.param tper={1/fclk}
.param tstart=21n
.param tfall={tstart+tper/2}
.param half={vdd/2}

* SUPPLY, CLOCK AND REFERENCES
* Each level has its own chain, references and clock source, so the chains do not interact.
vdd vdd 0 {vdd}
.model track sw vt={vdd/2} vh=0 ron=100 roff=1e10
.options method=gear reltol=1e-4
* The plates track their inputs through a bench switch until just before the strobe. The
* run starts from zero (uic) because the operating point of the feedback loops fails at ss_cold.
* The first clock edge waits for the threshold taps' decoupling to charge.
vpre pre 0 pwl(0 {vdd} {tfall-0.2n} {vdd} {tfall-0.1n} 0)

* LEVEL PLUS, VIN_D = 0.6 V
vclk_plus clks_plus 0 pulse(0 {vdd} {tstart} {tr} {tr} {tper/2-tr} {tper})
rclk_plus clks_plus clk_plus 50
xgen_plus clk_plus p1_plus p1b_plus p1e_plus p1eb_plus p2_plus p2b_plus p2d_plus vdd 0 clkgen
cp1_plus p1_plus 0 60f
cp1b_plus p1b_plus 0 60f
cp1e_plus p1e_plus 0 20f
cp1eb_plus p1eb_plus 0 10f
cp2_plus p2_plus 0 100f
cp2b_plus p2b_plus 0 100f
vinp_plus ip0_plus 0 {vcm+0.3}
rinp_plus ip0_plus ip_plus 50
vinn_plus in0_plus 0 {vcm-0.3}
rinn_plus in0_plus in_plus 50
vrp_plus rp0_plus 0 {vcm+0.4}
rrp_plus rp0_plus rp_plus 50
vrn_plus rn0_plus 0 {vcm-0.4}
rrn_plus rn0_plus rn_plus 50
xsub_plus ip_plus in_plus p1eb_plus rp_plus rn_plus qh_plus vh_plus ql_plus vl_plus vdd 0 subadc
xdac_plus qh_plus vh_plus ql_plus vl_plus p2_plus p2d_plus rp_plus rn_plus pa_plus pb_plus na_plus nb_plus dh_plus dl_plus vdd 0 dac
cdh_plus dh_plus 0 20f
cdl_plus dl_plus 0 20f
spa_plus ip0_plus pa_plus pre 0 track
cpa_plus pa_plus 0 300f
spb_plus ip0_plus pb_plus pre 0 track
cpb_plus pb_plus 0 300f
sna_plus in0_plus na_plus pre 0 track
cna_plus na_plus 0 300f
snb_plus in0_plus nb_plus pre 0 track
cnb_plus nb_plus 0 300f

* LEVEL ZERO, VIN_D = 0 V
vclk_zero clks_zero 0 pulse(0 {vdd} {tstart} {tr} {tr} {tper/2-tr} {tper})
rclk_zero clks_zero clk_zero 50
xgen_zero clk_zero p1_zero p1b_zero p1e_zero p1eb_zero p2_zero p2b_zero p2d_zero vdd 0 clkgen
cp1_zero p1_zero 0 60f
cp1b_zero p1b_zero 0 60f
cp1e_zero p1e_zero 0 20f
cp1eb_zero p1eb_zero 0 10f
cp2_zero p2_zero 0 100f
cp2b_zero p2b_zero 0 100f
vinp_zero ip0_zero 0 {vcm+0.0}
rinp_zero ip0_zero ip_zero 50
vinn_zero in0_zero 0 {vcm-0.0}
rinn_zero in0_zero in_zero 50
vrp_zero rp0_zero 0 {vcm+0.4}
rrp_zero rp0_zero rp_zero 50
vrn_zero rn0_zero 0 {vcm-0.4}
rrn_zero rn0_zero rn_zero 50
xsub_zero ip_zero in_zero p1eb_zero rp_zero rn_zero qh_zero vh_zero ql_zero vl_zero vdd 0 subadc
xdac_zero qh_zero vh_zero ql_zero vl_zero p2_zero p2d_zero rp_zero rn_zero pa_zero pb_zero na_zero nb_zero dh_zero dl_zero vdd 0 dac
cdh_zero dh_zero 0 20f
cdl_zero dl_zero 0 20f
spa_zero ip0_zero pa_zero pre 0 track
cpa_zero pa_zero 0 300f
spb_zero ip0_zero pb_zero pre 0 track
cpb_zero pb_zero 0 300f
sna_zero in0_zero na_zero pre 0 track
cna_zero na_zero 0 300f
snb_zero in0_zero nb_zero pre 0 track
cnb_zero nb_zero 0 300f


* LEVEL NEAR, VIN_D = 0.205 V
vclk_near clks_near 0 pulse(0 {vdd} {tstart} {tr} {tr} {tper/2-tr} {tper})
rclk_near clks_near clk_near 50
xgen_near clk_near p1_near p1b_near p1e_near p1eb_near p2_near p2b_near p2d_near vdd 0 clkgen
cp1_near p1_near 0 60f
cp1b_near p1b_near 0 60f
cp1e_near p1e_near 0 20f
cp1eb_near p1eb_near 0 10f
cp2_near p2_near 0 100f
cp2b_near p2b_near 0 100f
vinp_near ip0_near 0 {vcm+0.1025}
rinp_near ip0_near ip_near 50
vinn_near in0_near 0 {vcm-0.1025}
rinn_near in0_near in_near 50
vrp_near rp0_near 0 {vcm+0.4}
rrp_near rp0_near rp_near 50
vrn_near rn0_near 0 {vcm-0.4}
rrn_near rn0_near rn_near 50
xsub_near ip_near in_near p1eb_near rp_near rn_near qh_near vh_near ql_near vl_near vdd 0 subadc
xdac_near qh_near vh_near ql_near vl_near p2_near p2d_near rp_near rn_near pa_near pb_near na_near nb_near dh_near dl_near vdd 0 dac
cdh_near dh_near 0 20f
cdl_near dl_near 0 20f
spa_near ip0_near pa_near pre 0 track
cpa_near pa_near 0 300f
spb_near ip0_near pb_near pre 0 track
cpb_near pb_near 0 300f
sna_near in0_near na_near pre 0 track
cna_near na_near 0 300f
snb_near in0_near nb_near pre 0 track
cnb_near nb_near 0 300f

* LEVEL EDGE, VIN_D = 0.2 V
vclk_edge clks_edge 0 pulse(0 {vdd} {tstart} {tr} {tr} {tper/2-tr} {tper})
rclk_edge clks_edge clk_edge 50
xgen_edge clk_edge p1_edge p1b_edge p1e_edge p1eb_edge p2_edge p2b_edge p2d_edge vdd 0 clkgen
cp1_edge p1_edge 0 60f
cp1b_edge p1b_edge 0 60f
cp1e_edge p1e_edge 0 20f
cp1eb_edge p1eb_edge 0 10f
cp2_edge p2_edge 0 100f
cp2b_edge p2b_edge 0 100f
vinp_edge ip0_edge 0 {vcm+0.1}
rinp_edge ip0_edge ip_edge 50
vinn_edge in0_edge 0 {vcm-0.1}
rinn_edge in0_edge in_edge 50
vrp_edge rp0_edge 0 {vcm+0.4}
rrp_edge rp0_edge rp_edge 50
vrn_edge rn0_edge 0 {vcm-0.4}
rrn_edge rn0_edge rn_edge 50
xsub_edge ip_edge in_edge p1eb_edge rp_edge rn_edge qh_edge vh_edge ql_edge vl_edge vdd 0 subadc
xdac_edge qh_edge vh_edge ql_edge vl_edge p2_edge p2d_edge rp_edge rn_edge pa_edge pb_edge na_edge nb_edge dh_edge dl_edge vdd 0 dac
cdh_edge dh_edge 0 20f
cdl_edge dl_edge 0 20f
spa_edge ip0_edge pa_edge pre 0 track
cpa_edge pa_edge 0 300f
spb_edge ip0_edge pb_edge pre 0 track
cpb_edge pb_edge 0 300f
sna_edge in0_edge na_edge pre 0 track
cna_edge na_edge 0 300f
snb_edge in0_edge nb_edge pre 0 track
cnb_edge nb_edge 0 300f

.tran 10p {tfall+tper/2+1.5n} 0 50p uic

* TIMING FROM p2 RISING (ALL IN NS) AND THE DECISIONS
* Plates count as settled within 2 mV of their reference node.
.meas tran t_p1eb_plus when v(p1eb_plus)={half} rise=1 td={tfall-0.5n}
.meas tran t_p2_plus when v(p2_plus)={half} rise=1 td={tfall-0.5n}
.meas tran t_p2d_plus when v(p2d_plus)={half} rise=1 td={tfall-0.5n}
.meas tran p2_after_strobe_plus param='(t_p2_plus-t_p1eb_plus)*1e9'
.meas tran p2d_after_p2_plus param='(t_p2d_plus-t_p2_plus)*1e9'
.meas tran t_vh_plus when v(vh_plus)={half} rise=1 td={tfall-0.5n}
.meas tran t_vl_plus when v(vl_plus)={half} rise=1 td={tfall-0.5n}
.meas tran valid_h_after_p2_plus param='(t_vh_plus-t_p2_plus)*1e9'
.meas tran valid_l_after_p2_plus param='(t_vl_plus-t_p2_plus)*1e9'
.meas tran dh_plus find v(dh_plus) at={tfall+tper/2}
.meas tran dl_plus find v(dl_plus) at={tfall+tper/2}
epa_plus errpa_plus 0 pa_plus rp_plus 1
.meas tran s_plus_pa when v(errpa_plus)=-2m rise=1 td={tfall}
epb_plus errpb_plus 0 pb_plus rp_plus 1
.meas tran s_plus_pb when v(errpb_plus)=-2m rise=1 td={tfall}
ena_plus errna_plus 0 na_plus rn_plus 1
.meas tran s_plus_na when v(errna_plus)=2m fall=1 td={tfall}
enb_plus errnb_plus 0 nb_plus rn_plus 1
.meas tran s_plus_nb when v(errnb_plus)=2m fall=1 td={tfall}
.meas tran plates_settled_after_p2_plus param='(max(max(s_plus_pa,s_plus_pb),max(s_plus_na,s_plus_nb))-t_p2_plus)*1e9'
.meas tran t_p1eb_zero when v(p1eb_zero)={half} rise=1 td={tfall-0.5n}
.meas tran t_p2_zero when v(p2_zero)={half} rise=1 td={tfall-0.5n}
.meas tran t_p2d_zero when v(p2d_zero)={half} rise=1 td={tfall-0.5n}
.meas tran p2_after_strobe_zero param='(t_p2_zero-t_p1eb_zero)*1e9'
.meas tran p2d_after_p2_zero param='(t_p2d_zero-t_p2_zero)*1e9'
.meas tran t_vh_zero when v(vh_zero)={half} rise=1 td={tfall-0.5n}
.meas tran t_vl_zero when v(vl_zero)={half} rise=1 td={tfall-0.5n}
.meas tran valid_h_after_p2_zero param='(t_vh_zero-t_p2_zero)*1e9'
.meas tran valid_l_after_p2_zero param='(t_vl_zero-t_p2_zero)*1e9'
.meas tran dh_zero find v(dh_zero) at={tfall+tper/2}
.meas tran dl_zero find v(dl_zero) at={tfall+tper/2}
epa_zero errpa_zero 0 pa_zero rp_zero 1
.meas tran s_zero_pa when v(errpa_zero)=-2m rise=1 td={tfall}
epb_zero errpb_zero 0 pb_zero rn_zero 1
.meas tran s_zero_pb when v(errpb_zero)=2m fall=1 td={tfall}
ena_zero errna_zero 0 na_zero rn_zero 1
.meas tran s_zero_na when v(errna_zero)=2m fall=1 td={tfall}
enb_zero errnb_zero 0 nb_zero rp_zero 1
.meas tran s_zero_nb when v(errnb_zero)=-2m rise=1 td={tfall}
.meas tran plates_settled_after_p2_zero param='(max(max(s_zero_pa,s_zero_pb),max(s_zero_na,s_zero_nb))-t_p2_zero)*1e9'
.meas tran t_p1eb_near when v(p1eb_near)={half} rise=1 td={tfall-0.5n}
.meas tran t_p2_near when v(p2_near)={half} rise=1 td={tfall-0.5n}
.meas tran t_p2d_near when v(p2d_near)={half} rise=1 td={tfall-0.5n}
.meas tran p2_after_strobe_near param='(t_p2_near-t_p1eb_near)*1e9'
.meas tran p2d_after_p2_near param='(t_p2d_near-t_p2_near)*1e9'
.meas tran t_vh_near when v(vh_near)={half} rise=1 td={tfall-0.5n}
.meas tran t_vl_near when v(vl_near)={half} rise=1 td={tfall-0.5n}
.meas tran valid_h_after_p2_near param='(t_vh_near-t_p2_near)*1e9'
.meas tran valid_l_after_p2_near param='(t_vl_near-t_p2_near)*1e9'
.meas tran dh_near find v(dh_near) at={tfall+tper/2}
.meas tran dl_near find v(dl_near) at={tfall+tper/2}
epa_near errpa_near 0 pa_near rp_near 1
.meas tran s_near_pa when v(errpa_near)=-2m rise=1 td={tfall}
epb_near errpb_near 0 pb_near rp_near 1
.meas tran s_near_pb when v(errpb_near)=-2m rise=1 td={tfall}
ena_near errna_near 0 na_near rn_near 1
.meas tran s_near_na when v(errna_near)=2m fall=1 td={tfall}
enb_near errnb_near 0 nb_near rn_near 1
.meas tran s_near_nb when v(errnb_near)=2m fall=1 td={tfall}
.meas tran plates_settled_after_p2_near param='(max(max(s_near_pa,s_near_pb),max(s_near_na,s_near_nb))-t_p2_near)*1e9'
.meas tran t_p1eb_edge when v(p1eb_edge)={half} rise=1 td={tfall-0.5n}
.meas tran t_p2_edge when v(p2_edge)={half} rise=1 td={tfall-0.5n}
.meas tran t_p2d_edge when v(p2d_edge)={half} rise=1 td={tfall-0.5n}
.meas tran p2_after_strobe_edge param='(t_p2_edge-t_p1eb_edge)*1e9'
.meas tran p2d_after_p2_edge param='(t_p2d_edge-t_p2_edge)*1e9'
.meas tran t_vh_edge when v(vh_edge)={half} rise=1 td={tfall-0.5n}
.meas tran t_vl_edge when v(vl_edge)={half} rise=1 td={tfall-0.5n}
.meas tran valid_h_after_p2_edge param='(t_vh_edge-t_p2_edge)*1e9'
.meas tran valid_l_after_p2_edge param='(t_vl_edge-t_p2_edge)*1e9'
.meas tran dh_edge find v(dh_edge) at={tfall+tper/2}
.meas tran dl_edge find v(dl_edge) at={tfall+tper/2}

* p2 HOLD AFTER THE NEXT clk RISE
.meas tran t_clk_rise when v(clk_plus)={half} rise=1 td={tfall+tper/2-0.5n}
.meas tran t_p2_fall when v(p2_plus)={half} fall=1 td={tfall+tper/2-0.5n}
.meas tran p2_hold_after_clk param='(t_p2_fall-t_clk_rise)*1e9'
.end
