common-mode loop: cmfb and ringamp_cm around two main half circuits
.include circuits/ringamp.sp
.include circuits/ringamp_cm.sp
.include circuits/tripref.sp
.include circuits/cmfb.sp
.include circuits/clkgen.sp
.include benches/blocks/phases.sp

.param vx27=0.48
.param vxcm27=0.40
.param slope=0.9e-3
.param slopecm=0.9e-3
.param tclk=1.5n
.param tr=100p
.param tlong=40n
.param tsettle=9n
.param tstop={tclk+tlong}
.options method=gear reltol=1e-4

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vddref vddref 0 {vdd}
vddcm vddcm 0 {vdd}
vcm vq 0 {vcm}
vrefp vrefp 0 {vcm+0.4}
vrefn vrefn 0 {vcm-0.4}

* TRIP REFERENCE AND BIAS LINES
* Main lines vt +- Vx and CMFB lines vtcm +- Vxcm, both falling 0.9 mV/K and clipped at the
* rails. Each stage below has its own 10 kohm and 1 pF per line in place of the bias generator.
xref vt vtcm vddref 0 tripref
bvbh vbhset 0 v = min(v(vt) + {vx27} - {slope}*(temper - 27), {vdd})
bvbl vblset 0 v = max(v(vt) - {vx27} + {slope}*(temper - 27), 0)
bvbhcm vbhcmset 0 v = min(v(vtcm) + {vxcm27} - {slopecm}*(temper - 27), {vdd})
bvblcm vblcmset 0 v = max(v(vtcm) - {vxcm27} + {slopecm}*(temper - 27), 0)

* CLOCK
* The deck starts from the operating point in p1 and runs one amplify phase held for tlong.
* Each stage below takes its phases from a phases block of its own.
vclk clk 0 pulse({vdd} 0 {tclk} {tr} {tr} 1)

* HALF CIRCUIT
* Cf 600 fF, Cs as two 300 fF halves with the dac block's switches (PMOS to vrefp, NMOS to
* vrefn), x reset to vt, and the next stage's 600 fF + 10 fF switched in on its own p1 from vpre.
.subckt half gap gan gbp gbn vrefp vrefn vt vbh vbl p1 p1b p1e p1eb p2 p2b nextp1 nextp1b nextp2 nextp2b vdd x out
+ params: vin=0 vpre=0
xamp x out vbh vbl p2 p2b vdd 0 ringamp

* sources
vsig sig0 0 {vin}
rsig sig0 sig 50
rrefp vrefp refp 20
rrefn vrefn refn 20
vpre pre 0 {vpre}

* capacitors
xcf x out cap_cmim w=19.95u l=19.95u
xcsa x platea cap_cmim w=14.09u l=14.09u
xcsb x plateb cap_cmim w=14.09u l=14.09u
xcl load 0 cap_cmim w=19.95u l=19.95u
ccmp load 0 10f
cwx x 0 4f
cwout out 0 10f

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

* DAC switches, the dac block's sizes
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

* STAGE
* Both halves, their own line networks and the cmfb parent. D sets the plates as the dac block
* does: +1 takes both plates of the positive half to vrefp and of the negative half to vrefn,
* 0 takes plate a to vrefp and plate b to vrefn in both halves.
.subckt stage pap pan pbp pbn nap nan nbp nbn vrefp vrefn vt vtcm vq vbhset vblset vbhcmset vblcmset
+ clk pd pdb settle vdd vddcm outp outn params: vind=0 vicm=0 vprep=0 vpren=0
xphases clk p1 p1b p1e p1eb p2 p2b nextp1 nextp1b nextp2 nextp2b pd pdb settle vdd phases
xp pap pan pbp pbn vrefp vrefn vt vbh vbl p1 p1b p1e p1eb p2 p2b nextp1 nextp1b nextp2 nextp2b vdd xp outp
+ half vin={vcm+vicm+vind/2} vpre={vprep}
xn nap nan nbp nbn vrefp vrefn vt vbh vbl p1 p1b p1e p1eb p2 p2b nextp1 nextp1b nextp2 nextp2b vdd xn outn
+ half vin={vcm+vicm-vind/2} vpre={vpren}
xcm outp outn xp xn cm vtcm vbhcm vblcm p1 p1b p2 p2b vddcm 0 cmfb

rcm vq cm 20
rbh vbhset vbh 10k
cbh vbh 0 1p
rbl vblset vbl 10k
cbl vbl 0 1p
rbhcm vbhcmset vbhcm 10k
cbhcm vbhcm 0 1p
rblcm vblcmset vblcm 10k
cblcm vblcm 0 1p
.ends stage

* INPUT SET
* Every load starts at the far extreme from its final value. full is the full-scale input, with
* both outputs at the ends of the swing, high and low are the stage's shifted levels (+-0.35 V
* at vcm +- 50 mV), mid ends at mid-scale, thp and thn sit on the two thresholds, decided +1 and 0.
*       positive half                       negative half
*       a                 b                 a                 b
*       p        n        p        n        p        n        p        n
xfull   pdbfull  0        pdbfull  0        vdd      pdfull   vdd      pdfull   vrefp vrefn vt vtcm vq vbhset vblset vbhcmset vblcmset
+ clk pdfull pdbfull settlefull vdd vddcm fullp fulln stage vind=0.8 vicm=0 vprep={vcm-0.4} vpren={vcm+0.4}
xhigh   pdbhigh  0        pdbhigh  0        vdd      pdhigh   vdd      pdhigh   vrefp vrefn vt vtcm vq vbhset vblset vbhcmset vblcmset
+ clk pdhigh pdbhigh settlehigh vdd vdd highp highn stage vind=0.35 vicm=0.05 vprep={vcm+0.4} vpren={vcm-0.4}
xlow    vdd      pdlow    vdd      pdlow    pdblow   0        pdblow   0        vrefp vrefn vt vtcm vq vbhset vblset vbhcmset vblcmset
+ clk pdlow pdblow settlelow vdd vdd lowp lown stage vind=-0.35 vicm=-0.05 vprep={vcm-0.4} vpren={vcm+0.4}
xmid    pdbmid   0        pdbmid   0        vdd      pdmid    vdd      pdmid    vrefp vrefn vt vtcm vq vbhset vblset vbhcmset vblcmset
+ clk pdmid pdbmid settlemid vdd vdd midp midn stage vind=0.4 vicm=0 vprep={vcm-0.4} vpren={vcm+0.4}
xthp    pdbthp   0        pdbthp   0        vdd      pdthp    vdd      pdthp    vrefp vrefn vt vtcm vq vbhset vblset vbhcmset vblcmset
+ clk pdthp pdbthp settlethp vdd vdd thpp thpn stage vind=0.2 vicm=0 vprep={vcm+0.4} vpren={vcm-0.4}
xthn    pdbthn   0        vdd      pdthn    pdbthn   0        vdd      pdthn    vrefp vrefn vt vtcm vq vbhset vblset vbhcmset vblcmset
+ clk pdthn pdbthn settlethn vdd vdd thnp thnn stage vind=-0.2 vicm=0 vprep={vcm+0.4} vpren={vcm-0.4}

.save v(fullp) v(fulln) v(highp) v(highn) v(lowp) v(lown) v(midp) v(midn) v(thpp) v(thpn) v(thnp) v(thnn)
.save v(settlefull) v(settlehigh) v(settlelow) v(settlemid) v(settlethp) v(settlethn)
.save v(xfull.xcm.cmo) v(xhigh.xcm.cmo) v(xlow.xcm.cmo) v(xmid.xcm.cmo) v(xthp.xcm.cmo) v(xthn.xcm.cmo)
.save i(vddcm)
.tran 10p {tstop}

* MEASUREMENTS
.param tend={tstop-10p}
.param tring={tstop-2.01n}
* output common mode at p2 + 9 ns, and its span over the last 2 ns
.meas tran full9 find par('(v(fullp)+v(fulln))/2') when v(settlefull)={vdd/2} rise=1
.meas tran fullmax max par('(v(fullp)+v(fulln))/2') from={tring} to={tend}
.meas tran fullmin min par('(v(fullp)+v(fulln))/2') from={tring} to={tend}
.meas tran high9 find par('(v(highp)+v(highn))/2') when v(settlehigh)={vdd/2} rise=1
.meas tran highmax max par('(v(highp)+v(highn))/2') from={tring} to={tend}
.meas tran highmin min par('(v(highp)+v(highn))/2') from={tring} to={tend}
.meas tran low9 find par('(v(lowp)+v(lown))/2') when v(settlelow)={vdd/2} rise=1
.meas tran lowmax max par('(v(lowp)+v(lown))/2') from={tring} to={tend}
.meas tran lowmin min par('(v(lowp)+v(lown))/2') from={tring} to={tend}
.meas tran midmax max par('(v(midp)+v(midn))/2') from={tring} to={tend}
.meas tran midmin min par('(v(midp)+v(midn))/2') from={tring} to={tend}
.meas tran thpmax max par('(v(thpp)+v(thpn))/2') from={tring} to={tend}
.meas tran thpmin min par('(v(thpp)+v(thpn))/2') from={tring} to={tend}
.meas tran thnmax max par('(v(thnp)+v(thnn))/2') from={tring} to={tend}
.meas tran thnmin min par('(v(thnp)+v(thnn))/2') from={tring} to={tend}

* correction held on cmo at p2 + 9 ns
.meas tran cmofull find v(xfull.xcm.cmo) when v(settlefull)={vdd/2} rise=1
.meas tran cmohigh find v(xhigh.xcm.cmo) when v(settlehigh)={vdd/2} rise=1
.meas tran cmolow find v(xlow.xcm.cmo) when v(settlelow)={vdd/2} rise=1
.meas tran cmomid find v(xmid.xcm.cmo) when v(settlemid)={vdd/2} rise=1
.meas tran cmothp find v(xthp.xcm.cmo) when v(settlethp)={vdd/2} rise=1
.meas tran cmothn find v(xthn.xcm.cmo) when v(settlethn)={vdd/2} rise=1

* cmfb supply in p1 and over the first 10 ns after clk falls
.meas tran icm1 find i(vddcm) at={tclk-0.5n}
.meas tran icm2 avg i(vddcm) from={tclk} to={tclk+10n}

* FIGURES
.meas tran cm_error_mid_mv param='1e3*(full9-vcm)'
.meas tran cm_error_high_mv param='1e3*(high9-vcm)'
.meas tran cm_error_low_mv param='1e3*(low9-vcm)'
.meas tran cm_error_mv param='1e3*max(abs(full9-vcm),max(abs(high9-vcm),abs(low9-vcm)))'
.meas tran ring_cm_mv param='1e3*max(fullmax-fullmin,max(highmax-highmin,max(lowmax-lowmin,max(midmax-midmin,max(thpmax-thpmin,thnmax-thnmin)))))'
.meas tran cmo_swing_mv param='1e3*max(abs(cmofull-vcm),max(abs(cmohigh-vcm),max(abs(cmolow-vcm),max(abs(cmomid-vcm),max(abs(cmothp-vcm),abs(cmothn-vcm))))))'
.meas tran cm_power_mw param='-1e3*vdd*(icm1+icm2)/2'
.end
