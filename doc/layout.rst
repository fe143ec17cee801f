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
3 %, against 5.0 to 15.0 ohm before. About 2.8 ohm of that is the contacts of the resistor
heads, which the kit's resistor model already holds, so the 2 ohm aim is missed and listed in
``signoff/pending``.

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
