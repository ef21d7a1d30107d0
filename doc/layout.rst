Layout of docara_core
=====================

docara_core, the OTA with its switched-capacitor CMFB, is drawn by one
klayout.db script, ``layout/docara_core.py``. ``make gds`` writes
``build/gds/docara_core.gds`` (never committed) and ``make layout-png`` redraws
the picture below. The cell is 185.3 um wide and 214.4 um tall (39,710 um²).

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
vss to zp / zn                   9.22 / 9.27
vss to zsp / zsn                 31.96 / 32.09
firstp to firstn                 67.76
Wiring in all                    2,738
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
and are simulated from their schematics. The whole run takes about 25 s::

    make gds
    signoff run signoff/docara_core.toml
    signoff extract signoff/docara_core.toml docara_core   # about 3 s, while drawing

The planted fault ``tests/faults/core_layout.patch`` types the pair's second
row as BABB, so that one unit of xinp is drawn as xinn, and LVS must catch it.

Results
-------

DRC finds no violation in either deck, and LVS matches 87 devices, 46 nets
and 21 ports. The loop bench on the extracted core, with the network's C1
units for each gain hung on node A and the compensation select at its level,
gives the figures below. The sampling-phase figures depend on S1, whose
resistance lifts C1 off its source above about 40 MHz at ss_cold, and are
given for the present S1 (10/10). With S1 four times wider the gain-eight
sampling margin at ss_cold is 54.3 deg, and no sampling margin is below
54.0 deg (gain two, ff_cold).

===== ======== ================ ============ ================ ==========
Gain  Corner   Crossover (MHz)  Margin (deg) Sampling margin  CMFB
                                             (deg)            margin
===== ======== ================ ============ ================ ==========
2     tt       70.7             68.4         57.0             83.4
2     ss_hot   57.7             66.5         61.1             81.7
2     ss_cold  84.5             60.5         54.6             77.0
2     ff_cold  94.8             67.9         54.6             83.7
4     tt       50.1             74.3         64.3             83.6
4     ss_hot   40.6             72.5         71.2             81.8
4     ss_cold  58.6             69.3         57.6             77.1
4     ff_cold  67.6             73.9         61.5             83.9
8     tt       50.8             73.9         65.7             78.4
8     ss_hot   40.8             71.3         57.4             76.0
8     ss_cold  57.9             69.3         25.0             70.8
8     ff_cold  68.7             73.1         60.9             79.1
===== ======== ================ ============ ================ ==========
