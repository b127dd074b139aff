.subckt cmfb voutp voutn xp xn vcm vtcm vbhcm vblcm p1 p1b p2 p2b vdd vss

* SENSE, POSITIVE HALF
XMSNP sensep p2 voutp vss sg13_lv_nmos w=0.65u l=0.13u ng=1 ad=0.221p as=0.221p pd=1.98u ps=1.98u ; sense switch, 0.1 ns on Csense
XMSPP sensep p2b voutp vdd sg13_lv_pmos w=1.3u l=0.13u ng=1 ad=0.442p as=0.442p pd=3.28u ps=3.28u ; sense switch, 0.1 ns on Csense
XMRNP sensep p1 vcm vss sg13_lv_nmos w=0.65u l=0.13u ng=1 ad=0.221p as=0.221p pd=1.98u ps=1.98u ; plate reset to vcm, 0.1 ns
XMRPP sensep p1b vcm vdd sg13_lv_pmos w=1.3u l=0.13u ng=1 ad=0.442p as=0.442p pd=3.28u ps=3.28u ; plate reset to vcm, 0.1 ns
XCSP y sensep cap_cmim w=5.72u l=5.72u ; Csense 50 fF, 1/12 of Cf
XCIP xp cmo cap_cmim w=9.95u l=9.95u ; Cinj 150 fF, +-135 mV output range

* SENSE, NEGATIVE HALF
XMSNN sensen p2 voutn vss sg13_lv_nmos w=0.65u l=0.13u ng=1 ad=0.221p as=0.221p pd=1.98u ps=1.98u ; sense switch, 0.1 ns on Csense
XMSPN sensen p2b voutn vdd sg13_lv_pmos w=1.3u l=0.13u ng=1 ad=0.442p as=0.442p pd=3.28u ps=3.28u ; sense switch, 0.1 ns on Csense
XMRNN sensen p1 vcm vss sg13_lv_nmos w=0.65u l=0.13u ng=1 ad=0.221p as=0.221p pd=1.98u ps=1.98u ; plate reset to vcm, 0.1 ns
XMRPN sensen p1b vcm vdd sg13_lv_pmos w=1.3u l=0.13u ng=1 ad=0.442p as=0.442p pd=3.28u ps=3.28u ; plate reset to vcm, 0.1 ns
XCSN y sensen cap_cmim w=5.72u l=5.72u ; Csense 50 fF, 1/12 of Cf
XCIN xn cmo cap_cmim w=9.95u l=9.95u ; Cinj 150 fF, +-135 mV output range

* RESETS
* y is reset to ringamp_cm's own trip node rather than to vtcm, because a replica's offset
* would reach the output common mode. vtcm stays on the port list but is not used here.
XMYN y p1 trip vss sg13_lv_nmos w=0.31u l=0.13u ng=1 ad=0.1054p as=0.1054p pd=1.3u ps=1.3u ; y reset to the trip node, 0.5 ns on 120 fF
XMYP y p1b trip vdd sg13_lv_pmos w=0.62u l=0.13u ng=1 ad=0.2108p as=0.2108p pd=1.92u ps=1.92u ; y reset to the trip node, 0.5 ns on 120 fF
XMON cmo p1 vcm vss sg13_lv_nmos w=0.78u l=0.13u ng=1 ad=0.2652p as=0.2652p pd=2.24u ps=2.24u ; cmo reset, 0.5 ns on 300 fF
XMOP cmo p1b vcm vdd sg13_lv_pmos w=1.56u l=0.13u ng=1 ad=0.5304p as=0.5304p pd=3.8u ps=3.8u ; cmo reset, 0.5 ns on 300 fF

* AMPLIFIER
xamp y cmo trip vbhcm vblcm p2 p2b vdd vss ringamp_cm

* WIRE LOADS
Cwy y vss 3f
Cwtrip trip vss 2f
Cwcmo cmo vss 5f
Cwsensep sensep vss 2f
Cwsensen sensen vss 2f

.ends cmfb
