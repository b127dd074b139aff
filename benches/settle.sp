stage settling: full-scale and threshold steps from the opposite extreme, 40 ns final phases
.include circuits/subadc.sp
.include circuits/cmfb.sp
.include circuits/core.sp
.include circuits/mdac.sp
.include benches/fixture.sp
.param T={1/fclk}
.csparam stop_time={8*T+120.200n}
.option method=gear reltol=1e-4

* CLOCK AND INPUT
Vclk clk_source 0 pwl(
+ 0 {vdd} {T/2} {vdd}
+ {T/2 + 0.1n} 0 {1*T} 0
+ {1*T+0.100n} {vdd} {1*T + T/2} {vdd}
+ {1*T + T/2+0.100n} 0 {2*T} 0
+ {2*T+0.100n} {vdd} {2*T + T/2} {vdd}
+ {2*T + T/2+0.100n} 0 {3*T} 0
+ {3*T+0.100n} {vdd} {3*T + T/2} {vdd}
+ {3*T + T/2+0.100n} 0 {4*T+30.000n} 0
+ {4*T+30.100n} {vdd} {4*T + T/2+30.000n} {vdd}
+ {4*T + T/2+30.100n} 0 {5*T+60.000n} 0
+ {5*T+60.100n} {vdd} {5*T + T/2+60.000n} {vdd}
+ {5*T + T/2+60.100n} 0 {6*T+90.000n} 0
+ {6*T+90.100n} {vdd} {6*T + T/2+90.000n} {vdd}
+ {6*T + T/2+90.100n} 0 {7*T+90.000n} 0
+ {7*T+90.100n} {vdd} {7*T + T/2+90.000n} {vdd}
+ {7*T + T/2+90.100n} 0 {8*T+120.000n} 0
+ {8*T+120.100n} {vdd})
Vinp inp_source 0 pwl(
+ 0 {vcm+0.0000} {1*T+0.400n} {vcm+0.0000}
+ {1*T+0.500n} {vcm+0.0000} {2*T+0.400n} {vcm+0.0000}
+ {2*T+0.500n} {vcm+0.4000} {3*T+0.400n} {vcm+0.4000}
+ {3*T+0.500n} {vcm-0.4000} {4*T+30.400n} {vcm-0.4000}
+ {4*T+30.500n} {vcm+0.4000} {5*T+60.400n} {vcm+0.4000}
+ {5*T+60.500n} {vcm+0.1250} {6*T+90.400n} {vcm+0.1250}
+ {6*T+90.500n} {vcm-0.4000} {7*T+90.400n} {vcm-0.4000}
+ {7*T+90.500n} {vcm-0.1250})
Vinn inn_source 0 pwl(
+ 0 {vcm+0.0000} {1*T+0.400n} {vcm+0.0000}
+ {1*T+0.500n} {vcm+0.0000} {2*T+0.400n} {vcm+0.0000}
+ {2*T+0.500n} {vcm-0.4000} {3*T+0.400n} {vcm-0.4000}
+ {3*T+0.500n} {vcm+0.4000} {4*T+30.400n} {vcm+0.4000}
+ {4*T+30.500n} {vcm-0.4000} {5*T+60.400n} {vcm-0.4000}
+ {5*T+60.500n} {vcm-0.1250} {6*T+90.400n} {vcm-0.1250}
+ {6*T+90.500n} {vcm+0.4000} {7*T+90.400n} {vcm+0.4000}
+ {7*T+90.500n} {vcm+0.1250})

.control
save v(clk) v(vinp) v(vinn) v(voutp) v(voutn) v(dh) v(dl) v(xdut.p2) v(xdut.xcore.vbh) v(xdut.xcore.vbl)
tran 0.1n $&stop_time
wrdata settle.txt v(clk) v(vinp) v(vinn) v(voutp) v(voutn) v(dh) v(dl) v(xdut.p2) v(xdut.xcore.vbh) v(xdut.xcore.vbl)
.endc
.end
