.subckt ringamp_cm in out trip vbh vbl en enb vdd vss

* FIRST STAGE
XMN1 ctrlm in vss vss sg13_lv_nmos w=1.5u l=0.35u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; first stage, narrow: small Miller charge into y
XMP1 ctrlp in vdd vdd sg13_lv_pmos w=2.0u l=0.35u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; first stage, narrow: small Miller charge into y

* P1 SHORT
* In p1 the first stage is joined as a diode through trip, which resets y in cmfb to this
* stage's own trip point instead of a replica's.
XSPN ctrlp enb trip vss sg13_lv_nmos w=1.8u l=0.13u ng=1 ad=0.612p as=0.612p pd=4.28u ps=4.28u ; p1 short, 20 mV at the first-stage current
XSPP ctrlp en trip vdd sg13_lv_pmos w=3.6u l=0.13u ng=1 ad=1.224p as=1.224p pd=7.88u ps=7.88u ; p1 short, 20 mV at the first-stage current
XSMN trip enb ctrlm vss sg13_lv_nmos w=1.8u l=0.13u ng=1 ad=0.612p as=0.612p pd=4.28u ps=4.28u ; p1 short, 20 mV at the first-stage current
XSMP trip en ctrlm vdd sg13_lv_pmos w=3.6u l=0.13u ng=1 ad=1.224p as=1.224p pd=7.88u ps=7.88u ; p1 short, 20 mV at the first-stage current

* ANTI-PARALLEL PAIR
XMNB ctrlp gbh ctrlm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; pair, outputs near off at Vxcm 0.4 V
XMPB ctrlm gbl ctrlp vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; pair, outputs near off at Vxcm 0.4 V

* OUTPUT STAGE
* ctrlp and ctrlm sit at the trip point in p1, so the footer and header hold the output off.
XMN2 out ctrlm foot vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; output, full cmo swing on 300 fF in 2 ns at ss_hot
XMP2 out ctrlp head vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; output, full cmo swing on 300 fF in 2 ns at ss_hot
XSN foot en vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; footer, output off in p1
XSP head enb vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; header, output off in p1

* BIAS SWITCHES AND CLAMPS
XSWHP gbh enb vbh vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; bias switch
XSWHN gbh en vbh vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; bias switch
XSWLN gbl en vbl vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; bias switch
XSWLP gbl enb vbl vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; bias switch
XCLH gbh enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; gate clamp, minimum
XCLL gbl en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; gate clamp, minimum

.ends ringamp_cm
