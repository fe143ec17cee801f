tarpon-gm datasheet
===================

tarpon-gm is a wideband low-noise transconductance amplifier (LNTA) followed by a passive
current-mode mixer with a four-phase 25% LO. It is the auxiliary path of a noise-cancelling
receiver for the 300 to 960 MHz band, and it is built on the SKY130 1.8 V devices. The main
figure is its third-order intercept, which must hold over process, supply and temperature with
strong blockers present.

Each differential half is a complementary inverter with res_high_po source degeneration and
triode tails. A floating battery between the PMOS and NMOS source nodes of each half (a
pfet_01v8_lvt pass device Mp with a MIM capacitor across it, driven by an error amplifier)
holds the source-to-source voltage constant. The quadratic NMOS and PMOS currents then
circulate through the battery instead of through the degeneration resistors, where they would
mix with the signal into third-order products. A 1/8 replica of one half sets both gate
biases and the battery voltage, and a trimmed divider compares each half with the replica.

Block diagram
-------------

::

   RFP ──Cc──┬─ gates, half A ──┐                   ┌─ BBIP ─┐
             │  (slices 1,1,2)   ├─ OUTA ─┐          ├─ BBQP  │  next stage, per node:
   RFN ──Cc──┴─ gates, half B ──┘         ├─ mixer ──┤         ├─ 200 ohm to VCM,
         VBNA VBPA VBNB VBPB        OUTB ─┘  LO0..3  ├─ BBIN  │  400 pF to VSS
               │                                     └─ BBQN ─┘
         replica bias ── SPR, SNR ── divider (trim T2..T0) ── X, Y ── error amp ── Mp gates

The error amplifier nulls the divider taps X and Y, so each half carries eight times the
replica's currents and Mp carries its reference current at every corner.

Pins
----

The pins are the ports of ``tarpon_lnta`` in ``cells/tarpon_lnta.spice``.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD
     - supply
     - 1.71 to 1.89 V
   * - VSS
     - supply
     - Ground
   * - RFP, RFN
     - input
     - Differential RF input, AC coupled on chip to the gates of each half
   * - LO0, LO1, LO2, LO3
     - input
     - Four-phase 25% LO at VDD levels, phase n high from n/4 to (n+1)/4 of the period
   * - BBIP, BBIN
     - output
     - In-phase baseband currents into the next stage, DC at 0.4 VDD
   * - BBQP, BBQN
     - output
     - Quadrature baseband currents into the next stage, DC at 0.4 VDD
   * - IREF
     - input
     - Bias reference current, 50 uA into the pin
   * - LIN
     - input
     - Mode, 1 for linear and 0 for low-noise
   * - W1, W0
     - input
     - Width code, 1 + W0 + 2 W1 of the 4 slices of each half are on
   * - T2, T1, T0
     - input
     - Battery trim code, nominal 100

LIN, W1, W0 and T2 to T0 are static CMOS inputs at VDD levels. Each drives an inverter on
chip and must be tied, because a floating input leaves its switches half on.

The mixer connects the two core outputs to the baseband pins as follows.

.. list-table::
   :header-rows: 1

   * - Phase
     - OUTA to
     - OUTB to
   * - LO0
     - BBIP
     - BBIN
   * - LO1
     - BBQP
     - BBQN
   * - LO2
     - BBIN
     - BBIP
   * - LO3
     - BBQN
     - BBQP

Modes
-----

In linear mode (LIN = 1) the degeneration resistors Rp and Rn of every slice are in the
signal path, and the battery keeps the quadratic currents out of them. In low-noise mode
(LIN = 0) a switch across each resistor shorts it, which trades linearity for noise. The
replica has the same switches, so it tracks the core in both modes. This datasheet covers
linear mode. In low-noise mode only the Mp current is checked (row ``lnmode_mp``).

The width code sets how many of the four unit slices of each half are on.

.. list-table::
   :header-rows: 1

   * - W1 W0
     - Slices on
   * - 00
     - 1
   * - 01
     - 2
   * - 10
     - 3
   * - 11
     - 4

The replica's Mp reference and the error amplifier's compensation follow the code, so the
bypass loop keeps its current and margin at every code. Every figure below is at code 11
unless its row names the reduced codes.

The trim code T2 T1 T0 moves the divider taps, and so the battery voltage. It is chosen once
per part with a DC test. The battery error is measured at each of the eight codes as the mean
of the two halves' SP - SN less the replica's SPR - SNR, and the code with the smallest error
is kept (the lower code on a tie). The testbenches run at the nominal code 100, except
``dciip3``, which applies this rule at each corner and to every mismatch sample before its DC
sweep.

LO and baseband interface
-------------------------

The IP needs the following from the blocks around it.

.. list-table::
   :header-rows: 1

   * - Signal
     - Requirement
   * - LO0 to LO3
     - Four-phase 25% LO swinging from VSS to VDD. The testbenches drive each phase through
       50 ohm with 30 ps edges. Each phase drives two 450/0.15 um switch gates, about 1.3 pF.
   * - BBIP, BBIN, BBQP, BBQN
     - Current outputs into a virtual ground held at 0.4 VDD, with a low impedance at the tone
       offsets. The testbenches use 200 ohm to VCM and 400 pF to VSS per node.
   * - IREF
     - 50 uA into the pin

The baseband common mode sits at 0.4 VDD rather than VDD/2, because each mixer switch then
has 0.6 VDD of gate drive. The replica holds its own output at a 2/5 tap of VDD, so the core
is biased for the same output level and no DC current flows into the next stage.

Operating range
---------------

The IP runs from 1.71 to 1.89 V over -40 to 125 C, with the LO anywhere from 300 to 960 MHz.
The figures on transistors are taken with a 900 MHz LO, and the model covers the band. Tone
levels and PIIP3 are the differential pin voltage expressed as power in 100 ohm, which with the
testbenches' unmatched 2 x 50 ohm source is about 6 dB above the source's available power, while
in the receiver the main path matches the input, so that there the two agree. The two sides
of the LO convert differently, because the next stage's reactance at the tone offset is
translated with opposite signs to either side and meets the core's output capacitance. At tt
with tones 20 MHz either side of a 900 MHz LO the lower tone converts at 13.27 mS and the upper
at 11.75 mS (1.06 dB apart, CI's ``twotone`` run on the extracted core), and the conversion
transconductance row, with its tone above the LO, reads the lower of the two. Every
figure is judged at the corners below, which are those of the sign-off configuration
(``signoff/tarpon.limits.toml``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Supply, V
     - Temperature, C
     - Resistors and capacitors
   * - tt
     - typical
     - 1.80
     - 27
     - typical
   * - ss_hot
     - slow
     - 1.71
     - 125
     - high
   * - ss_cold
     - slow
     - 1.71
     - -40
     - high
   * - ff_cold
     - fast
     - 1.89
     - -40
     - low
   * - fs_hot
     - fast NMOS, slow PMOS
     - 1.71
     - 125
     - typical

Electrical characteristics
--------------------------

Two blocks of the IP are drawn, each signed off on its own (DRC, LVS and extraction):
``lnta_core``, the two inverter halves with the battery, its error amplifier and the
compensation, and ``mixer_4ph``, the eight switches. ``lnta_input``, ``battery_div`` and
``replica_bias`` are schematics, simulated with junction areas and estimated wire loads. The
model's records were made before the mixer was drawn, with its schematic, as their views say.

The table is generated from the records in ``doc/records`` by ``doc/datasheet_table.py``.
Each figure is marked with the views of the run that made it, as its record names them, or as
coming from the model.

.. list-table::
   :header-rows: 1

   * - Source
     - Netlist
   * - schematic, lnta_core, mixer_4ph extracted
     - The whole circuit on transistors, with ``lnta_core`` and ``mixer_4ph`` simulated from
       their extracted layouts (capacitance only, fingers merged) and the other three blocks
       from their schematics. signoff's own tables call this mixed netlist the schematic.
   * - schematic, lnta_core extracted
     - As above with the mixer from its schematic, in records made before it was drawn
   * - lnta_core extracted
     - ``lnta_core`` alone, from its extracted layout
   * - mixer_4ph extracted
     - ``mixer_4ph`` alone, from its extracted layout
   * - model
     - The real-number model of the whole IP, with its coefficients from block simulations at
       the same corner

.. include:: datasheet_table.rst

Two noise figures are given, both estimates from .noise, since ngspice has no periodic noise
analysis. The specification's row holds the mixer in phase 0 and refers the output through that
held transfer. The running-mixer figure folds the IP's noise at 1, 3, 5 and 7 times the LO onto
the baseband and refers it through the conversion transconductance of the same run. A transient
with seeded noise sources on Rn and Rp agreed with the fold within -0.34 dB at tt
(``doc/records/noise_fold_check.csv``, schematic). The IP's part with the mixer running is about
1.7 times the held figure at every corner, and its row of the project's own (at most
1.8 nV/rtHz) is not met at any corner. The next stage's 200 ohm adds 0.90 to 1.44 nV/rtHz
beside it.

Model results
-------------

The model records PIIP3 against LO frequency across the band and close-in PIIP3, which are
too long to simulate on the transistors in CI.

The model's records come from one ``make records`` of the sources committed as 4d75983, before
the core was redrawn from half-slices, with the model's coefficients from block runs at each
corner on the extracted core of that time. They were not made again with the present layout.
The table gives the lowest PIIP3 across the band, and close-in PIIP3 with the tones 0.5 and 0.7 MHz above the LO.

.. list-table::
   :header-rows: 1

   * - Corner
     - Lowest band PIIP3, dBm (LO, MHz)
     - Highest, dBm (LO, MHz)
     - gc across the band, mS
     - Close-in PIIP3 at 300, 600 and 900 MHz, dBm
   * - tt
     - 17.2 (300)
     - 17.8 (960)
     - 12.85 to 12.86
     - 14.8, 15.5, 16.0
   * - ss_hot
     - 17.9 (300)
     - 18.2 (600)
     - 10.88 to 10.90
     - 12.4, 13.4, 14.0
   * - ss_cold
     - 17.1 (300)
     - 17.9 (900)
     - 13.13 to 13.17
     - 12.6, 13.2, 13.5
   * - ff_cold
     - 16.3 (300)
     - 17.2 (960)
     - 14.61 to 14.68
     - 16.6, 16.7, 17.0
   * - fs_hot
     - 17.8 (300)
     - 18.0 (500)
     - 11.38 to 11.38
     - 12.7, 13.5, 14.0

Close in, the next stage is near 200 ohm and the core's outputs swing about ten times more than
with the tones 20 MHz away, so gc and PIIP3 both fall. One close-in point was run on the
transistors as well (``make closein-check``, tt, 300 MHz LO): 13.90 dBm and 8.28 mS, against the
model's 14.85 dBm and 8.51 mS (record ``closein_check.csv``).

Model and transistors
---------------------

The model's PIIP3 is compared with the transistors' at each corner, with tones at 880 and 920
MHz and a 900 MHz LO (row ``model_agreement``).

The table below is from the ``twotone`` bench of the CI run that the README names (a clean clone
of commit ae58809), with the core and the mixer from their extractions. That run's records keep
the transistors' PIIP3 and the error, but not the model's PIIP3 or either gc. Those figures are
given for the CI run of commit dac2117, in which the mixer was simulated from its schematic
(real-number model, "Agreement with the transistors").

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors PIIP3, dBm
     - Error, dB
   * - tt
     - 17.51
     - 0.45
   * - ss_hot
     - 18.23
     - 0.18
   * - ss_cold
     - 17.13
     - 0.85
   * - ff_cold
     - 18.28
     - 0.95
   * - fs_hot
     - 18.26
     - 0.04

The agreement meets its limit of 1.5 dB at every corner and its goal of 0.5 dB at tt, ss_hot and
fs_hot. It misses the goal at ss_cold and ff_cold. The model's switches change phase at once,
while the transistors' LO reaches each switch gate through 50 ohm and about 1.3 pF, and the LO
edges alone can move the transistors' PIIP3 by more than the model's largest error (design
notes, "Model PIIP3 and the LO edges"). The share of a phase that an edge takes grows with the
LO frequency, so the model's records across the band are likely closer to the transistors at the
bottom of the band than at 900 MHz, where it was compared. That was not run.

Curves
------

.. figure:: lnta_core_layout.png

   Layout of ``lnta_core``, 277.0 x 276.1 um, drawn by ``layout/lnta_core_draw.tcl`` with the
   kit's device generators (``make layout-png``). Sixteen half-slices stand in two rows, row 1
   the reverse of row 0, so that every width code is common-centroid.

.. figure:: plots/corners.png

   PIIP3 (tones at 880 and 920 MHz, 900 MHz LO) and conversion transconductance (920 MHz tone)
   at each corner, from the transistors (schematic, lnta_core extracted). Record
   ``signoff_values.csv``, rows ``piip3`` and ``conversion_gm``, with their limits.

.. figure:: plots/loop_gain.png

   Loop gain T of the floating-battery bypass loop at each corner, from Tian's probe between
   EAOUT and MPGATE on the transistors (schematic, lnta_core extracted). Record ``loop_gain.csv``. The
   phase margin is 180 degrees plus the phase where the magnitude crosses 0 dB.

.. figure:: plots/piip3_band.png

   PIIP3 against LO frequency at each corner, with tones 20 MHz below and above the LO, from
   the model. Record ``piip3_band.csv``. The dashed line is the 0 dBm limit of PIIP3.

.. figure:: plots/intercept.png

   Fundamental and third-order baseband current against input power per tone at the worst
   corner, with tones at 880 and 920 MHz and a 900 MHz LO, from the model. Record
   ``intercept.csv``. The slope-1 and slope-3 lines are fitted over the lower half of the sweep
   and extrapolated to the intercept.

.. figure:: plots/closein.png

   Close-in PIIP3 at each corner with tones 0.5 and 0.7 MHz above the LO, for LO at 300, 600
   and 900 MHz, from the model. Record ``closein.csv``. At these offsets the next stage's
   400 pF no longer shunts its 200 ohm, so the core's outputs swing more than with tones 20 MHz
   away.
