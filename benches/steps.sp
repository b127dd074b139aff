stage steps: the step set in 40 ns amplify phases
.include circuits/bias.sp
.include circuits/subadc.sp
.include circuits/cmfb.sp
.include circuits/core.sp
.include circuits/mdac.sp
.include benches/fixture.sp
.include stimulus.sp
.param tlow=40n
.option method=gear reltol=1e-4

.control
save v(clk) v(vinp) v(vinn) v(voutp) v(voutn) v(dh) v(dl) v(xdut.p2) v(xdut.xcore.vbh) v(xdut.xcore.vbl)
* The operating point is a 300 ns pseudo-transient in 2 ns steps, so that the dead-zone lines
* and the devices' internal nodes start settled.
optran 0 0 0 2n 300n 0
tran 0.1n $&stop_time
wrdata steps.txt v(clk) v(vinp) v(vinn) v(voutp) v(voutn) v(dh) v(dl) v(xdut.p2) v(xdut.xcore.vbh) v(xdut.xcore.vbl)
.endc
.end
