* Ideal stand-ins for docara_bias and docara_ota, for the OTA bench.
* Differential output vo = A vi + k A^2 vi^2 with vi = inp - inn + cm_shift (input
* common mode - 0.5 V), so the small-signal gain is A sqrt(1 + 4 k vo). Outputs sit
* behind rout, so with the bench's load the differential gain has one pole at
* 1/(2 pi rout cload).

.param gain=1000 curvature=0.2 cm_shift=1m rout=250k

.subckt docara_bias vdd vss ibias vbp vbpc vbnc vbn
rref ibias vss 10k
vvbp vbp vss 1.1
vvbpc vbpc vss 0.7
vvbnc vbnc vss 1.0
vvbn vbn vss 0.6
.ends docara_bias

.subckt docara_ota vdd vss inp inn outp outn ctrl cmref cmsense cmload vbp vbpc vbnc vbn
rsupply vdd vss 1.2k
btail tail vss v = v(vdd) - 0.6
bvi vi vss v = v(inp) - v(inn) + cm_shift*((v(inp) + v(inn))/2 - 0.5)
bvo vo vss v = gain*v(vi) + curvature*gain*gain*v(vi)*v(vi)
vcmref cmref vss 1.0
bcm cm vss v = 0.9 - 10*(v(ctrl) - v(cmref))
boutp outp_source vss v = v(cm) + v(vo)/2
boutn outn_source vss v = v(cm) - v(vo)/2
routp outp_source outp {rout}
routn outn_source outn {rout}
.ends docara_ota
