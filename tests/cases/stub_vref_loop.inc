* Ideal stand-ins for the reference's amplifier and core, for the vref_loop bench.
* The amplifier is a transconductance gm into ro and c1 at g; the core turns the gate
* voltage into nb through a gain k and the pole of r2 and c2, and loads the gate with rgate.
* vcm and va sit at 0.9 V and 0.5 V plus vcm_offset.

.param gm=10u ro=1meg c1=100p k=20 r2=10k c2=10p rgate=1meg vcm_offset=0

.subckt docara_vref_amp vdd vss na nb g nbias
gout vss g nb na {gm}
vrest rest vss 0.85
rout g rest {ro}
cout g vss {c1}
rnt nt vss 1k
.ends docara_vref_amp

.subckt docara_vref_core vdd vss vcm va g na nb nbias
vgrest grest vss 0.85
rgate g grest {rgate}
vna na vss 0.7
bforward forward vss v = 0.7 - k*(v(g) - 0.85)
rforward forward nb {r2}
cforward nb vss {c2}
vvcm vcm vss {0.9 + vcm_offset}
vva va vss 0.5
rbias nbias vss 1meg
.ends docara_vref_core
