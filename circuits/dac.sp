.subckt dac qh vh ql vl p2 p2d vrefp vrefn pa pb na nb dh dl vdd vss

* PHASE COMPLEMENTS
XNIDB p2db p2d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; deadline complement
XPIDB p2db p2d vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; deadline complement
XNIPB p2nb p2 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; amplify phase complement
XPIPB p2nb p2 vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; amplify phase complement

* UPPER DECISION
* dh = vh AND qh while p2d is low, held from p2d on. An undecided comparator
* leaves dh = 0, and the comparator's reset clears it after p2.
XNGSHa sh vh gshm vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; valid and decision
XNGSHb gshm qh vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; valid and decision
XPGSHa sh vh vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; valid and decision
XPGSHb sh qh vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; valid and decision
XPCKH1 ckhp p2d vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; latch input, open while p2d is low
XPCKH2 mh sh ckhp vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; latch input, open while p2d is low
XNCKH2 mh sh ckhn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; latch input, open while p2d is low
XNCKH1 ckhn p2db vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; latch input, open while p2d is low
XNIH1 dhb mh vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; latch output
XPIH1 dhb mh vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; latch output
XNIH2 dh dhb vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; latch output, drives the pin
XPIH2 dh dhb vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; latch output, drives the pin
XPKPH1 kphp p2db vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; latch keeper, holds from p2d
XPKPH2 mh dhb kphp vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; latch keeper, holds from p2d
XNKPH2 mh dhb kphn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; latch keeper, holds from p2d
XNKPH1 kphn p2d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; latch keeper, holds from p2d

* LOWER DECISION
* dl = NOT (vl AND NOT ql), so an undecided comparator leaves dl = 1. The latch node holds
* the complement here, so the pin driver comes first.
XNIQL qlb ql vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; decision complement
XPIQL qlb ql vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; decision complement
XNGSLa sl vl gslm vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; valid and decision
XNGSLb gslm qlb vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; valid and decision
XPGSLa sl vl vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; valid and decision
XPGSLb sl qlb vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; valid and decision
XPCKL1 cklp p2d vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; latch input, open while p2d is low
XPCKL2 ml sl cklp vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; latch input, open while p2d is low
XNCKL2 ml sl ckln vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; latch input, open while p2d is low
XNCKL1 ckln p2db vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; latch input, open while p2d is low
XNIL1 dl ml vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; latch output, drives the pin
XPIL1 dl ml vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; latch output, drives the pin
XNIL2 dlb dl vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; latch output
XPIL2 dlb dl vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; latch output
XPKPL1 kplp p2db vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; latch keeper, holds from p2d
XPKPL2 ml dl kplp vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; latch keeper, holds from p2d
XNKPL2 ml dl kpln vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; latch keeper, holds from p2d
XNKPL1 kpln p2d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; latch keeper, holds from p2d

* SWITCH ENABLES
* An enable rises in p2 once its comparator is valid, or at p2d. valid is delayed
* so the enable never runs ahead of the latched decision.
XNVH1 vh1 vh vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; valid delay, the enable follows the latched data
XPVH1 vh1 vh vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; valid delay, the enable follows the latched data
XNVH2 vhd vh1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; valid delay, the enable follows the latched data
XPVH2 vhd vh1 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; valid delay, the enable follows the latched data
XNGOHa oh vhd vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; valid or deadline
XNGOHb oh p2d vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; valid or deadline
XPGOHa gohm vhd vdd vdd sg13_lv_pmos w=3.0u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; valid or deadline
XPGOHb oh p2d gohm vdd sg13_lv_pmos w=3.0u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; valid or deadline
XNGEHa enh p2nb vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; enable, drives two switch gates
XNGEHb enh oh vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; enable, drives two switch gates
XPGEHa gehm p2nb vdd vdd sg13_lv_pmos w=6.0u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; enable, drives two switch gates
XPGEHb enh oh gehm vdd sg13_lv_pmos w=6.0u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; enable, drives two switch gates
XNIEH enhb enh vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; enable complement, drives two switch gates
XPIEH enhb enh vdd vdd sg13_lv_pmos w=4.0u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; enable complement, drives two switch gates
XNVL1 vl1 vl vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; valid delay, the enable follows the latched data
XPVL1 vl1 vl vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; valid delay, the enable follows the latched data
XNVL2 vld vl1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; valid delay, the enable follows the latched data
XPVL2 vld vl1 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; valid delay, the enable follows the latched data
XNGOLa ol vld vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; valid or deadline
XNGOLb ol p2d vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; valid or deadline
XPGOLa golm vld vdd vdd sg13_lv_pmos w=3.0u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; valid or deadline
XPGOLb ol p2d golm vdd sg13_lv_pmos w=3.0u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; valid or deadline
XNGELa enl p2nb vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; enable, drives two switch gates
XNGELb enl ol vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; enable, drives two switch gates
XPGELa gelm p2nb vdd vdd sg13_lv_pmos w=6.0u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; enable, drives two switch gates
XPGELb enl ol gelm vdd sg13_lv_pmos w=6.0u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; enable, drives two switch gates
XNIEL enlb enl vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; enable complement, drives two switch gates
XPIEL enlb enl vdd vdd sg13_lv_pmos w=4.0u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; enable complement, drives two switch gates

* PLATE SWITCHES
* pb follows dh and pa follows dl; the n half takes the complements.
XNGPPAa gppa enl gppam vss sg13_lv_nmos w=3.0u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; PMOS switch gate
XNGPPAb gppam dl vss vss sg13_lv_nmos w=3.0u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; PMOS switch gate
XPGPPAa gppa enl vdd vdd sg13_lv_pmos w=3.0u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; PMOS switch gate
XPGPPAb gppa dl vdd vdd sg13_lv_pmos w=3.0u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; PMOS switch gate
XNGNPAa gnpa enlb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; NMOS switch gate
XNGNPAb gnpa dl vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; NMOS switch gate
XPGNPAa gnpam enlb vdd vdd sg13_lv_pmos w=6.0u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; NMOS switch gate
XPGNPAb gnpa dl gnpam vdd sg13_lv_pmos w=6.0u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; NMOS switch gate
XSPPA pa gppa vrefp vdd sg13_lv_pmos w=22u l=0.13u ng=4 ad=4.18p as=5.83p pd=23.52u ps=35.12u ; 400 ohm at ss_cold, 300 fF plate
XSNPA pa gnpa vrefn vss sg13_lv_nmos w=12u l=0.13u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u ; 400 ohm at ss_cold, 300 fF plate
XNGPPBa gppb enh gppbm vss sg13_lv_nmos w=3.0u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; PMOS switch gate
XNGPPBb gppbm dh vss vss sg13_lv_nmos w=3.0u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; PMOS switch gate
XPGPPBa gppb enh vdd vdd sg13_lv_pmos w=3.0u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; PMOS switch gate
XPGPPBb gppb dh vdd vdd sg13_lv_pmos w=3.0u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; PMOS switch gate
XNGNPBa gnpb enhb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; NMOS switch gate
XNGNPBb gnpb dh vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; NMOS switch gate
XPGNPBa gnpbm enhb vdd vdd sg13_lv_pmos w=6.0u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; NMOS switch gate
XPGNPBb gnpb dh gnpbm vdd sg13_lv_pmos w=6.0u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; NMOS switch gate
XSPPB pb gppb vrefp vdd sg13_lv_pmos w=22u l=0.13u ng=4 ad=4.18p as=5.83p pd=23.52u ps=35.12u ; 400 ohm at ss_cold, 300 fF plate
XSNPB pb gnpb vrefn vss sg13_lv_nmos w=12u l=0.13u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u ; 400 ohm at ss_cold, 300 fF plate
XNGPNAa gpna enl gpnam vss sg13_lv_nmos w=3.0u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; PMOS switch gate
XNGPNAb gpnam dlb vss vss sg13_lv_nmos w=3.0u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; PMOS switch gate
XPGPNAa gpna enl vdd vdd sg13_lv_pmos w=3.0u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; PMOS switch gate
XPGPNAb gpna dlb vdd vdd sg13_lv_pmos w=3.0u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; PMOS switch gate
XNGNNAa gnna enlb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; NMOS switch gate
XNGNNAb gnna dlb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; NMOS switch gate
XPGNNAa gnnam enlb vdd vdd sg13_lv_pmos w=6.0u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; NMOS switch gate
XPGNNAb gnna dlb gnnam vdd sg13_lv_pmos w=6.0u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; NMOS switch gate
XSPNA na gpna vrefp vdd sg13_lv_pmos w=22u l=0.13u ng=4 ad=4.18p as=5.83p pd=23.52u ps=35.12u ; 400 ohm at ss_cold, 300 fF plate
XSNNA na gnna vrefn vss sg13_lv_nmos w=12u l=0.13u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u ; 400 ohm at ss_cold, 300 fF plate
XNGPNBa gpnb enh gpnbm vss sg13_lv_nmos w=3.0u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; PMOS switch gate
XNGPNBb gpnbm dhb vss vss sg13_lv_nmos w=3.0u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; PMOS switch gate
XPGPNBa gpnb enh vdd vdd sg13_lv_pmos w=3.0u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; PMOS switch gate
XPGPNBb gpnb dhb vdd vdd sg13_lv_pmos w=3.0u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; PMOS switch gate
XNGNNBa gnnb enhb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; NMOS switch gate
XNGNNBb gnnb dhb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; NMOS switch gate
XPGNNBa gnnbm enhb vdd vdd sg13_lv_pmos w=6.0u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; NMOS switch gate
XPGNNBb gnnb dhb gnnbm vdd sg13_lv_pmos w=6.0u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; NMOS switch gate
XSPNB nb gpnb vrefp vdd sg13_lv_pmos w=22u l=0.13u ng=4 ad=4.18p as=5.83p pd=23.52u ps=35.12u ; 400 ohm at ss_cold, 300 fF plate
XSNNB nb gnnb vrefn vss sg13_lv_nmos w=12u l=0.13u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u ; 400 ohm at ss_cold, 300 fF plate

.ends dac
