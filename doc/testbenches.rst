Testbenches
===========

Every bench is a plain ngspice deck under ``benches/``. Measurements that need a spectrum, a fit
or a search are made by ``benches/measure.py`` after the run, and ``tests/test_measure.py`` holds
their tests.

Spectra
-------

A spectrum is the set of Fourier coefficients of the record's linear interpolant over a window of
whole periods, integrated segment by segment. Sampling the record on a uniform grid instead would
fold the LO harmonics of the switching edges onto the baseband bins.

Every spectrum measurement is given the deck's level of a tone at the pins (``--pin-dbm``) and
any CW blocker (``--blocker``). A record is refused in three cases:

- the named tones and blockers carry less than half the power of ``vrf``
- a tone stands more than 3 dB from the deck's level
- a baseband fundamental or third-order product stands less than 20 dB above the floor beside it

That floor is the largest bin within three bins of the line that carries no known line. Known
lines are DC, the LO harmonics and every product of the tones and blockers up to fifth order,
because the LO's odd harmonics take them down to the baseband.

The last 100 ns window and the one before it are measured alike, and their PIIP3 and gc must
agree within 0.1 dB plus the most that each window's floor could move them. The bench prints the
last window's figures, with ``piip3_early_dbm``, ``gc_early_ms`` and the tolerances beside them.

Benches
-------

.. list-table::
   :header-rows: 1
   :widths: 15 30 55

   * - Bench
     - Prints
     - Circuit
   * - ``conv``
     - ``gc_ms``
     - Whole circuit, 900 MHz LO, one tone at 920 MHz, -30 dBm, a 200 ns record
   * - ``twotone``
     - ``piip3_dbm``
     - Whole circuit, tones at 880 and 920 MHz, -20 dBm each, FFT of I + jQ, a 500 ns record
   * - ``blocker``
     - ``piip3_dbm``, ``mp_low_ma``
     - As ``twotone`` with two -10 dBm tones, at ss_cold
   * - ``dciip3``
     - ``piip3_dbm``, ``a3_order5``, ``a3_order7``, ``trim_code``, ``trim_error_mv``,
       ``trim_error_lo_mv``, ``trim_error_hi_mv``, ``trim_room_mv``
     - Whole circuit, mixer held in phase 0, baseband nodes returned to VCM through 20 ohm. The
       trim rule (see "Blocks and ports") is applied first. A DC sweep of the per-half gate
       bias over +-200 mV at reltol 1e-6 at the chosen code is then fitted at fifth and seventh
       order. The two fits must give PIIP3 within 0.1 dB, and the seventh gives the figure.
   * - ``noise``
     - ``vn_nv``, ``vn_next_nv``
     - Whole circuit, .noise at 900 MHz with LO0 held high, source resistors noiseless
   * - ``loop``
     - ``pm_deg``, ``mp_min_ma``, ``ea_margin_v``, ``zbatt_40m_ohm``
     - Tian's probe between EAOUT and MPGATE
   * - ``loopw``
     - ``pm_deg``, ``mp_min_ma``
     - The ``loop`` deck at the width codes 00, 01 and 10
   * - ``biasloop``
     - ``pm_deg``
     - Tian's probe in each servo loop of the replica, the worst printed
   * - ``startup``
     - ``settle_us``
     - VDD and IREF ramped from zero in 1 us, LO parked in phase 0, 1 ns steps
   * - ``power``
     - ``p_mw``
     - Whole circuit with the LO running, mean supply current over 100 to 150 ns
   * - ``lnmode``
     - ``mp_min_ma``, ``idd_ma``
     - LIN = 0 at tt, ss_hot and ff_cold
   * - ``core_ea``
     - ``ea_gain_db``
     - ``lnta_core`` alone (configuration ``signoff/lnta_core.toml``), error amplifier gain at
       100 Hz with the slices off
   * - ``twotone_close``
     - ``piip3_dbm``
     - As ``blocker`` with the tones at 890 and 910 MHz, outside CI (``make tone-spacing``)
   * - ``twotone_fine``
     - ``piip3_dbm``
     - ``twotone`` at a 2 ps step, outside CI (``make step-check``)

Record lengths and settling
---------------------------

The length of a record is ``record_end`` in each deck, and its time step is ``tran_step``. The
start of the two-tone excites a differential mode of the baseband nodes that decays with about
40 ns. At 400 ns the window before the last was not yet settled (17.61 against 17.84 dBm at
tt), so the two-tone records run to 500 ns. The fundamental alone settles within 0.01 dB by
200 ns, so ``conv`` runs to 200 ns.

Start-up counts as settled when VBN, VBP, SP - SN of each half and both Mp currents stay within
5 mV, 5 mV, 10 mV and 60 uA of their values at the operating point of the same corner. The
operating point itself must have both Mp currents above 0.3 mA, so a bias that never starts
cannot pass as settled.

CPU time of CI
--------------

CI's CPU time is counted in yardsticks. A yardstick is the user time of one ``conv`` run at tt
of commit d0f9c34, and CI's figure is the user time of a clean-clone ``.ci/run`` over it, on the
same machine. On this machine that ``conv`` run took 494 s of user time on a quiet machine. The
clean-clone run of commit b847f31 took 77 minutes of wall time and 19,650 s of user time on 8
cores, 39.8 yardsticks. Ten ``make step-check`` simulations ran beside it on the same cores for
most of that time, so it is not a quiet figure.

By estimate a quiet run needs about 30 yardsticks, which is over the ceiling of 16 and listed in
``signoff/pending``. The two-tone records grew from 400 to 500 ns for the settling test. The
half-slice core costs about 1.38 times as much per time step, measured on two 20 ns runs of the
old and new ``conv`` netlists side by side (19.2 and 26.5 s). Its 16 half-slices add 32 tail and
low-noise devices that the finger merge cannot join, because each half-slice has its own tail
nodes. ``conv`` at 200 ns and ``blocker`` at one corner take back about a fifth of what that
adds. A 2-core machine of the speed measured for the last review would take about 2.5 hours.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Record or sweep
   * - ``conv``
     - 5
     - 200 ns at 4 ps
   * - ``twotone``
     - 5
     - 500 ns at 4 ps
   * - ``model``
     - 5
     - Block runs, a 500 ns model run, and ``twotone`` again
   * - ``blocker``
     - 1
     - 500 ns at 4 ps
   * - ``dciip3``
     - 30 samples and 5 corners
     - 8 operating points and a 21-point DC sweep
   * - ``startup``
     - 5
     - 16 us at 1 ns
   * - ``power``
     - 1
     - 150 ns at 4 ps
   * - ``loopw``
     - 15
     - AC
   * - ``biasloop``, ``loop``, ``noise``, ``lnmode``
     - 18
     - AC and operating points
   * - ``signoff/lnta_core.toml``, whole, with DRC, LVS, extraction and its fault
     -
     -
