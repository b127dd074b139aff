.subckt core vinp vinn voutp voutn pa pb na nb dz0 dz1 dz2 dz3 p1 p1b p1e p1eb p2 p2b vcm vdd vss

* BIAS
xbias dz0 dz1 dz2 dz3 vt vtcm vbh vbl vbhcm vblcm vdd vss bias

* POSITIVE HALF
xtrackfp vinp voutp p1 p1b vdd vss bootswitch
xtrackap vinp pa p1 p1b vdd vss bootswitch
xtrackbp vinp pb p1 p1b vdd vss bootswitch
xresetp vt xp p1e p1eb vdd vss bootswitch
XCFP xp voutp cap_cmim w=19.95u l=19.95u ; Cf 600 fF, noise budget at ff_hot
XCAP xp pa cap_cmim w=14.09u l=14.09u ; Cs_a 300 fF, Cs = Cf for a gain of 2
XCBP xp pb cap_cmim w=14.09u l=14.09u ; Cs_b 300 fF, Cs = Cf for a gain of 2
xampp xp voutp vbh vbl p2 p2b vdd vss ringamp

* NEGATIVE HALF
xtrackfn vinn voutn p1 p1b vdd vss bootswitch
xtrackan vinn na p1 p1b vdd vss bootswitch
xtrackbn vinn nb p1 p1b vdd vss bootswitch
xresetn vt xn p1e p1eb vdd vss bootswitch
XCFN xn voutn cap_cmim w=19.95u l=19.95u ; Cf 600 fF, noise budget at ff_hot
XCAN xn na cap_cmim w=14.09u l=14.09u ; Cs_a 300 fF, Cs = Cf for a gain of 2
XCBN xn nb cap_cmim w=14.09u l=14.09u ; Cs_b 300 fF, Cs = Cf for a gain of 2
xampn xn voutn vbh vbl p2 p2b vdd vss ringamp

* COMMON MODE
xcm voutp voutn xp xn vcm vtcm vbhcm vblcm p1 p1b p2 p2b vdd vss cmfb

* WIRE LOADS
Cwxp xp vss 4f
Cwxn xn vss 4f
Cwoutp voutp vss 10f
Cwoutn voutn vss 10f
Cwpa pa vss 5f
Cwpb pb vss 5f
Cwna na vss 5f
Cwnb nb vss 5f
Cwvbh vbh vss 10f
Cwvbl vbl vss 10f
Cwvt vt vss 10f

.ends core
