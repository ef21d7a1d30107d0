Design review
=============

The plan was reviewed before design work, again from a second reading of the
plan and the specification, and again after the first whole stage landed. Each
table keeps a finding with its failing case, its severity, the fix, the bench
that covers it and where it stands now. Figures in the first two tables are
from the first stage to land (folded-cascode OTA, schematic) and are kept as
they were found. Figures in the review of the first whole stage are from the
two-stage OTA with the drawn core extracted, from the ``signoff run`` that
``.ci/run`` made on a clean clone of commit 362736b ("the final run" below),
unless a line names another run.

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
       The model carries the term as (1/beta)(vod2 - vod1)/A(vod) in each
       evaluation, and its testbench checks it against that formula
       (finite_first_sample, within 10 %).
     - closed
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
       the tail is now 1 mA (500 uA a side). The two-stage OTA of L1 later
       took the tail to 714 uA at tt (357 uA a side).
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
       The OTA is now two stages (L1): 90.0 dB at tt and 84.6 dB at ss_hot.
     - closed by L1
   * - R9
     - The first sample after a full-scale jump carries 5.9 x 1.25 V / A.
     - serious
     - Target 78 dB across the swing.
     - accuracy, first_sample_err_pct: -1.19 % tt, -5.39 % ss_hot, -1.74 %
       ss_cold, -0.73 % ff_cold, against an aim of 0.1 %. Two sizing attempts
       are in the design notes. With the two-stage OTA (L1) the final run
       reads -0.020 % at tt and -0.027 % at ss_hot.
     - closed by L1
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
       rule, and the README and the datasheet state it. The model follows it.
     - accuracy and transfer read each result at the falling clk edge; the
       first-sample figure would show a half-cycle mix-up as the phase-1
       output. The model's testbench moves the input while clk is high and
       checks that it appears only at the second falling edge.
     - fixed

Review of the first whole stage
-------------------------------

The first whole stage was read as netlists and waveforms and run at the
corners and crossings. Its findings (L1 to L8) changed the OTA, and the checks
of the revised plan (V1 to V5) were worked through by hand before the design
began.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 22 22 12

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, and figure
     - Status
   * - L1
     - The folded cascode kept 37.6 dB at +-0.375 V a side at ss_hot, so the
       first sample after a full-scale jump was off by 5.39 % there.
     - serious
     - Two stages: the folded cascode, then a class-A common-source stage a
       side with Miller capacitors through poly nulling resistors. The first
       stage holds its own common mode with a local loop, and the CMFB acts on
       the output sources. first_sample is a project row at every corner.
     - ota bench (schematic OTA), gain at +-0.375 V a side: 90.0 dB tt,
       84.6 dB ss_hot, 91.7 dB ss_cold, 93.4 dB ff_cold. first_sample, final
       run: -0.020 % tt, -0.027 % ss_hot, against +-0.1 %.
     - closed
   * - L2
     - The settling row was read 40 ns after phi2, which rises up to 5.7 ns
       after the clk edge; read from the edge, ss_hot missed (0.129 %).
     - serious
     - The step bench reads 40 ns after the rising clk edge and prints the
       lag to phi2. The clock generator's feedback delay is now a resistor
       into a gate, and the lead chain delays only the falling edges.
     - settling, final run: 0.0063 % tt, 0.010 % ss_hot. lag_ns 2.88 tt,
       3.62 ss_hot, 3.95 ss_cold.
     - closed
   * - L3
     - No bench gave the reference loop's phase margin, and start-up under
       mismatch was not shown.
     - serious
     - The vref_loop bench opens the loop at the amplifier output by double
       injection; startup_mismatch runs 10 samples at tt.
     - final run: vref_phase_margin 72.0 deg tt, 65.3 deg ss_cold (worst);
       startup 4.0 to 4.8 us over the corners and 4.0 to 4.2 us over the 10
       samples, every sample started.
     - closed
   * - L4
     - The output common mode could leave +-25 mV under mismatch.
     - minor
     - Reference mirrors as 20/20 units and a larger amplifier pair; the CMFB
       refers its refresh charge to cmref, a replica of the output stage, and
       its refresh capacitors are 200 fF; common_mode runs 30 samples at tt,
       common_mode_corners every corner.
     - final run: -10.3 to +20.1 mV over 30 samples at tt; -5.7 to +2.0 mV
       over the corners.
     - closed, 4.9 mV of margin
   * - L5
     - Noise read 253 uV, and the plate part (133 uV) counted node A again.
     - minor
     - The noise bench takes one output, the charge left on the node-A island
       per unit of C1, so plate and node A stay correlated; the parts are
       derived in the error budget.
     - final run: 219 uV tt, 220 uV ss_hot. Without the 91 uV of kT/C on C1
       the island part is 164 uV at tt (the old node-A part was 184 uV), and
       the OTA's sinks give most of it.
     - open (stretch row)
   * - L6
     - From an operating point the stage needs about nine cycles.
     - minor
     - The datasheet gives 100 clk cycles after power-up, against the startup
       figure, and the model's ready output rises after 100 rising edges.
     - startup, final run: 4.8 us at worst.
     - closed
   * - L7
     - The supply rejection was not stated.
     - minor
     - The psrr bench puts a 20 mV, 1 MHz ripple on vdd over 10 mismatch
       samples. The core's differential nets are routed between shields,
       because a 3.3 fF difference from vdd to one input gave 59 dB.
     - psrr over 10 samples at tt, rerun with the vbp preset (``signoff sim``):
       77.0 to 112.8 dB on the extracted core.
     - closed (stretch row)
   * - L8
     - The loop bench held three copies of the loop-gain block.
     - minor
     - One block, run for the differential, CMFB, first-stage and sampling
       loops; differential loops are read from both sides.
     - loop bench; tests in tests/test_benches.py.
     - closed
   * - V1
     - The output stage's second pole left the sampling loop near 45 deg.
     - serious
     - 400 uA a side in 80/0.5 drivers (445 uA at tt); 1.4 pF Miller
       capacitors with 400 Ohm nulling resistors, later split for the gain
       settings (G6).
     - final run: pm_sampling_deg 66.3 deg at worst (ss_cold), ugf_dm_mhz
       40.2 at ss_hot; pm_differential 70.0 deg at worst.
     - closed
   * - V2
     - A switched-capacitor CMFB on the first stage is positive feedback.
     - serious
     - The CMFB acts on the output sources; the first stage has its own loop
       (two pairs against a replica, into the loads).
     - final run: pm_common_mode 75.9 deg at worst; loop bench pm_first_deg
       75.7 deg at worst (ff_cold); startup at every corner and over samples.
     - closed
   * - V3
     - Noise is set by Cc, and 0.77 pF would give about 290 uV.
     - serious
     - Cc was planned at 2 pF or more. It is 1.4 pF, because the pair's gate
       capacitance lowers the feedback factor to about 0.165 and 2 pF left
       28 MHz at ss_hot.
     - noise 219 uV at tt against 150 uV.
     - open (stretch row)
   * - V4
     - Slewing with Cc needs 400 uA a side and at most 4 ns to phi2.
     - serious
     - 400 uA a side; the clock generator of L2.
     - step, final run: lag_ns 3.62 at ss_hot, slew_ns 6.25 (from phi2 to
       the last 90 % slope point), settling 0.010 %.
     - closed
   * - V5
     - Power aim of 3 mW at tt.
     - minor
     - The aim moved with the design; the limit stays 5.4 mW.
     - power, final run: 4.30 mW at tt (5.27 mW at ff_cold, where no row
       applies).
     - met, above the aim

Crossings
---------

The shortest bench of each block was run once at each crossing that the
ranges allow, on the extracted core of commit 362736b, with ``signoff sim``
and a scratch configuration (not in the project) that includes
signoff/docara.toml and adds these corners. The ota bench runs the OTA's
schematic. The lowest figure is the sampling margin with ss devices and fast
passives (61.3 deg, against the 55 deg design target). Every block
worked and every row held, so no crossing became a row.

.. list-table::
   :header-rows: 1

   * - Crossing
     - ota gain at +-0.375 V (dB)
     - pm_dm / pm_sampling (deg)
     - clock gap (ns)
     - vcm (mV)
     - vref margin (deg)
     - settling (%)
     - first sample (%)
     - output cm (mV)
     - start-up (us)
   * - ff, 1.62 V, 85 C, fast passives
     - 81.8
     - 74.6 / 65.8
     - 1.68
     - 899.4
     - 75.9
     - 0.0059
     - -0.044
     - +1.3
     - 4.2
   * - ss, 1.98 V, -40 C, slow passives
     - 95.0
     - 80.3 / 75.5
     - 2.08
     - 897.5
     - 65.7
     - 0.0029
     - -0.012
     - -1.3
     - 4.0
   * - sf, 1.8 V, 27 C
     - 90.3
     - 75.4 / 66.8
     - 2.07
     - 898.9
     - 71.5
     - 0.0050
     - -0.020
     - -2.1
     - 4.0
   * - fs, 1.8 V, 27 C
     - 89.4
     - 77.9 / 71.1
     - 1.71
     - 901.4
     - 72.8
     - 0.0073
     - -0.020
     - +4.6
     - 4.2
   * - ff devices, slow passives, 1.8 V, 27 C
     - 88.9
     - 80.8 / 76.5
     - 2.06
     - 900.7
     - 71.5
     - 0.0063
     - -0.022
     - +1.0
     - 4.4
   * - ss devices, fast passives, 1.8 V, 27 C
     - 90.9
     - 72.4 / 61.3
     - 1.73
     - 901.2
     - 73.0
     - 0.0053
     - -0.017
     - +2.6
     - 3.8

Headroom at 1.62 V
------------------

The table is for ss_cold, where the thresholds are highest, with the two-stage
OTA. Node A sits at va = 0.5 V and the output common mode at 0.9 V.

.. list-table::
   :header-rows: 1

   * - Path
     - Needed
     - Available
   * - Input pair and tail above node A
     - about 0.72 V source-gate plus the tail's source-drain
     - 1.12 V; the tail keeps 0.48 V (ota bench)
   * - Output low in phase 1 (0.9 - 0.375 V)
     - one NMOS driver in saturation, about 0.15 V
     - 0.525 V
   * - Output high in phase 1 (1.62 - 1.275 V)
     - one lvt PMOS source, about 0.2 V
     - 0.345 V
   * - S1 and S2 at 0.9 V
     - lvt NMOS above threshold with body effect
     - about 0.15 V; the settled figures show no loss

Review of the drawn release
---------------------------

The release with the core drawn was run on benches it did not have (a sine
near full scale, random levels, an overload, a clock stopped in each phase, a
supply step, a clk glitch) and read as netlists, layout and model. Its
findings D1 to D14 added the gain settings' work below, and the checks of that
revision (G1 to G6) and of the power-down mode and the model (P1 to P8) were
worked through by hand. Figures are from the extracted core in the CI run of
commit f863be2 unless a line names another run. Work that a later release
takes is marked so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 22 22 12

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, and figure
     - Status
   * - D1
     - An input held at a rail for five cycles lost two samples and left the
       output common mode at 1.5 to 1.7 V for eight to twelve samples.
     - serious
     - The CMFB's refresh reference is held while a sixth-size mirror of
       cmref's diode carries more than 1.7 times its normal current, so the
       control node stays within 30 mV of its working point. No DC path is
       added on that node.
     - overload bench, rows overload_recovery and overload_common_mode at
       every corner: second sample +0.0008 % at tt and +0.0016 % at worst (ss_hot); its common mode +20.7 mV at tt and +27.5 mV at ff_cold, missed. The network now shorts node A across in the sampling phase after a clipped evaluation (design notes, Overload reset in the network), which took the second sample from 149 % to 0.0008 % at tt
     - recovery closed; common mode open at ff_cold, three attempts recorded
   * - D2
     - S1's tracking left 60 dB of SFDR on a 1 MHz sine at ss_cold, and gain
       eight doubles C1.
     - serious
     - S1 is a bootstrapped lvt NMOS (26 Ohm at ss_cold). A 200/400
       transmission gate reached only 70.5 dB at gain two, because its own
       junctions on the plate vary with level.
     - sine bench, row sfdr_sampled (ss_cold, gain eight, at least 75 dB):
       91.5 dB. ``make sine`` at every corner and gain: design notes,
       Sampled SFDR on the whole stage.
     - closed
   * - D3, D4
     - vdd reached the middle column through two via3 cuts at 145 to 160 %
       of the kit's average-current limit, and each output lane joined its
       trunk through one via2 at 106 %.
     - serious
     - Via arrays on every supply and output join (4 or 3 via2 cuts a lane,
       4 x 4 or 3 x 3 via3 squares a track join), wider trunks.
     - layout notes, current per cut at ff, 1.98 V, 85 C against the
       0.48 mA a cut of the kit's technology LEF: 97 uA worst on vdd via3
       (104 uA with one cut lost), 84 uA on an output via2 (127 uA).
     - closed
   * - D5 to D8
     - The model's comparison cannot catch a wrong OTA, its pins are not the
       stage's, it runs 43 cycles a second, and it loses a clk glitch.
     - serious
     - Taken by the release that makes the model the chip's view of the stage.
     - model bench at gain four as before: model_agreement 0.0045 mV at tt, 0.0064 mV at worst (ss_cold)
     - open, later release
   * - D9
     - The input pair's gates were contacted at one end only.
     - minor
     - Both ends strapped, tied by one met1 line a run of fingers (16 fF more
       on each input; a line over every finger cost 43 fF and 4 % of the
       crossover).
     - LVS and the extracted loop (pm_differential in both configurations).
     - closed
   * - D10
     - S2 measured 905 Ohm at ss_cold against 300 Ohm, S1 2.08 kOhm, S4
       844 Ohm.
     - minor
     - S2 is 110/70 (274 Ohm at ss_cold). The comments beside S1, S2 and S4
       give their measured resistances (S4 2.13 kOhm at ss_cold, kept: it
       costs the gain-two margin about 14 deg, which the compensation covers).
     - design notes, Gain settings and the input switch.
     - closed
   * - D11
     - Stale comments: CMFB capacitors, sense capacitors, the tail and the
       output-stage current.
     - minor
     - Comments and notes give the netlist's values and measured currents
       (206 fF capacitors, 1066 fF of source gate, 714 uA tail and 445 uA
       output stage at tt).
     - reading of the netlists and notes.
     - closed
   * - D12
     - Cascode halves side by side, no dummies on the Miller and CMFB
       capacitors, unequal output-device edge fingers.
     - minor
     - Cascodes interleaved finger by finger, dummy MIM strips at both ends
       of each stack, drivers and sources in rows of their own. The strip
       generator and channel router are unchanged.
     - layout notes; worst p/n coupling difference 1.06 fF.
     - closed
   * - D13
     - The model has no fitted defaults, no committed parameter set and no
       reset.
     - minor
     - Taken by the model release.
     - none yet
     - open, later release
   * - D14
     - A 10 ns supply step moves the output common mode by 150 mV for three to
       six samples.
     - minor
     - To be stated in the datasheet with the power-down release.
     - none yet
     - open, later release
   * - D15
     - At ff and 85 C, normal full-scale sampling leaked clip onto the
       reset's held flag, shorting node A.
     - serious
     - clip held in a static latch.
     - alternate bench at ff, 85 C (commit 9900147): reset 0 ns, 30 samples.
     - closed
   * - G1
     - Two C2 units at gain two would ask +-0.5 V a side in sampling.
     - serious
     - C2 is one unit and C3 four at every gain; gain two is two C1 units.
     - first_sample_other_gains at every corner: -0.015 % at tt and -0.020 % at worst at gain two, -0.039 % and -0.067 % (ss_hot) at gain eight
     - closed
   * - G2
     - A clamp on the CMFB node would shift the output common mode.
     - serious
     - No DC path on the node (D1).
     - common_mode over 30 samples at tt: -9.9 to +17.3 mV (the first drawn
       release read -10.3 to +20.1 mV).
     - closed
   * - G3
     - CI cannot carry every row at three gains.
     - serious
     - Mismatch rows at gains two and eight at tt on 20 samples, the others
       at every corner without mismatch; ``make sweep`` for the full sweep;
       the gate netlist only where the logic acts, with stand-in twins of
       transfer and startup elsewhere (design notes, Gain settings and the
       input switch).
     - CI wall time 44 minutes on 8 cores for the CI run of 77390d7, of which the spec check of signoff/docara.toml took 2387 s, against the 30 minutes aimed at (100 minutes for 22ba73a and 62 for 4a04873; design notes, Benches). By that run's folders' time stamps, with eight runs at once, the accuracy bench's 142 runs took 8,953 s of 17,925 s of ngspice time, startup 1,944 s, transfer 1,388 s and overload 1,309 s; the longest run, startup at ff_cold, took 827 s against signoff's 1,800 s. The CI run of 6ec872a, with the same decks and extracted netlist, took 54 minutes (spec check 2928 s, ngspice time 22,276 s, accuracy 11,001 s, every bench about a quarter slower than in that of 77390d7); its longest run, startup at ff_cold, took 1,039 s.
     - open: CI over 30 minutes
   * - G4
     - A flip-flop's clock-to-output puts the change inside the 1.5 ns that
       phi2 stays high after the falling edge.
     - minor
     - ready falls one falling edge before the change and rises four edges
       after it.
     - logic bench (0 failures, 0 unknown outputs); gain_change row:
       +0.00001 % at tt.
     - closed
   * - G5
     - The stock platform loads only the typical Liberty.
     - minor
     - The flow script names ss_100C_1v60 and ff_n40C_1v95; 1.98 V is
       covered by the 5 % derate alone.
     - flow rows: 0 DRC violations; setup and hold slack 76.76 and 1.058 ns at the slow corner, 78.63 and 0.167 ns at the fast one
     - closed
   * - G6
     - More first-stage current for gain eight's crossover needs larger
       sinks.
     - minor
     - Each Miller capacitor is a fixed 0.81 pF part and a 0.52 pF part that
       comp8 switches out at gain eight.
     - loop at gain eight: crossover 41.0 MHz at ss_hot, pm_dm 70.5 deg at
       worst (ss_cold), in ``signoff sim`` after the compensation commit
       23f62bd.
     - closed
   * - P1, P2, P4 to P8
     - Power-down current, the reference's start-up device, the model's S1
       term, glitches, leakage at ff and 85 C, ready under pd, the wake bench.
     - serious and minor
     - Taken by the power-down and model release.
     - none yet
     - open, later release
   * - P3
     - A refresh hold that acts while the stage starts would keep the output
       sources off.
     - serious
     - The hold keys on the first stage's replica current, which the first
       stage's own loop settles without the CMFB. It fires only during the
       supply ramp (last at 0.79 us of the 1 us ramp, below 1.3 V) and never
       after it.
     - startup at every corner: 4.1 us at tt, 4.9 us at worst (ss_hot), with the gate netlist; startup_mismatch over 10
       samples: 4.0 to 4.2 us with the stand-in.
     - closed
