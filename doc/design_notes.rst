Design notes
============

Each entry is a failure met while building the stage, with its cause and the
fix that went in. Figures name the bench and corner that showed
them (``signoff sim signoff/docara.toml BENCH --corner CORNER --samples 0`` on
the schematic unless stated otherwise).

OTA
---

**Regular PMOS does not conduct at ss_cold.** In this model set the
pfet_01v8 threshold is near 1.1 V at ss and -40 C (0.3 uA at 1.1 V
source-gate in a 5/1 device), which would have put the PMOS cascode gate within
0.1 V of ground. Every PMOS of the OTA, the bias generator and the reference is
pfet_01v8_lvt.

**Too little transconductance at 300 uA.** The lvt PMOS reaches a gm/Id of
only 10 to 12 per volt, so 300 uA a side could not give 4 mS at ss_hot. The
input current went to 400 uA a side (tail 800 uA) with 280/0.5 devices, and
later to 500 uA (below); the ota bench reads 4.91 mS at tt and 4.38 mS at
ss_hot.

**Low gain at the fold node.** The first sizing gave 52 dB at mid-scale: the
lvt pair at L = 0.35 has gm/gds near 13, and the sinks at L = 2 were in triode
at 0.2 V. The pair went to L = 0.5, the sinks to L = 1 at 10 uA per 7 um and the
NMOS cascodes to L = 2, for 59.0 dB at tt (ota bench; 62.2 dB with the
present sizes).

**Slow common-mode tail at ss_cold.** The step bench first missed the
settling row at ss_cold (0.183 %), with a 15 to 20 ns tail in the differential
output while the output common mode drifted 25 mV and the CMFB node hardly
moved. The CMFB switches were regular-threshold transmission gates: at ss_cold
their PMOS stays off at mid-supply and their NMOS barely conducts above 0.9 V,
so the refresh charge reached the sense node through about 100 kOhm. Doubling
the CMFB capacitors made it worse (0.6 %), which pointed at the switches. Every
CMFB switch is now an lvt gate (NMOS 1/0.15, PMOS 2/0.35), and the step bench
reads 0.00016 % at ss_cold.

**More current for the wider PMOS cascode.** Doubling the PMOS cascode (168 to
336 um) raised the gain at the ends of the swing but, alone, took ss_hot
settling from 0.076 % to 0.119 %, since settling there is bandwidth-limited and
the wider drain loads the output. The tail went from 800 uA to 1 mA, with the
sinks scaled to keep the CMFB node near vbn, and ss_hot settling is 0.037 %. A
1.2 mA tail left only 47 degrees of sampling-phase margin at ss_cold, so it was
not kept. Power at tt rose from 3.60 to 4.05 mW (transfer bench). This was the
single-stage OTA. The two-stage OTA below runs its tail at 714 uA at tt
(357 uA a side), as its netlist comments give.

**Attempts on the gain at the ends of the swing.** Lowering the sinks from
0.33 V to 0.23 V with a doubled NMOS cascode raised the ota bench's end-of-swing
gain at ss_hot from 37 to 50 dB, but the first-sample error got slightly worse
and the ss_cold sampling margin fell by 6 degrees, because with the CMFB closed
the weaker, PMOS side sets the gain; it was dropped. Cutting the current density
on vbp by 1.75 times brought the PMOS load to 0.195 V but slowed ss_hot
settling to 0.089 %, and the kit's model stops at 1000 um of width, so it was
dropped too. Note that the ota bench holds the output common mode with a servo
that is open at its read frequency, so its end-of-swing figure is the better
side's; with the common mode held, the incremental gain between 0.35 and
0.375 V a side at ss_hot is about 31.5 dB.

**The PMOS stack limits the swing.** The lvt load and cascode each need about
0.23 to 0.25 V, so at +0.375 V a side the cascode leaves saturation. The ota
bench read 48.9 dB at the ends of the swing at tt and 37.6 dB at ss_hot with
the folded cascode alone, and the first sample after a full-scale jump was off
by 1.19 % at tt and 5.39 % at ss_hot. The OTA became two stages (below).

**Finger-by-finger netlist was slow.** The first OTA repeated a 7 um unit 480
times, and one ota bench run took 8.4 s. Each device group is now one wide
instance of the same total width and length, which gives the same figures
(47.6 dB against 47.8 dB at the ends, 4.28 mS against 4.29 mS) in about 1 s.
The kit's mismatch model scales with the square root of the total area either
way. The layout will still draw fingers.

Two-stage OTA
-------------

The folded cascode is now the first stage, with a class-A common-source stage a
side after it, Miller capacitors through poly nulling resistors, a local
common-mode loop on the first stage, and the switched-capacitor CMFB on the
output sources. Figures below are from the schematic unless they say
extracted, with ``signoff sim`` at the corner named.

**Loop bench stuck in a second DC state.** With the phase lines held, the
1 GOhm paths that set node A at va also make a state with node A near 0.9 V,
the input pair starved, the first stage at ground and both outputs at vdd.
The operating point found it at ss_cold, so no margin was printed. The
switched stage leaves it, because C3 returns node A to va every cycle, but the
held bench cannot. The bench gives the solver a nodeset near the working
state (node A at 0.5 V, the outputs at 0.9 V).

**Output common mode off by the CMFB control shift.** The first cut referred
the CMFB's refresh charge to vbp. A switched-capacitor CMFB holds
ctrl - reference = output common mode - vcm, so any shift of the control that
the output stage needs to balance its currents appears one for one on the
output. With the first stage's common mode 15 to 40 mV off its target this
was +36 mV at ss_hot and -34 mV at ff_cold (loop bench). The reference is now
cmref, a diode made of three source fingers fed by one driver finger on each
first-stage output, so the sources are held where they carry what the drivers
draw at the first stage's actual common mode. The error fell to a few mV at
every corner, and sources and diode at L = 1 halved the channel-length part
that remained (+12.7 mV at ff_cold in the loop bench).

**Replicas at another width did not ratio.** A 4 um NMOS carries 10 % (tt)
to 18 % (ss_cold) less current per um than an 80 um one at the same bias,
because the kit's models bin on width. Every replica is now one finger of the
device it copies, and the schematic gives each group its finger count with nf,
which the models bin on (w = 80, nf = 8 simulates within 1 % of a 10 um
finger).

**Triode nulling resistor.** An lvt NMOS with its gate at vdd gave 143 Ohm at
ff_cold and 1.46 kOhm at ss_cold. At ss_cold the zero fell to about 50 MHz,
the loop gain flattened and crossed unity near 575 MHz with -6 degrees of
sampling margin. The resistor is now res_generic_po, w = 1, l = 8 (400 Ohm),
which stays above 1/gm2 at every corner, so the zero stays in the left half
plane, and the margins returned to 70 degrees and more.

**Crossover short of 40 MHz at ss_hot.** With 2 pF of Cc and a 200/0.5 pair
the evaluation crossover was 28 MHz at ss_hot: the pair's 0.4 pF of gate
capacitance at node A cut the feedback factor to 0.12. The pair went to
L = 0.35 (31 MHz) and Cc to 1.5 pF (40.7 MHz), and after extraction, which
read 38.6 MHz, to 1.4 pF (41.0 MHz extracted). Cc is therefore below the
2 pF that the noise plan asked for, and the noise stretch row stays missed.

**First-stage common-mode loop off by DIBL.** The sense pairs compare each
first-stage output with the replica. With the output side draining into vdd
and the replica side into the diode, the drain voltages differed by about
0.6 V, and at L = 0.5 that moved the balance by 15 to 25 mV, so the drivers
ran 15 to 20 % off their current. The output side now drains into a matched
diode of its own.

**CMFB preset from an operating point.** The transient benches preset the
CMFB node from the CMFB reference in a free operating point. At ss_cold that
value was 50 mV from the settled one, and the output common mode was still
22 mV off at 600 ns (accuracy bench, -36.7 mV). Taking it from the first
point of a 1 ns run with the presets in place mended the nominal corners, but
over 30 mismatch samples the output common mode then read 0 to +245 mV in the
first full run: with the outputs held by the presets the mismatched OTA runs
open loop, its first stage goes to a rail and the reference follows it, so the
preset was up to 0.5 V wrong and the stage took microseconds to recover. The
benches now preset the node from vbp, because the output sources run at the
bias unit's current density and settle within about 15 mV of it. The row then
read -10.3 to +20.1 mV (final run).

**Switch charge on the output common mode.** The CMFB's refresh capacitors
bring back Q/Cr each cycle, so the charge that the lvt transmission gates
release when they open appears on the output common mode. With 100 fF it was
+10.1 mV at tt and +18.6 mV at ff_cold on the extracted core (accuracy
bench). The refresh capacitors are now 200 fF, for +7.8 and +13.4 mV.

**Supply rejection set by the drawing.** The first drawing ran every n-side
lane beyond the vss, bias and vdd trunks, so only the n sides crossed them:
3.3 fF from vdd to one input against 0.01 fF to the other, and several fF on
the first-stage outputs and the loads. The psrr bench read 59.1 dB at tt on
the extracted core against 156 dB on the schematic. Each differential pair
is now routed side by side between vss shields in every strip, channel and
track, which gave 89.6 dB at tt (layout notes) and 77.0 dB at worst over 10
mismatch samples (``signoff sim ... psrr --corner tt --samples 10``).

**Supply-rejection bench preset from vbn.** The psrr bench came in while the
other transient benches still preset the CMFB node from vbn, and kept that
after the CMFB moved to the output sources, whose control settles near vbp.
It started 0.4 V off and read 76.7 dB at worst over 10 samples. It now takes
vbp as the others do (77.0 dB).

**Lower-noise sinks moved the first stage's balance.** Sinks at four times
the current density halve their transconductance and took the noise estimate
from 217 to 190 uV at tt, but the first stage's common-mode loop then sat
41 mV off at ss_hot and the crossover fell to 39 MHz. It was not kept; the
noise row is a stretch row and stays missed.

Compensation select, overload and the core's layout
---------------------------------------------------

These figures are from copies of the loop, overload and startup benches whose
stage and network carry the compensation select at the level of each gain,
with the network's C1 units for gains two and eight hung on node A. They ran
through ``signoff sim`` on the schematic core unless they say extracted.

**A thin switch at the first-stage node.** The first compensation switch (an
lvt NMOS of 10/0.15 with an lvt PMOS of 10/0.35, gate at vdd) measured 334 Ohm
at 0.7 V but 1.86 kOhm at 0.85 V at ss_cold, where the first-stage outputs
rest near 0.79 V and its source sits well above its body. The NMOS went to
20/0.15, which reads 400 Ohm at the ss_cold rest level and 85 Ohm at tt.

**Gain eight's sampling margin follows S1.** At gain eight and ss_cold the
sampling loop read 26 to 40 deg whatever the Miller parts were. Above about
40 MHz S1's 2.1 kOhm lifts the eight C1 units off the source, so the
sampling-phase feedback factor climbs and the loop crosses near 400 MHz. With
S1 four times wider the same loop reads 54 to 65 deg, so the repair belongs
to S1 and not to the core.

**The drawn core lost the crossover.** The first drawing of the new core
read 37.9 MHz at ss_hot and gain four on its extraction, against 42.7 MHz on
the schematic and the 40 MHz budget, and gain two fell to 59.9 deg at
ss_cold. A met1 line over every input finger, which tied the pair's lower
gate straps to the upper ones, had added 43 fF to each input. One line a run
of fingers brought that down to 16 fF, and the Miller parts were then set on
the extraction (0.81 pF with 715 Ohm, 0.55 pF with 1120 Ohm), which gives
40.6 MHz at ss_hot and at least 60.5 deg at every gain and corner.

**Overlapping via arrays shorted the outputs.** The via3 squares that join
the supply trunks to their met4 tracks were drawn at the supply's width on
the 0.4 um vss shield tracks as well, where they reached the neighbouring
tracks, and LVS saw outp and outn shorted to vss. Each square now takes the
height of its own track.

**Npc short of the end poly contacts.** Rule licon.15 wants npc 0.1 um past
the edges of every poly contact. A gate strap's npc band measured 0.1 um from
the end cuts' centres reaches only 0.015 um past their edges, and the drawn
core had 52 such contacts, which signoff's DRC passed: the kit's KLayout deck
has no licon.15, and Magic ignores the drawn npc and makes its own. The bands
now run 0.185 um past the end cuts' centres, and ``layout/npc_check.py``
(``make layout-check``) checks the rule on every poly contact of the drawing:
none of 638 is short (CI run of 6ec872a). The extraction is the same as
before.

**The reference started on its second solution at ss_cold.** With the new
extracted core the accuracy bench at ss_cold read an output common mode of
-341 mV. Its first operating point is right (vcm at 0.897 V), but the
transient's own operating point, solved with the bench's .ic, put vcm at
0.46 V, and the CMFB followed it until the reference recovered about 2 us
later. The same deck with vcm added to its .ic reads -5.5 mV (-5.7 mV on the
previous core). The core does not touch the reference, so the repair belongs
to the benches' .ic lines.

**Overload recovery.** With one input held at a rail for five cycles, cmref
followed the saturated first stage down to 0.44 V (from 1.08 V at tt), and
the refresh dragged the CMFB node 0.2 V low, which left the output common mode
at 290 to 480 mV above 0.9 V on the second sample after the release. The CMFB
now compares a sixth of the reference current with a sink on vbn and cuts the
refresh side from cmref while that current exceeds 1.7 times its normal value,
so the control node stays within 30 mV of its working point and no DC path
touches it. The detector keys on the first stage, whose own loop settles
without the CMFB, so a hold cannot keep the output sources off. On the
startup bench it fires only while the supply ramps (last at 0.79 us into the
1 us ramp, below 1.3 V, extracted, ss_cold) and never after it. The differential result is still lost for two samples (110 to
184 % on the second, schematic and extracted), because in sampling the
network asks the output for 1.25 times the last result: after a result
clipped at a rail the next sampling phase clips as well, and node A keeps a
charge error for one more cycle. The third sample is within 0.11 % at tt and
ss_cold but 1.0 % off at ss_hot and 18.6 % at ff_cold (extracted), where
the wider swing at 1.98 V leaves a larger error. No repair in the core can
widen the swing. The network now resets node A after a clipped evaluation
(Overload reset in the network, below).

Compensation on the extracted core
----------------------------------

These figures are from the extracted core. The bench figures come from
``signoff sim signoff/docara.toml loop --corner CORNER --samples 0 --at
gain=GAIN`` after ``make gds``. The scratch figures come from copies of the
run.sp that such a run writes, with only the named change made and only the
loop in question run.

**The held loop bench leaves S1 without its bootstrap charge.** At gain
eight and ss_cold the sampling loop read 13.7 deg and crossed at 367 MHz,
where its feedback factor of 0.28 and the evaluation crossover predict about
160 MHz. Its gain was 2.3 times too high from 300 kHz up, so the feedback
factor was wrong rather than a pole misplaced. The bench holds the phases
with DC sources, and a DC operating point cannot know the charge that S1's
bootstrap capacitor takes in hold. The solver leaves it where the leakages
balance, with S1's gate 0.49 V above the 0.9 V input at ss_cold instead of
1.48 V, so S1 is nearly off and the eight C1 units float on node A. With S1
replaced by a 26 Ohm resistor the same deck reads 59.0 deg at 174 MHz, and
with each bootstrap capacitor held at 0.914 vdd through 100 MOhm it reads
59.0 deg as well. The circuit needs no change. benches/held.inc now holds
each bootstrap capacitor at 0.914 vdd through 100 MOhm, and the loop bench
reads 57.5 deg at gain eight and ss_cold. The layout notes give the figures
with and without that hold at every gain and corner.

**S4 sets the gain-two margin at ss_cold.** Gain two read 59.5 deg at
ss_cold against the 60 deg row. S4 closes C2 around the OTA with 2.1 kOhm at
ss_cold, which puts a pole near 320 MHz (0.5 ns with C2) in the feedback
path, and the loop crosses at 84 MHz there. With S4 replaced by 100 Ohm the same deck reads
73.6 deg, so S4 alone costs 14 deg (11 deg at gain four). We recovered part
of it in the core by moving the nulling zero down. The resistors went from
715 Ohm to 970 Ohm on the fixed 0.81 pF and from 1120 Ohm to 1330 Ohm on the
switched part, which went from 0.55 pF to 0.52 pF to keep the crossover.
Gain two now reads 62.8 deg at ss_cold, and the crossover at ss_hot is
41.5 MHz at gain four and 41.0 MHz at gain eight. The settling error at
40 ns is 0.069 % at worst and the first sample -0.067 % (both gain eight,
ss_hot), from ``signoff sim signoff/docara.toml step --corner
tt,ss_hot,ss_cold,ff_cold --samples 0 -j 2`` and the same for accuracy,
which run gains two, four and eight. A lower zero lifts the
sampling crossover too, and at gain two and ss_cold that loop (with S1
charged as above) fell from 51.8 deg to 47.3 deg. S5 costs it 6.8 deg there
(54.1 deg with S5 as 30 Ohm), and S4 still costs the evaluation loop 14.9 deg
(77.6 deg with S4 as 100 Ohm). The 55 deg sampling budget at gain two and
ss_cold therefore needs a wider S5, and a wider S4 would let the zero move
back up and return the 4.5 deg that it took from this loop.

Reference
---------

**Slow start with one output string.** With one 9-unit string (103 kOhm) and
10 pF on each output, vcm took 4.2 us to settle after the start of the supply
ramp. Three strings in parallel bring the source resistance to about 34 kOhm
and the start to 2.0 to 2.4 us, for 17 uA more supply current.

**Start-up leaker outside its model bin.** A regular pfet_01v8 of 0.42/20 falls
in a bin whose Pclm goes negative at ss_cold, and ngspice stops with a fatal
parameter error. The leaker is a pfet_01v8_lvt of 0.42/20, which is valid at
all four corners (0.55/20 is not, at ff_cold).

**Oversized kick device.** A 1/2 kick device pulled the mirror gate to ground
and drove vcm to 1.14 V before it decayed with the output time constant. It is
now 0.42/4.

**Mirror mismatch moved vcm by 19 mV.** With 10/4 mirror devices, 30 mismatch
samples at tt gave 18.8 mV sigma on vcm, because 1% of current mismatch between
the two core mirror devices moves vcm by 14 mV. Those two are now 20/20 and the
amplifier pair 40/4, for 6.1 mV sigma.

**Output copy at another length.** The output copy XM3 was built from 8.1/10
devices while the core mirror is 20/20, so the ratio between them moved with
process: 4.805 at ss and 4.875 at ff_cold against 4.842 at tt, which is about
6 mV of vcm either way. The vref bench read +5.5 mV at tt, 0.0 at ss_hot,
-4.3 at ss_cold, +5.9 at ff_cold and +8.1 mV at ff with 1.62 V and 85 C. Every
mirror device is now a 20/20 unit, with the last output unit trimmed in width,
and the same bench reads +0.9, +1.3, -2.7, -4.0 and -0.5 mV.

**Amplifier offset set most of the vcm spread.** A regression of vcm on the
mirror ratios and the amplifier's input offset over 30 samples at tt (vref
bench) split the 6.1 mV sigma into 4.4 mV from the amplifier, 2.6 mV from XM2
against XM3, 1.3 mV from XM1 against XM2 and about 1.6 mV from the resistors and
PNPs. The input offset reaches vcm about 8.8 times, mostly through R3/R0. The
input pair went from 40/4 to 80/8, the loads from 5/10 to 10/10 at twice the
current (so they still sit at the mirror's current density), and R0 became two
strings of four units. The vref bench now reads 4.3 mV sigma and a mean of
-0.1 mV over 30 samples at tt. A 160/8 pair gave 3.9 mV but needed three times
the compensation and started too slowly at ss_hot (below).

**Stacked mirror was too slow.** Mirror columns of two 20/20 devices in series,
two columns a core side, brought the sigma to 2.8 mV, but put about 100 pF on g,
and their matching loads at L = 20 put a pole at nd near 600 kHz. The loop had
to cross near 60 kHz, the amplifier could slew g at only about 20 mV/us, and
vcm of the reference alone settled about 20 us after the supply ramp. It was
dropped for single 20/20 units.

**Loop margin with the larger pair.** With a 160/8 pair and no compensation
the vref_loop bench read 29 degrees at ss_cold (crossover 578 kHz) and 43
degrees at tt, because the pair's gate capacitance adds a pole at na and nb.
Six 40/20 lvt PMOS capacitors at g fixed the margin (66 degrees at ss_cold) but
slowed the loop to 127 kHz at ss_hot, and the startup bench found the output
still moving 6 us after the ramp there. With the 80/8 pair, two such
capacitors from g to vdd (about 13 pF, inverted at every corner) give 65.3
degrees at ss_cold. The first design had 61 degrees there at 852 kHz.

**Start-up kick against the larger g.** With about 40 pF at g the 0.42/4 kick
device needed more than 4 us to bring vcm up at ss_hot. It is now 1/4, which
overshoots vcm to about 1.35 V at ff_cold before the loop pulls it back.

Clock generator
---------------

**Gap too small at ff_cold.** With L = 0.35 feedback inverters the gap was
0.79 ns at tt and 0.57 ns at ff_cold. Every delay in the loop shrinks to about
0.65 of its tt value at ff_cold, so the feedback inverters went to L = 1.8. The
stage's clocks bench then read 2.57 ns at tt and 1.63 ns at ff_cold, with the
real switches as load. They have since given way to an RC (below).

**Early lines rose before the main lines.** The first early gate took the
delay-chain output as its second input, and its light load made phi2e rise
40 ps before phi2. It now takes the next inverter, so the early lines rise
after the main ones.

**Slow rising edge.** With 8 um PMOS in the output drivers the rising edge at
ss_cold was 0.38 ns. The drivers went to 12 um.

**Phase delay too long at ss_hot.** Evaluation is counted from the rising clk
edge at the port, and phi2 rose 5.66 ns after that edge at ss_hot. Read 40 ns
after the edge, the step bench gave 0.129 % at ss_hot against 0.1 %. Two
things made the delay long. The lead chain of the early lines sat in both the
phase-1 turn-off and the phase-2 turn-on, so we paid for it twice. And the gap
came from the L = 1.8 feedback inverters, whose delay at ss_hot is 2.5 times
that at ff_cold, so the 1.5 ns that ff_cold needs grew to 4 ns at ss_hot.

Each feedback is now an inverter that drives about 27 kOhm of res_high_po
(w = 0.35, l = 28) into the gate of a 4/2 nfet, about 70 fF, read by a small
inverter. Poly and gate oxide spread less over the corners than inverter
delay does: the gap now grows 1.38 times from ff_cold to ss_hot and 1.60 times
to ss_cold, against 2.48 and 2.10 before. The lead chain is two L = 0.65
inverters, and the main lines take a NOR of early1 and the chain's output, so
the chain delays only their falling edge and counts once.

Clocks bench at each corner (``gap_ns``, ``early_ns`` and ``lag_ns``, the delay
from the rising clk edge to phi2 at half supply):

======== =============== =============== ===============
Corner   gap_ns          early_ns        lag_ns
         before / after  before / after  before / after
======== =============== =============== ===============
tt       2.57 / 1.84     0.70 / 0.62     3.71 / 2.83
ss_hot   4.05 / 2.20     1.03 / 0.92     5.66 / 3.58
ss_cold  3.43 / 2.54     1.02 / 0.90     5.08 / 3.95
ff_cold  1.63 / 1.59     0.45 / 0.41     2.42 / 2.28
======== =============== =============== ===============

The step bench, read 40 ns after the clk edge, went from 0.129 % to 0.082 % at
ss_hot on the present OTA (the old generator was run in a scratch copy with the
new bench). Note that ss_cold now has the longest delay, 3.95 ns.

**Early lead lost with the chain.** The first try dropped the lead chain and
gave the early gate clk_n as a third input, so that the rising clk edge would
take phi1e down through a shorter path. The two paths differed by about two
gates, and early_ns read 0.025 ns at ff_cold and 0.065 ns at ss_hot. The chain
came back on the falling edge only, as above. clk_n stays on the early gate,
which now takes phi1e down 0.45 ns after the clk edge at ss_hot.

**Output common mode moved with the new generator.** The accuracy bench's
out_cm_err_mv went from +10.4 to +12.7 mV at tt and from +12.5 to +14.6 mV at
ff_cold when the generator above replaced the old one (old generator in a
scratch copy, same bench). The row still holds at nominal, but the shift eats
into the margin that mismatch needs. Its cause is not found yet.

**Phase-to-complement skew.** The always-on pass gate that stands in for an
inverter on the true side was slow on rising edges and fast on falling ones,
which left 45 to 58 ps of skew. Resizing its two devices brought it to 34 ps at
tt and 56 ps at worst.

Benches
-------

**Settling read from phi2.** The step bench read the error 40 ns after phi2
rose, which left the phase delay out of the settling row. It now reads 40 ns
after the rising clk edge at the stage's port and prints that delay as
``lag_ns``.

**Slope peak on the switches' charge sharing.** The first slewing figure took
the peak slope from phi2 rising. At ss_hot the largest slope, 389 V/us, came
0.14 ns after phi2, as S2 and S4 closed and shared charge, and the bench read
0.14 ns of slewing. The output's own peak, 166 V/us, comes about 1.4 ns after
phi2. The search now starts 0.5 ns after phi2, and ``slew_ns`` reads 2.48 ns
at ss_hot. A step with no slewing reads 0.5 ns plus 0.1 tau.

**Stand-in output without a DC path.** To give the stand-in stage a slew rate,
its evaluation switch became a clamped current into the output capacitor. The
output node then had no DC path, the operating point failed and the transfer
tests lost their figures. A 1e15 ohm resistor to the target holds the node, as
the switch's off resistance did.

**Differential loop gain read on one side.** The loop bench read the
differential loop from node A of the p side alone. On the extracted core the
DC loop gain read 61.5 dB against 76.9 dB on the schematic, because the
drawn asymmetry turns part of the injected signal into common mode, which that
one node carries. The bench now reads half the difference of both sides
(76.6 dB extracted).

**Inner nodes of the drawn core.** The accuracy bench probed the OTA's tail
inside docara_core. The extraction names that net xota_tail, so the probe
failed and voided the run. The tail headroom is now read by the ota bench on
the OTA alone, and the stage benches probe only nets at the core's level.

**Ideal bias current at zero supply.** The startup bench first used an ideal
20 uA source into ibias. At the initial operating point, with no supply, the
source drove ibias to 16 kV, and the bias generator came up in a second state
(vbn at 0.44 V instead of 0.68 V), so the stage never settled. The bench current
now folds back as vdd - ibias falls below about 50 mV, as a PMOS mirror output
would. A first version used an exponential fold-back, which diverged at the
initial point of 8 of 30 mismatch samples (ibias at 230 V, "timestep too small"
at vbnc). It is now 20 uA times tanh((vdd - ibias)/50 mV), which is bounded.

**CMFB node not preset.** The transient benches preset node A, the outputs and
the plates, but not the CMFB control node. The operating point left it at the
output common mode (0.9 V) instead of vbn (0.68 V), so the output common mode
started 0.22 V off and the first level of the staircase read -0.71 V instead of
-0.50 V. Each transient bench now runs an operating point first, reads vbn, sets
the CMFB preset with alterparam and resets.

**Measures on a node pair that was not saved.** With only v(outp) and v(outn)
saved, ``meas ... find v(outp,outn)`` found no vector. The benches take
``let vdiff = v(outp) - v(outn)`` and measure that.

**Results lost between analyses.** A vector made by ``let`` belongs to the plot
that is current, and a later analysis opens a new one, so the loop bench lost
its differential margin when it went on to the CMFB loop. Each figure is now
printed right after it is computed, and operating-point checks are kept in
``set`` variables.

**Noise runs aborted.** The noise analysis needs an AC value on its input
source, and the sparse solver, because KLU gives wrong .noise results. The noise
deck sets both.

**A missing stage read as zero power.** With the stage removed, the transfer
bench still printed power_mw = 0, which would meet its row. It now prints no
power unless the supply delivers current.

**The reference's operating point under mismatch.** In one of the twenty
ss_hot mismatch samples of the accuracy bench, the operating point put the
reference on a second DC solution (amplifier tail at 23 mV, na at 0.33 V instead
of 0.60 V, vcm at 0.86 V). That solution is unstable, so vcm fell to 0.51 V
within 400 ns and came back through the start-up circuit by 3 us, and the
output common mode read 312 mV low at 600 ns. The start-up circuit does not act
on this state, because vcm stays above its threshold. The whole-stage benches
now give the solver a nodeset near the working state of the reference. A supply
ramp from zero (startup bench) does not reach that solution.

**The sampled CMRR was read below the solver's resolution.** The CI run of
commit d0eb946 missed cmrr_other_gains at gain two: 38.6 dB at mean minus
3 sigma of 20 samples at tt, against 50 dB, while every sample read 77.9 dB
or more. Sample 5 read 174.0 dB, from two held levels 0.4 nV apart, and that
one value widened sigma. On the commit before the overload latch the same
sample read 138.0 dB. A common-mode gain of 1e-5 moves the held output by
1 uV over the 100 mV step, and at the default reltol of 1e-3 each held level
carries an error of about that size, so the figure above about 105 dB at gain
two was solver noise. Rerun on samples 1 to 5 at gain two (``signoff sim
signoff/docara.toml accuracy --corner tt --samples 5 --at gain=2``, commit
d0eb946 with an option line added to the deck), sample 5 reads 99.0 dB at
reltol=1e-5 and 99.0 dB at reltol=1e-4, and the other four agree between the
two within 0.3 dB, where the default reltol was off by up to 2 dB on them.
A tighter vntol alone (1e-8) left sample 5 at 142.4 dB. The accuracy bench
then ran at reltol=1e-4, which about doubled its CPU time (135 s against
about 70 s a run at tt); the next note gives the setting it runs at now.

**CI ran past its two hours.** The whole CI run of commit 22ba73a took 100
minutes on the 8 cores here, and the project's CI stopped the same commit at
its 120-minute limit. The spec check's runs took 37,400 s of ngspice time
between them, read from the run folders' time stamps with eight runs at once:
19,650 s in the 142 runs of the accuracy bench, at reltol=1e-4 and a 0.2 ns
maximum step, and 2,170 s in the 10 runs of the psrr bench at a 0.1 ns
maximum step. Between clock edges the outputs are flat, so the step limit,
not the truncation error, set most of the 27,000 time points of an accuracy
run. Both benches now let the truncation error set the step, up to 1 ns, and
the accuracy bench runs at reltol=3e-4. ``signoff sim signoff/docara.toml
accuracy --corner tt --samples 30`` on the extracted core reads the locked
rows' statistics as the CI run of 22ba73a did:

================================  ==============  ==============
mean -/+ 3 sigma at tt            22ba73a         now
================================  ==============  ==============
cmrr_db, gain four, 30 samples    65.45 dB        65.76 dB
cmrr_db, gain two, 20 samples     68.93 dB        68.88 dB
offset_mv, gain four              -0.113/0.125    -0.113/0.125
gain_err_pct, gain four           -0.073/0.096    -0.073/0.096
first_sample_err_pct, gain four   -0.025/-0.019   -0.025/-0.019
out_cm_err_mv, gain four          -9.52/17.59     -9.52/17.56
================================  ==============  ==============

Sample 5 at gain two, the one of the note above, reads 98.67 dB against
99.03 dB, and sample 8 of the psrr bench at tt 74.85 dB against 74.76 dB; both
were rerun from the CI run's own decks with only the option and the step
changed. An accuracy run at tt took about 80 s with six at once, against about
140 s with eight at once in the CI run, and the psrr sample 55 s against 218 s.
The ideal stand-in of the bench tests (tests/cases/stub_stage.inc) sampled its
input through a 1 ohm switch onto 1 pF, a 1 ps node. At the 1 ns step its held
level came out 0.8 mV off, and the first-sample residue read 2.2 times its
known answer of -0.27 %, which the 0.2 ns step had read. Its switch is now
1 kOhm (1 ns), and the known answers hold at both steps. The gain-change
bench's one run of about 20 minutes, which started last and ran alone for its
final 15 minutes, now stands first among the project's rows. The whole CI
run of commit 4a04873 took 62 minutes, and its runs 25,929 s of ngspice time
(accuracy 11,367 s, psrr 484 s).
Tried and left out: a 1 ns step in the overload bench cut a fifth of its
time and moved the pending overload common mode by 0.6 mV at ff_cold; a 2 ns
step in transfer and startup cut about 15 %.

**A start-up run came within 3 minutes of signoff's 30-minute limit.** In the
CI run of 4a04873 the startup bench at ff_cold took 1,612 s, against 722 to
764 s at the other corners, where signoff stops a run at 1,800 s. Rerun with
``rusage`` (three runs at once), it took 165,636 Newton iterations for 19,950 time points,
and with ``.option klu`` the same time points in 790 s against 1,074 s. The
decks with the select logic's gate netlist (startup, transfer, overload,
gainchange) and the stand-in twins that share startup.inc and transfer.inc now
run on KLU. Rerun from the CI run's decks with only that option added (seven
at once, against eight in the CI run):

============================  ============  ============  ==============================
deck                          sparse        KLU           figures, sparse / KLU
============================  ============  ============  ==============================
startup, tt                   722 s         358 s         start_us 4.1 / 4.1
transfer, tt                  318 s         195 s         gain_err_pct -0.00004 / -0.00043
overload, ff_cold             541 s         376 s         overload_cm_mv 26.89 / 27.04
overload, tt                  432 s         261 s         overload_cm_mv 20.48 / 20.55
gainchange, tt                1,298 s       576 s         change_err_pct 0.00001 / 0.00006
transfer_standin, tt gain 2   56 s          44 s          gain_err_pct -0.00021 / -0.00011
startup_standin, sample 1     107 s         72 s          start_us 4.0 / 4.0
============================  ============  ============  ==============================

The noise bench stays on the sparse solver, because KLU gives wrong .noise
results (as noted above in this section). The bench tests' stand-in stops at
its operating point under KLU ("doAnalyses: out of memory", the element behind
it not traced), so the tests run it on the sparse solver. The whole CI run of
commit 77390d7 took 44 minutes; its runs took 17,925 s of ngspice time, and
the longest, startup at ff_cold, 827 s.

Model
-----

**The settling pole from two poles was too fast.** The first model took its
evaluation pole as the slower root of a loop with the OTA's gain-bandwidth and
its second pole (322 MHz and 203 MHz at tt, model bench in the CI run of
commit 2fe9ab6). At beta = 0.16 that
loop is critically damped, so the root gave 1.6 ns, while the extracted stage
settles its last 0.1 % with about 3 ns after 2.9 ns of phase delay and about
6 ns of slewing (step bench, tt, and the settling plot in the datasheet). The
measured second pole belongs to the OTA on a plain capacitive load; in the
loop, the feedback network and the switches add delay that it does not show.
The model now settles on the closed loop's Elmore time constant,
1/(2 pi beta GBW), which the second pole leaves unchanged, and it warns when a
loop crosses over above that pole, where one pole no longer describes it.

**Decks of the model bench read vectors from the wrong plot.** The OTA block
bench computed its operating-point check before an AC run and tested it after,
when ngspice had moved on to the AC plot, so every level read as off. The
check is now stored in a variable before the AC run, as the ota bench does.
The bench's scan of the ngspice log for errors first matched the node name
diff_error in an operating-point listing; it now matches only lines that start
with an error or name a failed measure, an aborted run or a too small time
step.

**The model lost the first rising clk edge.** The model took a rising edge
only after it had seen clk change to 0, and a clk that is 0 from time 0 gives
no such change, so the first cycle was dropped and ready came one edge late
(model testbench, ready_startup). A clk fall out of x at power-up also ran the
end of an evaluation that had not happened. The model now also takes a clk
held at 0 as seen low, and a fall that ends no evaluation leaves it in
sampling.

Gain settings and the input switch
----------------------------------

C1 is now eight units a side in three groups on one bottom plate: two units
always on node A, two more (a4) for gains four and eight, and four more (a8)
for gain eight. Each group's node-A plate reaches node A through a static
NMOS-led switch and is held at va through a second one while its group is out.
Note that the bottom plate carries all eight units at every gain, because the
held groups keep their plates on it, so S1 always drives about 2 pF.

.. list-table::
   :header-rows: 1

   * - Switch
     - Size (NMOS / PMOS, um)
     - Resistance, tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - S1, bootstrapped, at 0.9 V
     - 30 / none
     - 27 Ohm
     - 41 Ohm
     - 26 Ohm
     - 18 Ohm
   * - S2 at 0.9 V
     - 110 / 70
     - 25 Ohm
     - 121 Ohm
     - 274 Ohm
     - 8 Ohm
   * - S4 at 0.9 V
     - 10 / 10
     - 254 Ohm
     - 1.05 kOhm
     - 2.13 kOhm
     - 98 Ohm
   * - a4 group to node A, at 0.5 V
     - 5 / 0.42
     - 213 Ohm
     - 388 Ohm
     - 268 Ohm
     - 128 Ohm
   * - a8 group to node A, at 0.5 V
     - 10 / 0.42
     - 108 Ohm
     - 196 Ohm
     - 128 Ohm
     - 63 Ohm

The resistances come from DC operating points of the switch alone (1 mV across
it), and S1's from a 20 uA load current at the end of a 60 ns track phase.
The static switches are weakest hot rather than cold, since at 0.5 V the NMOS
has plenty of overdrive and its mobility sets the figure. With their units the
worst poles are 820 MHz (a4, 0.5 pF) and 810 MHz (a8, 1 pF), both at ss_hot.

**A wider transmission gate could not linearise S1.** We first tried to keep
S1 a transmission gate and widen it. On a scratch deck of S1 alone driving the
eight C1 units at ss_cold, with a 1.09 MHz full-scale sine and 64 coherent
samples, the 10/10 gate gave 51.5 dB of SFDR at gain four. At gain two (0.5 Vpp)
a 200/200 gate reached 67.1 dB and a 200/400 gate 70.5 dB, and each doubling
of width gained less than the one before, because the gate's own junctions on
the plate add a level-dependent capacitance behind the 100 Ohm source. The gate
resistance at 0.9 V and ss_cold is 25 kOhm um against 3.4 kOhm um at 0.65 V,
since both halves sit near threshold there. S1 is now a bootstrapped NMOS
(docara_bootstrap) whose gate follows the input at about 1.48 V above it at
ss_cold. Its resistance changes by 0.6 Ohm across the gain-two input range, and
the same scratch deck reads more than 130 dB at every corner. It loads phi1 and
phi1b with 6 um of NMOS and 1 um of PMOS a side, less than the old 10/10 gate,
so the clock generator keeps its sizes.

**S2 measured 905 Ohm at ss_cold.** At 0.9 V and 1.62 V both halves of a
transmission gate are close to threshold at -40 C, and the 40/20 gate measured
905 Ohm against the 300 Ohm that the architecture asks for. It is now 110/70
(274 Ohm). The heavier phi2 lines leave the clocks bench at 2.20 ns of gap and
3.61 ns of clk-to-phi2 delay at ss_hot, and 1.60 ns of gap at ff_cold. The
early phases lead by 0.40 ns at ff_cold (0.41 ns in the first release) and
0.90 ns at ss_hot.

**Any .if block breaks the kit's models in ngspice 45.** A deck that holds an
.if block, even `.if (1)`, fails with "Undefined parameter [rrdl]" and similar
lines, because the resistor and capacitor models then read parameters that the
rescap files define later in the header. The tie-cell stand-in
(spice/docara_ctrl_tie.spice) therefore does not choose its levels with .if.
It decodes gain1 and gain0, which every deck drives from its gain parameter,
with the kit's inv_1 and nor2_1 cells and ties ready high with a conb_1. It
applies a code at once, without the synchroniser of the real logic.

The stage carries the select logic as its synthesised gate netlist
(spice/docara_ctrl.spice, 68 cells and 905 transistors) wherever the logic
acts, and the stand-in wherever a bench needs only the setting's levels.

.. list-table::
   :header-rows: 1

   * - Bench
     - Control netlist
     - Why
   * - startup
     - spice/docara_ctrl.spice
     - reset through the supply ramp, released on a falling clk edge
   * - transfer
     - spice/docara_ctrl.spice
     - the power row, and the setting taken after reset at gains two and eight
   * - gainchange, overload
     - spice/docara_ctrl.spice
     - a change of setting, and the overload row
   * - startup_standin, transfer_standin
     - spice/docara_ctrl_tie.spice
     - the same decks for the start-up mismatch samples and the gain rows at
       gains two and eight at every corner
   * - step, accuracy, clocks, psrr, sine, model ramp, loop, noise
     - spice/docara_ctrl_tie.spice
     - the setting's levels only

**The gate netlist costs about eight times the stage's CPU.** At tt on the
stage's schematic, transfer took 207 s of CPU with the gate netlist against
21 s with the stand-in, and startup 610 s. In a 700 ns slice of transfer the
iteration counts were nearly equal (7334 against 7028) but the matrix load took
31.7 s against 5.1 s, 4.3 ms an iteration against 0.72 ms, and the subcircuit
and parameter expansion took 23 to 26 s a load against about 3 s. Device bypass
(``.option bypass=1``) took a tenth off and was left out. The mismatch samples
of the start-up row and the gain rows at gains two and eight therefore run
twins of the two decks with the stand-in, which share their stimulus and
measures through benches/startup.inc and benches/transfer.inc. The startup
bench runs at a 1 ns maximum step (488 s, the same 4.1 us at tt) where it ran
at 0.4 ns.

**The transfer bench took about 112 s of CPU.** It held each of its 16 levels
four cycles and ran at a 0.2 ns maximum step, and on the extracted core at tt
it took 112 s of CPU on this machine (commit 95c242f, gain_err_pct = -0.0021 %).
A held level repeats after one cycle, so from the second sample on the
finite-gain term of the hold capacitor cancels (the first-sample row covers the
first one), and the second sample gives the same gain as the fourth. The bench
now holds each level two cycles and reads the second, keeps its 16 levels,
runs at a 1 ns maximum step, and saves only the outputs and the supply. The
first level is held until 1060 ns. The real logic takes the pins' code at the
sixth falling edge after rst_n is released at 100 ns, so a bench at gain eight
that read its first level at 700 ns read it at gain four (gain_err_pct
-8.27 %), and the staircase moved 400 ns later.

The figure holds. On the schematic at tt the old protocol (four cycles, 0.2 ns)
on the new network reads 0.00078 % and 4.3118 mW, and the new deck 0.00005 %
and 4.3122 mW. The extracted core cannot be simulated from this branch until
the drawn core has its compensation-select pins, so we timed the new deck by
hand with the extraction of the core at commit 95c242f, its pin list extended
by the two unused pins. It took 38.9 s of CPU and read 0.00005 % and
4.3127 mW (55.5 s at a 0.5 ns maximum step, with the same figures to 0.0002 %).
On the schematic the bench now takes 21 s of signoff's CPU against 61 s
before.

**The noise bench read the gain groups at node A.** With the island taken as
the C1 plate against node A alone, the noise bench read 239 uV at gain four
and tt (island 209 uV), against 222 uV (island 191 uV) for the first release.
The a4 group reaches node A through its static switch, whose own noise lies
between the group's top plate and node A, and the sampled charge sits on that
top plate, not on node A. The island is now read at each group's top plate,
weighted by the group's share of C1, and the bench gives 224.6 uV at gain four
(island 192.7 uV), 377.6 uV at gain two and 142.5 uV at gain eight.

Sampled SFDR on the whole stage
-------------------------------

The sine bench (benches/sine.sp with benches/sfdr.py) drives a full-scale
1.09375 MHz sine, seven periods in 64 samples at 10 MS/s, and reads the
differential output at the falling clk edges after eight cycles of warm-up.
The figures below are from ``make sine SIMFLAGS=--schematic`` on commit
af3a6cd, with the core's schematic because the drawn core does not have its
compensation-select pins yet. Every run is above the 75 dB of the
sfdr_sampled row, which gates ss_cold at gain eight.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain two
     - Gain four
     - Gain eight
   * - tt
     - 102.9 dB
     - 105.0 dB
     - 104.2 dB
   * - ss_hot
     - 100.4 dB
     - 97.6 dB
     - 90.6 dB
   * - ss_cold
     - 97.1 dB
     - 99.6 dB
     - 88.6 dB
   * - ff_cold
     - 94.4 dB
     - 98.1 dB
     - 95.3 dB

The largest spur is mostly the third harmonic (bin 21). At ss_cold and gain
eight it lies at half the sample rate (bin 32), where no harmonic below the
32nd falls.

Figures at the three gains
--------------------------

The table gives the whole-stage benches at tt and ss_hot, each from
``signoff sim signoff/docara.toml BENCH --corner CORNER --samples 0
--at gain=GAIN --schematic``. The netlists in every run are those of commit
af3a6cd, and the transfer and noise decks those of commit 463bdb9. The core's
schematic stands in for its extraction until the drawn core has
the compensation-select pins. The CMRR of a run without mismatch is above
160 dB and says nothing, so it is left out.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, gain two
     - tt, gain four
     - tt, gain eight
     - ss_hot, gain two
     - ss_hot, gain four
     - ss_hot, gain eight
   * - transfer gain_err_pct
     - +0.0012 %
     - +0.00005 %
     - -0.00003 %
     - -0.0008 %
     - -0.0006 %
     - +0.00005 %
   * - transfer power_mw
     - 4.314 mW
     - 4.312 mW
     - 4.318 mW
     - 3.571 mW
     - 3.571 mW
     - 3.574 mW
   * - step settle_err_pct
     - 0.0060 %
     - 0.0060 %
     - 0.0166 %
     - 0.0086 %
     - 0.0100 %
     - 0.139 %, missed
   * - step lag_ns
     - 2.88 ns
     - 2.88 ns
     - 2.87 ns
     - 3.65 ns
     - 3.65 ns
     - 3.65 ns
   * - accuracy gain_err_pct
     - +0.0025 %
     - +0.0007 %
     - -0.0001 %
     - +0.00002 %
     - -0.0001 %
     - +0.0007 %
   * - accuracy first_sample_err_pct
     - -0.013 %
     - -0.020 %
     - -0.036 %
     - -0.018 %
     - -0.029 %
     - -0.072 %
   * - accuracy out_cm_err_mv
     - -1.50 mV
     - -1.50 mV
     - -1.71 mV
     - -0.09 mV
     - +0.03 mV
     - +0.24 mV
   * - loop pm_dm_deg (crossover)
     - 73.2 deg (77 MHz)
     - 78.7 deg (53 MHz)
     - 83.3 deg (32 MHz)
     - 70.4 deg (62 MHz)
     - 76.8 deg (43 MHz)
     - 82.0 deg (26 MHz)
   * - loop pm_cm_deg
     - 84.2 deg
     - 85.0 deg
     - 84.1 deg
     - 83.2 deg
     - 83.9 deg
     - 83.0 deg
   * - loop pm_sampling_deg
     - 65.0 deg
     - 70.7 deg
     - 80.0 deg
     - 65.7 deg
     - 73.8 deg
     - 87.9 deg
   * - startup start_us
     - 4.1 us
     - 4.1 us
     - 4.0 us
     -
     -
     -
   * - clocks gap_ns
     - 1.85 ns
     - 1.85 ns
     - 1.85 ns
     -
     -
     -
   * - noise noise_uv
     - 377.6 uV
     - 224.6 uV
     - 142.5 uV
     -
     -
     -

At gain eight the evaluation loop crosses over at 26 MHz at ss_hot, so the
step misses its 0.1 % 40 ns after the rising clk edge. The compensation
select that the core takes on comp8 is meant for this, and the stage already
drives it. At gain two the differential margin is lowest at ss_cold (61.9 deg
at 90 MHz on the schematic, against 70.3 deg at gain four), which leaves little
for the extraction.

With mismatch at tt (``--samples 20 --at gain=GAIN``, commit 463bdb9), mean
minus and plus 3 sigma:

.. list-table::
   :header-rows: 1

   * - Figure
     - Gain two
     - Gain eight
   * - gain_err_pct
     - -0.090 to +0.087 %
     - -0.061 to +0.074 %
   * - offset_mv
     - -0.180 to +0.195 mV
     - -0.045 to +0.050 mV
   * - cmrr_db (mean minus 3 sigma)
     - 66.1 dB
     - 66.7 dB
   * - out_cm_err_mv
     - -12.6 to +18.1 mV
     - -12.5 to +17.7 mV

Crossings and the mismatch sweep
--------------------------------

The new blocks' shortest benches were run once at the crossings that the
ranges allow, with ``signoff sim`` and a scratch configuration (not in the
project) that includes signoff/docara.toml and adds the corners ff at 1.62 V
and 85 C with fast passives, ss at 1.98 V and -40 C with slow passives, and sf
and fs at 1.8 V and 27 C. The loop bench ran on the extracted core of commit
197d6b0 at each gain. Every margin holds: the differential loop keeps 68.0 deg
at worst (gain two, ff at 1.62 V and 85 C), the CMFB loop 81.7 deg, and the
sampling loop 54.4 deg at worst (gain two, ff at 1.62 V and 85 C), just under
its 55 deg budget, like gain two at ss_cold. The evaluation loop crosses at
44.6 MHz at worst (gain four, ff at 1.62 V and 85 C). The select logic's gate
netlist (ctrl bench) gives the same sequence at ff with 1.62 V and 85 C and at
ss with 1.98 V and -40 C as at the four corners: ready rises 11.10 us into
the run, falls at 11.90 us before gain eight, the enables move at 12.00 us
and ready rises again at 12.40 us. No crossing became a row.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gain
     - Crossover (MHz)
     - Differential margin (deg)
     - Sampling margin (deg)
     - CMFB margin (deg)
   * - ff, 1.62 V, 85 C, fast passives
     - 2
     - 62.2
     - 68.0
     - 54.4
     - 86.4
   * - ss, 1.98 V, -40 C, slow passives
     - 2
     - 98.5
     - 77.0
     - 56.2
     - 87.8
   * - sf, 1.8 V, 27 C
     - 2
     - 78.2
     - 69.4
     - 56.2
     - 87.5
   * - fs, 1.8 V, 27 C
     - 2
     - 66.9
     - 72.8
     - 61.0
     - 85.6
   * - ff, 1.62 V, 85 C, fast passives
     - 4
     - 44.6
     - 74.2
     - 60.6
     - 87.2
   * - ss, 1.98 V, -40 C, slow passives
     - 4
     - 65.2
     - 82.1
     - 69.3
     - 88.5
   * - sf, 1.8 V, 27 C
     - 4
     - 54.6
     - 75.6
     - 63.3
     - 88.3
   * - fs, 1.8 V, 27 C
     - 4
     - 46.9
     - 78.1
     - 67.3
     - 86.4
   * - ff, 1.62 V, 85 C, fast passives
     - 8
     - 44.8
     - 74.6
     - 59.4
     - 82.3
   * - ss, 1.98 V, -40 C, slow passives
     - 8
     - 64.5
     - 83.0
     - 59.9
     - 83.3
   * - sf, 1.8 V, 27 C
     - 8
     - 54.0
     - 76.4
     - 61.4
     - 83.3
   * - fs, 1.8 V, 27 C
     - 8
     - 47.0
     - 78.8
     - 65.4
     - 81.7

``make sweep`` runs the accuracy bench on 20 mismatch samples at every corner
and gain, about 240 runs of a minute each. This session ran one corner and
gain of it, ss_hot at gain two, on commit 662d193 (before the compensation
was set on the extracted core, which does not move these held-level
figures): gain error -0.090 to +0.113 %, offset -0.219 to +0.247 mV, CMRR
60.3 dB, output common mode -14.1 to +22.0 mV (mean minus and plus 3 sigma).
The sweep was stopped there to leave the machine to CI, so the other corners
at gains two and eight have not been run. CI holds gains two and eight on 20
samples at tt and gain four on its locked samples at every corner.

Overload reset in the network
-----------------------------

The overload bench holds one input at a rail through the 100 Ohm source for
five cycles and then releases it to half scale of the other sign. We first
read the waveforms at tt on a copy of the bench with the tie stand-in in place
of the select logic's gate netlist (extracted core, commit 8326bd0, high
case). The copy reads 149.14 % and 20.3 mV where the bench reads 149.14 % and
20.8 mV.

=========  ================================  ==================  ========
Time       End of                            outp, outn          ap - an
=========  ================================  ==================  ========
799.9 ns   last overloaded evaluation        1.800 V, 0.012 V    -248 mV
849.9 ns   sampling, input back in range     1.800 V, 0.012 V    -340 mV
899.9 ns   first evaluation                  1.800 V, 0.012 V    -51 mV
949.9 ns   sampling                          1.800 V, 0.012 V    -219 mV
999.9 ns   second evaluation                 1.522 V, 0.280 V    0.0 mV
1049.9 ns  sampling                          1.704 V, 0.090 V    -0.2 mV
1099.9 ns  third evaluation                  -0.2488 V apart     0.0 mV
=========  ================================  ==================  ========

The outputs clip at the rails, and the earlier reading of the chain holds
with one correction. The sampling request vo1 = 1.25 vo2 - vin is only true
after an evaluation that settled. After a clipped one, the island still holds
the whole charge of the overloaded sample, and sampling asks for the clipped
level plus (C1/C3) times the change of input, 0.93 V more at gain four in the
high case. The output stays at the rails and node A ends 340 mV off, which
costs the first sample and, one cycle later, the second. The third sampling
phase ran at 1.70 and 0.09 V, where the OTA has little gain, so even the third
sample was 0.12 % off.

**Attempt 1: reset node A after a clipped evaluation (kept).** Two small
NMOS sensors, each with its gate on one output and its source on the other,
pull a node low when the outputs are more than about 0.95 V apart. An
inverter turns that into clip, a transmission gate on phi2 held clip over
the next sampling phase (a static latch since, see the last entry of this
section), and a NAND with phi1e drives one switch across node A (ap to an).
The sensors trip at 0.930 V (tt), 0.939 V (ss_hot), 1.015 V
(ss_cold) and 0.943 V (ff_cold) between the outputs, from a DC sweep of the
sensors with their load and an inverter. A settled result is at most 0.5 V
apart, and clipped outputs are 1.6 V apart or more. In normal operation the
switch gate never moves, so node A sees no new charge, and the reset only
adds a switch junction to each side of node A. Shorting node A across leaves
it without the stored offset for that one cycle, so the first sample after
an overload carries five times the offset at gain four. At ss_hot and
ss_cold the switch also leaves 0.7 to 2 mV across node A at the end of that
phase, and the first sample is 0.8 to 1.3 % of 1 V off (0.09 % at tt). The
second sample does not depend on it, as long as the first is in range.

The table gives the second sample after release (worse case, percent of 1 V)
and its output common mode, from ``signoff sim signoff/docara.toml overload
--corner CORNER --samples 0`` on the extracted core, before (commit 8326bd0)
and after (commit 9a608da). The third sample is within 0.0011 % everywhere.

=========  =============  ============  ============  ============
Corner     Second before  Second after  CM before     CM after
=========  =============  ============  ============  ============
tt         +149.1 %       +0.0008 %     +20.8 mV      +21.0 mV
ss_hot     -146.4 %       +0.0016 %     -36.0 mV      +10.6 mV
ss_cold    -144.2 %       -0.0014 %     -13.2 mV      -6.8 mV
ff_cold    +185.1 %       +0.0002 %     +38.5 mV      +27.3 mV
=========  =============  ============  ============  ============

The second sample is right to 0.002 % at every corner, and the
overload_recovery row is met. The common mode of that sample is within
25 mV except at ff_cold, where the low case reads +27.3 mV. The reset does
not touch the common mode, and the waveforms at ff_cold (copy of the bench,
low case) show where it comes from:

=========  =========  =========  ==========  =========
Time       vcm        va         Output CM   ap
=========  =========  =========  ==========  =========
2099.9 ns  0.8818 V   0.4888 V   0.9939 V    0.648 V
2106 ns    0.8982 V   0.5554 V               0.674 V
2199.9 ns  0.9158 V   0.5317 V   0.9376 V    0.666 V
2299.9 ns  0.9196 V   0.5234 V   0.9266 V    0.599 V
2799.9 ns  0.9068 V   0.5062 V   0.9164 V    0.505 V
=========  =========  =========  ==========  =========

With one input at a rail the sampled input common mode is 1.37 V or 0.47 V,
so the release is a common-mode step of about 0.43 V at the C1 plates. It
reaches the output common mode by several paths. Node A's common mode jumps
by C1/(C1 + C2 + C3) of the step and returns by about 0.6 a cycle, and each
evaluation hands the excess to va through S6. vcm is pushed up as the
sampling phase starts, where S3 and the CMFB's refresh capacitors bring back
charge taken at the clipped outputs' common mode (0.994 V). The unused
gain-eight group (1 pF a side from the C1 plate to its hold switch at va)
also kicks va by 70 to 100 mV when S1 closes. The output common mode falls
with node A's (0.938, 0.927 and 0.920 V on the first three samples) and is
still +16.4 mV at 2.8 us, against -4.1 mV on the settled -0.25 V result of the
high case. A check on a copy of the bench, with the gain-eight group held at
an ideal 0.5 V source instead of va, removed the va jump but left the figure
at +26.6 mV, so that path does not set it.

**Attempt 2: reset node A to va instead of across (dropped).** Two switches
from ap and an to va, on the same reset, put node A's common mode back at va
in the first sampling phase. At ff_cold (copy of the bench) the second
sample stayed right (+0.0006 %), but its common mode got worse, +28.3 mV
against +26.6 mV, because the island's common-mode charge now went into va at
once. Node A, tied to va, stood at 0.564 V at the end of that phase.

**Attempt 3: bleed node A's common mode to ground during the reset (not
adopted yet).** The single switch across node A became two switches from ap
and an to a shared node, with a diode-connected lvt NMOS (4/0.15) from that
node to vss. The short still acts across node A, and an excess of node A's
common mode above about one threshold now goes to vss instead of va. On
copies of the bench (tie stand-in, commit 7c0e5c3 with this change) the
second sample stays right and its common mode falls within 25 mV at every
corner:

=========  ============  ============
Corner     Second        CM
=========  ============  ============
tt         +0.0009 %     +12.5 mV
ss_hot     +0.0020 %     +3.0 mV
ss_cold    +0.0009 %     -7.0 mV
ff_cold    +0.0004 %     +18.8 mV
=========  ============  ============

It is not in the netlist yet, for two reasons. In normal operation the shared
node settles at 0.11 to 0.18 V (ff_cold), so each open switch holds about
0.35 V from node A and leaks into the diode, a DC path off node A that the
accuracy, step and transfer benches have not been run on. The overload bench
itself, run with this network in place (``--corner ff_cold,tt``), gives
+0.0003 % and +19.1 mV at ff_cold and +0.0009 % and +12.3 mV at tt, and
has not been run at ss_hot and ss_cold. A regular-threshold NMOS for the two
switches would cut that leakage and is the next thing to measure.

The overload_common_mode row stays open with the figures of attempt 1. The
second sample is now a common-mode question and not a differential one, and
its error is the stage's recovery from a 0.43 V input common-mode step.
Attempt 2 shows that va cannot take node A's common-mode charge, and attempt
3 shows that sending it to ground instead brings ff_cold to +18.8 mV. The
other way is a faster common-mode recovery in the core, whose CMFB loop has
only 20.5 dB at DC.

A stage with in-range inputs should give the same figures as before. The
table compares the benches at gain four before (commit 8326bd0) and after
(commit 9a608da), with ``signoff sim signoff/docara.toml BENCH --corner
CORNER --samples 0 --at gain=4`` on the extracted core.

================================  ===========  ===========
Figure                            Before       After
================================  ===========  ===========
accuracy gain_err_pct, tt         +0.00042 %   -0.0001 %
accuracy first_sample_err_pct     -0.02173 %   -0.02188 %
accuracy out_cm_err_mv, tt        +1.442 mV    +1.423 mV
accuracy out_cm_err_mv, ss_hot    +2.257 mV    +2.209 mV
accuracy out_cm_err_mv, ss_cold   -4.766 mV    -4.757 mV
accuracy out_cm_err_mv, ff_cold   -0.978 mV    -0.916 mV
step settle_err_pct, tt           0.00870 %    0.00868 %
step lag_ns, tt                   2.887 ns     2.881 ns
transfer_standin gain_err_pct     -0.00027 %   -0.00093 %
transfer_standin linearity_mv     0.0047 mV    0.0194 mV
transfer_standin power_mw         4.3501 mW    4.3502 mW
loop pm_dm_deg, tt                74.772 deg   74.773 deg
loop pm_sampling_deg, tt          62.716 deg   62.706 deg
loop loop_sampling_dc_db, tt      82.746 dB    82.744 dB
================================  ===========  ===========

The transfer_standin differences are the transient's own tolerance. Both
decks, rerun with ``.option reltol=1e-4``, agree on every one of the 16
levels within 0.2 uV (gain error -0.00035 % both, linearity 0.21 and 0.22
uV). The accuracy and step decks were not rerun that way, so their changes
(at most 0.06 mV of output common mode and 0.0005 % of gain error) are not
told apart from the tolerance. The loop bench, which is a small-signal
run, agrees within 0.01 deg, and its sampling-phase loop gain (82.7 dB)
shows that the operating point with the phases held in sampling finds the
reset off.

**The held loop bench opened the sampling loop through the overload reset.**
In the CI run of commit f863be2 the loop bench gave no value at ff_cold at
gains two and four, which voided the differential and CMFB margins there, and
printed sampling margins of 89.6 deg at ss_cold and 120 deg at ff_cold with a
sampling loop gain of -10.4 dB at DC. With the phases held in sampling, the
reset's clip flag (xnetwork.clipheld) is never refreshed, and at those
corners its leakage took it high, so the reset shorted node A across and the
sampling loop was open. The switched stage refreshes the flag in every
evaluation phase. Holding it low through 100 MOhm in benches/held.inc, on
commit a486b86, gave every margin at every gain in ``signoff sim
signoff/docara.toml loop --corner tt,ss_hot,ss_cold,ff_cold --samples 0
--at gain=G`` (the evaluation margins the same as in the CI run to 0.01 deg,
the sampling loop gain 77 to 87 dB). The flag is now a static latch (next
entry), which keeps whatever state the operating point gives it, so the held
bench starts it low with a ``.nodeset``.

**The overload reset fired in normal sampling at ff and 85 C.** After a plus
full-scale result, a minus full-scale sample takes the outputs about 0.8 V
apart in sampling, and at fast and hot corners the range sensors raise clip
there. The flag was held on the NAND input by an lvt pass gate on phi2. Hot,
the gate's off-state leakage charged the held node up to clip (the time it
took was not measured here), so the reset rose while phi1e was still high and shorted node A while
it stored the offset. The corners run fast transistors only at -40 C, and the
accuracy bench has one sample after an opposite full-scale result, so no row
saw it. The alternate bench (minus and plus full scale in turn, extracted
core, ``signoff sim signoff/docara.toml alternate --corner ff_cold --samples
30 --at temp=85``) found the reset above half supply for 101.1 and 86.0 ns
in 2 of 30 samples on commit 8a303b9, and those two gains read +0.50 and
+0.63 % against -0.11 to +0.10 % for the others. The gain row was met on that
draw (-0.507 to +0.465 % at mean minus and plus 3 sigma) and reset_in_range
was missed.

The fix holds clip in a static latch (sky130_fd_sc_hd__dlxtp_1, transparent
while phi2 is high), so only its value at the end of evaluation reaches the
reset and whatever clip does in sampling is ignored. The sensors are
unchanged. A DC sweep of the network with its outputs forced about 0.9 V and
the phases held in evaluation (a scratch deck with the kit's corner model
files, not kept in the project) gives the output difference at which clip
rises, and the current that a sensor passes into the lower output:

================  =========  ==================  ==================
Condition         clip at    sensor at 0.5 V     sensor at 0.82 V
================  =========  ==================  ==================
tt, 1.8 V, 27 C   0.881 V    0.6 nA              2.0 uA
tt, 1.8 V, 85 C   0.846 V    4.8 nA              2.6 uA
ss_hot            0.894 V    0.3 nA              0.9 uA
ss_cold           0.972 V    0.0 nA              0.1 uA
ff_cold           0.889 V    0.3 nA              3.4 uA
ff, 1.98 V, 85 C  0.810 V    32 nA               4.4 uA
ff, 1.62 V, 85 C  0.773 V    23 nA               2.1 uA
================  =========  ==================  ==================

These trip points are 40 to 50 mV below those of the earlier sweep in
Attempt 1 above, whose deck was not kept, so the difference was not traced.
After the fix (commit 9900147, extracted core) the alternate bench gives:

==========================  ===================  ==============  ============
Run                         Gain error           Reset high      Reset peak
==========================  ===================  ==============  ============
ff_cold, 85 C, 30 samples   -0.151 to +0.021 %   0 ns in each    4.3 mV
tt                          -0.044 %             0 ns            1.2 mV
ss_hot                      -0.062 %             0 ns            0.9 mV
ss_cold                     -0.034 %             0 ns            1.0 mV
ff_cold                     -0.035 %             0 ns            1.4 mV
ff, 1.62 V, 85 C            -0.100 %             0 ns            1.4 mV
tt, 85 C                    -0.063 %             0 ns            1.2 mV
==========================  ===================  ==============  ============

The gain error is the worst of three pairs, at mean minus and plus 3 sigma
for the 30 samples. The tt figure is the same as before the fix to 0.0001 %.
The overload bench (``--samples 0``) still resets node A after a clipped
evaluation: its second sample reads +0.0008 % at tt, +0.0016 % at ss_hot,
+0.0013 % at ss_cold and +0.0002 % at ff_cold, and its common mode +20.5,
+10.2, -7.0 and +26.9 mV. At ff, 1.98 V, 85 C (``--corner ff_cold --at
temp=85``, once) the second sample reads +0.0003 % and its common mode
+48.1 mV, the same on commit 8a303b9 before the fix, so the latch does not
move it. That crossing is listed with the overload_common_mode row in
signoff/pending. The loop bench gives the margins of commit a486b86
at every corner and gain, with 77 to 87 dB of sampling loop gain.
