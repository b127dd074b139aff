.subckt ringamp in out vbh vbl en enb vdd vss

* FIRST STAGE
XMN1 v1 in vss vss sg13_lv_nmos w=8.0u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u ; first stage, 175 uA at the trip point
XMP1 v1 in vdd vdd sg13_lv_pmos w=16.0u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u ; first stage, P/N ratio sets the trip point

* FIRST-STAGE LOAD
* Without the load the ringamp limit-cycles at ss_cold, where the stages run in weak inversion.
XMNL v1 v1 vss vss sg13_lv_nmos w=4.0u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; diode load, first-stage gain 1.7 to 1.8 over the corners
XMPL v1 v1 vdd vdd sg13_lv_pmos w=8.0u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u ; diode load, first-stage gain 1.7 to 1.8 over the corners

* SECOND STAGE
XMN2 ctrlm v1 vss vss sg13_lv_nmos w=3.0u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; second stage, equal to the output device it drives
XMP2 ctrlp v1 vdd vdd sg13_lv_pmos w=6.0u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; second stage, equal to the output device it drives

* ANTI-PARALLEL PAIR
XMNB ctrlp gbh ctrlm vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; pair, half the second stage
XMPB ctrlm gbl ctrlp vdd sg13_lv_pmos w=3.0u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; pair, half the second stage

* OUTPUT STAGE
XMN3 out ctrlm vss vss sg13_lv_nmos w=3.0u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; output, 1 mA at full drive
XMP3 out ctrlp vdd vdd sg13_lv_pmos w=6.0u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; output, 1 mA at full drive

* BIAS SWITCHES AND CLAMPS
XSWHP gbh enb vbh vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; bias switch, one gate of the pair
XSWHN gbh en vbh vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; bias switch, one gate of the pair
XSWLN gbl en vbl vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; bias switch, one gate of the pair
XSWLP gbl enb vbl vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; bias switch, one gate of the pair
XCLH gbh enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; gate clamp, minimum
XCLL gbl en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; gate clamp, minimum
XCLP ctrlp en vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; control clamp, turns the output off within 0.1 ns
XCLM ctrlm enb vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; control clamp, turns the output off within 0.1 ns

.ends ringamp
