stage start-up: VDD ramp from every node at 0 V
.include circuits/subadc.sp
.include circuits/cmfb.sp
.include circuits/core.sp
.include circuits/mdac.sp
.include benches/fixture.sp
.param T={1/fclk}
.param supply_start=0 supply_ramp=20n
.csparam stop_time={14*T+0.200n}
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
+ {3*T + T/2+0.100n} 0 {4*T} 0
+ {4*T+0.100n} {vdd} {4*T + T/2} {vdd}
+ {4*T + T/2+0.100n} 0 {5*T} 0
+ {5*T+0.100n} {vdd} {5*T + T/2} {vdd}
+ {5*T + T/2+0.100n} 0 {6*T} 0
+ {6*T+0.100n} {vdd} {6*T + T/2} {vdd}
+ {6*T + T/2+0.100n} 0 {7*T} 0
+ {7*T+0.100n} {vdd} {7*T + T/2} {vdd}
+ {7*T + T/2+0.100n} 0 {8*T} 0
+ {8*T+0.100n} {vdd} {8*T + T/2} {vdd}
+ {8*T + T/2+0.100n} 0 {9*T} 0
+ {9*T+0.100n} {vdd} {9*T + T/2} {vdd}
+ {9*T + T/2+0.100n} 0 {10*T} 0
+ {10*T+0.100n} {vdd} {10*T + T/2} {vdd}
+ {10*T + T/2+0.100n} 0 {11*T} 0
+ {11*T+0.100n} {vdd} {11*T + T/2} {vdd}
+ {11*T + T/2+0.100n} 0 {12*T} 0
+ {12*T+0.100n} {vdd} {12*T + T/2} {vdd}
+ {12*T + T/2+0.100n} 0 {13*T} 0
+ {13*T+0.100n} {vdd} {13*T + T/2} {vdd}
+ {13*T + T/2+0.100n} 0 {14*T} 0
+ {14*T+0.100n} {vdd})
Vinp inp_source 0 pwl(
+ 0 {vcm+0.1750} {1*T+0.400n} {vcm+0.1750}
+ {1*T+0.500n} {vcm+0.1750} {2*T+0.400n} {vcm+0.1750}
+ {2*T+0.500n} {vcm+0.1750} {3*T+0.400n} {vcm+0.1750}
+ {3*T+0.500n} {vcm+0.1750} {4*T+0.400n} {vcm+0.1750}
+ {4*T+0.500n} {vcm+0.1750} {5*T+0.400n} {vcm+0.1750}
+ {5*T+0.500n} {vcm+0.1750} {6*T+0.400n} {vcm+0.1750}
+ {6*T+0.500n} {vcm+0.1750} {7*T+0.400n} {vcm+0.1750}
+ {7*T+0.500n} {vcm+0.1750} {8*T+0.400n} {vcm+0.1750}
+ {8*T+0.500n} {vcm+0.1750} {9*T+0.400n} {vcm+0.1750}
+ {9*T+0.500n} {vcm+0.1750} {10*T+0.400n} {vcm+0.1750}
+ {10*T+0.500n} {vcm+0.1750} {11*T+0.400n} {vcm+0.1750}
+ {11*T+0.500n} {vcm+0.1750} {12*T+0.400n} {vcm+0.1750}
+ {12*T+0.500n} {vcm+0.1750} {13*T+0.400n} {vcm+0.1750}
+ {13*T+0.500n} {vcm+0.1750})
Vinn inn_source 0 pwl(
+ 0 {vcm-0.1750} {1*T+0.400n} {vcm-0.1750}
+ {1*T+0.500n} {vcm-0.1750} {2*T+0.400n} {vcm-0.1750}
+ {2*T+0.500n} {vcm-0.1750} {3*T+0.400n} {vcm-0.1750}
+ {3*T+0.500n} {vcm-0.1750} {4*T+0.400n} {vcm-0.1750}
+ {4*T+0.500n} {vcm-0.1750} {5*T+0.400n} {vcm-0.1750}
+ {5*T+0.500n} {vcm-0.1750} {6*T+0.400n} {vcm-0.1750}
+ {6*T+0.500n} {vcm-0.1750} {7*T+0.400n} {vcm-0.1750}
+ {7*T+0.500n} {vcm-0.1750} {8*T+0.400n} {vcm-0.1750}
+ {8*T+0.500n} {vcm-0.1750} {9*T+0.400n} {vcm-0.1750}
+ {9*T+0.500n} {vcm-0.1750} {10*T+0.400n} {vcm-0.1750}
+ {10*T+0.500n} {vcm-0.1750} {11*T+0.400n} {vcm-0.1750}
+ {11*T+0.500n} {vcm-0.1750} {12*T+0.400n} {vcm-0.1750}
+ {12*T+0.500n} {vcm-0.1750} {13*T+0.400n} {vcm-0.1750}
+ {13*T+0.500n} {vcm-0.1750})

.control
save v(clk) v(vinp) v(vinn) v(voutp) v(voutn) v(dh) v(dl) v(xdut.p2) v(vdd)
tran 0.1n $&stop_time uic
wrdata startup.txt v(clk) v(vinp) v(vinn) v(voutp) v(voutn) v(dh) v(dl) v(xdut.p2) v(vdd)
.endc
.end
