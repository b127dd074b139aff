ringamp closed-loop settling, two half circuits stepping to opposite extremes
.include circuits/ringamp.sp
.include circuits/tripref.sp

.param dv=0.2
.param hold=0
.param tper={1/fclk}
.param tr=100p
.param tlong=40n
.param tstop={3.5*tper+tlong}
.options method=gear reltol=1e-5 abstol=1e-13 vntol=1e-7 chgtol=1e-17

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vddup vddup 0 {vdd}
vdddn vdddn 0 {vdd}
vddref vddref 0 {vdd}
vcm vq 0 {vcm}
vinup vinup0 0 {vcm+0.2*hold}
rinup vinup0 vinup 50
vindn vindn0 0 {vcm-0.2*hold}
rindn vindn0 vindn 50
vrefp vrefp0 0 {vcm+0.4}
rrefp vrefp0 vrefp 20
vrefn vrefn0 0 {vcm-0.4}
rrefn vrefn0 vrefn 20

* DAC LEVELS
* hold=0: D = -1 (+1) at mid-scale input, the largest DAC step.
* hold=1: D = 0 at +-0.2 V per side, the two Cs halves at opposite references.
vdaup vdaup0 0 {vcm-0.4+0.8*hold}
rdaup vdaup0 vdaup 20
vdbdn vdbdn0 0 {vcm+0.4-0.8*hold}
rdbdn vdbdn0 vdbdn 20

* DEAD-ZONE BIAS
* The mux output is modelled by its resistance and decoupling.
vbl vbl0 0 {dv}
rbl vbl0 vbl 5k
cbl vbl 0 1p
vbh vbh0 0 {vdd-dv}
rbh vbh0 vbh 5k
cbh vbh 0 1p

* CLOCKS
* Three cycles at fclk, then one amplify phase held for tlong.
vp2 p2s 0 pwl(0 0 {0.5*tper} 0 {0.5*tper+tr} {vdd} {tper} {vdd} {tper+tr} 0
+ {1.5*tper} 0 {1.5*tper+tr} {vdd} {2*tper} {vdd} {2*tper+tr} 0
+ {2.5*tper} 0 {2.5*tper+tr} {vdd} {3*tper} {vdd} {3*tper+tr} 0
+ {3.5*tper} 0 {3.5*tper+tr} {vdd})
vp2b p2bs 0 pwl(0 {vdd} {0.5*tper} {vdd} {0.5*tper+tr} 0 {tper} 0 {tper+tr} {vdd}
+ {1.5*tper} {vdd} {1.5*tper+tr} 0 {2*tper} 0 {2*tper+tr} {vdd}
+ {2.5*tper} {vdd} {2.5*tper+tr} 0 {3*tper} 0 {3*tper+tr} {vdd}
+ {3.5*tper} {vdd} {3.5*tper+tr} 0)
vp1 p1s 0 pwl(0 {vdd} {0.5*tper-0.4n} {vdd} {0.5*tper-0.3n} 0
+ {tper+0.3n} 0 {tper+0.4n} {vdd} {1.5*tper-0.4n} {vdd} {1.5*tper-0.3n} 0
+ {2*tper+0.3n} 0 {2*tper+0.4n} {vdd} {2.5*tper-0.4n} {vdd} {2.5*tper-0.3n} 0
+ {3*tper+0.3n} 0 {3*tper+0.4n} {vdd} {3.5*tper-0.4n} {vdd} {3.5*tper-0.3n} 0)
vp1b p1bs 0 pwl(0 0 {0.5*tper-0.4n} 0 {0.5*tper-0.3n} {vdd}
+ {tper+0.3n} {vdd} {tper+0.4n} 0 {1.5*tper-0.4n} 0 {1.5*tper-0.3n} {vdd}
+ {2*tper+0.3n} {vdd} {2*tper+0.4n} 0 {2.5*tper-0.4n} 0 {2.5*tper-0.3n} {vdd}
+ {3*tper+0.3n} {vdd} {3*tper+0.4n} 0 {3.5*tper-0.4n} 0 {3.5*tper-0.3n} {vdd})
vp1e p1es 0 pwl(0 {vdd} {0.5*tper-0.5n} {vdd} {0.5*tper-0.4n} 0
+ {tper+0.3n} 0 {tper+0.4n} {vdd} {1.5*tper-0.5n} {vdd} {1.5*tper-0.4n} 0
+ {2*tper+0.3n} 0 {2*tper+0.4n} {vdd} {2.5*tper-0.5n} {vdd} {2.5*tper-0.4n} 0
+ {3*tper+0.3n} 0 {3*tper+0.4n} {vdd} {3.5*tper-0.5n} {vdd} {3.5*tper-0.4n} 0)
vp1eb p1ebs 0 pwl(0 0 {0.5*tper-0.5n} 0 {0.5*tper-0.4n} {vdd}
+ {tper+0.3n} {vdd} {tper+0.4n} 0 {1.5*tper-0.5n} 0 {1.5*tper-0.4n} {vdd}
+ {2*tper+0.3n} {vdd} {2*tper+0.4n} 0 {2.5*tper-0.5n} 0 {2.5*tper-0.4n} {vdd}
+ {3*tper+0.3n} {vdd} {3*tper+0.4n} 0 {3.5*tper-0.5n} 0 {3.5*tper-0.4n} {vdd})
* DAC plates switch 1.4 ns after p2 and are settled near p2 + 1.5 ns.
vpd pds 0 pwl(0 0 {0.5*tper+1.4n} 0 {0.5*tper+1.5n} {vdd} {tper} {vdd} {tper+tr} 0
+ {1.5*tper+1.4n} 0 {1.5*tper+1.5n} {vdd} {2*tper} {vdd} {2*tper+tr} 0
+ {2.5*tper+1.4n} 0 {2.5*tper+1.5n} {vdd} {3*tper} {vdd} {3*tper+tr} 0
+ {3.5*tper+1.4n} 0 {3.5*tper+1.5n} {vdd})
vpdb pdbs 0 pwl(0 {vdd} {0.5*tper+1.4n} {vdd} {0.5*tper+1.5n} 0 {tper} 0 {tper+tr} {vdd}
+ {1.5*tper+1.4n} {vdd} {1.5*tper+1.5n} 0 {2*tper} 0 {2*tper+tr} {vdd}
+ {2.5*tper+1.4n} {vdd} {2.5*tper+1.5n} 0 {3*tper} 0 {3*tper+tr} {vdd}
+ {3.5*tper+1.4n} {vdd} {3.5*tper+1.5n} 0)
rp2 p2s p2 100
rp2b p2bs p2b 100
rp1 p1s p1 100
rp1b p1bs p1b 100
rp1e p1es p1e 100
rp1eb p1ebs p1eb 100
rpd pds pd 100
rpdb pdbs pdb 100

* TRIP REFERENCE
xref vt vtcm vddref 0 tripref

* HALF CIRCUIT
* Cf 600 fF, Cs as two 300 fF halves with their own DAC switches, 150 fF injection and 50 fF sense
* capacitors to a quiet node, and the next stage's 610 fF switched in at p2 from a precharge to vpre.
.subckt half vin vda vdb vpre vt vq vbh vbl p1 p1b p1e p1eb p2 p2b pd pdb vdda vdd out
xamp x outa vbh vbl p2 p2b vdda 0 ringamp
vsense outa out 0
xcf x out cap_cmim w=19.95u l=19.95u
xcsa x platea cap_cmim w=14.09u l=14.09u
xcsb x plateb cap_cmim w=14.09u l=14.09u
xci x vq cap_cmim w=9.94u l=9.94u
xcy out vq cap_cmim w=5.7u l=5.7u
xcl load 0 cap_cmim w=19.95u l=19.95u
ccmp load 0 10f
* x reset
xnx x p1e vt 0 sg13_lv_nmos w=2u l=0.13u
xpx x p1eb vt vdd sg13_lv_pmos w=4u l=0.13u
* output tracks the input
xno out p1 vin 0 sg13_lv_nmos w=4u l=0.13u
xpo out p1b vin vdd sg13_lv_pmos w=8u l=0.13u
* sampling plates and DAC switches
xnsa platea p1 vin 0 sg13_lv_nmos w=2u l=0.13u
xpsa platea p1b vin vdd sg13_lv_pmos w=4u l=0.13u
xnsb plateb p1 vin 0 sg13_lv_nmos w=2u l=0.13u
xpsb plateb p1b vin vdd sg13_lv_pmos w=4u l=0.13u
xnda platea pd vda 0 sg13_lv_nmos w=2u l=0.13u
xpda platea pdb vda vdd sg13_lv_pmos w=4u l=0.13u
xndb plateb pd vdb 0 sg13_lv_nmos w=2u l=0.13u
xpdb plateb pdb vdb vdd sg13_lv_pmos w=4u l=0.13u
* next stage load
xnl load p2 out 0 sg13_lv_nmos w=8u l=0.13u
xpl load p2b out vdd sg13_lv_pmos w=16u l=0.13u
xnp load p1 vpre 0 sg13_lv_nmos w=4u l=0.13u
xpp load p1b vpre vdd sg13_lv_pmos w=8u l=0.13u
.ends half

* Both halves end at the extremes, vcm +- 0.4 V, from loads precharged to the opposite extremes.
xup vinup vdaup vrefn vrefn vt vq vbh vbl p1 p1b p1e p1eb p2 p2b pd pdb vddup vdd outup half
xdn vindn vrefp vdbdn vrefp vt vq vbh vbl p1 p1b p1e p1eb p2 p2b pd pdb vdddn vdd outdn half

.save v(outup) v(outdn) v(xup.x) v(xdn.x) v(vt) i(vddup) i(vdddn) i(vddref) i(v.xup.vsense) i(v.xdn.vsense)
.tran 10p {tstop}

* MEASUREMENTS
* Settling at p2 + 9 ns against the end of the held phase, ringing over its last 2 ns.
.param t9={3.5*tper+9n}
.param tend={tstop-10p}
.param tring={tstop-2.01n}
.meas tran up9 find v(outup) at={t9}
.meas tran upend find v(outup) at={tend}
.meas tran upmax max v(outup) from={tring} to={tend}
.meas tran upmin min v(outup) from={tring} to={tend}
.meas tran dn9 find v(outdn) at={t9}
.meas tran dnend find v(outdn) at={tend}
.meas tran dnmax max v(outdn) from={tring} to={tend}
.meas tran dnmin min v(outdn) from={tring} to={tend}
.meas tran xup find v(xup.x) at={tend}
.meas tran xdn find v(xdn.x) at={tend}
.meas tran vtend find v(vt) at={tend}
.meas tran iup avg i(vddup) from={2*tper} to={3*tper}
.meas tran idn avg i(vdddn) from={2*tper} to={3*tper}
.meas tran iref avg i(vddref) from={2*tper} to={3*tper}
.meas tran ipkup max i(v.xup.vsense) from={2*tper} to={3*tper}
.meas tran ipkdn min i(v.xdn.vsense) from={2*tper} to={3*tper}
.meas tran settle_up_mv param='1e3*abs(up9-upend)'
.meas tran settle_dn_mv param='1e3*abs(dn9-dnend)'
.meas tran ring_up_mv param='1e3*(upmax-upmin)'
.meas tran ring_dn_mv param='1e3*(dnmax-dnmin)'
.meas tran trip_offset_mv param='1e3*((xup+xdn)/2-vtend)'
.meas tran power_mw param='-1e3*(iup+idn)/2*vdd'
.meas tran ipeak_ma param='1e3*min(ipkup,-ipkdn)'
.meas tran ref_power_mw param='-1e3*iref*vdd'

.end
