clkgen phase table at 50 MS/s on the assumed loads
.include circuits/clkgen.sp

.param tr=100p
.param tper={1/fclk}
.param tstart=5n
.param tfall={tstart+tper+tper/2}
.param tnext={tstart+2*tper}
.param half={vdd/2}
.options method=gear reltol=1e-4

* SUPPLY, CLOCK AND LOADS
* The run starts from zero (uic) and the first period is a lead-in; the edges are read in the second.
vdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} {tstart} {tr} {tr} {tper/2-tr} {tper})
rclk clks clk 50
xgen clk p1 p1b p1e p1eb p2 p2b p2d st vdd 0 clkgen
cp1 p1 0 60f
cp1b p1b 0 60f
cp1e p1e 0 20f
cp1eb p1eb 0 10f
cp2 p2 0 100f
cp2b p2b 0 100f
cp2d p2d 0 20f
cst st 0 60f

.tran 10p {tnext+4n} 0 20p uic

* EDGES
.meas tran t_clk_fall when v(clk)={half} fall=1 td={tfall-1n}
.meas tran t_p1e_fall when v(p1e)={half} fall=1 td={tfall-1n}
.meas tran t_st_rise when v(st)={half} rise=1 td={tfall-1n}
.meas tran t_p1_fall when v(p1)={half} fall=1 td={tfall-1n}
.meas tran t_p2_rise when v(p2)={half} rise=1 td={tfall-1n}
.meas tran t_p2d_rise when v(p2d)={half} rise=1 td={tfall-1n}
.meas tran t_clk_rise when v(clk)={half} rise=1 td={tnext-1n}
.meas tran t_p2_fall when v(p2)={half} fall=1 td={tnext-1n}
.meas tran t_p2d_fall when v(p2d)={half} fall=1 td={tnext-1n}
.meas tran t_p1_rise when v(p1)={half} rise=1 td={tnext-1n}
.meas tran t_p1e_rise when v(p1e)={half} rise=1 td={tnext-1n}

* PHASE TABLE, NS
.meas tran p1e_after_clk param='(t_p1e_fall-t_clk_fall)*1e9'
.meas tran strobe_skew param='(t_st_rise-t_p1_fall)*1e9'
.meas tran p1_after_p1e param='(t_p1_fall-t_p1e_fall)*1e9'
.meas tran gap_p1_p2 param='(t_p2_rise-t_p1_fall)*1e9'
.meas tran p2d_after_p2 param='(t_p2d_rise-t_p2_rise)*1e9'
.meas tran p2_hold param='(t_p2_fall-t_clk_rise)*1e9'
.meas tran p2d_fall_lag param='(t_p2d_fall-t_p2_fall)*1e9'
.meas tran gap_p2_p1 param='(t_p1_rise-t_p2_fall)*1e9'
.meas tran gap_p2_p1e param='(t_p1e_rise-t_p2_fall)*1e9'

* POWER OVER THE SECOND PERIOD
.meas tran ivdd avg i(vdd) from={tstart+tper} to={tnext}
.meas tran power_uw param='-ivdd*vdd*1e6'
.end
