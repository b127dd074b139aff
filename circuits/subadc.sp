.subckt subadc vinp vinn ck vrefp vrefn qh vh ql vl vdd vss

* THRESHOLD DIVIDER
* Eight equal units, 3:2:3, so the taps sit at vcm - 0.1 V and vcm + 0.1 V.
XR1 vrefn n1 vss rppd w=1.0u l=19.23u b=0 ; divider unit 5 kohm, taps at 3/8 and 5/8 of the reference span
XR2 n1 n2 vss rppd w=1.0u l=19.23u b=0 ; divider unit 5 kohm, taps at 3/8 and 5/8 of the reference span
XR3 n2 tapl vss rppd w=1.0u l=19.23u b=0 ; divider unit 5 kohm, taps at 3/8 and 5/8 of the reference span
XR4 tapl n4 vss rppd w=1.0u l=19.23u b=0 ; divider unit 5 kohm, taps at 3/8 and 5/8 of the reference span
XR5 n4 taph vss rppd w=1.0u l=19.23u b=0 ; divider unit 5 kohm, taps at 3/8 and 5/8 of the reference span
XR6 taph n6 vss rppd w=1.0u l=19.23u b=0 ; divider unit 5 kohm, taps at 3/8 and 5/8 of the reference span
XR7 n6 n7 vss rppd w=1.0u l=19.23u b=0 ; divider unit 5 kohm, taps at 3/8 and 5/8 of the reference span
XR8 n7 vrefp vss rppd w=1.0u l=19.23u b=0 ; divider unit 5 kohm, taps at 3/8 and 5/8 of the reference span
XCTH taph vss cap_cmim w=18.2u l=18.2u ; upper tap decoupling 500 fF, holds the kickback
XCTL tapl vss cap_cmim w=18.2u l=18.2u ; lower tap decoupling 500 fF, holds the kickback

* COMPARATORS
* Upper trips at vin_d = +0.2 V, lower at -0.2 V.
xupper vinp vinn taph tapl ck qh vh vdd vss strongarm
xlower vinp vinn tapl taph ck ql vl vdd vss strongarm

.ends subadc
