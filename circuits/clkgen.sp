.subckt clkgen clk p1 p1b p1e p1eb p2 p2b p2d st vdd vss

* TRACK PHASE
* p1eb rises one gate after clk falls: it strobes the comparators and opens the x switch, so
* it is the sampling instant. It falls only once p2b is up, so p1e never overlaps p2.
XNGEa p1eb clk strobemid vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; strobe gate, drives 26 fF (assumed) within 50 ps
XNGEb strobemid p2b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; strobe gate, drives 26 fF (assumed) within 50 ps
XPGEa p1eb clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; strobe gate, drives 26 fF (assumed) within 50 ps
XPGEb p1eb p2b vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; strobe gate, drives 26 fF (assumed) within 50 ps
XNDP1E p1e p1eb vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; drives 56 fF (assumed) within 50 ps
XPDP1E p1e p1eb vdd vdd sg13_lv_pmos w=4.0u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; drives 56 fF (assumed) within 50 ps
XNDST st p1 vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; comparator strobe, one gate after the inputs open, drives 60 fF (assumed) within 50 ps
XPDST st p1 vdd vdd sg13_lv_pmos w=4.0u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; comparator strobe, one gate after the inputs open, drives 60 fF (assumed) within 50 ps
XNDP1B p1b p1e vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; drives 76 fF (assumed) within 60 ps
XPDP1B p1b p1e vdd vdd sg13_lv_pmos w=4.0u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; drives 76 fF (assumed) within 60 ps
XNDP1 p1 p1b vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; drives 80 fF (assumed) within 60 ps
XPDP1 p1 p1b vdd vdd sg13_lv_pmos w=4.0u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; drives 80 fF (assumed) within 60 ps

* AMPLIFY PHASE
* p2 is high while p1late and clkdel both are. clkdel falls slowly through the 2 um device
* when clk rises, which holds p2 past the next stage's sample, and rises at once when clk falls.
* The next stage runs on the inverted clock, so its p1 rises a hold after clk falls. p1late
* rises through a copy of that hold after p1 falls, so p2 rises only once the next stage's
* track switches have closed and its plates do not load the outputs in the middle of a step.
XNO ovl p1 vss vss sg13_lv_nmos w=0.3u l=0.2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; non-overlap, p2 waits for p1 to fall
XPO ovl p1 vdd vdd sg13_lv_pmos w=0.6u l=0.2u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; non-overlap, p2 waits for p1 to fall
XNW trackwait ovl vss vss sg13_lv_nmos w=0.3u l=2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; copy of the hold, the next stage's p1 rises a hold after clk falls
XPW trackwait ovl vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; copy of the hold, fast reset when p1 rises
XNL p1late trackwait vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; margin, p2 rises after the next stage's track switches close
XPL p1late trackwait vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; margin, p2 rises after the next stage's track switches close
XNH clkdel clk vss vss sg13_lv_nmos w=0.3u l=2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; hold, slow fall keeps p2 up after clk rises
XPH clkdel clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; hold, fast rise frees p2 when clk falls
XNG2a p2pre p1late p2mid vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; amplify phase gate, its fall sets the non-overlap
XNG2b p2mid clkdel vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; amplify phase gate, its fall sets the non-overlap
XPG2a p2pre p1late vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; amplify phase gate, its fall sets the non-overlap
XPG2b p2pre clkdel vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; amplify phase gate, its fall sets the non-overlap
XNDP2 p2 p2pre vss vss sg13_lv_nmos w=3.0u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; drives 120 fF (assumed) within 60 ps
XPDP2 p2 p2pre vdd vdd sg13_lv_pmos w=6.0u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; drives 120 fF (assumed) within 60 ps
XNDP2B p2b p2 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u ; drives 108 fF (assumed) within 60 ps
XPDP2B p2b p2 vdd vdd sg13_lv_pmos w=5.0u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; drives 108 fF (assumed) within 60 ps

* DECISION DEADLINE
XNDP2D p2d p2b vss vss sg13_lv_nmos w=0.3u l=0.18u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; deadline, one slow gate after p2b
XPDP2D p2d p2b vdd vdd sg13_lv_pmos w=0.6u l=0.18u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; deadline, one slow gate after p2b

.ends clkgen
