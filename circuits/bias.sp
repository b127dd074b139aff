.subckt bias dz0 dz1 dz2 dz3 vt vtcm vbh vbl vbhcm vblcm vdd vss

* TRIP REPLICAS
xtrip vt vtcm vdd vss tripref

* DEAD-ZONE LINES
xladder vt h0 h1 h2 h3 h4 l0 l1 l2 l3 l4 vtcm ch cl ra vss dzladder
xdzbias dz0 dz1 dz2 dz3 h0 h1 h2 h3 h4 l0 l1 l2 l3 l4 ch cl ra vt vtcm vbh vbl vbhcm vblcm vdd vss dzbias

.ends bias
