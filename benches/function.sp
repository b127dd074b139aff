stage function: nine levels, both thresholds, over-range recovery, shifted input common mode
.include circuits/subadc.sp
.include circuits/cmfb.sp
.include circuits/core.sp
.include circuits/mdac.sp
.include benches/fixture.sp
.param T={1/fclk}
.csparam stop_time={19*T+0.200n}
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
+ {14*T+0.100n} {vdd} {14*T + T/2} {vdd}
+ {14*T + T/2+0.100n} 0 {15*T} 0
+ {15*T+0.100n} {vdd} {15*T + T/2} {vdd}
+ {15*T + T/2+0.100n} 0 {16*T} 0
+ {16*T+0.100n} {vdd} {16*T + T/2} {vdd}
+ {16*T + T/2+0.100n} 0 {17*T} 0
+ {17*T+0.100n} {vdd} {17*T + T/2} {vdd}
+ {17*T + T/2+0.100n} 0 {18*T} 0
+ {18*T+0.100n} {vdd} {18*T + T/2} {vdd}
+ {18*T + T/2+0.100n} 0 {19*T} 0
+ {19*T+0.100n} {vdd})
Vinp inp_source 0 pwl(
+ 0 {vcm+0.0000} {1*T+0.400n} {vcm+0.0000}
+ {1*T+0.500n} {vcm+0.0000} {2*T+0.400n} {vcm+0.0000}
+ {2*T+0.500n} {vcm+0.0000} {3*T+0.400n} {vcm+0.0000}
+ {3*T+0.500n} {vcm+0.1000} {4*T+0.400n} {vcm+0.1000}
+ {4*T+0.500n} {vcm-0.1000} {5*T+0.400n} {vcm-0.1000}
+ {5*T+0.500n} {vcm+0.1750} {6*T+0.400n} {vcm+0.1750}
+ {6*T+0.500n} {vcm+0.0250} {7*T+0.400n} {vcm+0.0250}
+ {7*T+0.500n} {vcm-0.0250} {8*T+0.400n} {vcm-0.0250}
+ {8*T+0.500n} {vcm-0.1750} {9*T+0.400n} {vcm-0.1750}
+ {9*T+0.500n} {vcm+0.4000} {10*T+0.400n} {vcm+0.4000}
+ {10*T+0.500n} {vcm-0.4000} {11*T+0.400n} {vcm-0.4000}
+ {11*T+0.500n} {vcm+0.4500} {12*T+0.400n} {vcm+0.4500}
+ {12*T+0.500n} {vcm+0.2500} {13*T+0.400n} {vcm+0.2500}
+ {13*T+0.500n} {vcm-0.4500} {14*T+0.400n} {vcm-0.4500}
+ {14*T+0.500n} {vcm-0.2500} {15*T+0.400n} {vcm-0.2500}
+ {15*T+0.500n} {vcm+0.0500} {16*T+0.400n} {vcm+0.0500}
+ {16*T+0.500n} {vcm-0.0500} {17*T+0.400n} {vcm-0.0500}
+ {17*T+0.500n} {vcm+0.3500} {18*T+0.400n} {vcm+0.3500}
+ {18*T+0.500n} {vcm-0.3500})
Vinn inn_source 0 pwl(
+ 0 {vcm+0.0000} {1*T+0.400n} {vcm+0.0000}
+ {1*T+0.500n} {vcm+0.0000} {2*T+0.400n} {vcm+0.0000}
+ {2*T+0.500n} {vcm+0.0000} {3*T+0.400n} {vcm+0.0000}
+ {3*T+0.500n} {vcm-0.1000} {4*T+0.400n} {vcm-0.1000}
+ {4*T+0.500n} {vcm+0.1000} {5*T+0.400n} {vcm+0.1000}
+ {5*T+0.500n} {vcm-0.1750} {6*T+0.400n} {vcm-0.1750}
+ {6*T+0.500n} {vcm-0.0250} {7*T+0.400n} {vcm-0.0250}
+ {7*T+0.500n} {vcm+0.0250} {8*T+0.400n} {vcm+0.0250}
+ {8*T+0.500n} {vcm+0.1750} {9*T+0.400n} {vcm+0.1750}
+ {9*T+0.500n} {vcm-0.4000} {10*T+0.400n} {vcm-0.4000}
+ {10*T+0.500n} {vcm+0.4000} {11*T+0.400n} {vcm+0.4000}
+ {11*T+0.500n} {vcm-0.4500} {12*T+0.400n} {vcm-0.4500}
+ {12*T+0.500n} {vcm-0.2500} {13*T+0.400n} {vcm-0.2500}
+ {13*T+0.500n} {vcm+0.4500} {14*T+0.400n} {vcm+0.4500}
+ {14*T+0.500n} {vcm+0.2500} {15*T+0.400n} {vcm+0.2500}
+ {15*T+0.500n} {vcm+0.0500} {16*T+0.400n} {vcm+0.0500}
+ {16*T+0.500n} {vcm-0.0500} {17*T+0.400n} {vcm-0.0500}
+ {17*T+0.500n} {vcm-0.2500} {18*T+0.400n} {vcm-0.2500}
+ {18*T+0.500n} {vcm+0.2500})

.control
save v(clk) v(vinp) v(vinn) v(voutp) v(voutn) v(dh) v(dl) v(xdut.p2)
tran 0.1n $&stop_time
wrdata function.txt v(clk) v(vinp) v(vinn) v(voutp) v(voutn) v(dh) v(dl) v(xdut.p2)
.endc
.end
