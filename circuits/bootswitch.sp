.subckt bootswitch vin vout ck ckb vdd vss

* SWITCH
XMS vout gate vin vss sg13_lv_nmos w=12.0u l=0.13u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u ; main switch, tau 0.5 ns on the Cf path at ss_cold

* BOOTSTRAP CAPACITOR
XCB top bot cap_cmim w=11.49u l=11.49u ; Cboot 200 fF, four times the gate-side load, 80% of VDD on the gate
XMB bot gate vin vss sg13_lv_nmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; bottom plate to vin, settles Cboot within 0.1 ns
XMD bot ckb vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; bottom plate discharge in the off phase
XMC vdd gate top top sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; recharges Cboot to VDD in the off phase

* GATE DRIVE
XMON gate pass top top sg13_lv_pmos w=4.0u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; top plate to gate, 50 ps rise on the main gate
XMG pass gate top top sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; weak, so the kick device can pull its drain down
* Without the park device the pass gate can be left below ground at turn-off, and Cboot
* then drains through the gate pull-down for the whole off phase.
XMGV pass ck vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; parks the pass gate at VDD in the off phase
XMK pass gate bot vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; holds the pass gate at vin once the gate is up
XMKS pass ck bot vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; kick, overpowers the weak pull-up

* TURN-OFF
* The cascode keeps the pull-down's drain below VDD while the gate is boosted.
XMOC gate vdd mid vss sg13_lv_nmos w=3.0u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u ; cascode, keeps the pull-down within VDD
XMOF mid ckb vss vss sg13_lv_nmos w=3.0u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u ; gate pull-down, fast turn-off

.ends bootswitch
