# Docara

Docara is a fully differential switched-capacitor gain stage in SKY130
(sky130A) for the front end of an instrumentation readout chip, with gains of
two, four and eight chosen by two pins. It samples a differential input of
1 Vpp over the gain every 100 ns and drives a 10-bit, 10 MS/s converter with a
1 Vpp differential output at a 0.9 V common mode, settled to 0.1 % within 40 ns
of evaluation. It uses the three-capacitor topology with a hold capacitor C3:
in sampling the OTA closes its loop through C3, so node A holds the OTA's
offset and the output holds the last result; in evaluation the charge of C1
moves onto C2, and the offset and most of the finite-gain error cancel. Every
block is hand-written SPICE at transistor level on the kit's devices, and the
select logic is synthesisable SystemVerilog that the stage simulates as the
kit's standard cells. The core (docara_core: the two-stage OTA with its
switched-capacitor CMFB) is drawn by a klayout.db script, and every stage
bench simulates its extraction.

```
            clk ──► docara_clock ──► phi1 phi1e phi2 phi2e (+ complements)
 rst_n gain1 gain0 ──► docara_ctrl ──► en4 en8 comp8, ready
 inp ─100 Ω─► S1 ─┬─ C1 (2 + 2 + 4 units) ─┬─ node A ──► docara_ota ──┬──► outp ── 1 pF
                  S2      static switches ─┘  C2 ─ S3 (vcm) / S4 (out) │
 inn ─100 Ω─► S1 ─┴─ C1 ...                   C3 ─ S5 (A) / S6 (va)    └──► outn ── 1 pF
 ibias 20 µA ──► docara_bias ──► OTA bias lines
                 docara_vref ──► vcm = 0.9 V, va = 0.5 V (bandgap, fixed against vdd)
                 docara_cmfb (switched capacitor) ──► OTA output-stage sources
```

C1 is eight 250 fF units a side in three groups on one bottom plate: two units
always on node A, two more at gains four and eight, and four more at gain
eight. C2 is one unit and C3 four at every gain, all cap_mim_m3_1. A group
that the setting leaves out is held at va through a static switch. S1 is a
bootstrapped NMOS switch, so its resistance does not follow the input. S2
joins the two C1 bottom plates in evaluation, so the input common mode stays
on C1. C2 returns to vcm and C3 to va, so node A sits at va in both phases.
The output common mode comes from docara_vref, a current-mode bandgap, and is
0.9 V whatever the supply.

The OTA is a folded cascode with an lvt PMOS input pair, followed by a class-A
common-source stage a side (NMOS driver, PMOS source) with Miller capacitors
through poly nulling resistors. Each Miller capacitor is split, and at gain
eight the select logic switches one part out, so the loop crosses over near
its gain-four frequency at the lower feedback factor. The first stage holds
its own output common mode with a local loop, and the switched-capacitor CMFB
acts on the output sources, referred to a replica of the output stage. An
overload detector holds the CMFB's refresh reference while the first stage is
driven far off, and adds no DC path to the CMFB node.

## Gain settings

| gain1 gain0 | Gain | C1 a side | Full-scale input |
|---|---|---|---|
| 0 0 | 4, the state after reset | 4 units | 0.25 Vpp |
| 0 1 | 2 | 2 units | 0.5 Vpp |
| 1 0 | 8 | 8 units | 0.125 Vpp |
| 1 1 | 4 (reserved) | 4 units | 0.25 Vpp |

The select logic (rtl/docara_ctrl.sv) passes gain1 and gain0 through a
two-flop synchroniser on the falling clk edge and takes a code once it has read
the same on two successive falling edges. ready falls at that edge, the
setting changes at the next falling edge (the start of a sampling phase), and
ready rises four falling edges later. rst_n sets gain four and holds ready low
at once; after its release ready rises at the 101st or 102nd falling edge.

## Clock and timing

| clk | Phase | Switches closed | What happens |
|---|---|---|---|
| low | sampling (phi1, phi1e) | S1, S3, S5 | C1 samples the input, the output holds the last result through C3 |
| high | evaluation (phi2, phi2e) | S2, S4, S6 | the output moves to the gain times the sampled input |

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

The converter may connect its sampling capacitor to outp and outn from 1 ns
after the rising clk edge at the pin, once phi1e has fallen at every corner,
until the falling edge. A capacitor connected with the rising edge itself
draws its charge while S5 still ties C3 to node A, node A keeps that error,
and the result fails.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | supply | ground |
| inp, inn | input | differential input, 1 Vpp over the gain at full scale, 0.9 V common mode |
| outp, outn | output | differential output, 1 Vpp full scale, 0.9 V common mode, the converter's 1 pF sampling capacitor on each, connected no earlier than 1 ns after the rising clk edge |
| clk | input | 10 MHz clock, low for sampling and high for evaluation |
| ibias | input | 20 uA reference current into the pin |
| rst_n | input | reset, active low, released on a falling clk edge |
| gain1, gain0 | input | gain setting, static (table above) |
| ready | output | high while the converter's samples are valid |

## Results

The figures are from the `signoff run` that `.ci/run` made on a clean clone of
commit 77390d7, on the extracted core (docara_core from its layout, with
capacitance) and the other blocks from their netlists. tt is 1.8 V and 27 C,
worst is the worst of tt, ss_hot, ss_cold and ff_cold, and a mismatch row
gives mean minus and plus 3 sigma over its fixed seeds (20 samples a corner
for gain error, 30 at tt for offset, CMRR and the common mode, 20 at tt at
gains two and eight). Rows with one figure at gains two and eight run there
at tt only. The model rows compare model/docara.sv at gain four with the
extracted stage.

| Row | Limit | Gain 4, tt | Gain 4, worst | Gain 2, tt | Gain 2, worst | Gain 8, tt | Gain 8, worst |
|---|---|---|---|---|---|---|---|
| settling, 40 ns after the rising clk edge, share of the 1 V step | at most 0.1 % | +0.0079 % | +0.0132 % (ss_hot) | +0.0083 % | +0.0109 % (ss_hot) | +0.0011 % | +0.0687 % (ss_hot) |
| gain error, mean ±3 sigma | within ±1.0 % | -0.078 to +0.099 % | -0.079 to +0.100 % (ff_cold) | -0.091 to +0.113 % |  | -0.072 to +0.089 % |  |
| phase margin, differential loop | at least 60 deg | 77.0 deg | 71.3 deg (ss_cold) | 71.2 deg | 62.8 deg (ss_cold) | 77.8 deg | 70.5 deg (ss_cold) |
| phase margin, CMFB loop | at least 50 deg | 86.9 deg | 81.9 deg (ss_cold) | 86.2 deg | 81.0 deg (ss_cold) | 81.8 deg | 75.4 deg (ss_cold) |
| offset referred to the input, mean ±3 sigma | within ±3 mV | -0.113 to +0.125 mV |  | -0.253 to +0.288 mV |  | -0.061 to +0.070 mV |  |
| sampled CMRR, mean −3 sigma | at least 50 dB | 65.8 dB |  | 68.9 dB |  | 68.4 dB |  |
| power at tt | at most 5.4 mW | 4.36 mW |  | 4.36 mW |  | 4.36 mW |  |
| model against transistors, 16-level ramp | at most 2 mV | 0.0043 mV | 0.0061 mV (ss_hot, ss_cold) |  |  |  |  |
| SFDR on the model (stretch) | at least 66 dB | 107.9 dB | 96.1 dB (ss_hot) |  |  |  |  |
| input-referred noise (stretch, estimate) | at most 150 uV | 236 uV, missed | 254 uV (ss_hot), missed |  |  |  |  |
| function, gain against the setting | within ±1.0 % | -0.0004 % | -0.0008 % (ff_cold) | -0.0001 % | -0.0006 % (ss_hot) | -0.0008 % | -0.0008 % (tt) |
| start-up after a supply ramp | at most 10 us | 4.1 us | 4.9 us (ss_hot) |  |  |  |  |
| clock non-overlap | at least 1.5 ns | 1.86 ns | 1.60 ns (ff_cold) |  |  |  |  |
| first sample after a full-scale jump | within ±0.1 % | -0.022 % | -0.031 % (ss_hot) | -0.014 % | -0.021 % (ss_hot) | -0.038 % | -0.067 % (ss_hot) |
| output common mode, 30 samples at tt | within ±25 mV | -9.5 to +17.6 mV |  |  |  |  |  |
| output common mode at each corner | within ±25 mV | +1.9 mV | -4.9 mV (ss_cold) | +1.9 mV | -4.9 mV (ss_cold) | +2.0 mV | -5.2 mV (ss_cold) |
| reference loop phase margin | at least 60 deg | 72.0 deg | 65.3 deg (ss_cold) |  |  |  |  |
| start-up, 10 mismatch samples at tt (stand-in logic) | at most 10 us | 4.0 to 4.2 us |  |  |  |  |  |
| supply rejection, 1 MHz, worst of 10 samples (stretch) | at least 60 dB | 74.9 dB |  |  |  |  |  |
| SFDR of the sampled 1.09 MHz sine (project row at ss_cold) | at least 75 dB |  |  |  |  |  | 94.6 dB (ss_cold) |
| first sample after ready rises, gain change 4 to 8 and 8 to 2 | within ±0.1 % | +0.00006 % |  |  |  |  |  |
| second sample after a rail overload | within ±0.1 % | +0.0008 % | +0.0016 % (ss_hot) |  |  |  |  |
| output common mode of that sample | within ±25 mV | +20.6 mV | +27.0 mV (ff_cold), missed |  |  |  |  |
| gain error, minus and plus full scale in turn, mean ±3 sigma | within ±1.0 % | -0.044 % | -0.151 to +0.021 % (ff, 85 C) |  |  |  |  |
| time the overload reset is high with results in range | 0 ns | 0 ns | 0 ns (ff, 85 C, and every corner) |  |  |  |  |

The last two rows are from the alternate bench, which feeds minus and plus
full scale in turn so that each result follows the opposite one: in that CI
run on 30 mismatch samples at ff, 1.98 V, 85 C, where the overload reset's
range sensors trip lowest, and at every corner without mismatch for the
reset. The gain at tt, -0.044 %, is from `signoff sim signoff/docara.toml
alternate` on commit 9900147 (extracted core, no mismatch).

That CI run ended SIGNOFF OPEN for signoff/docara.toml, with every row held
but one: the output common mode after an overload at ff_cold (+27.0 mV
against ±25 mV), which stands in signoff/pending with the three attempts at
it. Noise (stretch) is missed and the sampling-phase margin at gain two and
ss_cold (47.3 deg) is under its 55 deg design budget; both are printed and
gate nothing. The select logic's rows ran once: 0 failures and 0 unknown
outputs in its testbench and reset test, 0 DRC violations after routing, and
worst slack with a 5 % derate of 76.76 ns setup and 1.058 ns hold at ss,
100 C, 1.60 V and 78.63 ns setup and 0.167 ns hold at ff, -40 C, 1.95 V. The
drawn core passes its own configuration, signoff/docara_core.toml, with
SIGNOFF PASS (DRC clean in the kit's KLayout deck and in Magic, LVS matched,
the differential phase margin 71.3 deg at worst, ss_cold), and
layout/npc_check.py finds no licon.15 violation among its 638 poly contacts
(CI run of 6ec872a). The whole CI run of 6ec872a took 54 minutes on 8 cores;
that of 77390d7, with the same decks and extracted netlist, took 44.
doc/layout.rst describes the drawing, and the
design notes give the figures of each design step.

## The model

model/docara.sv is a real-number SystemVerilog model of the stage at gain
four (module `docara`, real inputs and outputs, and a ready output that rises
100 clk cycles after power-up). It moves charge phase by phase with per-side
capacitors and settles with slew and one pole. The model bench
(benches/model.py, bench model) fits its parameters at each corner from an
open-loop bench of the extracted core and a bench of the capacitor network,
then runs the model under Icarus and the extracted stage on one 16-level
ramp at gain four. The model does not have the stage's pins, gains or reset
yet; doc/datasheet.rst describes it and lists its parameters.

## Use

From the project root:

- `make typical` draws the core and runs every whole-stage bench at tt and
  gain four on its extraction, and prints the figures. `make gains` runs
  transfer, step, accuracy and loop at gains two and eight at tt and ss_hot,
  `make sine` the sine bench at every corner and gain, and `make sweep` the
  accuracy bench on 20 mismatch samples at every corner and gain. (`make
  blocks` runs the OTA, input-device and reference benches at every corner.)
- `make logic` runs the select logic's self-checking testbench and reset test
  under Icarus, `make flow` takes it through the stock OpenROAD flow and reads
  its slack at the slow and fast corners, `make ctrl-spice` writes its gate
  netlist spice/docara_ctrl.spice from the RTL, and `make ctrl` simulates that
  netlist at transistor level.
- `make model-test` runs the model's self-checking testbench and its reset
  test under Icarus Verilog.
- `make plots` redraws the datasheet's plots from the transfer, step and loop
  benches at tt (it installs matplotlib with pip if it is missing), and
  `make layout-png` the picture of the layout.
- `make test` runs the tests as CI does: the bench-measurement, logic, flow
  and model tests under tests/, then draws the core, checks the kit's rule
  licon.15 on it (`make layout-check`: npc 0.1 um around every poly contact,
  which signoff's DRC does not check on this layout), and runs `signoff run` on
  every configuration in signoff/ (signoff/docara.toml for the stage,
  signoff/docara_core.toml for the drawn core).

The project needs `signoff`, the sign-off tool installed on this machine,
ngspice with the sky130A PDK under `$PDK_ROOT` (with its sky130_fd_sc_hd
library), Icarus Verilog, Yosys, OpenROAD with OpenSTA and the OpenROAD flow
scripts under `$FLOW_HOME`, Python 3 with NumPy, and KLayout's Python module
(`$PYTHON_EXE`, or python3 with the klayout package) to draw the core. The
last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed
off. signoff/pending lists each open item with its reason.

## Files

| Folder | Contents |
|---|---|
| spice/ | one block a file, one subcircuit a block; spice/gen_caps.py types out docara_caps, and spice/docara_ctrl.spice is the select logic's gate netlist written by rtl/gen_spice.py; spice/docara_ctrl_tie.spice is its stand-in for benches where the logic does not act |
| benches/ | ngspice decks, one a bench; stage.inc, setting.inc and held.inc place the stage in its testbench; model.py is the model bench, with its block decks model_ota.sp, model_network.sp and model_ramp.sp; logic.py and flow.py are the select logic's command benches, sfdr.py the sine bench's script |
| rtl/ | the select logic in SystemVerilog, its self-checking testbench, its reset test and the script that writes its gate netlist |
| flow/ | the script, configuration and constraints that take the select logic through the stock OpenROAD flow |
| model/ | the real-number SystemVerilog model (docara.sv), its driver for the model bench, its self-checking testbench and its reset test |
| tests/ | tests of the bench measurements against ideal stand-ins with known answers (tests/cases/), of the model bench's measurement code, of the model and of the licon.15 check, and the planted faults (tests/faults/) |
| signoff/ | the two configurations, the locked limits and the pending list |
| layout/ | the klayout.db script that draws docara_core, the check of the kit's rule licon.15 on it (npc_check.py), and the script of its picture |
| doc/ | datasheet with its plots and their script, error budget, design review, design notes and the layout of docara_core |
