* STAGE UNDER TEST
xdut vinp vinn voutp voutn dh dl clk dz0 dz1 dz2 dz3 vrefp vrefn vcm vdd 0 mdac

* CLOCK
* Track while clk is high, amplify while it is low. A deck stretches the amplify phase through tlow.
* The run opens with a short amplify phase, so the bootstrap capacitors are charged before the
* first sample.
.param thigh={0.5/fclk} tlow={0.5/fclk} tlead=3n
Vclk clk_source 0 pulse(0 {vdd} {tlead} 100p 100p {thigh - 100p} {thigh + tlow})

* NEXT STAGE LOAD
* Per half, the next stage's sampling network: a bootswitch into 600 fF cap_cmim plus 10 fF,
* with its bottom plate reset to vcm. Its switches run on a clkgen of its own whose clk is the
* inverted clock, as in a pipeline: it tracks from its p1 while clk is low and samples when its
* p1e falls, one gate after clk rises. The capacitors on its phases stand for the rest of the
* next stage. They make its p1 rise 1.07 ns after clkb rises, as the stage's own p1 rises 1.04 ns
* after clk (ss part at 27 C and 1.2 V).
xloadclock clkb loadp1 loadp1b loadp1e loadp1eb loadp2 loadp2b loadp2d loadst vddb 0 clkgen
xloadtrackp voutp loadplatep loadp1 loadp1b vddb 0 bootswitch
xloadtrackn voutn loadplaten loadp1 loadp1b vddb 0 bootswitch
XLOADCP loadxp loadplatep cap_cmim w=19.95u l=19.95u
XLOADCN loadxn loadplaten cap_cmim w=19.95u l=19.95u
xloadresetp loadcm loadxp loadp1e loadp1eb vddb 0 bootswitch
xloadresetn loadcm loadxn loadp1e loadp1eb vddb 0 bootswitch
XLOADQP voutp 0 cap_cmim w=2.53u l=2.53u
XLOADQN voutn 0 cap_cmim w=2.53u l=2.53u
Vloadcm loadcm 0 {vcm}
Cloadp1 loadp1 0 24f
Cloadp1b loadp1b 0 24f
Cloadp1e loadp1e 0 16f
Cloadp1eb loadp1eb 0 4f
Cloadp2 loadp2 0 40f
Cloadp2b loadp2b 0 40f
Cloadp2d loadp2d 0 8f
Cloadst loadst 0 24f

* SUPPLIES
.param ripple=0 ripple_start=0 supply_start=1 supply_ramp=1n
Vdd supply_ramp 0 pwl(0 {vdd * supply_start} {supply_ramp} {vdd})
Vripple vdd supply_ramp dc 0 sin(0 {ripple} 7e6 {ripple_start})
Vbench vddb 0 dc {vdd}

* REFERENCES, 20 OHM EACH
Vrefp refp_source 0 {vcm + vfs/4}
Rrefp refp_source vrefp 20
Vrefn refn_source 0 {vcm - vfs/4}
Rrefn refn_source vrefn 20
Vcm cm_source 0 {vcm}
Rcm cm_source vcm 20

* TRIM CODE
Vdz0 dz0 0 {vdd * dzb0}
Vdz1 dz1 0 {vdd * dzb1}
Vdz2 dz2 0 {vdd * dzb2}
Vdz3 dz3 0 {vdd * dzb3}

* INPUT, 50 OHM EACH HALF
Rinp inp_source vinp 50
Rinn inn_source vinn 50

* CLOCK DRIVER
XDRVP1 clk_mid clk_source vddb vddb sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XDRVN1 clk_mid clk_source 0 0 sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XDRVP2 clk clk_mid vddb vddb sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
XDRVN2 clk clk_mid 0 0 sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u
XDRVP3 clkb clk vddb vddb sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
XDRVN3 clkb clk 0 0 sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u
