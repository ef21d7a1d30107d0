Layout of docara_core
=====================

docara_core, the OTA with its switched-capacitor CMFB, is drawn by one
klayout.db script, ``layout/docara_core.py``. ``make gds`` writes
``build/gds/docara_core.gds`` (never committed) and ``make layout-png`` redraws
the picture below. The cell is 189.3 um wide and 214.4 um tall (40,568 um²).

.. image:: docara_core_layout.png

Floorplan
---------

The cell has four columns. Each transistor group sits in its own tap ring:
p+ taps to vss around NMOS groups, n+ taps to vdd in the n-well of a PMOS
group, and n+ taps to the tail in the input pair's own well, so the pair's
body is the tail.

+----------------+-----------------------------------------+----------------------------------------------+
| Column         | Group, top to bottom                    | Arrangement                                  |
+================+=========================================+==============================================+
| first          | tail (xtail)                            | two rows of 14 fingers                       |
|                +-----------------------------------------+----------------------------------------------+
|                | input pair (xinp, xinn), own well       | ABBA over BAAB, a dummy at each row end,     |
|                |                                         | gates strapped at both ends                  |
|                +-----------------------------------------+----------------------------------------------+
|                | sinks and NMOS cascodes                 | sinks interdigitated in two flipped rows,    |
|                |                                         | cascodes interleaved finger by finger        |
+----------------+-----------------------------------------+----------------------------------------------+
| second         | PMOS: loads with xcmdiode and xrsrc,    | loads and sources interdigitated in two      |
|                | PMOS cascodes, output sources, xrefd,   | flipped rows, cascodes interleaved finger by |
|                | the PMOS of the compensation switches   | finger, sources and xrefd in rows of their   |
|                |                                         | own                                          |
|                +-----------------------------------------+----------------------------------------------+
|                | NMOS: drivers, xrefp, xrefn and xrdrv,  | drivers interdigitated in two flipped rows   |
|                | sense pairs, sense tails, the NMOS of   | of their own, the replicas in the next row   |
|                | the compensation switches               |                                              |
+----------------+-----------------------------------------+----------------------------------------------+
| third          | CMFB switches and overload hold (PMOS,  | one strip of the switches, xtrk and xinv for |
|                | then NMOS), the four CMFB capacitors    | each type with xdetp or xdetn below it,      |
|                |                                         | capacitors stacked between two dummies       |
+----------------+-----------------------------------------+----------------------------------------------+
| fourth         | Miller capacitors with their nulling    | each resistor above its capacitor, the fixed |
|                | resistors                               | parts (xccp, xccn) above the switched parts  |
|                |                                         | (xcc8p, xcc8n), between two dummies          |
+----------------+-----------------------------------------+----------------------------------------------+

A letter of an order string is a two-finger unit that shares its drain, so
the pair's rows are ``PAIR_ORDER = ("ABBA", "BAAB")`` with A for xinp. The
other interdigitated pairs take the same ABBA order from their finger count
and flip it on their second row. A device with an odd number of fingers a row
puts the spare finger at a row end. The dummies of the pair have gate, source
and drain on the tail, so LVS drops them.

The cascode halves have sources of their own (loadp and loadn, foldp and
foldn), so they cannot share diffusion. They are interleaved one finger a
letter instead (``ABBAABBAABBAAB`` for the PMOS cascodes, ``ABBAAB`` for the
NMOS ones), and neighbouring islands face each other on their drains. With
seven and three fingers the two centroids cannot coincide exactly, and they
stay one seventh and one third of a finger pitch apart.

The output devices fill their rows alone, two flipped rows for the drivers
and two for the sources, so over the two rows each half of the pair has two
fingers at a diffusion edge. The previous drawing put the drivers in one row
that ran on into the replicas, which gave xdrvp an edge finger and xdrvn
none.

Every input pair finger is contacted at both ends. The strap below the
diffusion mirrors the one above, and one met1 line over the middle finger of
each run of one net ties the two together. A line over every finger added
43 fF from each input to the tail and drain columns and took 4 % off the
crossover. One line a run adds 16 fF.

Each capacitor stack starts and ends with a dummy MIM strip, 4 um tall, whose
plates both go to vss, so the outer capacitors see the same edge as the inner
ones and LVS drops the dummies.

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

The supply trunks and tracks (vdd, vss and the tail) are 1.6 um wide and the
output trunks and tracks 1.2 um, the other nets 0.4 um. A lane joins a wide
trunk through a row of via2 cuts across the trunk (four on a supply, three on
an output), and a track joins a trunk through a square of via3 cuts (four by
four on a supply, three by three on an output). The port labels sit on the
trunks of the first column that carries each net, which is where the supply
enters the cell.

We check the coupling by summing the extracted capacitors of each net pair and
comparing every net's coupling to the p side with its mirror's coupling to the
n side. No pair differs by more than 1.1 fF to any net (vss to outp and outn).
The figures below are from ``signoff extract`` on this drawing, in fF.

================================ ================
Coupling                         p / n
================================ ================
vdd to inp / inn                 0.01 / 0.01
tail to inp / inn                21.90 / 22.28
vss to inp / inn                 4.38 / 4.42
vdd to firstp / firstn           10.84 / 10.90
vss to firstp / firstn           73.43 / 74.00
vdd to loadp / loadn             20.54 / 20.83
cmsense to loadp / loadn         0.33 / 0.35
vdd to outp / outn               25.80 / 26.07
cmref to outp / outn             1.15 / 1.00
cmfb to outp / outn              10.26 / 10.53
vss to foldp / foldn             38.02 / 38.38
vss to zp / zn                   9.65 / 9.68
vss to zsp / zsn                 32.01 / 32.14
firstp to firstn                 67.76
Wiring in all                    2,736
================================ ================

Current per cut
---------------

Every via on a supply or output path must carry at most the kit's average
current limit at ff, 1.98 V and 85 C, and still do so with one cut lost. The
limits come from the technology LEF
``$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef``
(DCCURRENTDENSITY AVERAGE at Tj = 90 C): 0.36 mA a cut for mcon, 0.29 mA for
via, 0.48 mA for via2 and for via3.

The currents are the device currents at the operating point of the loop bench
at gain four, schematic core, at ff_cold moved to 85 C. The deck prints each
device's drain current (``@m.xcore.xota.NAME...[id]``) after ``op`` and is run
with::

    signoff sim CONFIG cur --corner ff_cold --at temp=85 --schematic --samples 0

Each strip brings its current to the trunk through its own lane, so a lane's
current is the sum over the fingers of that strip. A track's join to a column
carries everything that the column draws, and the join at the port's column
carries the other columns together.

============================================== ==== ======== ======== ============ =======
Path                                           Cuts Current  Per cut  One cut lost Limit
                                                    (uA)     (uA)     (uA)         (uA)
============================================== ==== ======== ======== ============ =======
vdd, track into the second and third columns   16   1,556    97       104          480
(via3, at the port's column)
vdd, track into the second column (via3)       16   1,531    96       102          480
vdd, output source row to trunk (via2, each)   4    507      127      169          480
vdd, tail row to trunk (via2, each)            4    371      93       124          480
vdd, load row to trunk (via2, largest)         4    196      49       65           480
vdd, xrefd row to trunk (via2)                 4    133      33       44           480
tail, tail row and pair row to trunk (via2)    4    371      93       124          480
vss, track into the other columns (via3, at    16   1,286    80       86           480
the port's column)
vss, driver row to trunk (via2, each)          4    507      127      169          480
vss, sink row to trunk (via2, each)            4    506      127      169          480
vss, replica row to trunk (via2)               4    186      47       62           480
outp or outn, source row to trunk (via2, each) 3    253      84       127          480
outp or outn, driver row to trunk (via2, each) 3    253      84       127          480
driver drain or source column to lane (via)    1    127      127               290
driver column, diffusion to met1 (mcon)        27   127      5        5            360
============================================== ==== ======== ======== ============ =======

The column-to-lane via is the one join with a single cut, because the strip
generator puts one cut where a column crosses its lane. The strip's columns
of one net are in parallel, so a lost cut takes two fingers off the lane but
leaves no cut above its limit. The old drawing brought vdd into the second
column through two via3 cuts (766 uA each at ff, 1.98 V and 85 C) and each
output lane onto its trunk through one via2 cut (507 uA).

Verification
------------

``signoff/docara_core.toml`` holds the core's DRC (the kit's KLayout deck and
Magic's full rules), LVS, extraction with capacitance only, and the locked
differential phase margin on the extracted core at the four corners. The
bias, reference and network blocks of the loop bench are its testbench there
and are simulated from their schematics. The whole run takes about 45 s::

    make gds
    signoff run signoff/docara_core.toml
    signoff extract signoff/docara_core.toml docara_core   # about 3 s, while drawing

The kit's rule licon.15 asks for npc around every poly contact with 0.1 um
to spare. The kit's KLayout deck has no such rule, and Magic ignores npc on
input and makes its own, so neither DRC of the configuration checks the drawn
npc. ``layout/npc_check.py`` does: ``make layout-check`` (part of ``make
test``) draws the core and fails on any poly contact (a licon over poly, off
diffusion and tap) that npc encloses by less than 0.1 um. Each gate strap's
npc band runs 0.185 um (half a cut and 0.1 um) beyond the centres of its end
cuts, and each resistor head's band the same around its column of cuts.
``tests/test_npc_check.py`` tries the script on small layouts drawn in the
test with known answers.

The planted fault ``tests/faults/core_layout.patch`` types the pair's second
row as BABB, so that one unit of xinp is drawn as xinn, and LVS must catch it.

Results
-------

DRC finds no violation in either deck, ``layout/npc_check.py`` finds no
licon.15 violation among 638 poly contacts (CI run of 6ec872a), and LVS
matches 87 devices, 46 nets and 21 ports. The loop bench on the extracted core, with the network's C1
units for each gain hung on node A and the compensation select at its level,
gives the figures below. They come from commit 23f62bd with::

    make gds
    signoff sim signoff/docara.toml loop --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 2

The bench holds the phases with DC sources, so its operating point cannot
know the charge that S1's bootstrap capacitor carries in track. The solver
settles that capacitor where the leakages balance, about 0.5 V at ss_cold
instead of 1.48 V, and S1 is then nearly off. C1 floats on node A, and the
sampling loop crosses far too high. This is worst at gain eight, where C1 is
largest, and at the slow corners. The column "S1 on" is the same loop with
each bootstrap capacitor held at 0.914 vdd (1.48 V at ss_cold) through
100 MOhm, which is what S1 does in operation and what benches/held.inc now
does. The column "bench" is the loop bench before that hold went in.

===== ======== =========== ======== ============ ============ ========
Gain  Corner   Crossover   Margin   Sampling     Sampling     CMFB
               (MHz)       (deg)    margin,      margin, S1   margin
                                    bench (deg)  on (deg)     (deg)
===== ======== =========== ======== ============ ============ ========
2     tt       73.3        71.2     58.9         58.4         86.1
2     ss_hot   59.9        69.7     59.1         57.2         85.0
2     ss_cold  88.7        62.8     46.4         47.3         81.0
2     ff_cold  97.9        70.7     56.6         56.4         86.5
4     tt       51.1        77.0     66.4         65.2         86.9
4     ss_hot   41.5        76.1     69.4         65.9         85.8
4     ss_cold  60.3        71.3     54.0         63.6         81.9
4     ff_cold  68.7        76.5     64.3         63.8         87.4
8     tt       50.8        77.8     66.9         63.3         81.8
8     ss_hot   41.0        76.9     45.9         63.1         80.0
8     ss_cold  58.6        70.5     -0.5         57.5         75.4
8     ff_cold  68.6        77.0     63.3         61.7         82.7
===== ======== =========== ======== ============ ============ ========

The sampling margin at gain two and ss_cold misses the 55 deg budget. S5
closes that loop through C3, and at ss_cold its resistance costs about 7 deg
there, so the core's compensation cannot recover it alone.
