stage linearity: 33-level ramp over 1.6 Vpp,d
.include circuits/subadc.sp
.include circuits/cmfb.sp
.include circuits/core.sp
.include circuits/mdac.sp
.include benches/fixture.sp
.param T={1/fclk}
.csparam stop_time={35*T+0.200n}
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
+ {19*T+0.100n} {vdd} {19*T + T/2} {vdd}
+ {19*T + T/2+0.100n} 0 {20*T} 0
+ {20*T+0.100n} {vdd} {20*T + T/2} {vdd}
+ {20*T + T/2+0.100n} 0 {21*T} 0
+ {21*T+0.100n} {vdd} {21*T + T/2} {vdd}
+ {21*T + T/2+0.100n} 0 {22*T} 0
+ {22*T+0.100n} {vdd} {22*T + T/2} {vdd}
+ {22*T + T/2+0.100n} 0 {23*T} 0
+ {23*T+0.100n} {vdd} {23*T + T/2} {vdd}
+ {23*T + T/2+0.100n} 0 {24*T} 0
+ {24*T+0.100n} {vdd} {24*T + T/2} {vdd}
+ {24*T + T/2+0.100n} 0 {25*T} 0
+ {25*T+0.100n} {vdd} {25*T + T/2} {vdd}
+ {25*T + T/2+0.100n} 0 {26*T} 0
+ {26*T+0.100n} {vdd} {26*T + T/2} {vdd}
+ {26*T + T/2+0.100n} 0 {27*T} 0
+ {27*T+0.100n} {vdd} {27*T + T/2} {vdd}
+ {27*T + T/2+0.100n} 0 {28*T} 0
+ {28*T+0.100n} {vdd} {28*T + T/2} {vdd}
+ {28*T + T/2+0.100n} 0 {29*T} 0
+ {29*T+0.100n} {vdd} {29*T + T/2} {vdd}
+ {29*T + T/2+0.100n} 0 {30*T} 0
+ {30*T+0.100n} {vdd} {30*T + T/2} {vdd}
+ {30*T + T/2+0.100n} 0 {31*T} 0
+ {31*T+0.100n} {vdd} {31*T + T/2} {vdd}
+ {31*T + T/2+0.100n} 0 {32*T} 0
+ {32*T+0.100n} {vdd} {32*T + T/2} {vdd}
+ {32*T + T/2+0.100n} 0 {33*T} 0
+ {33*T+0.100n} {vdd} {33*T + T/2} {vdd}
+ {33*T + T/2+0.100n} 0 {34*T} 0
+ {34*T+0.100n} {vdd} {34*T + T/2} {vdd}
+ {34*T + T/2+0.100n} 0 {35*T} 0
+ {35*T+0.100n} {vdd})
Vinp inp_source 0 pwl(
+ 0 {vcm+0.0000} {1*T+0.400n} {vcm+0.0000}
+ {1*T+0.500n} {vcm+0.0000} {2*T+0.400n} {vcm+0.0000}
+ {2*T+0.500n} {vcm-0.4000} {3*T+0.400n} {vcm-0.4000}
+ {3*T+0.500n} {vcm-0.3750} {4*T+0.400n} {vcm-0.3750}
+ {4*T+0.500n} {vcm-0.3500} {5*T+0.400n} {vcm-0.3500}
+ {5*T+0.500n} {vcm-0.3250} {6*T+0.400n} {vcm-0.3250}
+ {6*T+0.500n} {vcm-0.3000} {7*T+0.400n} {vcm-0.3000}
+ {7*T+0.500n} {vcm-0.2750} {8*T+0.400n} {vcm-0.2750}
+ {8*T+0.500n} {vcm-0.2500} {9*T+0.400n} {vcm-0.2500}
+ {9*T+0.500n} {vcm-0.2250} {10*T+0.400n} {vcm-0.2250}
+ {10*T+0.500n} {vcm-0.2000} {11*T+0.400n} {vcm-0.2000}
+ {11*T+0.500n} {vcm-0.1750} {12*T+0.400n} {vcm-0.1750}
+ {12*T+0.500n} {vcm-0.1500} {13*T+0.400n} {vcm-0.1500}
+ {13*T+0.500n} {vcm-0.1250} {14*T+0.400n} {vcm-0.1250}
+ {14*T+0.500n} {vcm-0.1000} {15*T+0.400n} {vcm-0.1000}
+ {15*T+0.500n} {vcm-0.0750} {16*T+0.400n} {vcm-0.0750}
+ {16*T+0.500n} {vcm-0.0500} {17*T+0.400n} {vcm-0.0500}
+ {17*T+0.500n} {vcm-0.0250} {18*T+0.400n} {vcm-0.0250}
+ {18*T+0.500n} {vcm+0.0000} {19*T+0.400n} {vcm+0.0000}
+ {19*T+0.500n} {vcm+0.0250} {20*T+0.400n} {vcm+0.0250}
+ {20*T+0.500n} {vcm+0.0500} {21*T+0.400n} {vcm+0.0500}
+ {21*T+0.500n} {vcm+0.0750} {22*T+0.400n} {vcm+0.0750}
+ {22*T+0.500n} {vcm+0.1000} {23*T+0.400n} {vcm+0.1000}
+ {23*T+0.500n} {vcm+0.1250} {24*T+0.400n} {vcm+0.1250}
+ {24*T+0.500n} {vcm+0.1500} {25*T+0.400n} {vcm+0.1500}
+ {25*T+0.500n} {vcm+0.1750} {26*T+0.400n} {vcm+0.1750}
+ {26*T+0.500n} {vcm+0.2000} {27*T+0.400n} {vcm+0.2000}
+ {27*T+0.500n} {vcm+0.2250} {28*T+0.400n} {vcm+0.2250}
+ {28*T+0.500n} {vcm+0.2500} {29*T+0.400n} {vcm+0.2500}
+ {29*T+0.500n} {vcm+0.2750} {30*T+0.400n} {vcm+0.2750}
+ {30*T+0.500n} {vcm+0.3000} {31*T+0.400n} {vcm+0.3000}
+ {31*T+0.500n} {vcm+0.3250} {32*T+0.400n} {vcm+0.3250}
+ {32*T+0.500n} {vcm+0.3500} {33*T+0.400n} {vcm+0.3500}
+ {33*T+0.500n} {vcm+0.3750} {34*T+0.400n} {vcm+0.3750}
+ {34*T+0.500n} {vcm+0.4000})
Vinn inn_source 0 pwl(
+ 0 {vcm+0.0000} {1*T+0.400n} {vcm+0.0000}
+ {1*T+0.500n} {vcm+0.0000} {2*T+0.400n} {vcm+0.0000}
+ {2*T+0.500n} {vcm+0.4000} {3*T+0.400n} {vcm+0.4000}
+ {3*T+0.500n} {vcm+0.3750} {4*T+0.400n} {vcm+0.3750}
+ {4*T+0.500n} {vcm+0.3500} {5*T+0.400n} {vcm+0.3500}
+ {5*T+0.500n} {vcm+0.3250} {6*T+0.400n} {vcm+0.3250}
+ {6*T+0.500n} {vcm+0.3000} {7*T+0.400n} {vcm+0.3000}
+ {7*T+0.500n} {vcm+0.2750} {8*T+0.400n} {vcm+0.2750}
+ {8*T+0.500n} {vcm+0.2500} {9*T+0.400n} {vcm+0.2500}
+ {9*T+0.500n} {vcm+0.2250} {10*T+0.400n} {vcm+0.2250}
+ {10*T+0.500n} {vcm+0.2000} {11*T+0.400n} {vcm+0.2000}
+ {11*T+0.500n} {vcm+0.1750} {12*T+0.400n} {vcm+0.1750}
+ {12*T+0.500n} {vcm+0.1500} {13*T+0.400n} {vcm+0.1500}
+ {13*T+0.500n} {vcm+0.1250} {14*T+0.400n} {vcm+0.1250}
+ {14*T+0.500n} {vcm+0.1000} {15*T+0.400n} {vcm+0.1000}
+ {15*T+0.500n} {vcm+0.0750} {16*T+0.400n} {vcm+0.0750}
+ {16*T+0.500n} {vcm+0.0500} {17*T+0.400n} {vcm+0.0500}
+ {17*T+0.500n} {vcm+0.0250} {18*T+0.400n} {vcm+0.0250}
+ {18*T+0.500n} {vcm+0.0000} {19*T+0.400n} {vcm+0.0000}
+ {19*T+0.500n} {vcm-0.0250} {20*T+0.400n} {vcm-0.0250}
+ {20*T+0.500n} {vcm-0.0500} {21*T+0.400n} {vcm-0.0500}
+ {21*T+0.500n} {vcm-0.0750} {22*T+0.400n} {vcm-0.0750}
+ {22*T+0.500n} {vcm-0.1000} {23*T+0.400n} {vcm-0.1000}
+ {23*T+0.500n} {vcm-0.1250} {24*T+0.400n} {vcm-0.1250}
+ {24*T+0.500n} {vcm-0.1500} {25*T+0.400n} {vcm-0.1500}
+ {25*T+0.500n} {vcm-0.1750} {26*T+0.400n} {vcm-0.1750}
+ {26*T+0.500n} {vcm-0.2000} {27*T+0.400n} {vcm-0.2000}
+ {27*T+0.500n} {vcm-0.2250} {28*T+0.400n} {vcm-0.2250}
+ {28*T+0.500n} {vcm-0.2500} {29*T+0.400n} {vcm-0.2500}
+ {29*T+0.500n} {vcm-0.2750} {30*T+0.400n} {vcm-0.2750}
+ {30*T+0.500n} {vcm-0.3000} {31*T+0.400n} {vcm-0.3000}
+ {31*T+0.500n} {vcm-0.3250} {32*T+0.400n} {vcm-0.3250}
+ {32*T+0.500n} {vcm-0.3500} {33*T+0.400n} {vcm-0.3500}
+ {33*T+0.500n} {vcm-0.3750} {34*T+0.400n} {vcm-0.3750}
+ {34*T+0.500n} {vcm-0.4000})

.control
save v(clk) v(vinp) v(vinn) v(voutp) v(voutn) v(dh) v(dl) v(xdut.p2)
tran 0.1n $&stop_time
wrdata linearity.txt v(clk) v(vinp) v(vinn) v(voutp) v(voutn) v(dh) v(dl) v(xdut.p2)
.endc
.end
