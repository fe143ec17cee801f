Layout
======

Two blocks are drawn, the core (``lnta_core``) and the mixer (``mixer_4ph``). Each is drawn by a
Magic script that places the kit's device generators and wires them by fixed coordinates,
``layout/lnta_core_draw.tcl`` and ``layout/mixer_4ph_draw.tcl``. ``make layout`` writes both
GDS files under ``build/layout``, ``make mixer-layout`` writes the mixer's alone, and
``make layout-png`` redraws both pictures.

The core
--------

.. figure:: lnta_core_layout.png

   Layout of ``lnta_core``, 277.0 x 276.1 um

Floorplan
~~~~~~~~~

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
~~~~~~~~~~~~~~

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

The mixer
---------

.. figure:: mixer_4ph_layout.png

   Layout of ``mixer_4ph``, 131.4 x 53.7 um, with each unit labelled by its phase and side

Floorplan
~~~~~~~~~

Each of the eight switches is drawn as two units of 25 fingers of 9 um, and the two units of a
switch sit point-symmetric about the array's centre. Every switch, both sides and all four phases
therefore share one centroid. The units stand in two rows of eight, each row two halves of four
with a 23 um channel between them. The generator's guard ring is each unit's substrate tap, and
the units are placed on its centre lines, 13.14 um apart in a row and 10.57 um between the rows,
so that neighbours share a ring side. A column holds one phase, its A unit in one row and its B
unit in the other, and the right half of each row mirrors the left with A and B exchanged.

.. list-table:: Units by column, with the LO line of each column
   :header-rows: 1
   :stub-columns: 1

   * - Column
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - Upper row
     - 0A
     - 1A
     - 2A
     - 3A
     - 3B
     - 2B
     - 1B
     - 0B
   * - Lower row
     - 0B
     - 1B
     - 2B
     - 3B
     - 3A
     - 2A
     - 1A
     - 0A
   * - LO line
     - LO0
     - LO1
     - LO2
     - LO3
     - LO3
     - LO2
     - LO1
     - LO0

In each unit every other diffusion column carries the output (13 columns with one end column)
and the others the baseband pin. The units left of the channel take the output on odd columns
and those right of it on even columns, so that the output end columns mirror each other. The
output band of each unit faces the other row, and its baseband band faces out. LVS cannot see
where the units sit, since exchanging 0A and 0B in a row keeps every net, so
``layout/mixer_placement.py`` reads the places file of the draw script and checks that each
switch's units centre on the array's centre within 0.01 um. ``make placement`` prints the
centroids, and ``tests/test_mixer_placement.py`` holds the drawn array to them and catches each
of the 56 exchanges of two units within a row.

LO lines
~~~~~~~~

The generator contacts alternate fingers at the top and the bottom, so both gate straps of every
unit are driven. The straps of a column's two units meet over the shared ring side, and an m3
strip over the column's outer ring side takes all three up to the LO tracks. The strips of a
phase mirror each other about the centre line. The four LO tracks are 1 um of m4 across the whole
array, with 0.3 um VSS shields between them and on either side, so that every track has the same
neighbours. The shields are tied to the upper VSS rail at both ends in m3, which runs beside the
end strips at the distance of a unit's plate so that those strips see a neighbour like the
others. Each LO port is labelled on the centre line of its track, and the level above must feed
it there, where the line to the A units and the line to the B units part.

Outputs and baseband pins
~~~~~~~~~~~~~~~~~~~~~~~~~

An m3 plate covers each unit's output band, and a 4 um m4 track runs over the output plates of
each quadrant: OUTA over the upper left and the lower right, OUTB over the upper right and the
lower left. The two cross in the channel, OUTB straight through in m4 and OUTA over it in m5.
The baseband plates run out from each unit to one of four 2.5 um m4 tracks above the upper row
or below the lower one. Each pin's upper and lower track are joined by a 3 um m3 strap in the
channel, which goes on up past the LO tracks to the pin's label. The straps stand beside the
output crossing, BBIP and BBQP left of it and BBQN and BBIN right of it, so that OUTA and OUTB
cross all four alike.

.. list-table:: Ports of ``mixer_4ph``
   :header-rows: 1

   * - Port
     - Metal
     - Place
   * - OUTA, OUTB
     - m4
     - Left end of OUTA's upper track, right end of OUTB's upper track
   * - LO0 to LO3
     - m4
     - Each LO track on the array's centre line
   * - BBIP, BBQP, BBQN, BBIN
     - m3
     - Top end of each strap
   * - VSS
     - m1
     - Left end of the upper rail, which joins every ring side

Wiring record
~~~~~~~~~~~~~

The extraction in CI holds capacitance only. ``make mixer-wiring`` extracts the mixer once with
wire resistance, outside CI, and ``layout/mixer_wiring.py`` solves each net's resistor network
from the port to the terminals of a switch's 50 fingers, joined. The record of commit a1ddb10
(``doc/records/mixer_wiring.csv``) gives the wiring in series with each switch.

.. list-table::
   :header-rows: 1

   * - Switch
     - Path
     - Output side, ohm
     - Pin side, ohm
     - Total, ohm
   * - 0A
     - OUTA to BBIP
     - 0.708
     - 1.386
     - 2.094
   * - 0B
     - OUTB to BBIN
     - 0.680
     - 1.344
     - 2.024
   * - 1A
     - OUTA to BBQP
     - 0.844
     - 1.222
     - 2.066
   * - 1B
     - OUTB to BBQN
     - 0.810
     - 1.181
     - 1.990
   * - 2A
     - OUTA to BBIN
     - 0.975
     - 1.133
     - 2.107
   * - 2B
     - OUTB to BBIP
     - 0.932
     - 1.176
     - 2.109
   * - 3A
     - OUTA to BBQN
     - 1.100
     - 0.968
     - 2.068
   * - 3B
     - OUTB to BBQP
     - 1.046
     - 1.010
     - 2.056

The outputs are fed from the ends of the array and the pins from the channel, so the output side
grows from phase 0 to phase 3 while the pin side falls, and every path measures 1.99 to 2.11 ohm.
Each OUTA path is within 0.08 ohm of its OUTB partner. One path (0A) was split by layer outside
any make target, with extractions of this layout under copies of the kit's technology file that
each set one layer to a thousandth of its resistance, as ``make battery-wiring`` does for the
core. About 0.74 ohm is
Magic's model of the diffusion contacts and 0.16 ohm the diffusion, both inside the devices, and
of the metal the m4 tracks take about 0.70 ohm and the m3 plates and straps about 0.37 ohm.

The benches in CI do not see this resistance. With the RC extraction of ``make mixer-wiring`` in
place of the capacitance-only one (one run of each bench at tt, commit 9abb887), ``conv`` gave
11.364 mS against 11.618 mS, with the image at -56.3 dBc against -62.7 dBc, and ``noise``
1.4128 nV/rtHz against 1.3983 nV/rtHz. The conv run took 915 s of CPU against 153 s.

Extraction
----------

Magic extracts each gate finger as a device of its own, which made an extracted transient
several times slower than the schematic. ``make extract`` takes Magic's extraction of each drawn
block through ``signoff extract`` (``layout/extract.toml`` for the core and
``layout/extract_mixer.toml`` for the mixer) and merges the parallel fingers into multi-finger
devices with ``layout/merge_fingers.py``, dropping the dummies as LVS does. The whole circuit's
configuration and each block's own simulate those netlists (``extracted`` in
``signoff/tarpon.toml``, ``signoff/lnta_core.toml`` and ``signoff/mixer_4ph.toml``). They keep
every capacitor of Magic's extraction, 7.2 pF of wiring in the core and 1.67 pF in the mixer, and
signoff checks each against its schematic.

In the mixer each output carries 482.3 fF (OUTA) and 481.9 fF (OUTB), of which about 100 fF to
each baseband pin, and the LO lines carry 130.1, 131.9, 131.9 and 131.7 fF (LO0 to LO3). Each LO
line couples alike to OUTA and OUTB, 14.1 fF for LO0, whose end strips have a shield tie beside
them, and 15.4 fF for the others.
