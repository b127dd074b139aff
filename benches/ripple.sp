stage supply rejection: 30 mVpp at 7 MHz on VDD from the third conversion, mid-scale input
.include circuits/bias.sp
.include circuits/subadc.sp
.include circuits/cmfb.sp
.include circuits/core.sp
.include circuits/mdac.sp
.include benches/fixture.sp
.include stimulus.sp
.param ripple=15m ripple_start={tlead + 2/fclk}
.option method=gear reltol=1e-4

.control
save v(clk) v(vinp) v(vinn) v(voutp) v(voutn) v(dh) v(dl) v(xdut.p2)
* The operating point is a 300 ns pseudo-transient in 2 ns steps, so that the dead-zone lines
* and the devices' internal nodes start settled.
optran 0 0 0 2n 300n 0
tran 0.1n $&stop_time
wrdata ripple.txt v(clk) v(vinp) v(vinn) v(voutp) v(voutn) v(dh) v(dl) v(xdut.p2)
.endc
.end
