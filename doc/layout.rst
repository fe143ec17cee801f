Layout of the core
==================

The core (``lnta_core``) is drawn by ``layout/lnta_core_draw.tcl``, a Magic script that places
the kit's device generators and wires them by fixed coordinates. ``make layout`` writes
``build/layout/lnta_core.gds``, and ``make layout-png`` redraws the picture below.

.. figure:: lnta_core_layout.png

   Layout of ``lnta_core``, 277.0 x 276.1 um

Floorplan
---------

The core is drawn from one half-slice cell, which holds half of every device of a slice with one
Rp and one Rn. It is 7.6 um wide because the kit's guard rings of a 12-finger device span
7.07 um. Sixteen half-slices sit in two rows between tied-off half-slice dummies, with their Rp
and Rn poly, so that every resistor row has dummies at its ends. Row 0 is A2 B1 A0 B2 A2 B0 A1 B2
and row 1 is its reverse, so every group of each half is point-symmetric about the array's
centre and every width code is common-centroid. Both rows carry the same track stack with the
halves exchanged in row 1, so each net of half A sees in one row what its partner in B sees in
the other. Gate and enable nets are joined across the rows by m3 buses left of the array,
placed in A and B pairs.

The battery plates stand in two columns right of the battery column, with column A mirrored so
that both columns take their links on tabs in a channel between them. Each half's SP and SN
reach both rows through m5 links of one length that run over both columns. Half A's links meet
between the rows and half B's lie at the outer edges, so m5 shields on VSS run beside the links
below the rows, between them and above them, and each link's edge faces a shield at the same
1.6 um. Mp is drawn A B B A with a dummy at each end, and the averaging resistors as dummy, SPA,
SNA, SNB, SPB, dummy.

The feed-forward capacitors sit below the battery column, under no link, as X Y Y X about Mp's
centre line with half B's pair mirrored. The X plates rise to SP on the Mp dummies' strips and
the Y plates to SN on strips of their own, and the top plates drop to the X and Y tracks, which
run from the error amplifier under the four capacitors. In the error amplifier the input pair is
Y X X Y, each NMOS cascode is split in two and placed E1 EAOUT EAOUT E1 about the pair, and the
PMOS loads and cascodes are split likewise, each load half beside the cascode half that it feeds.
Every split device is centred on the pair's centre. The cell is 277.0 x 276.1 um, and every port
is labelled on metal in the top cell.

LVS cannot see where the half-slices are placed, so ``layout/placement.py`` reads the places
file that the draw script writes and checks that halves A and B centre on one point within
0.01 um at every width code (00 turns on group 0, 01 adds group 1, 10 adds group 2, and 11 turns
on all three). ``make test`` runs it on the array drawn in the same run through
``tests/test_placement.py``, and ``make placement`` prints both centroids at each code. Both
halves centre on (73.000, 148.700) um at every code, and each of the 52 exchanges of two
different labels within a row is caught.

Wiring records
--------------

Two generated records describe the drawn core. ``make battery-wiring`` extracts this layout and
that of commit d0f9c34 with wire resistance, outside CI, and ``layout/battery_wiring.py`` solves
the resistor network from the battery plates to each half-slice by nodal analysis
(``doc/records/battery_wiring.csv``). Each slice now measures 3.45 to 3.55 ohm, A and B within
3 %, against 5.0 to 15.0 ohm before. This layout's figures are also split by layer.
``signoff extract`` takes no technology file of our choosing, so ``layout/wiring_extract.tcl``
repeats its RC extraction with Magic's own commands under four copies of the kit's file, made
by ``layout/wiring_tech.py``. The first is unchanged, and the others cut the poly contact
resistance, then also mcon, then also the li sheet resistance to a thousandth (152, 9 and
13 milliohm in the file). The drop from one copy to the next is that layer's part, and what the
last copy keeps is the metal and vias. The unchanged copy gives signoff's figures to within
0.0001 ohm. The record of commit 67aa142, from the extracted layout, splits the slices as
follows.

.. list-table::
   :header-rows: 1

   * - Part
     - Slice A0, ohm
     - Every slice, ohm
   * - Resistor head contacts (licon on poly)
     - 0.08
     - 0.08
   * - mcon
     - 0.11
     - 0.11
   * - li across the heads
     - 2.41
     - 2.41
   * - Metal and vias
     - 0.89
     - 0.85 to 0.95
   * - Total
     - 3.49
     - 3.45 to 3.55

The wiring meets its 2 ohm aim. Its metal and vias measure 0.85 to 0.93 ohm a slice in half A
and 0.87 to 0.95 ohm in half B, with the halves' means 1.7 % apart. The li part is Magic's
lateral model of a head whose current is vertical. Magic extracts each res_high_po_5p73 as its
body alone, with the head contact regions as its terminals, and it models the li over each
5.73 x 2.16 um head as carrying the current sideways at 12.8 ohm/sq. In the layout the current
goes down through the head's 96 mcons over its 8 contact slots, so the 2.41 ohm is not in the
layout. The heads' contacts are held by the kit's resistor model, in its end resistance (rend).
A half-slice row of the record measures about twice its slice, because it is one of two halves
in parallel. We have not run the two-tone on the RC extraction, because 0.9 ohm is about a
tenth of the plates' own impedance at 960 MHz. Four 50 x 50 um MIM plates a half at 2 fF/um2
make 20 pF, which is 8.3 ohm there.

``make matched-nets`` writes the extracted capacitance of each matched pair of nets
(``doc/records/matched_nets.csv``). Beside each net's total it gives each tap's coupling to
every net of either half, the feed-forward capacitor included at the kit's typical 2 fF/um2 and
0.19 fF/um, and the capacitance between each half's SP and SN and VSS. Every pair is within 2 %
in the record of commit 434f565. X couples 262.1 fF and Y 262.6 fF to each half, X/Y is
1.21 % apart, SPA and SPB couple 198.0 and 199.5 fF to VSS (0.73 %), and SNA and SNB 253.7
and 258.3 fF (1.81 %). Before the feed-forward capacitors and the shields were moved and added,
Y coupled 301.7 fF to half A and 266.0 fF to half B (12.6 %), and SP and SN to VSS were 7.0 and
6.5 % apart.

Extraction
----------

Magic extracts each gate finger as a device of its own, which made an extracted transient
several times slower than the schematic. ``make extract`` takes Magic's extraction through
``signoff extract`` and merges the parallel fingers into multi-finger devices with
``layout/merge_fingers.py``, dropping the dummies as LVS does. Both configurations simulate that
netlist (``extracted`` in ``signoff/tarpon.toml`` and ``signoff/lnta_core.toml``). It keeps every
capacitor of Magic's extraction (7.2 pF of wiring), and signoff checks it against the schematic.
