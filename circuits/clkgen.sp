.subckt clkgen clk p1 p1b p1e p1eb p2 p2b p2d vdd vss

* TRACK PHASE
* The strobe p1eb rises one gate after clk falls; it also opens the x switch, so it is
* the sampling instant. p1e may rise only after p2 has fallen and the release chain has passed.
XNGEa p1eb clk gem vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u ; track gate, drives p1eb (58 fF) one gate after clk
XNGEb gem p2xb vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u ; track gate, drives p1eb (58 fF) one gate after clk
XPGEa p1eb clk vdd vdd sg13_lv_pmos w=5.0u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; track gate, drives p1eb (58 fF) one gate after clk
XPGEb p1eb p2xb vdd vdd sg13_lv_pmos w=5.0u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; track gate, drives p1eb (58 fF) one gate after clk
XNDP1E p1e p1eb vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; drives 40 fF (assumed) within 60 ps
XPDP1E p1e p1eb vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; drives 40 fF (assumed) within 60 ps
XNT1 p1r p1eb vss vss sg13_lv_nmos w=0.3u l=0.35u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; p1 falls after p1e
XPT1 p1r p1eb vdd vdd sg13_lv_pmos w=0.6u l=0.35u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; p1 falls after p1e
XNDP1B p1b p1r vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; drives 72 fF (assumed) within 60 ps
XPDP1B p1b p1r vdd vdd sg13_lv_pmos w=3.0u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; drives 72 fF (assumed) within 60 ps
XNDP1 p1 p1b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; drives 60 fF (assumed) within 60 ps
XPDP1 p1 p1b vdd vdd sg13_lv_pmos w=3.0u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; drives 60 fF (assumed) within 60 ps

* AMPLIFY PHASE
* p2 rises once p1 has fallen and the overlap chain has passed, and falls only after
* clk has been high for the hold chain, so the next stage samples while p2 still drives.
XNH1 h1 clk vss vss sg13_lv_nmos w=0.3u l=0.35u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; p2 held past the next stage's sample
XPH1 h1 clk vdd vdd sg13_lv_pmos w=0.6u l=0.35u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; p2 held past the next stage's sample
XNH2 cd h1 vss vss sg13_lv_nmos w=0.3u l=0.35u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; p2 held past the next stage's sample
XPH2 cd h1 vdd vdd sg13_lv_pmos w=0.6u l=0.35u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; p2 held past the next stage's sample
XNGHa chb clk ghm vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; hold
XNGHb ghm cd vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; hold
XPGHa chb clk vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; hold
XPGHb chb cd vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; hold
XNIH chold chb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; hold
XPIH chold chb vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; hold
XNO1 o1 p1r vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; non-overlap between p1 and p2
XPO1 o1 p1r vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; non-overlap between p1 and p2
XNO2 o2 o1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; non-overlap between p1 and p2
XPO2 o2 o1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; non-overlap between p1 and p2
XNO3 o3 o2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; non-overlap between p1 and p2
XPO3 o3 o2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; non-overlap between p1 and p2
XNO4 o4 o3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; non-overlap between p1 and p2
XPO4 o4 o3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; non-overlap between p1 and p2
XNO5 o5 o4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; non-overlap between p1 and p2
XPO5 o5 o4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; non-overlap between p1 and p2
XNO6 p1n o5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; non-overlap between p1 and p2
XPO6 p1n o5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; non-overlap between p1 and p2
XNG2a p2r chold vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; amplify phase, drives the p2 drivers and both chains
XNG2b p2r p1n vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; amplify phase, drives the p2 drivers and both chains
XPG2a g2m chold vdd vdd sg13_lv_pmos w=4.0u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; amplify phase, drives the p2 drivers and both chains
XPG2b p2r p1n g2m vdd sg13_lv_pmos w=4.0u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; amplify phase, drives the p2 drivers and both chains
XNDP2B p2b p2r vss vss sg13_lv_nmos w=3.0u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; drives 120 fF (assumed) within 60 ps
XPDP2B p2b p2r vdd vdd sg13_lv_pmos w=6.0u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; drives 120 fF (assumed) within 60 ps
XNDP2 p2 p2b vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u ; drives 100 fF (assumed) within 60 ps
XPDP2 p2 p2b vdd vdd sg13_lv_pmos w=5.0u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; drives 100 fF (assumed) within 60 ps
XNX1 p2xb p2r vss vss sg13_lv_nmos w=0.3u l=0.35u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; non-overlap between p2 and p1e
XPX1 p2xb p2r vdd vdd sg13_lv_pmos w=0.6u l=0.35u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; non-overlap between p2 and p1e

* DECISION DEADLINE
* p2d rises a deadline chain after p2 and falls with it.
XNL1 l1 p2r vss vss sg13_lv_nmos w=0.3u l=0.35u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; decision deadline after p2
XPL1 l1 p2r vdd vdd sg13_lv_pmos w=0.6u l=0.35u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; decision deadline after p2
XNL2 l2 l1 vss vss sg13_lv_nmos w=0.3u l=0.35u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; decision deadline after p2
XPL2 l2 l1 vdd vdd sg13_lv_pmos w=0.6u l=0.35u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; decision deadline after p2
XNL3 l3 l2 vss vss sg13_lv_nmos w=0.3u l=0.35u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; decision deadline after p2
XPL3 l3 l2 vdd vdd sg13_lv_pmos w=0.6u l=0.35u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; decision deadline after p2
XNL4 p2dd l3 vss vss sg13_lv_nmos w=0.3u l=0.35u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; decision deadline after p2
XPL4 p2dd l3 vdd vdd sg13_lv_pmos w=0.6u l=0.35u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; decision deadline after p2
XNGDa p2dn p2r gdm vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; deadline
XNGDb gdm p2dd vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; deadline
XPGDa p2dn p2r vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; deadline
XPGDb p2dn p2dd vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; deadline
XNDP2D p2d p2dn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; drives 20 fF (assumed) within 60 ps
XPDP2D p2d p2dn vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; drives 20 fF (assumed) within 60 ps

.ends clkgen
