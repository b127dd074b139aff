decision chain: clkgen, subadc and dac with 300 fF plates at five input levels
.include circuits/clkgen.sp
.include circuits/strongarm.sp
.include circuits/subadc.sp
.include circuits/dac.sp

.param tr=100p
.param tper={1/fclk}
.param tstart=21n
.param tfall={tstart+tper/2}
.param tend={tstart+tper}
.param half={vdd/2}
.options method=gear reltol=1e-4

* INPUT LEVELS, DIFFERENTIAL
* plus and minus take both comparators the same way, near is 5 mV above the upper threshold
* and edge sits exactly on it. zero is the one level where the two plate halves part.
.param vd_plus=0.6 vd_minus=-0.6 vd_near=0.205 vd_edge=0.2 vd_zero=0

* SUPPLIES, CLOCK AND REFERENCES
* The clock generators, comparators and DAC logic have supplies of their own, for their power.
* The run starts from zero (uic), because the operating point of the latches fails at ss_cold,
* and the first clock edge waits for the threshold taps' decoupling to charge.
vddclk vddclk 0 {vdd}
vddcmp vddcmp 0 {vdd}
vdddac vdddac 0 {vdd}
vclk clks 0 pulse(0 {vdd} {tstart} {tr} {tr} {tper/2-tr} {tper})
vrp rp0 0 {vcm+vfs/4}
vrn rn0 0 {vcm-vfs/4}
vpre pre 0 pwl(0 {vdd} {tfall-0.2n} {vdd} {tfall-0.1n} 0)
.model track sw vt={vdd/2} vh=0 ron=100 roff=1e10

* ONE LEVEL
* Every level has its own chain behind 50 ohm resistors, so the chains do not interact. The
* plates track the input through a bench switch until just before the strobe. err is the
* largest distance of a plate from the reference that dh and dl select, read in p2 only.
.subckt level clks rp0 rn0 pre vddclk vddcmp vdddac vd=0
rclk clks clk 50
xgen clk p1 p1b p1e p1eb p2 p2b p2d st vddclk 0 clkgen
cp1 p1 0 60f
cp1b p1b 0 60f
cp1e p1e 0 20f
cp1eb p1eb 0 10f
cp2 p2 0 80f
cp2b p2b 0 100f
vinp ip0 0 {vcm+vd/2}
rinp ip0 ip 50
vinn in0 0 {vcm-vd/2}
rinn in0 in 50
rrp rp0 rp 50
rrn rn0 rn 50
xsub ip in st rp rn qh vh ql vl vddcmp 0 subadc
xdac qh vh ql vl p2 p2d rp rn pa pb na nb dh dl vdddac 0 dac
cdh dh 0 20f
cdl dl 0 20f
spa ip0 pa pre 0 track
spb ip0 pb pre 0 track
sna in0 na pre 0 track
snb in0 nb pre 0 track
cpa pa 0 300f
cpb pb 0 300f
cna na 0 300f
cnb nb 0 300f
bphigh ph 0 v='v(dh) > half ? v(rp) : v(rn)'
bplow pl 0 v='v(dl) > half ? v(rp) : v(rn)'
berr err 0 v='v(p2) > half ? max(max(abs(v(pa)-v(pl)), abs(v(pb)-v(ph))), max(abs(v(na)-v(rp)-v(rn)+v(pl)), abs(v(nb)-v(rp)-v(rn)+v(ph)))) : 0'
.ends level

xplus clks rp0 rn0 pre vddclk vddcmp vdddac level vd={vd_plus}
xminus clks rp0 rn0 pre vddclk vddcmp vdddac level vd={vd_minus}
xnear clks rp0 rn0 pre vddclk vddcmp vdddac level vd={vd_near}
xedge clks rp0 rn0 pre vddclk vddcmp vdddac level vd={vd_edge}
xzero clks rp0 rn0 pre vddclk vddcmp vdddac level vd={vd_zero}

.tran 10p {tend+1.5n} 0 50p uic

* PHASES (NS)
.meas tran t_strobe when v(xplus.st)={half} rise=1 td={tfall-0.5n}
.meas tran t_p2 when v(xplus.p2)={half} rise=1 td={tfall-0.5n}
.meas tran t_p2d when v(xplus.p2d)={half} rise=1 td={tfall-0.5n}
.meas tran t_clk_rise when v(xplus.clk)={half} rise=1 td={tend-0.5n}
.meas tran t_p2_fall when v(xplus.p2)={half} fall=1 td={tend-0.5n}
.meas tran p2_after_strobe param='(t_p2-t_strobe)*1e9'
.meas tran p2d_after_p2 param='(t_p2d-t_p2)*1e9'
.meas tran p2_hold param='(t_p2_fall-t_clk_rise)*1e9'

* DECISIONS, VALID AFTER p2 (NS) AND PINS BEFORE THE END OF p2 (V)
* The edge level's upper comparator may still be undecided at p2d; valid_h_edge gives its
* valid flag at that instant.
.meas tran tvh_plus when v(xplus.vh)={half} rise=1 td={tfall-0.5n}
.meas tran tvl_plus when v(xplus.vl)={half} rise=1 td={tfall-0.5n}
.meas tran tvh_minus when v(xminus.vh)={half} rise=1 td={tfall-0.5n}
.meas tran tvl_minus when v(xminus.vl)={half} rise=1 td={tfall-0.5n}
.meas tran tvh_near when v(xnear.vh)={half} rise=1 td={tfall-0.5n}
.meas tran tvl_near when v(xnear.vl)={half} rise=1 td={tfall-0.5n}
.meas tran tvl_edge when v(xedge.vl)={half} rise=1 td={tfall-0.5n}
.meas tran valid_h_plus param='(tvh_plus-t_p2)*1e9'
.meas tran valid_l_plus param='(tvl_plus-t_p2)*1e9'
.meas tran valid_h_minus param='(tvh_minus-t_p2)*1e9'
.meas tran valid_l_minus param='(tvl_minus-t_p2)*1e9'
.meas tran valid_h_near param='(tvh_near-t_p2)*1e9'
.meas tran valid_l_near param='(tvl_near-t_p2)*1e9'
.meas tran valid_l_edge param='(tvl_edge-t_p2)*1e9'
.meas tran valid_h_edge find v(xedge.vh) when v(xplus.p2d)={half} rise=1 td={tfall-0.5n}
.meas tran dh_plus find v(xplus.dh) at={tend-0.5n}
.meas tran dl_plus find v(xplus.dl) at={tend-0.5n}
.meas tran dh_minus find v(xminus.dh) at={tend-0.5n}
.meas tran dl_minus find v(xminus.dl) at={tend-0.5n}
.meas tran dh_near find v(xnear.dh) at={tend-0.5n}
.meas tran dl_near find v(xnear.dl) at={tend-0.5n}
.meas tran dh_edge find v(xedge.dh) at={tend-0.5n}
.meas tran dl_edge find v(xedge.dl) at={tend-0.5n}
.meas tran dh_zero find v(xzero.dh) at={tend-0.5n}
.meas tran dl_zero find v(xzero.dl) at={tend-0.5n}

* PLATES SETTLED WITHIN 2 MV OF THE SELECTED REFERENCE, AFTER p2 (NS)
.meas tran ts_plus when v(xplus.err)=2m fall=last
.meas tran ts_minus when v(xminus.err)=2m fall=last
.meas tran ts_near when v(xnear.err)=2m fall=last
.meas tran ts_edge when v(xedge.err)=2m fall=last
.meas tran ts_zero when v(xzero.err)=2m fall=last
.meas tran settled_plus param='(ts_plus-t_p2)*1e9'
.meas tran settled_minus param='(ts_minus-t_p2)*1e9'
.meas tran settled_near param='(ts_near-t_p2)*1e9'
.meas tran settled_edge param='(ts_edge-t_p2)*1e9'
.meas tran settled_zero param='(ts_zero-t_p2)*1e9'
.meas tran err_end_mv max par('1e3*max(max(max(v(xplus.err), v(xminus.err)), max(v(xnear.err), v(xedge.err))), v(xzero.err))') from={tend-0.5n} to={tend}

* POWER OVER THE CONVERSION, PER CHAIN
.meas tran iclk avg i(vddclk) from={tstart} to={tend}
.meas tran icmp avg i(vddcmp) from={tstart} to={tend}
.meas tran idac avg i(vdddac) from={tstart} to={tend}
.meas tran clkgen_uw param='-iclk*vdd*1e6/5'
.meas tran comparators_uw param='-icmp*vdd*1e6/5'
.meas tran dac_logic_uw param='-idac*vdd*1e6/5'
.end
