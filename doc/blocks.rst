Blocks and ports
================

The IP is five blocks, each a netlist of its own under ``cells/``, joined by the top level
``tarpon_lnta``.

.. list-table::
   :header-rows: 1
   :widths: 15 25 60

   * - Block
     - File
     - Contents
   * - ``lnta_core``
     - ``cells/lnta_core.spice``
     - Both halves of four unit slices each (``lnta_slice``: tails, Rp, Rn, low-noise
       switches, input devices), MpA, MpB, CbyA, CbyB, the error amplifier with its
       feed-forward capacitors Cff and compensation, and the averaging resistors. It is drawn
       (see "Layout").
   * - ``battery_div``
     - ``cells/battery_div.spice``
     - The two divider legs with the 3-bit tap trim
   * - ``replica_bias``
     - ``cells/replica_bias.spice``
     - 1/8 replica with its 75 uA reference pair, servo loops for VBN and VBP (loop P holds
       the replica's output at 0.4 VDD), start-up and the error amplifier's bias
   * - ``lnta_input``
     - ``cells/lnta_input.spice``
     - Coupling capacitors, gate-bias resistors and the group switches
   * - ``mixer_4ph``
     - ``cells/mixer_4ph.spice``
     - Eight nfet_01v8_lvt switches, each 450/0.15 um in 50 fingers. It is drawn (see "Layout").
   * - ``tarpon_lnta``
     - ``cells/tarpon_lnta.spice``
     - Top level, the mode and trim drivers, the joins of every loop through a wire estimate,
       and estimated loads on the joins from the core to the mixer and from the mixer to the
       baseband pins

``tarpon_lnta_loops``, in the same file as the top level, holds every block with the loops open
at port pairs (EAOUT and MPGATE, NDRV and VBN, PDRV and VBP). The loop benches therefore cut each
loop at the same place where the top level joins it. The Mp drains are ports of ``lnta_core``
(MPDA, MPDB), joined to SNA and SNB in ``tarpon_lnta_loops`` through a 5 ohm wire estimate. The
testbenches read each Mp current in that wire's resistor, which is the same on the schematic and
on the extracted core.

Ports of ``tarpon_lnta``
------------------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - VDD, VSS
     - supply
     - 1.71 to 1.89 V
   * - RFP, RFN
     - in
     - RF input, AC coupled, driven from 2 x 50 ohm in the testbenches
   * - LO0 to LO3
     - in
     - Four-phase 25% LO at VDD levels, phase n high from n/4 to (n+1)/4 of the period
   * - BBIP, BBIN, BBQP, BBQN
     - out
     - Baseband currents into the next stage, DC at 0.4 VDD
   * - IREF
     - in
     - 50 uA bias reference current into the pin
   * - LIN
     - in
     - 1 for linear mode, 0 for low-noise mode
   * - W1, W0
     - in
     - Width code, 1 + W0 + 2 W1 of the 4 slices are on
   * - T2, T1, T0
     - in
     - Battery trim code, nominal 100

LO0 connects OUTA to BBIP and OUTB to BBIN, LO1 connects OUTA to BBQP and OUTB to BBQN, LO2
connects OUTA to BBIN and OUTB to BBIP, and LO3 connects OUTA to BBQN and OUTB to BBQP.

Battery trim
------------

The trim code is chosen once per part with a DC test. The battery error is measured at each of
the eight codes as the mean of the two halves' SP - SN less the replica's SPR - SNR, and the
code with the smallest error is kept (the lower code on a tie). One code moves the battery by
about 4.1 mV. The ``dciip3`` bench applies the same rule to every mismatch sample before its DC
sweep. Since the error falls steadily with the code, the bench finds that code without taking all
eight. It takes codes 0 and 7, then the code that a straight line through the nearest codes on
either side of zero points at, until two adjacent codes bracket zero, four operating points in
every run so far (``tests/test_trim_search.py`` holds it to the rule of all eight). It prints the error at the chosen code and at both end codes, so that the room left in
the trim range can be read.
