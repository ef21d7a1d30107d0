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

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | supply | ground |
| inp, inn | input | differential input, 1 Vpp over the gain at full scale, 0.9 V common mode |
| outp, outn | output | differential output, 1 Vpp, 0.9 V common mode, 1 pF load each |
| clk | input | 10 MHz clock, low for sampling and high for evaluation |
| ibias | input | 20 uA reference current into the pin |
| rst_n | input | reset, active low, released on a falling clk edge |
| gain1, gain0 | input | gain setting, static (table above) |
| ready | output | high while the converter's samples are valid |

## Results

The extracted columns are the `signoff run` that `.ci/run` made on a clean
clone of commit 2fe9ab6, which ended SIGNOFF PASS on both configurations.
The core (docara_core) is simulated from its layout, extracted with
capacitance, and the other blocks from their netlists. The schematic columns
are `signoff sim signoff/docara.toml BENCH --schematic` on commit 362736b,
with the same corners and mismatch samples; no netlist or layout has changed
since. The tt column is the nominal run at tt (1.8 V, 27 C), worst is the
worst of tt, ss_hot, ss_cold and ff_cold, and a mismatch row gives mean minus
and plus 3 sigma over the fixed seeds. The model rows compare
model/docara.sv, with the parameters that the model bench fits at each
corner, against the extracted stage. doc/datasheet.rst has the same figures
with their sources, the timing and the model.

| Row | Limit | Schematic tt | Schematic worst | Extracted tt | Extracted worst |
|---|---|---|---|---|---|
| settling, 40 ns after the rising clk edge | at most 0.1 % | 0.0050 % | 0.0076 % (ss_hot) | 0.0063 % | 0.0103 % (ss_hot) |
| gain error, 20 samples a corner | within ±1.0 % | -0.100 to +0.094 % | +0.102 % (ss_cold) | -0.117 to +0.119 % | +0.123 % (ss_cold) |
| offset, 30 samples at tt | within ±3 mV | -0.078 to +0.068 mV | | -0.070 to +0.084 mV | |
| sampled CMRR, 30 samples at tt | at least 50 dB | 74.5 dB | | 71.0 dB | |
| phase margin, differential loop | at least 60 deg | 78.2 deg | 71.3 deg (ss_cold) | 76.8 deg | 70.0 deg (ss_cold) |
| phase margin, CMFB loop | at least 50 deg | 82.0 deg | 75.9 deg (ss_cold) | 82.4 deg | 75.9 deg (ss_cold) |
| power at tt, clock generator included | at most 5.4 mW | 4.30 mW | | 4.30 mW | |
| model against transistors, 16-level ramp | at most 2 mV | | | 0.021 mV | 0.032 mV (ff_cold) |
| SFDR on the model, 1 MHz full scale (stretch) | at least 66 dB | | | 108.2 dB (model) | 96.4 dB (ss_hot, model) |
| input-referred noise (stretch, estimate) | at most 150 uV | 222 uV, missed | 224 uV (ss_hot) | 219 uV, missed | 220 uV (ss_hot) |
| function at tt, gain against four | within ±1.0 % | -0.0039 % | | -0.0021 % | |
| function at every corner | within ±1.0 % | -0.0039 % | -0.0039 % (tt) | -0.0021 % | -0.0026 % (ff_cold) |
| start-up after a supply ramp | at most 10 us | 4.0 us | 4.8 us (ss_hot) | 4.0 us | 4.8 us (ss_hot) |
| clock non-overlap, switches as load | at least 1.5 ns | 1.87 ns | 1.63 ns (ff_cold) | 1.87 ns | 1.63 ns (ff_cold) |
| first sample after a full-scale jump (project row) | within ±0.1 % | -0.019 % | -0.027 % (ss_hot) | -0.020 % | -0.027 % (ss_hot) |
| output common mode, 30 samples at tt (project row) | within ±25 mV | -10.8 to +16.7 mV | | -10.3 to +20.1 mV | |
| output common mode at each corner (project row) | within ±25 mV | -0.5 mV | -7.0 mV (ss_cold) | +2.0 mV | -5.7 mV (ss_cold) |
| reference loop phase margin (project row) | at least 60 deg | 72.0 deg | 65.3 deg (ss_cold) | 72.0 deg | 65.3 deg (ss_cold) |
| start-up over 10 samples at tt (project row) | at most 10 us | 4.0 us | | 4.0 to 4.2 us | |
| supply rejection, 1 MHz, 10 samples at tt (stretch) | at least 60 dB | 79.8 dB worst | | 77.0 dB worst | |

The model rows have no schematic column, because the model is compared with
the extracted stage only. The reference's loop does not involve the core, so
its two columns are the same runs of its schematic. The schematic figure of
supply rejection is from `signoff sim signoff/docara.toml psrr --corner tt
--samples 10 --schematic` on commit 898e478, after its bench was given the
same CMFB preset as the other transient benches. Noise is the one row
missed (219 uV against 150 uV); signoff/pending and the datasheet give the
reason.

Some figures that are not rows, from the same extracted run: the delay from
the rising clk edge to phi2 is 2.9 ns at tt and 3.6 ns at ss_hot (step
bench), the differential loop crosses over at 49.7 MHz at tt and 40.2 MHz at
ss_hot, and the sampling-phase margin is 66.3 deg at worst (ss_cold). The OTA
alone (ota bench, schematic, `make blocks`) keeps 90.0 dB at +-0.375 V a side
at tt and 84.6 dB at ss_hot. The drawn core passes its own configuration,
signoff/docara_core.toml, with SIGNOFF PASS: DRC clean in the kit's KLayout
deck and in Magic, LVS matched, and the differential phase margin on the
extracted core 70.0 deg at worst (ss_cold). doc/layout.rst describes the
drawing.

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
  and model tests under tests/, then draws the core and runs `signoff run` on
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
| tests/ | tests of the bench measurements against ideal stand-ins with known answers (tests/cases/), of the model bench's measurement code and of the model, and the planted faults (tests/faults/) |
| signoff/ | the two configurations, the locked limits and the pending list |
| layout/ | the klayout.db script that draws docara_core, and the script of its picture |
| doc/ | datasheet with its plots and their script, error budget, design review, design notes and the layout of docara_core |
