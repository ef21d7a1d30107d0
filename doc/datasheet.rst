Docara is a fully differential switched-capacitor gain stage in SKY130
(sky130A) for the front end of an instrumentation readout chip, with gains of
two, four and eight chosen by two pins. It samples its differential input
every 100 ns and drives a 10-bit, 10 MS/s converter with a 1 Vpp differential
output at a 0.9 V common mode, settled to 0.1 % within 40 ns of evaluation.
The stage uses the three-capacitor topology with a hold capacitor C3 and
correlated double sampling, so the OTA's offset is stored in sampling and
cancelled in evaluation. There is no offset or gain trim, and every figure
below is untrimmed.

Every block is hand-written SPICE on the kit's devices. The core
(docara_core: the two-stage OTA with its switched-capacitor CMFB) is drawn by
a klayout.db script and simulated from its extraction (capacitance only). The
other blocks (bias, bandgap reference, clock generator, switches and the MIM
capacitor array) are simulated from their netlists with estimated wire loads.
A real-number SystemVerilog model (model/docara.sv) stands in for the stage in
the chip's simulations.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Function
   * - vdd
     - supply
     - 1.62 to 1.98 V
   * - vss
     - supply
     - ground
   * - inp, inn
     - input
     - differential input, 1 Vpp over the gain at full scale (0.25 Vpp at
       gain four), 0.9 V common mode, from a 100 Ohm source
   * - outp, outn
     - output
     - differential output, 1 Vpp full scale, 0.9 V common mode, the
       converter's 1 pF sampling capacitor on each, connected no earlier than
       1 ns after the rising clk edge
   * - clk
     - input
     - 10 MHz clock, low for sampling and high for evaluation
   * - ibias
     - input
     - 20 uA reference current into the pin
   * - rst_n
     - input
     - reset, active low; asserted at once, released on a falling clk edge
   * - gain1, gain0
     - input
     - gain setting, static, taken at a falling clk edge (table below)
   * - ready
     - output
     - high while the converter's samples are valid

Operating conditions are -40 to 85 C and the supply range above.

Timing
------

.. list-table::
   :header-rows: 1
   :widths: 14 20 66

   * - clk
     - Phase
     - What happens
   * - low
     - sampling
     - C1 tracks the input; the output holds the last result through C3 and
       moves by the input, vod1 = ((C2 + C3) vod2 - C1 vid) / C3
   * - rising edge
     - end of sampling
     - the input is taken when phi1e falls, 0.22 to 0.43 ns after the edge
       (ff_cold to ss_cold)
   * - high
     - evaluation
     - the charge of C1 moves onto C2, and the output settles to four times
       the input taken at the rising edge
   * - falling edge
     - converter sample
     - the converter samples outp and outn on this edge; phi2e falls 0.26 to
       0.50 ns later, so the stage holds its result through the edge

A result is read half a cycle after its input is taken: the level present
at rising edge k appears at falling edge k. An input must be steady while
clk is low and settled by the rising edge, and it may change while clk is
high. Evaluation is counted from the rising clk edge at the pin, so the delay
to phi2 (2.30 ns at ff_cold to 3.95 ns at ss_cold) comes out of the 40 ns.
The delays after the edges are from the network block bench of the model bench
(the clock generator with the switches as load), the delay to phi2 from the
step bench, both in the run of the performance table.

The converter may connect its sampling capacitor to outp and outn from 1 ns
after the rising clk edge at the pin, once phi1e has fallen at every corner,
until the falling edge. A capacitor connected with the rising edge itself
draws its charge while S5 still ties C3 to node A, node A keeps that error,
and the result fails.

After power-up the stage needs 100 clk cycles (10 us at 10 MHz) before its
output can be used. The start-up rows measure 4.8 us at worst from the start
of a 1 us supply ramp (ss_hot) and 4.2 us at worst over 10 mismatch samples
at tt. The model's ready output rises after 100 rising clk edges.

Gain settings
-------------

.. list-table::
   :header-rows: 1

   * - gain1 gain0
     - Gain
     - C1 a side
     - Full-scale input
   * - 0 0
     - 4 (after reset)
     - 4 units (1 pF)
     - 0.25 Vpp
   * - 0 1
     - 2
     - 2 units (0.5 pF)
     - 0.5 Vpp
   * - 1 0
     - 8
     - 8 units (2 pF)
     - 0.125 Vpp
   * - 1 1
     - 4 (reserved code)
     - 4 units (1 pF)
     - 0.25 Vpp

C2 is one 250 fF unit and C3 four units at every gain, so the output swings
the same at every setting. The C1 units that a setting leaves out are held
at va through static switches. At gain eight the select logic also switches
out part of each Miller capacitor (comp8), which keeps the loop's crossover
near its gain-four value at the lower feedback factor.

The select logic (rtl/docara_ctrl.sv, simulated in the stage as the kit's
standard cells) takes gain1 and gain0 through a two-flop synchroniser on the
falling clk edge and accepts a code once it has read the same on two
successive falling edges, so a code that changes one bit at a time is never
applied half-way. The pins may change at any time.

.. list-table::
   :header-rows: 1

   * - Event
     - ready
   * - rst_n low
     - low at once; the setting goes to gain four
   * - rst_n released
     - rises at the 101st or 102nd falling clk edge after the release
   * - a new code, read the same on two falling edges
     - falls at that edge; the static switches and comp8 change at the next
       falling edge, which starts a sampling phase
   * - four falling edges after the change
     - rises; the sample that the converter takes at the next falling edge
       is the first valid one

A code that reaches the pins between two edges is applied at the fifth falling
edge after it. In the gain-change bench the pins moved at 10.551 us, ready
fell at 10.9 us, the setting changed at 11.0 us and ready rose at 11.4 us, so
ready was low for 500 ns. The falling edge that
changes the setting can disturb the sample that the converter takes at that
edge, because phi2 stays high for up to 1.5 ns after it, so ready is already
low there.

Performance
-----------

The figures are from the ``signoff run`` that ``.ci/run`` made on a clean
clone of commit 77390d7, on the extracted core (docara_core from its layout,
extracted with capacitance) with the other blocks as netlists. The corners
are tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C, slow passives), ss_cold (1.62 V,
-40 C, slow passives) and ff_cold (1.98 V, -40 C, fast passives), and worst
is the worst of the four. A mismatch row gives mean minus and plus 3 sigma
over its fixed-seed samples. The model rows compare model/docara.sv at gain
four, with the parameters that the model bench fitted at each corner, against
the extracted stage; the SFDR on the model is the model alone. Rows with one
figure at gains two and eight run there at tt only.

.. csv-table::
   :header: "Row", "Limit", "Gain 4, tt", "Gain 4, worst", "Gain 2, tt", "Gain 2, worst", "Gain 8, tt", "Gain 8, worst"

   "settling, 40 ns after the rising clk edge, share of the 1 V step", "at most 0.1 %", "+0.0079 %", "+0.0132 % (ss_hot)", "+0.0083 %", "+0.0109 % (ss_hot)", "+0.0011 %", "+0.0687 % (ss_hot)"
   "gain error, mean ±3 sigma", "within ±1.0 %", "-0.078 to +0.099 %", "-0.079 to +0.100 % (ff_cold)", "-0.091 to +0.113 %", "", "-0.072 to +0.089 %", ""
   "phase margin, differential loop", "at least 60 deg", "77.0 deg", "71.3 deg (ss_cold)", "71.2 deg", "62.8 deg (ss_cold)", "77.8 deg", "70.5 deg (ss_cold)"
   "phase margin, CMFB loop", "at least 50 deg", "86.9 deg", "81.9 deg (ss_cold)", "86.2 deg", "81.0 deg (ss_cold)", "81.8 deg", "75.4 deg (ss_cold)"
   "offset referred to the input, mean ±3 sigma", "within ±3 mV", "-0.113 to +0.125 mV", "", "-0.253 to +0.288 mV", "", "-0.061 to +0.070 mV", ""
   "sampled CMRR, mean −3 sigma", "at least 50 dB", "65.8 dB", "", "68.9 dB", "", "68.4 dB", ""
   "power at tt", "at most 5.4 mW", "4.36 mW", "", "4.36 mW", "", "4.36 mW", ""
   "model against transistors, 16-level ramp", "at most 2 mV", "0.0043 mV", "0.0061 mV (ss_hot, ss_cold)", "", "", "", ""
   "SFDR on the model (stretch)", "at least 66 dB", "107.9 dB", "96.1 dB (ss_hot)", "", "", "", ""
   "input-referred noise (stretch, estimate)", "at most 150 uV", "236 uV, missed", "254 uV (ss_hot), missed", "", "", "", ""
   "function, gain against the setting", "within ±1.0 %", "-0.0004 %", "-0.0008 % (ff_cold)", "-0.0001 %", "-0.0006 % (ss_hot)", "-0.0008 %", "-0.0008 % (tt)"
   "start-up after a supply ramp", "at most 10 us", "4.1 us", "4.9 us (ss_hot)", "", "", "", ""
   "clock non-overlap", "at least 1.5 ns", "1.86 ns", "1.60 ns (ff_cold)", "", "", "", ""
   "first sample after a full-scale jump", "within ±0.1 %", "-0.022 %", "-0.031 % (ss_hot)", "-0.014 %", "-0.021 % (ss_hot)", "-0.038 %", "-0.067 % (ss_hot)"
   "output common mode, 30 samples at tt", "within ±25 mV", "-9.5 to +17.6 mV", "", "", "", "", ""
   "output common mode at each corner", "within ±25 mV", "+1.9 mV", "-4.9 mV (ss_cold)", "+1.9 mV", "-4.9 mV (ss_cold)", "+2.0 mV", "-5.2 mV (ss_cold)"
   "reference loop phase margin", "at least 60 deg", "72.0 deg", "65.3 deg (ss_cold)", "", "", "", ""
   "start-up, 10 mismatch samples at tt (stand-in logic)", "at most 10 us", "4.0 to 4.2 us", "", "", "", "", ""
   "supply rejection, 1 MHz, worst of 10 samples (stretch)", "at least 60 dB", "74.9 dB", "", "", "", "", ""
   "SFDR of the sampled 1.09 MHz sine (project row at ss_cold)", "at least 75 dB", "", "", "", "", "", "94.6 dB (ss_cold)"
   "first sample after ready rises, gain change 4 to 8 and 8 to 2", "within ±0.1 %", "+0.00006 %", "", "", "", "", ""
   "second sample after a rail overload", "within ±0.1 %", "+0.0008 %", "+0.0016 % (ss_hot)", "", "", "", ""
   "output common mode of that sample", "within ±25 mV", "+20.6 mV", "+27.0 mV (ff_cold), missed", "", "", "", ""
   "gain error, minus and plus full scale in turn, mean ±3 sigma", "within ±1.0 %", "-0.044 %", "-0.151 to +0.021 % (ff, 85 C)", "", "", "", ""
   "time the overload reset is high with results in range", "0 ns", "0 ns", "0 ns (ff, 85 C, and every corner)", "", "", "", ""

The first rows are the specification's binding rows at gain four, and its
stretch rows (SFDR on the model, noise). Function, start-up and clock
non-overlap are its rows on the transistors. The other rows, and every row
at gains two and eight, are the project's. Two rows are missed: noise (a
stretch row, 236 uV at tt against 150 uV), and the output common mode of the
second sample after a rail overload at ff_cold (+27.0 mV against ±25 mV),
which signoff/pending lists with the attempts at it. ngspice has no periodic
noise analysis, so the noise figure is an estimate from two .noise runs with
the phase lines held, and the sampled charge on the node-A island (error
budget, Noise). The sampling-phase margin is a design budget, printed only;
gain two keeps 47.3 deg at ss_cold against 55 deg.

The last two rows are from the alternate bench (minus and plus full scale in
turn, so that each result follows the opposite one): in that CI run on 30
mismatch samples at ff, 1.98 V, 85 C, and at every corner without mismatch
for the reset. The gain at tt, -0.044 %, is from ``signoff sim
signoff/docara.toml alternate`` on commit 9900147 (extracted core, no
mismatch). At ff, 1.98 V, 85 C a normal sampling phase takes the outputs
about 0.8 V apart, which trips the overload reset's range sensors, and the
reset must still stay off.

The select logic's rows, from the same run: 0 failures and 0 unknown outputs
in its testbench and reset test, 0 DRC violations after routing in the stock
OpenROAD flow, and worst slack with a 5 % derate of 76.76 ns setup and
1.058 ns hold at ss, 100 C, 1.60 V and of 78.63 ns setup and 0.167 ns hold at
ff, -40 C, 1.95 V. The kit's Liberty stops at 1.95 V, so 1.98 V is covered
by the derate alone. The power is 4.36 mW at tt at every gain, clock
generator and select logic included.

Plots
-----

The first three are of the extracted core at tt and gain four, drawn by
``make plots`` (doc/plot_datasheet.py, from the transfer, step and loop
benches) at commit 2c54558. The network has since gained the overload
reset's latch (commit 9900147), and the plots were not redrawn. The footnote
of each plot names the commit that drew it. ``make layout-png`` draws the
layout.

.. image:: datasheet_transfer.png

The transfer over the 16-level staircase, each level read at the falling clk
edge of its fourth cycle. The residual against four times the input stays
between 0.002 and 0.023 mV, the gain error of -0.0021 % and a small offset.

.. image:: datasheet_step.png

A 1 Vpp output step with the evaluation phase stretched. Before the step the
output shows the sampling excursion. The output slews for about 6 ns after
phi2 rises and is within 0.0063 % of the 1 V step 40 ns after the rising
clk edge.

.. image:: datasheet_loop.png

The differential loop at the gain-of-four feedback factor and the CMFB loop,
both in evaluation, by double injection at the break (loop bench).

.. image:: docara_core_layout.png

docara_core as drawn, 146.2 um by 163.5 um (doc/layout.rst).

The model
---------

model/docara.sv is a real-number SystemVerilog model of the stage for the
chip's simulations (module ``docara``, ports clk, inp, inn, outp and outn as
reals, and ready). It moves charge phase by phase as the stage does and is
timed from clk by the rule above. Its terms follow "A fully differential
switched capacitor amplifier: modelling and parameter evaluation", section 4:
C11, C21 and C31 are C1, C2 and C3 of the p side, C12, C22 and C32 those of the
n side, V_CM is the reference that C2 returns to in sampling and V_OCM the
output common mode. Our stage differs from the paper's in two ways. S2 joins
the C1 bottom plates in evaluation instead of tying them to V_CM, and C3
returns to its own reference V_A (0.5 V), which holds node A in both phases.

While clk is low, each side's node A, together with C3, keeps its charge, C1
follows the input and C2 sits on V_CM. With equal sides this gives the
sampling output vod1 = ((C2 + C3) vod2 - C1 vid) / C3, clipped at the OTA's
output limits. At the rising edge the node-A charges and the charge of the
joined C1 plates are frozen, and in evaluation the model solves the charge
equations of both sides with their own capacitors, node-A parasitics (CP1,
CP2) and plate parasitics (CB1, CB2), together with the OTA's input for the
output it gives. The target is therefore the charge transfer less
(1/beta)(vod2 - vod1)/A(vod), with A taken against output level from the
OTA's measured transfer, plus a residual offset (V_OS_RESIDUAL, zero unless
set). A mismatch of the capacitors and the input common mode act through the
same equations. With the plates joined, the gain with unequal sides is
2 C11 C12 / ((C11 + C12) C2) (plate parasitics raise it slightly), and the
input common mode does not reach the differential output once it has
settled. The paper's common-mode term (its equation 34) comes from tying C1
to V_CM in evaluation, which S2 avoids, so in the model a common-mode step
reaches only the first sample after it, through the finite gain. The output
approaches its target at the slew rate and then with one pole at
1/(2 pi beta GBW).

The model bench (``signoff/docara.toml``, bench model, benches/model.py)
takes the parameters at each corner from two block benches that it runs on
the same netlists as the stage. benches/model_ota.sp holds the extracted core
open loop with the stage's evaluation load and reads its gain at nine output
levels from -1 V to +1 V, the gain-bandwidth, the second pole, the input
capacitance, the slew rate and the output limits under overdrive.
benches/model_network.sp reads one capacitor unit, the capacitance of node A
in evaluation and of the C1 plates in sampling, and the clk-to-phase delays of
the clock generator loaded by the switches. The capacitor unit counts are the
drawn ones (C1 and C3 four units, C2 one) and are fixed in the model. The
bench then runs the model under Icarus and the extracted stage on the same
16-level ramp, with a new level every cycle, and reads both at the falling
clk edges from 400 ns to 1900 ns.

The parameters below are those that the model bench fitted in the run of
commit 2fe9ab6, before the gain settings. The model bench of the run of
f863be2 fitted the same parameters on the 26-unit network at gain four,
and they were not copied here.

The parameters that the model bench fitted in the run of commit 2fe9ab6:

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 16

   * - Parameter
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - A0, gain at mid scale
     - 39,400
     - 31,300
     - 57,200
     - 52,000
   * - K3, cubic term of the OTA's input (1/V^2)
     - 5.0e-6
     - 19.7e-6
     - 6.9e-6
     - 1.5e-6
   * - incremental gain at ±1 V output, from A0 and K3
     - 87.9 dB
     - 80.8 dB
     - 88.4 dB
     - 92.5 dB
   * - GBW_HZ
     - 322 MHz
     - 258 MHz
     - 362 MHz
     - 438 MHz
   * - P2_HZ, where the OTA's phase reaches -135 deg
     - 203 MHz
     - 181 MHz
     - 261 MHz
     - 247 MHz
   * - SLEW_V_PER_NS, differential
     - 0.185
     - 0.153
     - 0.155
     - 0.227
   * - capacitor unit (C2)
     - 250.0 fF
     - 283.5 fF
     - 283.5 fF
     - 218.7 fF
   * - CP1, CP2, node A less C1 and C2, with the OTA's input
     - 324 fF
     - 334 fF
     - 277 fF
     - 307 fF
   * - CB1, CB2, C1 plate to ground
     - 103 fF
     - 107 fF
     - 95 fF
     - 98 fF
   * - T_EVAL_NS, clk to phi2
     - 2.80
     - 3.53
     - 3.89
     - 2.25
   * - model_err_mv, model against the extracted stage
     - 0.021
     - 0.021
     - 0.011
     - 0.032
   * - sfdr_db on the model
     - 108.2
     - 96.4
     - 105.8
     - 118.5

V_OS fits below 1 nV at every corner, because the sides match without
mismatch. The SFDR falls where K3 is largest, at ss_hot. On the ramp the
model and the stage differ by at most 32 uV. That is about the stage's own
residual against four times the input (0.002 to 0.023 mV at tt in
datasheet_transfer.png), which the model, with matched sides, does not have.

The planted fault c1_unit (tests/faults/c1_unit.patch) types C1 of the n side
with three units. The model keeps four, so in the faults check of the run
above model_agreement read 83.5 mV at tt and 80.5 to 89.5 mV at the other
corners, and the row failed as it must. As a check of the model's charge
equations, the model (commit 05adbdd) was also run with C12 set to three units
and the other parameters of tt, against the stage of that fault at tt. Both
gave a slope of 3.435, against 3.429 from 2 C11 C12 / ((C11 + C12) C2) alone,
and the model was 10.8 to 11.6 mV above the stage at every level. We take that
offset to be charge injection, which lands on node-A capacitances that now
differ by one unit and which the model leaves out; it was not simulated
apart.

model/docara_tb.sv is the model's self-checking testbench (26 checks: gain
and sign, the sampling edge, the sampling output, finite gain, capacitor
mismatch, common mode, slew, clipping and ready), and
model/docara_reset_tb.sv starts clk and the inputs unknown and fails on any
unknown or non-finite output. ``make model-test`` runs both, and
tests/test_model.py runs them in CI along with wrong copies of the model that
each must fail.

The model leaves out noise, the supply, charge injection (which acts only
through V_OS_RESIDUAL), the dynamics of the output common mode and the input's
source resistance. It settles with one pole, so it reaches 0.1 % sooner than
the stage, whose step keeps a slower tail (in datasheet_step.png the error is
still a few hundredths of a percent 20 ns after the edge and 0.0063 % at
40 ns). At the falling clk edge, where the converter samples, the two agree
to 0.032 mV on the ramp.
