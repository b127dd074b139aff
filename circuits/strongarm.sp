.subckt strongarm inp inn thp thn ck q valid vdd vss

* INPUT PAIRS
* The left branch sums inp and thn, the right inn and thp, so the left wins when
* inp - inn > thp - thn.
XMT tail ck vss vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u ; tail, strong so the inputs see their full gate drive at ss_cold
XMI1 dl inp tail vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u ; input, 15 mV offset sigma with margin
XMH1 dl thn tail vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u ; input, 15 mV offset sigma with margin
XMI2 dr inn tail vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u ; input, 15 mV offset sigma with margin
XMH2 dr thp tail vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u ; input, 15 mV offset sigma with margin

* LATCH
XMNL ol or dl vss sg13_lv_nmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; latch
XMNR or ol dr vss sg13_lv_nmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; latch
XMPL ol or vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; latch
XMPR or ol vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; latch

* RESET
XMRL ol ck vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; output reset
XMRR or ck vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; output reset
XMRDL dl ck vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; input drain reset
XMRDR dr ck vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; input drain reset

* OUTPUT INVERTERS
* Both latch sides see the same inverter load; a direct SR load gave several mV of memory
* from one decision to the next. The low threshold keeps a metastable latch, both sides
* mid-rail, from setting anything.
XNSL sl ol vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; output inverter, low threshold, equal load on both sides
XPSL sl ol vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; output inverter, low threshold, equal load on both sides
XNSR sr or vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; output inverter, low threshold, equal load on both sides
XPSR sr or vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; output inverter, low threshold, equal load on both sides

* SR LATCH
* sl sets q and sr resets it. The latch is also cleared in every reset phase, so it starts each
* decision from the same state, and q has settled before valid rises: q = 1 comes through the
* latch ahead of valid, and q = 0 is already there.
XNQS qb sl vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; set, overpowers the keeper
XNQK qb q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; keeper, minimum
XPQK qb q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; keeper, minimum
XPQR qb ck vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; clear in reset, overpowers the keeper
XNQR q sr vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; reset by sr, overpowers the q driver
XNQ q qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; q driver, 5 fF of DAC input
XPQ q qb vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; q driver, 5 fF of DAC input

* VALID
* valid follows q when it rises and sr when q stays low.
XNV1 validb q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; decision detect
XNV2 validb sr vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; decision detect
XPV1 validb q pv vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; decision detect, sr sees the load that sl sees
XPV2 pv sr vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; decision detect, sr sees the load that sl sees
XNV3 valid validb vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; valid driver, 8 fF of DAC input
XPV3 valid validb vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; valid driver, 8 fF of DAC input

.ends strongarm
