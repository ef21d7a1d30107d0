Docara noise: .noise in both phases, an estimate of the sampled input-referred noise
.param gain=4
.include benches/held.inc
vgainvalue gainvalue 0 {gain}
* KLU gives wrong .noise results, so this deck uses the sparse solver
.options sparse

* Charge that sampling leaves on the node-A island, per unit of C1: the C1 plate
* against the top plate of each group that the setting joins to node A, and node A
* against C2 and Cp. Cp is the pair's gate capacitance with the wiring (0.26 pF at
* tt). The static switches make their own noise between a group and node A, so each
* group is read at its own top plate. One output keeps the plate and node A
* correlated, so node-A noise that reaches the plate through C1 is not counted twice.
.param unit=0.25p c1_used={gain*unit}
.param group4={gain == 2 ? 0 : 2*unit} group8={gain == 8 ? 4*unit : 0}
bisland island 0 v = v(xnetwork.c1p) - v(xnetwork.c1n)
+ - (2*unit*(v(ap) - v(an)) + group4*(v(xnetwork.a4p) - v(xnetwork.a4n))
+ + group8*(v(xnetwork.a8p) - v(xnetwork.a8n)) + (unit + 0.26p)*(v(ap) - v(an)))/c1_used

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
