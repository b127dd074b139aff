stage noise: amplify phase and track phase held, .noise estimates
.include circuits/bias.sp
.include circuits/cmfb.sp
.include circuits/core.sp

* SIGNAL PATH WITH HELD PHASES
* ngspice has no periodic noise analysis, so the signal path is held in one phase by DC
* levels and its settled operating point is analysed. The clock generator, sub-ADC and DAC
* logic are left out because their latches have no DC solution.
.param amplify=1
xcore vinp vinn voutp voutn pa pb na nb dz0 dz1 dz2 dz3 p1 p1b p1e p1eb p2 p2b vcm vdd 0 core
Vp1 p1 0 {vdd * (1 - amplify)}
Vp1b p1b 0 {vdd * amplify}
Vp1e p1e 0 {vdd * (1 - amplify)}
Vp1eb p1eb 0 {vdd * amplify}
Vp2 p2 0 {vdd * amplify}
Vp2b p2b 0 {vdd * (1 - amplify)}

* The 1 Tohm resistors only give the summing nodes a DC path.
Rdcp xcore.xp voutp 1e12
Rdcn xcore.xn voutn 1e12

* PLATES AND REFERENCES
* 300 ohm stands for an on DAC switch (the DAC bench measured it) on its 20 ohm reference.
* The plates sit on the references for D = 0 in the amplify phase.
Vrefp refp 0 {vcm + vfs/4}
Vrefn refn 0 {vcm - vfs/4}
Rpa pa refp 320
Rpb pb refn 320
Rna na refn 320
Rnb nb refp 320
Vcm cm_source 0 {vcm}
Rcm cm_source vcm 20

* SUPPLY, CODE AND INPUT
Vdd vdd 0 {vdd}
Vdz0 dz0 0 {vdd * dzb0}
Vdz1 dz1 0 {vdd * dzb1}
Vdz2 dz2 0 {vdd * dzb2}
Vdz3 dz3 0 {vdd * dzb3}
Vinp inp_source 0 dc {vcm} ac 1
Vinn inn_source 0 dc {vcm}
Rinp inp_source vinp 50
Rinn inn_source vinn 50

* NEXT STAGE IN ITS TRACK PHASE
Vloadcm loadcm 0 {vcm}
XLOADCP loadcm voutp cap_cmim w=19.95u l=19.95u
XLOADCN loadcm voutn cap_cmim w=19.95u l=19.95u
XLOADQP voutp 0 cap_cmim w=2.53u l=2.53u
XLOADQN voutn 0 cap_cmim w=2.53u l=2.53u

* SAMPLED CHARGE
* In the track phase each half's charge on x, over its 1.2 pF, is the input-referred sample.
Bsamplep samplep 0 v = (2 * v(voutp, xcore.xp) + v(pa, xcore.xp) + v(pb, xcore.xp)) / 4
Bsamplen samplen 0 v = (2 * v(voutn, xcore.xn) + v(na, xcore.xn) + v(nb, xcore.xn)) / 4

.control
op
noise v(voutp, voutn) vinp dec 20 1k 100g
setplot noise1
wrdata noise_amplify.txt onoise_spectrum
alterparam amplify=0
reset
op
noise v(samplep, samplen) vinp dec 20 1k 100g
setplot noise3
wrdata noise_track.txt onoise_spectrum
.endc
.end
