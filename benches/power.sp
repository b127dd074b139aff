stage power: average supply current over six conversions
.include circuits/subadc.sp
.include circuits/cmfb.sp
.include circuits/core.sp
.include circuits/mdac.sp
.include benches/fixture.sp
.param T={1/fclk}
.csparam stop_time={8*T+0.200n}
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
+ {8*T+0.100n} {vdd})
Vinp inp_source 0 pwl(
+ 0 {vcm+0.0000} {1*T+0.400n} {vcm+0.0000}
+ {1*T+0.500n} {vcm+0.0000} {2*T+0.400n} {vcm+0.0000}
+ {2*T+0.500n} {vcm+0.3000} {3*T+0.400n} {vcm+0.3000}
+ {3*T+0.500n} {vcm-0.3000} {4*T+0.400n} {vcm-0.3000}
+ {4*T+0.500n} {vcm+0.0500} {5*T+0.400n} {vcm+0.0500}
+ {5*T+0.500n} {vcm-0.0500} {6*T+0.400n} {vcm-0.0500}
+ {6*T+0.500n} {vcm+0.1750} {7*T+0.400n} {vcm+0.1750}
+ {7*T+0.500n} {vcm-0.1750})
Vinn inn_source 0 pwl(
+ 0 {vcm+0.0000} {1*T+0.400n} {vcm+0.0000}
+ {1*T+0.500n} {vcm+0.0000} {2*T+0.400n} {vcm+0.0000}
+ {2*T+0.500n} {vcm-0.3000} {3*T+0.400n} {vcm-0.3000}
+ {3*T+0.500n} {vcm+0.3000} {4*T+0.400n} {vcm+0.3000}
+ {4*T+0.500n} {vcm-0.0500} {5*T+0.400n} {vcm-0.0500}
+ {5*T+0.500n} {vcm+0.0500} {6*T+0.400n} {vcm+0.0500}
+ {6*T+0.500n} {vcm-0.1750} {7*T+0.400n} {vcm-0.1750}
+ {7*T+0.500n} {vcm+0.1750})

.control
save v(clk) i(vdd)
tran 0.1n $&stop_time
wrdata power.txt v(clk) i(vdd)
.endc
.end
