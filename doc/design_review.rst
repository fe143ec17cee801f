Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked
concrete cases through the plan by hand, and the plan was fixed for every finding. A second
review later added the cases S1 to S5, which were checked against the circuit as built. No
limit of the specification was eased for any of them.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the battery set as a fraction of VDD, the tail current follows VDD and the
       resistor corner, and Mp carries the small difference. Mp turns off at ss_hot, ss_cold
       and fs_hot and takes 2.5 mA at ff_cold.
     - serious
     - The battery is copied from a 1/8 replica that carries a 75 uA Mp reference, through
       divider taps between SP and SNR and between SPR and SN, so Mp carries 0.6 mA at every
       corner.
     - ``loop`` prints the Mp current of each half and the error amplifier output at every
       corner. Rows ``mp_current`` (at least 0.3 mA) and ``ea_range`` (at least 0.1 V from
       the output range).
   * - R2
     - A 20 ohm baseband termination alone gives 2.0 to 2.3 nV/rtHz at ss_hot.
     - serious
     - The next stage is a 200 ohm kit resistor to VCM with 400 pF of kit MIM per node. Its
       noise stays in the figure.
     - ``noise`` prints ``vn_next_nv``, the next stage's share, beside ``vn_nv``.
   * - R3
     - Conversion transconductance near 8 mS at ss_hot, with no margin.
     - serious
     - Core scaled by 1.25 in width and current with R scaled by 0.8, keeping gm R.
     - ``conv`` at every corner (row ``conversion_gm``).
   * - R4
     - Cff across the upper resistor of the Y leg removed the feed-forward lead.
     - serious
     - Cff sits from each sensed half node to its tap (SPA and SPB to X, SNA and SNB to Y).
     - ``loop`` at every corner (row ``bypass_pm``).
   * - R5
     - Shared bias nets could not carry a differential DC input, so a1 was near zero.
     - serious
     - ``lnta_input`` has bias inputs per half, brought out on ``tarpon_lnta_loops`` and
       joined to VBN and VBP in ``tarpon_lnta``.
     - ``dciip3`` (row ``iip3_mismatch``), whose fit has unit tests with a known cubic.
   * - R6
     - Start-up with the LO running would take about an hour of CPU a corner.
     - serious
     - Start-up runs with the LO parked in phase 0 and a 1 ns step.
     - ``startup`` at every corner (row ``startup``), CI time in the README.
   * - R7
     - The bypass loop could not be cut at one net of the drawn core.
     - serious
     - EAOUT and MPGATE are separate ports of ``lnta_core``, joined at the top level
       through a wire estimate.
     - ``loop`` puts Tian's probe between them (row ``bypass_pm``).
   * - R8
     - In low-noise mode the battery target did not move, so Mp had to carry about 6 mA.
     - serious
     - The replica has its own low-noise switches, driven with the core's.
     - ``lnmode`` at tt, ss_hot and ff_cold (row ``lnmode_mp``).
   * - R9
     - The 40 MHz battery budget was held against Rp + Rn instead of 2 (R || 1/gm).
     - minor
     - Budget of 105 mS transadmittance at 40 MHz at ss_hot, crossover 150 to 180 MHz.
     - ``loop`` prints ``zbatt_40m_ohm`` and ``zbatt_1g8_ohm`` at every corner.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - At width code 00 only one slice is on. The battery node impedance rises four times
       while Mp keeps its gm, so the bypass loop loses its margin, and Mp falls to a quarter
       of its current. Every row used code 11. The case held on the first cut: 27 to 36 deg
       and 0.19 to 0.24 mA at code 00.
     - serious
     - The replica's reference current follows the width code (300/n uA), and EAOUT takes
       more compensation at the reduced codes.
     - ``loopw`` at codes 00, 01 and 10 at every corner (rows ``bypass_pm_width`` and
       ``mp_current_width``).
   * - S2
     - Strong blockers raise both device currents by their quadratic term, which Mp must
       give up. At two -5 dBm tones that is about 0.7 mA, more than Mp carries, while the
       plan tested linearity at -20 dBm only.
     - serious
     - The blocker level for the project's own case is two -10 dBm tones. Mp carries about
       0.7 to 0.9 mA, since the divider current adds to the replica's reference.
     - ``blocker`` at every corner (rows ``blocker_mp``, lowest instantaneous Mp current at
       least 0.1 mA, and ``blocker_piip3``). Two -5 dBm tones were run once at tt outside CI
       (lowest Mp 0.14 mA, PIIP3 16.6 dBm). They are not a row and no other corner was run.
   * - S3
     - The model's device currents ignore Vds, so it cannot show the output compression that
       limits close-in PIIP3, where each baseband node is about 194 ohm.
     - serious
     - Not built yet. The rule (currents depending on Vds, output node solved with the mixer
       and baseband impedance, one close-in point checked against the transistors) is in the
       model's entry of ``signoff/pending``.
     - Not built yet.
   * - S4
     - At DC the next stage's capacitors are open, so a DC sweep into 200 ohm measures an
       output compression that the RF signal never sees, and the trim choice follows it.
     - serious
     - ``dciip3`` returns each baseband node to VCM through 20 ohm of kit resistors. The
       sweep is +-100 mV in 10 mV steps with a fifth-order fit.
     - ``dciip3`` (row ``iip3_mismatch``).
   * - S5
     - A start-up that never leaves the zero-current state is flat after the ramp, so a
       settling time taken against its own final value would pass.
     - serious
     - Settled is defined against the operating point of the same corner (VBN, VBP, SP - SN
       of each half and both Mp currents), the operating point must have both Mp currents
       above 0.3 mA, and a record that ends outside the band fails.
     - ``startup`` at every corner (row ``startup``), and the tests of ``measure.py settle``.
