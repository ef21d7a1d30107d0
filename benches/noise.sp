Docara noise: .noise in both phases, an estimate of the sampled input-referred noise
.param gain=4
.include benches/held.inc
vgainvalue gainvalue 0 {gain}
* KLU gives wrong .noise results, so this deck uses the sparse solver
.options sparse

* Charge that sampling leaves on the node-A island, per unit of C1: the C1 plate
* against node A scaled by (C1 + C2 + Cp)/C1, with C1 the units that the setting
* joins to node A. Cp is the pair's gate capacitance with the wiring (0.26 pF at tt).
* One output keeps the plate and node A correlated, so node-A noise that reaches the
* plate through C1 is not counted twice.
.param island_ratio={(gain*0.25p + 0.25p + 0.26p)/(gain*0.25p)}
bisland island 0 v = v(xnetwork.c1p) - v(xnetwork.c1n) - island_ratio*(v(ap) - v(an))

.control
set num_threads=1

* evaluation: the differential output noise that the converter samples, referred by the gain
op
let gain_op = v(gainvalue)
set gain_set = $&gain_op
alter vsrcp acmag=1
noise v(outp,outn) vsrcp dec 10 10k 10g
let eval_uv = 1e6*onoise_total/$gain_set
set eval_uv = $&eval_uv

* sampling: the island charge frozen when S5 and S1 open
alterparam sampling=1
reset
alter vsrcp acmag=1
noise v(island) vsrcp dec 10 10k 10g
let island_uv = 1e6*onoise_total

let total_uv = sqrt($eval_uv^2 + island_uv^2)
echo "noise_uv = $&total_uv"
echo "noise_eval_uv = $eval_uv"
echo "noise_island_uv = $&island_uv"
.endc
.end
