Layout of docara_core
=====================

docara_core, the OTA with its switched-capacitor CMFB, is drawn by one
klayout.db script, ``layout/docara_core.py``. ``make gds`` writes
``build/gds/docara_core.gds`` (never committed) and ``make layout-png`` redraws
the picture below. The cell is 134.3 um wide and 161.9 um tall (21,744 um²).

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

The order of the trunks and tracks is the same in every channel: the p sides
of the differential pairs, vss, the single-ended nets, vdd, then the n sides
in mirror order. A single-ended net (cmfb above all) then sees both halves of
a pair alike. The first order, by appearance, put cmfb beside outn both
in the channel and in the lanes of the CMFB switches, which gave 18 fF from cmfb to outn against 9.7 fF to outp. That turned about
1 % of the differential output into common mode, and the loop bench's
differential DC loop gain read 31 dB instead of 77 dB.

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

DRC finds no violation in either deck, and LVS matches 51 devices and 19
ports. The extracted wiring is 1,779 fF.

The loop bench at tt compares the extracted core with the schematic
(``signoff sim signoff/docara.toml loop --corner tt --samples 0``).

========================== ========= =========
Figure at tt               Extracted Schematic
========================== ========= =========
pm_dm_deg                  78.0      78.6
ugf_dm_mhz                 47.8      50.7
pm_cm_deg                  87.0      85.7
pm_first_deg               84.2      86.0
pm_sampling_deg            71.4      72.8
ugf_sampling_mhz           114.3     121.2
loop_dm_dc_db              61.5      76.9
========================== ========= =========

At the other corners the extracted differential margin is 75.3 deg at ss_hot,
70.6 deg at ss_cold and 78.3 deg at ff_cold, against 60 deg. The differential
crossover at ss_hot falls from 40.7 MHz on the schematic to 38.6 MHz, below the
40 MHz of the OTA budget.

The differential DC loop gain still reads 15 dB low. The bench reads the loop
at one side of node A, so the common mode that the remaining layout asymmetry
makes from the differential signal enters that reading. The n sides carry
about 5 % more wiring capacitance than the p sides (outn 89.5 fF against
outp 85.2 fF to AC ground), because in the channels of the first two columns their trunks lie further
from the devices.
