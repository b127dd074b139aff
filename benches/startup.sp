stage start-up: VDD ramp from every node at 0 V
.include circuits/bias.sp
.include circuits/subadc.sp
.include circuits/cmfb.sp
.include circuits/core.sp
.include circuits/mdac.sp
.include benches/fixture.sp
.include stimulus.sp
.param supply_start=0 supply_ramp=20n
.option method=gear reltol=1e-4

.control
save v(clk) v(vinp) v(vinn) v(voutp) v(voutn) v(dh) v(dl) v(xdut.p2) v(vdd)
tran 0.1n $&stop_time uic
wrdata startup.txt v(clk) v(vinp) v(vinn) v(voutp) v(voutn) v(dh) v(dl) v(xdut.p2) v(vdd)
.endc
.end
