ringamp half-circuit closed-loop settling over the pipeline step set
.include circuits/ringamp.sp
.include circuits/tripref.sp
.include circuits/clkgen.sp
.include benches/blocks/phases.sp

* Vx27 of the typical part's trimmed code 2
.param vx27=0.45
.param slope=0.9e-3
.param tclk=1.5n
.param tr=100p
.param tlong=40n
.param tsettle=9n
.param tstop={tclk+tlong}
.options method=gear reltol=1e-4

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vddref vddref 0 {vdd}
vcm vq 0 {vcm}
vrefp vrefp 0 {vcm+0.4}
vrefn vrefn 0 {vcm-0.4}
vddlp vddlp 0 {vdd}
vddln vddln 0 {vdd}

* TRIP REFERENCE AND DEAD-ZONE LINES
* The lines follow vt +- Vx with Vx falling 0.9 mV/K, clipped at the rails. Each half gets its
* own line network (1 pF against about 5 fF of switched gate, 10 ns of recovery), so that ten
* halves on one bench do not add their droops.
xref vt vtcm vddref 0 tripref
bvbh vbhset 0 v = min(v(vt) + {vx27} - {slope}*(temper - 27), {vdd})
bvbl vblset 0 v = max(v(vt) - {vx27} + {slope}*(temper - 27), 0)

* CLOCK
* The deck starts from the operating point in p1 and runs one amplify phase held for tlong.
* The residue at p2 + 9 ns does not depend on when p2 falls, so the same phase gives both
* the settled value and the value at the settling instant. Each half takes its phases from a
* phases block of its own.
vclk clk 0 pulse({vdd} 0 {tclk} {tr} {tr} 1)

* HALF CIRCUIT
* Cf 600 fF, Cs as two 300 fF halves, each with a PMOS to vrefp and an NMOS to vrefn as in the
* dac block, 150 fF injection and 50 fF sense capacitors to a quiet node, and the next stage's
* 600 fF + 10 fF switched in on its own p1 from a precharge to vpre.
.subckt half gap gan gbp gbn vrefp vrefn vt vq vbhset vblset clk pd pdb settle vdd vdda out params: vin=0 vpre=0
xphases clk p1 p1b p1e p1eb p2 p2b nextp1 nextp1b nextp2 nextp2b pd pdb settle vdd phases
xamp x outa vbh vbl p2 p2b vdda 0 ringamp
vsense outa out 0

* sources
vsig sig0 0 {vin}
rsig sig0 sig 50
rrefp vrefp refp 20
rrefn vrefn refn 20
vpre pre 0 {vpre}
rbh vbhset vbh 10k
cbh vbh 0 1p
rbl vblset vbl 10k
cbl vbl 0 1p

* capacitors
xcf x out cap_cmim w=19.95u l=19.95u
xcsa x platea cap_cmim w=14.09u l=14.09u
xcsb x plateb cap_cmim w=14.09u l=14.09u
xci x vq cap_cmim w=9.94u l=9.94u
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

* STEP SET
* A plate's PMOS gate on its half's pdb takes it to vrefp, its NMOS gate on pd to vrefn, and vdd or 0 holds
* that switch off. Each half settles to 2 vin - (va + vb)/2, and a pair of halves covers both signs.
* The small step's load starts at its final value, every other load at the far extreme.
*    plate a       plate b
*    p      n      p      n
xlp  vdd    pdlp   vdd    pdlp   vrefp vrefn vt vq vbhset vblset clk pdlp pdblp settlelp vdd vddlp olp half vin={vcm} vpre={vcm-0.4}
xln  pdbln  0      pdbln  0      vrefp vrefn vt vq vbhset vblset clk pdln pdbln settleln vdd vddln oln half vin={vcm} vpre={vcm+0.4}
xsp  pdbsp  0      vdd    pdsp   vrefp vrefn vt vq vbhset vblset clk pdsp pdbsp settlesp vdd vdd   osp half vin={vcm+5m} vpre={vcm+10m}
xsn  pdbsn  0      vdd    pdsn   vrefp vrefn vt vq vbhset vblset clk pdsn pdbsn settlesn vdd vdd   osn half vin={vcm-5m} vpre={vcm-10m}
xmp  pdbmp  0      pdbmp  0      vrefp vrefn vt vq vbhset vblset clk pdmp pdbmp settlemp vdd vdd   omp half vin={vcm+0.2} vpre={vcm-0.4}
xmn  vdd    pdmn   vdd    pdmn   vrefp vrefn vt vq vbhset vblset clk pdmn pdbmn settlemn vdd vdd   omn half vin={vcm-0.2} vpre={vcm+0.4}
xtp  pdbtp  0      pdbtp  0      vrefp vrefn vt vq vbhset vblset clk pdtp pdbtp settletp vdd vdd   otp half vin={vcm+0.1} vpre={vcm+0.4}
xtn  vdd    pdtn   vdd    pdtn   vrefp vrefn vt vq vbhset vblset clk pdtn pdbtn settletn vdd vdd   otn half vin={vcm-0.1} vpre={vcm-0.4}
xzp  pdbzp  0      vdd    pdzp   vrefp vrefn vt vq vbhset vblset clk pdzp pdbzp settlezp vdd vdd   ozp half vin={vcm+0.1} vpre={vcm-0.4}
xzn  pdbzn  0      vdd    pdzn   vrefp vrefn vt vq vbhset vblset clk pdzn pdbzn settlezn vdd vdd   ozn half vin={vcm-0.1} vpre={vcm+0.4}

.save v(settlelp) v(settleln) v(settlesp) v(settlesn) v(settlemp) v(settlemn) v(settletp) v(settletn) v(settlezp) v(settlezn)
.save v(olp) v(oln) v(osp) v(osn) v(omp) v(omn) v(otp) v(otn) v(ozp) v(ozn)
.save i(vddref) i(vddlp) i(vddln) i(v.xlp.vsense) i(v.xln.vsense)
.save @n.xsp.xamp.xmn3.nsg13_lv_nmos[ids] @n.xsn.xamp.xmn3.nsg13_lv_nmos[ids]
.save @n.xlp.xamp.xmn3.nsg13_lv_nmos[ids] @n.xln.xamp.xmn3.nsg13_lv_nmos[ids]
.tran 10p {tstop}

* MEASUREMENTS
.param tend={tstop-10p}
.param tring={tstop-2.01n}
* Residue at p2 + 9 ns against the end of the held phase, ringing over its last 2 ns
.meas tran lp9 find v(olp) when v(settlelp)={vdd/2} rise=1
.meas tran lpend find v(olp) at={tend}
.meas tran lpmax max v(olp) from={tring} to={tend}
.meas tran lpmin min v(olp) from={tring} to={tend}
.meas tran ln9 find v(oln) when v(settleln)={vdd/2} rise=1
.meas tran lnend find v(oln) at={tend}
.meas tran lnmax max v(oln) from={tring} to={tend}
.meas tran lnmin min v(oln) from={tring} to={tend}
.meas tran sp9 find v(osp) when v(settlesp)={vdd/2} rise=1
.meas tran spend find v(osp) at={tend}
.meas tran spmax max v(osp) from={tring} to={tend}
.meas tran spmin min v(osp) from={tring} to={tend}
.meas tran sn9 find v(osn) when v(settlesn)={vdd/2} rise=1
.meas tran snend find v(osn) at={tend}
.meas tran snmax max v(osn) from={tring} to={tend}
.meas tran snmin min v(osn) from={tring} to={tend}
.meas tran mp9 find v(omp) when v(settlemp)={vdd/2} rise=1
.meas tran mpend find v(omp) at={tend}
.meas tran mpmax max v(omp) from={tring} to={tend}
.meas tran mpmin min v(omp) from={tring} to={tend}
.meas tran mn9 find v(omn) when v(settlemn)={vdd/2} rise=1
.meas tran mnend find v(omn) at={tend}
.meas tran mnmax max v(omn) from={tring} to={tend}
.meas tran mnmin min v(omn) from={tring} to={tend}
.meas tran tp9 find v(otp) when v(settletp)={vdd/2} rise=1
.meas tran tpend find v(otp) at={tend}
.meas tran tpmax max v(otp) from={tring} to={tend}
.meas tran tpmin min v(otp) from={tring} to={tend}
.meas tran tn9 find v(otn) when v(settletn)={vdd/2} rise=1
.meas tran tnend find v(otn) at={tend}
.meas tran tnmax max v(otn) from={tring} to={tend}
.meas tran tnmin min v(otn) from={tring} to={tend}
.meas tran zp9 find v(ozp) when v(settlezp)={vdd/2} rise=1
.meas tran zpend find v(ozp) at={tend}
.meas tran zpmax max v(ozp) from={tring} to={tend}
.meas tran zpmin min v(ozp) from={tring} to={tend}
.meas tran zn9 find v(ozn) when v(settlezn)={vdd/2} rise=1
.meas tran znend find v(ozn) at={tend}
.meas tran znmax max v(ozn) from={tring} to={tend}
.meas tran znmin min v(ozn) from={tring} to={tend}

* supply, peak and idle currents
.meas tran ilp1 find i(vddlp) at={tclk-0.5n}
.meas tran iln1 find i(vddln) at={tclk-0.5n}
.meas tran ilp2 avg i(vddlp) from={tclk} to={tclk+10n}
.meas tran iln2 avg i(vddln) from={tclk} to={tclk+10n}
.meas tran iref avg i(vddref) from={tclk} to={tclk+10n}
.meas tran ipklp max i(v.xlp.vsense) from={tclk} to={tclk+10n}
.meas tran ipkln min i(v.xln.vsense) from={tclk} to={tclk+10n}
.meas tran idsp find @n.xsp.xamp.xmn3.nsg13_lv_nmos[ids] at={tend}
.meas tran idsn find @n.xsn.xamp.xmn3.nsg13_lv_nmos[ids] at={tend}
.meas tran idlp find @n.xlp.xamp.xmn3.nsg13_lv_nmos[ids] at={tend}
.meas tran idln find @n.xln.xamp.xmn3.nsg13_lv_nmos[ids] at={tend}

* FIGURES
.meas tran settle_large_mv param='1e3*max(abs(lp9-lpend),abs(ln9-lnend))'
.meas tran settle_small_mv param='1e3*max(abs(sp9-spend),abs(sn9-snend))'
.meas tran settle_mid_mv param='1e3*max(abs(mp9-mpend),abs(mn9-mnend))'
.meas tran settle_threshold_mv param='1e3*max(max(abs(tp9-tpend),abs(tn9-tnend)),max(abs(zp9-zpend),abs(zn9-znend)))'
.meas tran settle_error_mv param='1e3*max(abs(lp9-lpend),max(abs(ln9-lnend),max(abs(sp9-spend),max(abs(sn9-snend),max(abs(mp9-mpend),max(abs(mn9-mnend),max(abs(tp9-tpend),max(abs(tn9-tnend),max(abs(zp9-zpend),abs(zn9-znend))))))))))'
.meas tran ring_mv param='1e3*max(lpmax-lpmin,max(lnmax-lnmin,max(spmax-spmin,max(snmax-snmin,max(mpmax-mpmin,max(mnmax-mnmin,max(tpmax-tpmin,max(tnmax-tnmin,max(zpmax-zpmin,znmax-znmin)))))))))'
.meas tran idle_ua param='1e6*min(min(idsp,idsn),min(idlp,idln))'
.meas tran power_mw param='-1e3*vdd*(ilp1+iln1+ilp2+iln2)/4'
.meas tran ref_power_mw param='-1e3*vdd*iref'
.meas tran ipeak_ma param='1e3*min(ipklp,-ipkln)'
.meas tran vds_min_v param='min(lnend,vdd-lpend)'
.end
