ringamp_cm in the common-mode loop of two main half circuits
.include circuits/ringamp.sp
.include circuits/ringamp_cm.sp
.include circuits/tripref.sp
.include circuits/cmfb.sp

.param dv=0.2
.param dvcm=0.2
.param verr=0                   ; x reset offset from vt
.param vicm=0                   ; input common mode offset from vcm
.param tper={1/fclk}
.param tr=100p
.param tlong=40n
.param tstop={3.5*tper+tlong}
.options method=gear reltol=5e-5 abstol=1e-13 vntol=1e-7 chgtol=1e-17

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vddp vddp 0 {vdd}
vddn vddn 0 {vdd}
vddcm vddcm 0 {vdd}
vddref vddref 0 {vdd}
vcm vq 0 {vcm}
vinp vinp0 0 {vcm+vicm+0.2}
rinp vinp0 vinp 50
vinn vinn0 0 {vcm+vicm-0.2}
rinn vinn0 vinn 50
vrefp vrefp0 0 {vcm+0.4}
rrefp vrefp0 vrefp 20
vrefn vrefn0 0 {vcm-0.4}
rrefn vrefn0 vrefn 20

* DEAD-ZONE BIAS
* The mux output is modelled by its resistance and decoupling. dv and dvcm are the
* ladder taps at 1.2 V and scale with the supply, as the ladder does.
vbl vbl0 0 {dv*vdd/1.2}
rbl vbl0 vbl 5k
cbl vbl 0 1p
vbh vbh0 0 {vdd-dv*vdd/1.2}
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

* CMFB BIAS
vblcm vblcm0 0 {dvcm*vdd/1.2}
rblcm vblcm0 vblcm 5k
cblcm vblcm 0 1p
vbhcm vbhcm0 0 {vdd-dvcm*vdd/1.2}
rbhcm vbhcm0 vbhcm 5k
cbhcm vbhcm 0 1p

* TRIP REFERENCE
* x is reset verr above vt, which plants an output common-mode error of about -2.3 verr.
xref vt vtcm vddref 0 tripref
verr vtx vt {verr}

* HALF CIRCUIT
.subckt half vin vda vdb vpre vt x vbh vbl p1 p1b p1e p1eb p2 p2b pd pdb vdda vdd out
xamp x outa vbh vbl p2 p2b vdda 0 ringamp
vsense outa out 0
xcf x out cap_cmim w=19.95u l=19.95u
xcsa x platea cap_cmim w=14.09u l=14.09u
xcsb x plateb cap_cmim w=14.09u l=14.09u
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

* D = 0 at vin,d = +0.4 V, the Cs halves at opposite references: the outputs end at vcm +- 0.4 V
* from loads precharged to the opposite extremes.
xp vinp vrefp vrefn vrefn vtx sump vbh vbl p1 p1b p1e p1eb p2 p2b pd pdb vddp vdd outp half
xn vinn vrefp vrefn vrefp vtx sumn vbh vbl p1 p1b p1e p1eb p2 p2b pd pdb vddn vdd outn half

* CMFB
* The parent block is used whole, so that the sense switches, the y and cmo resets and the
* injection capacitors are its own.
xcm outp outn sump sumn vq vtcm vbhcm vblcm p1 p1b p2 p2b vddcm 0 cmfb

.save v(outp) v(outn) v(xcm.y) v(xcm.cmo) v(vtcm) i(vddcm) i(vddref)
.tran 10p {tstop}

* MEASUREMENTS
.param t9={3.5*tper+9n}
.param tend={tstop-10p}
.param tring={tstop-2.01n}
.meas tran p9 find v(outp) at={t9}
.meas tran n9 find v(outn) at={t9}
.meas tran pend find v(outp) at={tend}
.meas tran nend find v(outn) at={tend}
.meas tran cmmax max par('(v(outp)+v(outn))/2') from={tring} to={tend}
.meas tran cmmin min par('(v(outp)+v(outn))/2') from={tring} to={tend}
.meas tran dmmax max par('v(outp)-v(outn)') from={tring} to={tend}
.meas tran dmmin min par('v(outp)-v(outn)') from={tring} to={tend}
.meas tran cmoend find v(xcm.cmo) at={tend}
.meas tran yend find v(xcm.y) at={tend}
.meas tran vtcmend find v(vtcm) at={tend}
.meas tran icm avg i(vddcm) from={2*tper} to={3*tper}
.meas tran cm_error_mv param='1e3*((pend+nend)/2-vcm)'
.meas tran cm9_error_mv param='1e3*((p9+n9)/2-vcm)'
.meas tran cm_settle_mv param='1e3*abs((p9+n9)/2-(pend+nend)/2)'
.meas tran cm_ring_mv param='1e3*(cmmax-cmmin)'
.meas tran dm_settle_mv param='1e3*abs((p9-n9)-(pend-nend))'
.meas tran dm_ring_mv param='1e3*(dmmax-dmmin)'
.meas tran cmo_step_mv param='1e3*(cmoend-vcm)'
.meas tran y_offset_mv param='1e3*(yend-vtcmend)'
.meas tran cm_power_mw param='-1e3*icm*vdd'

.end
