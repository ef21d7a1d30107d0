# Docara

Docara is a fully differential switched-capacitor gain stage of four in SKY130
(sky130A), for the front end of an instrumentation readout chip. It samples a
0.25 Vpp differential input every 100 ns and drives a 10-bit, 10 MS/s converter
with a 1 Vpp differential output at a 0.9 V common mode, settled to 0.1 % within
40 ns of evaluation. It uses the three-capacitor topology with a hold capacitor
C3: in sampling the OTA closes its loop through C3, so node A holds the OTA's
offset and the output holds the last result; in evaluation the charge of C1
moves onto C2, and the offset and most of the finite-gain error cancel. Every
block is hand-written SPICE at transistor level on the kit's devices.

```
            clk ──► docara_clock ──► phi1 phi1e phi2 phi2e (+ complements)
 inp ─100 Ω─► S1 ─┬─ C1 ─┬─ node A ──► docara_ota ──┬──► outp ── 1 pF
                  S2      ├─ C2 ─ S3 (vcm) / S4 (out) │
 inn ─100 Ω─► S1 ─┴─ C1 ─┘   C3 ─ S5 (A) / S6 (va)    └──► outn ── 1 pF
 ibias 20 µA ──► docara_bias ──► OTA bias lines
                 docara_vref ──► vcm = 0.9 V, va = 0.5 V (bandgap, fixed against vdd)
                 docara_cmfb (switched capacitor) ──► OTA sink gates
```

C1 is 1 pF a side, C2 250 fF and C3 1 pF, all cap_mim_m3_1 units of 250 fF.
S2 joins the two C1 bottom plates in evaluation, so the input common mode stays
on C1. C2 returns to vcm and C3 to va, so node A sits at va in both phases. The
output common mode comes from docara_vref, a current-mode bandgap, and is
0.9 V whatever the supply.

## Clock and timing

| clk | Phase | Switches closed | What happens |
|---|---|---|---|
| low | sampling (phi1, phi1e) | S1, S3, S5 | C1 samples the input, the output holds the last result through C3 |
| high | evaluation (phi2, phi2e) | S2, S4, S6 | the output moves to four times the sampled input |

The converter samples the output on the falling clk edge, which closes
evaluation, and phi2 stays high for 0.7 to 1.5 ns after that edge. Evaluation
is counted from the rising clk edge at the port, so the settling row is read
40 ns after it and the phase delay comes out of those 40 ns. At each clk edge
the switches of the ending phase open 0.25 to 1.5 ns after the edge and those
of the next phase close 2.3 to 4.0 ns after it (clocks bench, ff_cold to
ss_cold). phi2 rises 3.6 ns after the rising edge at ss_hot. phi1e and phi2e
fall 0.41 to 0.92 ns before phi1 and phi2, so S5 freezes node A before S1 and
S3 open, and S6 samples the output before S4 breaks the loop. An input must
be steady from the falling clk edge to the rising one.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | supply | ground |
| inp, inn | input | differential input, 0.25 Vpp, 0.9 V common mode |
| outp, outn | output | differential output, 1 Vpp, 0.9 V common mode, 1 pF load each |
| clk | input | 10 MHz clock, low for sampling and high for evaluation |
| ibias | input | 20 uA reference current into the pin |

## Results

Figures come from the schematic, with estimated wire loads. Only the core
(docara_core) is drawn so far, and its extracted netlist is not in these
benches yet (doc/layout.rst gives its own results). All of them are from one
`signoff run signoff/docara.toml` on the committed design: the tt column is
its nominal run at tt (1.8 V, 27 C, no mismatch), which `make typical` prints
too, the worst corner is the worst of tt, ss_hot, ss_cold and ff_cold, and the
mismatch rows give the statistic over the fixed seeds.

| Row | Limit | tt | Worst | Run |
|---|---|---|---|---|
| settling, error 40 ns after the rising clk edge | at most 0.1 % | 0.0112 % | 0.082 % (ss_hot) | step, `signoff sim` |
| gain error, mean ± 3 sigma, 20 samples a corner | within ±1.0 % | -0.112 to +0.130 % | +0.177 % (ss_hot) | accuracy, `signoff run` |
| offset, mean ± 3 sigma, 30 samples at tt | within ±3 mV | -0.106 to +0.104 mV | | accuracy, `signoff run` |
| sampled CMRR, mean − 3 sigma, 30 samples at tt | at least 50 dB | 67.1 dB | | accuracy, `signoff run` |
| phase margin, differential loop | at least 60 deg | 84.2 deg | 79.3 deg (ss_cold) | loop |
| phase margin, CMFB loop | at least 50 deg | 73.2 deg | 70.4 deg (ss_cold) | loop |
| power at tt, clock generator included | at most 5.4 mW | 4.05 mW | | transfer |
| model against transistors | at most 2 mV | not built | | model |
| SFDR on the model (stretch) | at least 66 dB | not built | | model |
| input-referred noise (stretch) | at most 150 uV | 253 uV, missed | 302 uV (ss_hot) | noise |
| function at tt, gain against four | within ±1.0 % | 0.0056 % | | transfer |
| function at every corner | within ±1.0 % | 0.0056 % | 0.021 % (ss_cold) | transfer |
| start-up after a supply ramp | at most 10 us | 4.3 us | 4.8 us (ss_hot) | startup, `signoff sim` |
| start-up over 10 samples at tt (project row) | at most 10 us | 4.1 to 4.3 us | | startup, `signoff sim` |
| reference loop phase margin (project row) | at least 60 deg | 72.0 deg | 65.3 deg (ss_cold) | vref_loop, `signoff sim` |
| clock non-overlap, switches as load | at least 1.5 ns | 2.57 ns | 1.63 ns (ff_cold) | clocks |
| output common mode against 0.9 V, mean ± 3 sigma, 30 samples at tt (project row) | within ±25 mV | -3.2 to +23.3 mV | | accuracy, `signoff sim` |
| output common mode at each corner, no mismatch (project row) | within ±25 mV | +8.4 mV | | accuracy, `signoff sim` at tt only |
| supply rejection, 1 MHz ripple, 10 samples at tt (stretch) | at least 60 dB | 82.3 dB worst | | psrr, `signoff sim` |

The reference was redesigned after that run. The rows marked `signoff sim`
depend on it and come from single-bench runs of the new design (`signoff sim
signoff/docara.toml BENCH --corner CORNER`, with `--samples` as the row asks),
and the other rows have not been rerun on it.

Some figures that are not rows matter as much. The first sample after a jump
from minus to plus full scale is off by -1.19 % at tt and -5.39 % at ss_hot
(accuracy bench, first_sample_err_pct, `signoff sim` at each corner), because
the OTA's gain at the ends of the swing is 48.9 dB at tt and 37.6 dB at ss_hot
(`make blocks`). A converter that
sees a new level every cycle sees that error. The design review keeps it open.

## Use

Two commands, from the project root:

- `make typical` runs every whole-stage bench at tt on the schematic and prints its figures.
  (`make blocks` runs the OTA and input-device benches at every corner.)
- `make test` runs the tests as CI does: the bench-measurement tests under
  tests/, then `signoff run signoff/docara.toml`.

The project needs `signoff`, the sign-off tool installed on this machine, and
ngspice with the sky130A PDK under `$PDK_ROOT`. The last line of `signoff run`
is its verdict, and only SIGNOFF PASS is signed off. While parts of the
specification are still to be built, the run ends SIGNOFF OPEN, and
signoff/pending lists each open item with its reason.

## Files

| Folder | Contents |
|---|---|
| spice/ | one block a file, one subcircuit a block; spice/gen_caps.py types out docara_caps |
| benches/ | ngspice decks, one a bench; stage.inc and held.inc place the stage in its testbench |
| tests/ | tests of the bench measurements against ideal stand-ins with known answers (tests/cases/) |
| signoff/ | the configuration, the locked limits and the pending list |
| layout/ | the klayout.db script that draws docara_core, and the script of its picture |
| doc/ | error budget, design review, design notes and the layout of docara_core |
