Layout of docara_core
=====================

docara_core, the OTA with its switched-capacitor CMFB, is drawn by one
klayout.db script, ``layout/docara_core.py``. ``make gds`` writes
``build/gds/docara_core.gds`` (never committed) and ``make layout-png`` redraws
the picture below. The cell is 146.2 um wide and 163.5 um tall (23,904 um²).

.. image:: docara_core_layout.png

Floorplan
---------

The cell has three columns. Each transistor group sits in its own tap ring:
p+ taps to vss around NMOS groups, n+ taps to vdd in the n-well of a PMOS
group, and n+ taps to the tail in the input pair's own well, so the pair's
body is the tail.

+----------------+-----------------------------------------+----------------------------------------------+
| Column         | Group, top to bottom                    | Arrangement                                  |
+================+=========================================+==============================================+
| left           | tail (xtail)                            | two rows of 14 fingers                       |
|                +-----------------------------------------+----------------------------------------------+
|                | input pair (xinp, xinn), own well       | ABBA over BAAB, a dummy at each row end      |
|                +-----------------------------------------+----------------------------------------------+
|                | sinks and NMOS cascodes                 | sinks interdigitated in two flipped rows,    |
|                |                                         | cascodes as a mirrored pair                  |
+----------------+-----------------------------------------+----------------------------------------------+
| middle         | PMOS: loads with xcmdiode and xrsrc,    | loads and sources interdigitated in two      |
|                | PMOS cascodes, output sources with      | flipped rows, xrefd at the end of the first  |
|                | xrefd                                   | source row, cascodes as a mirrored pair      |
|                +-----------------------------------------+----------------------------------------------+
|                | NMOS: drivers with xrefp, xrefn and     | drivers interdigitated, the three replicas   |
|                | xrdrv, sense pairs, sense tails         | on the drivers' diffusion                    |
+----------------+-----------------------------------------+----------------------------------------------+
| right          | CMFB switches (PMOS, then NMOS),        | one strip of eight switches for each type,   |
|                | the four CMFB capacitors, then the      | capacitors stacked beside the switches,      |
|                | nulling resistors and Miller capacitors | each resistor above its Miller capacitor     |
+----------------+-----------------------------------------+----------------------------------------------+

A letter of an order string is a two-finger unit that shares its drain, so
the pair's rows are ``PAIR_ORDER = ("ABBA", "BAAB")`` with A for xinp. The
other interleaved pairs take the same ABBA order from their finger count and
flip it on their second row. A device with an odd number of fingers a row
puts the spare finger at a row end. The dummies of the pair have gate, source
and drain on the tail, so LVS drops them.

Every device is drawn at the finger width and length of its netlist entry.
The device table at the top of the script holds the kind, finger width,
finger count, length and nets of each device, so a size change is one line.
The rows of the input pair are written out by hand and must be edited with
its finger count.

Wiring
------

Each strip of fingers brings its nets out on horizontal met2 lanes: source
and drain lanes over the diffusion (or below it when the fingers are too
narrow, as in the CMFB switches) and gate lanes above it. The lanes run to
vertical met3 trunks in a channel beside the column, and nets that appear in
more than one channel are joined by horizontal met4 tracks across the middle
of the cell. Each MIM capacitor brings both plates out on its left side
through a via stack that keeps its met3 at least 2 um from the capacitor.

Lanes, trunks and tracks follow one order everywhere. Each differential pair
lies side by side between two shields, then come vss, the single-ended nets and
vdd. In a strip the shields are extra lanes of the group's ring net (vdd, vss
or tail), and in the channels and the met4 tracks they are 0.4 um vss wires
that tie to every vss lane crossing them. Both halves of a pair then have the
same neighbours, a shield on the outside and each other on the inside, and
their lanes cross the same wires on the way to their trunks. The two trunks of
a pair in one channel are drawn to the same height and the two tracks to the
same length, with a dead end where one side has no lane, so a net running
beside them sees both halves alike.

The channels used to run the p sides, vss, the single-ended nets, vdd, then
the n sides in mirror order. Every n-side lane then crossed the supply and bias
trunks that the p-side lanes never reached, and in a strip the p lane sat next
to a single net (cmsense for loadp) while the n lane sat next to vdd. inn saw
3.3 fF to vdd against none on inp, and the supply rejection at tt read 59 dB.
With the shields, no pair differs by more than 0.8 fF to any net. The price is
12 um of cell width and 266 fF more wiring, most of it between the two halves
of a pair (36 fF from firstp to firstn). That is differential load on nodes
that already carry far more, and the loop moves by about 1 deg.

We check the coupling by summing the extracted capacitors of each net pair and
comparing every net's coupling to the p side with its mirror's coupling to the
n side. The figures below are from ``signoff extract signoff/docara_core.toml
docara_core`` on the previous drawing and on this one, in fF.

================================ ================ ================
Coupling                         Previous (p / n) Shielded (p / n)
================================ ================ ================
vdd to inp / inn                 0.01 / 3.31      0.01 / 0.01
tail to inp / inn                13.20 / 14.43    13.25 / 13.66
vss to inp / inn                 3.56 / 2.58      4.15 / 4.19
vdd to firstp / firstn           2.41 / 10.24     4.81 / 4.88
vss to firstp / firstn           26.11 / 20.29    44.46 / 45.19
vdd to loadp / loadn             12.20 / 19.01    19.91 / 20.04
cmsense to loadp / loadn         2.71 / 0.66      0.33 / 0.35
vdd to outp / outn               22.63 / 25.06    23.78 / 24.10
cmref to outp / outn             3.21 / 1.54      1.18 / 1.18
cmfb to outp / outn              9.68 / 10.62     9.76 / 10.24
vss to foldp / foldn             30.30 / 33.12    38.01 / 38.37
vss to zp / zn                   7.41 / 5.38      9.88 / 10.03
firstp to firstn                 3.99             36.42
Wiring in all                    1,808            2,074
================================ ================ ================

Verification
------------

``signoff/docara_core.toml`` holds the core's DRC (the kit's KLayout deck and
Magic's full rules), LVS, extraction with capacitance only, and the locked
differential phase margin on the extracted core at the four corners. The
bias, reference and network blocks of the loop bench are its testbench there
and are simulated from their schematics. The whole run takes about 15 s::

    make gds
    signoff run signoff/docara_core.toml
    signoff extract signoff/docara_core.toml docara_core   # about 3 s, while drawing

The planted fault ``tests/faults/core_layout.patch`` types the pair's second
row as BABB, so that one unit of xinp is drawn as xinn, and LVS must catch it.

Results
-------

DRC finds no violation in either deck, and LVS matches 52 devices and 19
ports. The stage benches below ran at tt without mismatch on the extracted
core, before and after the shielded channels, and the loop bench once more on
the schematic, each with its own ``--out`` directory::

    signoff sim signoff/docara.toml psrr --corner tt --samples 0
    signoff sim signoff/docara.toml loop --corner tt --samples 0
    signoff sim signoff/docara.toml accuracy --corner tt --samples 0
    signoff sim signoff/docara.toml loop --corner tt --samples 0 --schematic

========================== ========= ========= =========
Figure at tt               Previous  Shielded  Schematic
========================== ========= ========= =========
psrr_db                    59.1      89.6
offset_mv                  0.139     0.003
out_cm_err_mv              1.44      2.00
cmrr_db                    69.3      102.8
pm_dm_deg                  77.8      76.8      78.2
ugf_dm_mhz                 50.5      49.7      53.9
loop_dm_dc_db              76.7      76.5      76.9
pm_cm_deg                  82.4      82.4      82.0
pm_sampling_deg            71.0      68.8      72.5
ugf_sampling_mhz           122.2     120.3     129.4
========================== ========= ========= =========

The output common-mode error grows by 0.6 mV, which we expect from the about
29 fF of extra wiring on each output but have not traced, and stays far
inside its 25 mV limit. On this drawing the ``signoff run
signoff/docara_core.toml`` that ``.ci/run`` made on a clean clone of commit
362736b ends SIGNOFF PASS, with the differential margin on the extracted core
at 76.8 deg at tt, 74.3 deg at ss_hot, 70.0 deg at ss_cold and 76.8 deg at
ff_cold, against 60 deg.
