* Ideal stand-in for benches/held.inc with known loops, for the loop bench.
* Each side of the differential loop and each common-mode loop is a two-pole amplifier
* closed through a return impedance zo into a load zi at the probe. In sampling
* (phi2 low) the differential feedback factor changes from beta_eval to beta_sampling.

.param gm1=1m r1=1meg c1=1.59155p r2=1k c2=7.95775p beta_eval=0.2 beta_sampling=0.5
.param zo=10k zi=10k nodea_offset=0
.param gm_cm=0.5m r1_cm=100k c1_cm=7.95775p r2_cm=1k c2_cm=10.61033p beta_cm=1 zo_cm=5k zi_cm=20k
.param gm_first=0.2m r1_first=100k c1_first=3.97887p r2_first=1k c2_first=5.30516p beta_first=2 zo_first=10k zi_first=10k

vsupply vdd 0 {vdd}
vvcm vcm 0 0.9
xvref 0 stub_vref
.subckt stub_vref vss
rna na vss 1k
rnb nb vss 1k
rg g vss 1k
xamp vss stub_vref_amp
.ends stub_vref
.subckt stub_vref_amp vss
rnt nt vss 1k
.ends stub_vref_amp
vva va 0 0.5
vvbn vbn 0 0.6
bsense sense 0 v = v(va) + nodea_offset

.param sampling=0
vphi2 phi2 0 {(1-sampling)*vdd}
vsrcp srcp 0 0.9

* p side
gfirstp 0 firstp apg sense {gm1}
rfirstp firstp 0 {r1}
cfirstp firstp 0 {c1}
esecondp secondinp 0 firstp 0 1
rsecondp secondinp secondp {r2}
csecondp secondp 0 {c2}
eoutp outp vcm secondp 0 1
bfeedp feedp 0 v = v(va) - (v(phi2) > 0.9 ? beta_eval : beta_sampling)*v(secondp)
rzop feedp ap {zo}
rzip apg va {zi}
vprobep ap apg dc 0 ac 0
iprobep 0 apg dc 0 ac 0

* n side
gfirstn 0 firstn ang sense {gm1}
rfirstn firstn 0 {r1}
cfirstn firstn 0 {c1}
esecondn secondinn 0 firstn 0 1
rsecondn secondinn secondn {r2}
csecondn secondn 0 {c2}
eoutn outn vcm secondn 0 1
bfeedn feedn 0 v = v(va) - (v(phi2) > 0.9 ? beta_eval : beta_sampling)*v(secondn)
rzon feedn an {zo}
rzin ang va {zi}
vproben an ang dc 0 ac 0
iproben 0 ang dc 0 ac 0

* CMFB loop
gfirstcm 0 firstcm ctrl vbn {gm_cm}
rfirstcm firstcm 0 {r1_cm}
cfirstcm firstcm 0 {c1_cm}
esecondcm secondincm 0 firstcm 0 1
rsecondcm secondincm secondcm {r2_cm}
csecondcm secondcm 0 {c2_cm}
efeedcm feedcm vbn secondcm 0 {-beta_cm}
rzocm feedcm cmfb {zo_cm}
rzicm ctrl vbn {zi_cm}
vprobecm cmfb ctrl dc 0 ac 0
iprobecm 0 ctrl dc 0 ac 0

* first-stage common-mode loop
gfirstfs 0 firstfs cmload vbn {gm_first}
rfirstfs firstfs 0 {r1_first}
cfirstfs firstfs 0 {c1_first}
esecondinfs secondinfs 0 firstfs 0 1
rsecondfs secondinfs secondfs {r2_first}
csecondfs secondfs 0 {c2_first}
efeedfs feedfs vbn secondfs 0 {-beta_first}
rzofs feedfs cmsense {zo_first}
rzifs cmload vbn {zi_first}
vprobefirst cmsense cmload dc 0 ac 0
iprobefirst 0 cmload dc 0 ac 0
