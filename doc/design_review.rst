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
