Error budget
============

The settled output of Docara is (C1/C2) times the sampled differential input,
and every error below is untrimmed. We split the error of a held level into
four parts: the C1/C2 ratio, the finite OTA gain, incomplete settling in the 40
ns that the converter allows, and charge injection. The budget is in percent of
full scale (1 V differential at the output).

Sizing
------

C1 is 1 pF a side (four 250 fF cap_mim_m3_1 units), set by kT/C: two sides of
1 pF give 91 uV rms of sampled noise at the input, against a 10-bit step of
244 uV at the input (1 mV at the output). C2 is one unit and C3 four units.
In evaluation the feedback factor is C2/(C1 + C2 + Cin), about 0.17 with the
OTA's input capacitance, and the output travels 1.25 V differential after a
full-scale jump (C1/C2 + C1/C3 times the input step). Reaching 1 mV from
1.25 V takes 7.1 time constants, so the closed-loop time constant must stay
near 5 ns.

Budget and measured figures
---------------------------

The measured column comes from the stage with the drawn core extracted, at tt,
in the ``signoff run`` that ``.ci/run`` made on a clean clone of commit
362736b (the final run).

.. list-table::
   :header-rows: 1

   * - Error in a held level
     - Budget
     - Measured at tt
     - Run
   * - C1/C2 mismatch, 3 sigma
     - 0.10 %
     - -0.117 to +0.119 % (mean +- 3 sigma)
     - accuracy, 20 mismatch samples at tt; this holds every mismatch in the
       stage, not the capacitors alone
   * - Finite OTA gain on a held level
     - 0.05 %
     - -0.0021 %
     - transfer, no mismatch
   * - Incomplete settling 40 ns after the rising clk edge
     - 0.05 %
     - 0.0063 %
     - step, no mismatch
   * - Charge injection, signal dependent part
     - 0.05 %
     - within the finite-gain figure
     - transfer, no mismatch
   * - Top-plate coupling and layout parasitics at node A
     - 0.25 %
     - within the transfer figure, which is on the extracted core
     - transfer, no mismatch
   * - Sum, against the specification's 1.0 %
     - 0.50 %
     -
     -

The mismatch line is over its budget line: 3 sigma of the gain over 20
samples is 0.12 % at every corner (0.123 % at worst, ss_cold), against 0.10 %
planned for the capacitors alone. The row itself (within 1.0 %) holds at every
corner.

The finite-gain line is small because a held level has the same output in
both phases, so the error term (1/beta)(vo1/A1 - vo2/A2) nearly cancels. The
nominal transfer gain error therefore holds the finite gain, the
signal-dependent part of the switch charge, the linearity of the OTA and the
core's parasitics together, and we have not separated them. The
signal-independent part of the charge injection (S5 opening at the constant
va) appears as offset, not as gain error. The offset row reads -0.070 to
+0.084 mV over 30 samples at tt, against 3 mV.

The first sample after a jump
-----------------------------

A converter that takes a new level every cycle sees the memory term that the
held-level figures hide. After a jump from minus to plus full scale,
vo1 - vo2 is 1.25 V differential and the first sample carries about
(1/beta)(1.25 V)/A. With the folded cascode alone this was -1.19 % at tt and
-5.39 % at ss_hot. The two-stage OTA keeps 84.6 dB or more across +-0.375 V a
side (ota bench), and the first_sample row reads -0.020 % at tt and -0.027 %
at ss_hot (final run), against +-0.1 %.

Noise
-----

ngspice has no periodic noise analysis, so the figure is an estimate from two
.noise runs with the phase lines held (noise bench).

In evaluation the converter samples the output, so the first part is the
differential output noise integrated from 10 kHz to 10 GHz, referred to the
input by the gain of four. It is 114 uV at tt.

At the end of sampling S5 opens first and freezes the charge on the node-A
island (the top plates of C1 and C2 and the OTA's input), then S1 opens and
freezes the C1 plate. In evaluation that charge moves onto C2, so the sampled
error referred to the input is the plate voltage minus (C1 + C2 + Cp)/C1
times node A, with Cp = 0.26 pF for the pair's gate and its wiring (1.51 in
all). The bench forms that difference in one behavioural source and takes its
noise in one run, so node-A noise that reaches the plate through C1 cancels
as it does in the circuit instead of being added twice. Treating the two
openings as one instant is the approximation: they are 0.4 to 0.9 ns apart,
about one time constant of the plate. The island part is 187 uV at tt, of
which 91 uV is the kT/C of C1 on both sides.

The two parts are uncorrelated, so they add in power: 219 uV at tt and 220 uV
at ss_hot, against the stretch row's 150 uV. A breakdown by device at tt (the
bench's own .noise run with the contributions printed, schematic core) puts
about half of the island part's power in the two sinks of the first stage,
then S5, the input pair and the drivers. Sinks at four times the current density cut
the estimate to 190 uV but moved the first stage's balance at ss_hot (design
notes), so they were not kept.
