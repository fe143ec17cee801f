Layout of the core
==================

The core (``lnta_core``) is drawn by ``layout/lnta_core_draw.tcl``, a Magic script that places
the kit's device generators and wires them by fixed coordinates. ``make layout`` writes
``build/layout/lnta_core.gds``, and ``make layout-png`` redraws the picture below.

.. figure:: lnta_core_layout.png

   Layout of ``lnta_core``, 273.2 x 276.1 um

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
reach both rows through m5 links of one length that run over both columns. Mp is drawn A B B A
with a dummy at each end, and the averaging resistors as dummy, SPA, SNA, SNB, SPB, dummy. The
error amplifier's input pair is split into four halves placed A B B A. The cell is 273.2 x
276.1 um, and every port is labelled on metal in the top cell.

Wiring records
--------------

Two generated records describe the drawn core. ``make battery-wiring`` extracts this layout and
that of commit d0f9c34 with wire resistance, outside CI, and ``layout/battery_wiring.py`` solves
the resistor network from the battery plates to each half-slice by nodal analysis
(``doc/records/battery_wiring.csv``). Each slice now measures 3.44 to 3.54 ohm, A and B within
3 %, against 5.0 to 15.0 ohm before. This layout's figures are also split by layer.
``signoff extract`` takes no technology file of our choosing, so ``layout/wiring_extract.tcl``
repeats its RC extraction with Magic's own commands under four copies of the kit's file, made
by ``layout/wiring_tech.py``. The first is unchanged, and the others cut the poly contact
resistance, then also mcon, then also the li sheet resistance to a thousandth (152, 9 and
13 milliohm in the file). The drop from one copy to the next is that layer's part, and what the
last copy keeps is the metal and vias. The unchanged copy gives signoff's figures to within
0.0001 ohm. The record of commit 9497258, from the extracted layout, splits the slices as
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
     - 0.88
     - 0.85 to 0.94
   * - Total
     - 3.48
     - 3.44 to 3.54

The wiring meets its 2 ohm aim. Its metal and vias measure 0.85 to 0.93 ohm a slice in half A
and 0.86 to 0.94 ohm in half B, with the halves' means 1.1 % apart. The li part is Magic's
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
(``doc/records/matched_nets.csv``). Every pair is within 1.9 % except X/Y at 2.39 %.

Extraction
----------

Magic extracts each gate finger as a device of its own, which made an extracted transient
several times slower than the schematic. ``make extract`` takes Magic's extraction through
``signoff extract`` and merges the parallel fingers into multi-finger devices with
``layout/merge_fingers.py``, dropping the dummies as LVS does. Both configurations simulate that
netlist (``extracted`` in ``signoff/tarpon.toml`` and ``signoff/lnta_core.toml``). It keeps every
capacitor of Magic's extraction (7.2 pF of wiring), and signoff checks it against the schematic.
