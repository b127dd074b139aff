.subckt tripref vt vtcm vdd vss

* MAIN RINGAMP REPLICA
XMN1 vt vt vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; one finger of the first stage
XMP1 vt vt vdd vdd sg13_lv_pmos w=4.0u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; one finger of the first stage
XMNL vt vt vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; one finger of the first-stage load
XMPL vt vt vdd vdd sg13_lv_pmos w=4.0u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; one finger of the first-stage load
XCT vt vss cap_cmim w=36.5u l=36.5u ; decoupling

* CMFB RINGAMP REPLICA
XMN2 vtcm vtcm vss vss sg13_lv_nmos w=1.5u l=0.35u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; one finger of the CMFB first stage
XMP2 vtcm vtcm vdd vdd sg13_lv_pmos w=2.0u l=0.35u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; one finger of the CMFB first stage
XCC vtcm vss cap_cmim w=36.5u l=36.5u ; decoupling

.ends tripref
