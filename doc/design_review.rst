Design review
=============

The plan was reviewed before design work, and again from a second reading of
the plan and the specification. This table keeps each finding with its failing
case, its severity, the fix, the bench that covers it and where it stands now.
Figures are from the schematic; "tt" figures are from ``make typical`` and the
corner figures from the same benches run with ``signoff sim ... --corner NAME
--samples 0``, unless a row names ``signoff run``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 22 22 12

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, and figure
     - Status
   * - R1
     - With C3 = C2, a minus-to-plus full-scale step asks for 1.5 V
       differential in sampling, which the folded cascode cannot swing at 1.62 V.
     - serious
     - C3 is four units (1 pF), so the phase-1 excursion is 0.75 V differential.
     - step bench prints each output's phase-1 extremes and node A when S5
       opens. ss_cold: outp 0.532 to 0.733 V, outn 1.116 to 1.281 V, node A
       0.504 and 0.502 V. At 1.62 V the peak is 1.281 V (ss_cold), 0.381 V
       above 0.9 V and just past the +-0.375 V that the ota bench covers; the
       highest is 1.314 V at ff_cold, on a 1.98 V supply.
     - closed for swing; the gain there is R8 and R9
   * - R2
     - Finite gain is a memory term, not a static loss; a bench that reads the
       first sample as the gain mixes the two.
     - serious
     - The accuracy bench reads levels held four cycles or more and prints the
       first sample apart; the step bench takes its final value from a
       stretched evaluation phase.
     - accuracy: gain_err_pct 0.0058 % and first_sample_err_pct -1.19 % at tt.
       The phase-by-phase model is still to be built.
     - closed in the benches; the model part stays with the model
   * - R3
     - With C1 tied to a reference in evaluation, node A follows the input
       common mode and the OTA's common-mode-dependent offset is not cancelled.
     - serious
     - S2 joins the C1 bottom plates in evaluation. The accuracy bench reads
       CMRR eight cycles after the 100 mV step, and the first sample apart.
     - accuracy over 30 mismatch samples at tt (``signoff run``): CMRR read eight cycles after the step has a mean of 103.5 dB and a sigma of 12.1 dB, so mean minus 3 sigma is 67.1 dB against 50 dB; the first sample after the step reads 93.0 dB mean and 77.3 dB at worst. ota bench: dvos_cm_uv below 1e-6 uV without mismatch (the
       bench has no mismatch row yet).
     - closed
   * - R4
     - Headroom at ss_cold planned with thresholds 0.1 V too low; PMOS halves
       of mid-supply switches are off.
     - serious
     - Node A at va = 0.5 V, the pair in its own n-well on the tail, switches
       sized on their lvt NMOS.
     - accuracy prints the tail's source-drain voltage: 0.316 V at ss_cold
       (0.667 V at tt). pmos_lvt bench: 0.721 V source-gate at 300 uA at
       ss_cold.
     - closed
   * - R5
     - The loop bench had no DC operating point with the switches held.
     - serious
     - 1 GOhm paths from each output to node A and from node A to ground in
       the ratio that puts node A at va, the CMFB node tied through 1 GOhm to
       its settled value, and an operating-point check before any margin.
     - loop bench prints no margin when an output is over 20 mV from vcm or
       node A over 20 mV from va, or when no 0 dB crossing exists (tests in
       tests/test_benches.py).
     - closed
   * - R6
     - The CMRR statistic is volatile, and the side-to-side capacitor term was
       5.3e-4 rms, enough to fail for one seed set in six.
     - serious
     - The shorted C1 plates of R3 remove that term.
     - the row statistic over 30 fixed seeds at tt (``signoff run``): mean 103.5 dB, sigma 12.1 dB, mean minus 3 sigma 67.1 dB against 50 dB.
     - closed
   * - R7
     - Settling with the real load needs more gm than first planned.
     - serious
     - 300 uA a side was planned; the lvt pair reaches only 10 to 12 gm/Id, so
       the tail is now 1 mA (500 uA a side).
     - step: 0.0053 % at tt, 0.037 % at ss_hot (unity-gain frequency
       30.2 MHz there), against 0.1 %.
     - closed
   * - R8
     - The phase-1 swing of +-0.375 V a side eats the cascode stacks.
     - serious
     - Stacks sized for 0.3 V; the PMOS cascode doubled to 336 um.
     - ota bench, gain at +-0.375 V a side: 48.9 dB at tt, 37.6 dB at ss_hot,
       54.5 dB at ss_cold, 59.7 dB at ff_cold, against 78 dB. At 1.62 V the
       high output leaves 0.345 V for two lvt PMOS that need about 0.45 V.
     - open
   * - R9
     - The first sample after a full-scale jump carries 5.9 x 1.25 V / A.
     - serious
     - Target 78 dB across the swing.
     - accuracy, first_sample_err_pct: -1.19 % tt, -5.39 % ss_hot, -1.74 %
       ss_cold, -0.73 % ff_cold, against an aim of 0.1 %. Two sizing attempts
       are in the design notes; gain boosting with more PMOS headroom is the
       next one.
     - open
   * - R10
     - vcm from a supply divider is 0.81 V at 1.62 V and 0.99 V at 1.98 V.
     - minor
     - Superseded by case 1 below: vcm is now fixed at 0.9 V.
     - see case 1
     - closed
   * - R11
     - The clocks bench was unloaded.
     - minor
     - The clocks bench runs the whole stage, so every switch gate loads its
       phase line.
     - clocks: 2.57 ns at tt, 1.63 ns at ff_cold.
     - closed

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 22 22 12

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and figure
     - Status
   * - 1
     - The output common mode followed vdd/2, while the converter expects
       0.9 V: 90 mV off at each supply limit, and no row caught it.
     - serious
     - A new block, docara_vref, makes vcm = 0.9 V and va = 0.5 V from a
       current-mode bandgap, both set by resistor ratios. The 1.62 V headroom
       table is redone below.
     - accuracy prints out_cm_err_mv, held to +-25 mV by the project row
       common_mode: +10.4 mV at tt, +12.5 mV at ff_cold.
     - fixed
   * - 2
     - The loop bench biased node A at vcm, not va, which starves the tail and
       overstates the margin.
     - serious
     - The DC paths put node A at va, and the check covers node A as well as
       the outputs.
     - loop: pm_dm_deg 84.2 at tt, 79.3 at ss_cold with node A at va;
       tests/test_benches.py covers the silent case.
     - fixed
   * - 3
     - The clk level that means evaluation was undefined, and held-level benches
       cannot show a mix-up.
     - serious
     - Sampling while clk is low, evaluation while clk is high, the converter's
       sample on the falling clk edge. Every bench is timed from clk by that
       rule, and the README states it. The model will follow it too (listed
       with the model in signoff/pending).
     - accuracy and transfer read each result at the falling clk edge; the
       first-sample figure would show a half-cycle mix-up as the phase-1
       output.
     - fixed

Review of the first whole stage
-------------------------------

Only the findings on the reference and the supply are kept here so far.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 22 22 12

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, and figure
     - Status
   * - L3
     - No bench gave the reference loop's phase margin, and start-up under
       mismatch was not shown.
     - serious
     - The vref_loop bench opens the loop at the amplifier output by double
       injection, and the startup bench runs over 10 mismatch samples at tt.
     - vref_loop: 72.0 deg at tt, 73.7 at ss_hot, 65.3 at ss_cold, 69.3 at
       ff_cold, against 60. startup: 4.3 us at tt, 4.8 us at ss_hot, and
       4.1 to 4.3 us over 10 samples at tt, where every sample started.
     - closed
   * - L4
     - vcm had 6.1 mV of sigma and up to +8.1 mV of systematic error in the
       reference alone, so the output common mode could leave +-25 mV.
     - minor
     - Every mirror device a 20/20 unit, an 80/8 input pair, R0 of two
       strings (design notes). The common_mode row runs 30 samples at tt and
       common_mode_corners keeps every corner without mismatch.
     - vref bench: 4.3 mV sigma over 30 samples at tt, systematic -4.0 to
       +1.1 mV over the four corners and -0.6 mV at ff, 1.62 V, 85 C.
       accuracy over 30 samples at tt: out_cm_err_mv mean +10.0 mV, sigma
       4.4 mV, so -3.2 to +23.3 mV against +-25 mV. About +7.5 mV of the mean
       comes from the CMFB loop, not the reference.
     - met, little margin
   * - L7
     - The supply rejection was not stated.
     - minor
     - The psrr bench puts a 20 mV, 1 MHz ripple on vdd and reads the
       differential output at the falling clk edges, over 10 mismatch samples.
     - psrr over 10 samples at tt: 82.3 to 103.5 dB, input-referred. Without
       mismatch it reads 183 dB, the solver's floor.
     - printed as a stretch row

Headroom at 1.62 V with vcm fixed at 0.9 V
------------------------------------------

With vcm no longer following the supply, the high side loses 90 mV at 1.62 V.
The table is for ss_cold, where the thresholds are highest.

.. list-table::
   :header-rows: 1

   * - Path
     - Needed
     - Available
   * - Input pair and tail above node A (va = 0.5 V)
     - 0.72 V source-gate at 300 uA (pmos_lvt bench) plus the tail's source-drain
     - 1.12 V; the tail keeps 0.316 V (accuracy bench)
   * - Output low in phase 1 (0.9 - 0.375 V)
     - NMOS cascode and sink, about 0.3 V
     - 0.525 V
   * - Output high in phase 1 (1.62 - 1.275 V)
     - lvt PMOS cascode and load, about 0.45 V
     - 0.345 V, so the PMOS stack leaves saturation at the end of the swing (R8)
   * - S1 and S2 at 0.9 V
     - lvt NMOS above threshold with body effect
     - about 0.15 V; the settled figures show no loss
