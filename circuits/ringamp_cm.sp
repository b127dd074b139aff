.subckt ringamp_cm in out vbh vbl en enb vdd vss

* SPLIT FIRST STAGE
XMN1 c1m in vss vss sg13_lv_nmos w=1.5u l=0.35u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; first stage, narrow: small Miller charge into y
XMP1 c1p in vdd vdd sg13_lv_pmos w=2.0u l=0.35u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; first stage, narrow: small Miller charge into y

* ANTI-PARALLEL PAIR
XMNB c1p gbh c1m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; pair, outputs just off at dVcm 0.2 V
XMPB c1m gbl c1p vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; pair, outputs just off at dVcm 0.2 V

* OUTPUT STAGE
XMN2 out c1m vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; output, full cmo swing on 300 fF in 0.5 ns at ss_hot
XMP2 out c1p vdd vdd sg13_lv_pmos w=3.5u l=0.13u ng=1 ad=1.19p as=1.19p pd=7.68u ps=7.68u ; output, full cmo swing on 300 fF in 0.5 ns at ss_hot

* BIAS SWITCHES AND CLAMPS
XSWHP gbh enb vbh vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; bias switch
XSWHN gbh en vbh vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; bias switch
XSWLN gbl en vbl vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; bias switch
XSWLP gbl enb vbl vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; bias switch
XCLH gbh enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; gate clamp, minimum
XCLL gbl en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; gate clamp, minimum
XCLP c1p en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; control clamp
XCLM c1m enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; control clamp

.ends ringamp_cm
