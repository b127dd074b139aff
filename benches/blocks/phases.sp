* STAGE AND NEXT-STAGE PHASES
* The stage's phases come from its clkgen and the next stage's from a clkgen of its own on the
* inverted clock, as in a pipeline. The capacitors stand for the rest of the next stage on its
* phases, as in the stage fixture. The DAC plates switch 1.4 ns after p2 (pd, pdb), and settle crosses mid-rail tsettle
* after p2 does, which marks the settling instant for the measurements.
.subckt phases clk p1 p1b p1e p1eb p2 p2b nextp1 nextp1b nextp2 nextp2b pd pdb settle vdd
xclock clk p1 p1b p1e p1eb p2 p2b p2d st vdd 0 clkgen
XPB clkb clk vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
XNB clkb clk 0 0 sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u
xnext clkb nextp1 nextp1b nextp1e nextp1eb nextp2 nextp2b nextp2d nextst vdd 0 clkgen
cnextp1 nextp1 0 24f
cnextp1b nextp1b 0 24f
cnextp1e nextp1e 0 16f
cnextp1eb nextp1eb 0 4f
cnextp2 nextp2 0 40f
cnextp2b nextp2b 0 40f
cnextp2d nextp2d 0 8f
cnextst nextst 0 24f

* The clkgen latches give the DC solver no unique start at ss_cold, so the deck's starting
* state (clk high) is given as guesses.
.nodeset v(p1)={vdd} v(p1b)=0 v(p1e)={vdd} v(p1eb)=0 v(p2)=0 v(p2b)={vdd} v(clkb)=0
.nodeset v(nextp1)=0 v(nextp1b)={vdd} v(nextp1e)=0 v(nextp1eb)={vdd} v(nextp2)={vdd} v(nextp2b)=0

* decision and settling instant
bsense sense 0 v=v(p2)
tdecide sense 0 decide 0 z0=50 td=1.4n
rdecide decide 0 50
bpd pd 0 v=v(decide)
bpdb pdb 0 v={vdd}-v(decide)
tsettle sense 0 settle 0 z0=50 td={tsettle}
rsettle settle 0 50
.ends phases
