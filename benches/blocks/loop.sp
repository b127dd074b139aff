ringamp half circuits in closed loop, bias lines from the dead-zone bias
.include circuits/bias.sp
.include circuits/tripref.sp
.include circuits/dzladder.sp
.include circuits/dzbias.sp
.include circuits/clkgen.sp
.include benches/blocks/phases.sp

.param tclk=1.5n
.param tr=100p
.param tlong=40n
.param tsettle=9n
.options method=gear reltol=1e-4

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vcm vq 0 {vcm}
vrefp vrefp 0 {vcm+0.4}
vrefn vrefn 0 {vcm-0.4}
vdz0 dz0 0 {vdd*dzb0}
vdz1 dz1 0 {vdd*dzb1}
vdz2 dz2 0 {vdd*dzb2}
vdz3 dz3 0 {vdd*dzb3}

* CLOCKS
* One amplify phase from the p1 operating point, held for tlong. The residue at p2 + 9 ns
* does not depend on when p2 falls, so the same phase gives the settled value too.
vclk clk 0 pulse({vdd} 0 {tclk} {tr} {tr} 1)
xphases clk p1 p1b p1e p1eb p2 p2b nextp1 nextp1b nextp2 nextp2b pd pdb settle vdd phases

* HALF CIRCUIT
* Cf 600 fF, Cs as two 300 fF halves with the dac block's reference switches, 150 fF injection
* and 50 fF sense capacitors to a quiet node, and the next stage's 600 fF + 10 fF switched in
* on its own p1 from a precharge to vpre. A bench may set the four stage capacitors from the stage's
* own netlist through this one line.
.param cf_w=19.95u cf_l=19.95u csa_w=14.09u csa_l=14.09u csb_w=14.09u csb_l=14.09u ci_w=9.95u ci_l=9.95u
.subckt half gap gan gbp gbn vrefp vrefn vt vq vbh vbl p1 p1b p1e p1eb p2 p2b nextp1 nextp1b nextp2 nextp2b vdd out
+ params: vin=0 vpre=0
xamp x out vbh vbl p2 p2b vdd 0 ringamp

* sources
vsig sig0 0 {vin}
rsig sig0 sig 50
rrefp vrefp refp 20
rrefn vrefn refn 20
vpre pre 0 {vpre}

* capacitors
xcf x out cap_cmim w={cf_w} l={cf_l}
xcsa x platea cap_cmim w={csa_w} l={csa_l}
xcsb x plateb cap_cmim w={csb_w} l={csb_l}
xci x vq cap_cmim w={ci_w} l={ci_l}
xcy out vq cap_cmim w=5.7u l=5.7u
xcl load 0 cap_cmim w=19.95u l=19.95u
ccmp load 0 10f

* x reset
xnx x p1e vt 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpx x p1eb vt vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* output and plates track the input
xno out p1 sig 0 sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xpo out p1b sig vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xnsa platea p1 sig 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpsa platea p1b sig vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xnsb plateb p1 sig 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpsb plateb p1b sig vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* DAC switches
xpda platea gap refp vdd sg13_lv_pmos w=22u l=0.13u ng=4 ad=4.18p as=5.83p pd=23.52u ps=35.12u
xnda platea gan refn 0 sg13_lv_nmos w=12u l=0.13u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
xpdb plateb gbp refp vdd sg13_lv_pmos w=22u l=0.13u ng=4 ad=4.18p as=5.83p pd=23.52u ps=35.12u
xndb plateb gbn refn 0 sg13_lv_nmos w=12u l=0.13u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u

* next stage load
xnl load nextp1 out 0 sg13_lv_nmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
xpl load nextp1b out vdd sg13_lv_pmos w=16u l=0.13u ad=5.44p as=5.44p pd=32.68u ps=32.68u
xnp load nextp2 pre 0 sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xpp load nextp2b pre vdd sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
.ends half

* A pair of halves on one bias network, as the stage's two main ringamps share theirs.
.subckt pair gap1 gan1 gbp1 gbn1 gap2 gan2 gbp2 gbn2 dz0 dz1 dz2 dz3 vrefp vrefn vq p1 p1b p1e p1eb p2 p2b
+ nextp1 nextp1b nextp2 nextp2b vdd out1 out2 params: vin1=0 vpre1=0 vin2=0 vpre2=0
xbias dz0 dz1 dz2 dz3 vt vtcm vbh vbl vbhcm vblcm vdd 0 bias
xhalf1 gap1 gan1 gbp1 gbn1 vrefp vrefn vt vq vbh vbl p1 p1b p1e p1eb p2 p2b nextp1 nextp1b nextp2 nextp2b vdd out1
+ half vin={vin1} vpre={vpre1}
xhalf2 gap2 gan2 gbp2 gbn2 vrefp vrefn vt vq vbh vbl p1 p1b p1e p1eb p2 p2b nextp1 nextp1b nextp2 nextp2b vdd out2
+ half vin={vin2} vpre={vpre2}
.ends pair

* STEP
* pairs.sp places the pair of one step of the bench's step table, so that the clkgens carry the
* load of one stage.
.include pairs.sp

.tran 10p {tclk+tlong}
.end
