stage bias presets: operating point of the trip replicas and the dead-zone bias
.include circuits/bias.sp
xbias dz0 dz1 dz2 dz3 vt vtcm vbh vbl vbhcm vblcm vdd 0 bias
Vdd vdd 0 {vdd}
Vdz0 dz0 0 {vdd * dzb0}
Vdz1 dz1 0 {vdd * dzb1}
Vdz2 dz2 0 {vdd * dzb2}
Vdz3 dz3 0 {vdd * dzb3}

.control
op
print all
.endc
.end
