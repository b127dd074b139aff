stage record: 33-level ramp, over-range and shifted common mode
.include circuits/bias.sp
.include circuits/subadc.sp
.include circuits/cmfb.sp
.include circuits/core.sp
.include circuits/mdac.sp
.include benches/fixture.sp
.include stimulus.sp
.option method=gear reltol=1e-4

.control
save v(clk) v(vinp) v(vinn) v(voutp) v(voutn) v(dh) v(dl) v(xdut.p2) i(vdd) v(vrefp) v(vrefn)
tran 0.1n $&stop_time
wrdata record.txt v(clk) v(vinp) v(vinn) v(voutp) v(voutn) v(dh) v(dl) v(xdut.p2) i(vdd) v(vrefp) v(vrefn)
.endc
.end
