Testbenches
===========

Every bench is a plain ngspice deck under ``benches/``, except ``twotone``, which is a command
that runs the plain deck ``benches/twotone.sp`` and the real-number model at the same corner
(see "The two-tone bench" below). Measurements that need a spectrum, a fit or a search are made
by ``benches/measure.py`` after the run, and ``tests/test_measure.py`` holds their tests.

Spectra
-------

A spectrum is the set of Fourier coefficients of the record's linear interpolant over a window of
whole periods, integrated segment by segment. Sampling the record on a uniform grid instead would
fold the LO harmonics of the switching edges onto the baseband bins.

Every spectrum measurement is given the deck (``--deck``, for its ``record_end``), the deck's
level of a tone at the pins (``--pin-dbm``), and each CW blocker with its level
(``--blocker`` and ``--blocker-dbm``). A record is refused when

- it ends short of the deck's ``record_end`` (a run that ngspice stopped, or a cut file)
- the named tones and blockers carry less than half the power of ``vrf``
- any one tone or blocker stands more than 3 dB from its stated level
- a product of a blocker with the tones, up to fifth order, lands on a line that is measured,
  since it could not be told from the tones' own product
- a baseband fundamental or third-order product stands less than 20 dB above the floor beside it
- the tone of ``conv`` comes out on the side of I + jQ that the mixer's phase order does not
  give (920 MHz at -20 MHz with a 900 MHz LO)

That floor is the largest bin within three bins of the line that carries no known line. Known
lines are DC, the LO harmonics and every product of the tones and blockers up to fifth order,
because the LO's odd harmonics take them down to the baseband. A blocker at 1030 MHz with the
900 MHz LO puts no product up to ninth order on a measured line, so it can be measured.

The last 100 ns window and the one before it are measured alike, and their PIIP3 and gc must
agree within 0.1 dB plus the most that each window's floor could move them, at most 0.2 dB a
window. The bench prints the last window's figures, with ``piip3_early_dbm``, ``gc_early_ms``
and the tolerances beside them. The two-tone also prints the conversion of each tone on its own
(``gc_lower_ms`` for 880 MHz, ``gc_upper_ms`` for 920 MHz), which differ (see the design notes,
"Sidebands convert differently").

Bias record
-----------

Two windows only catch settling faster than about 200 ns. A slower drift can only come from the
bias, so every RF deck writes ``bias.dat`` beside ``rf.dat`` in the same run: both Mp currents,
the battery SP - SN of each half, VBN, VBP, the error amplifier output and the supply. Each
quantity is averaged over the last three 50 ns windows, and the drift still to come is the last
step between the means summed as a geometric series of the ratio of the last two steps, that
ratio capped at the one a 2 us time constant gives. A record is refused when more than 10 uA of
either Mp current, or more than 1 mV of either battery, VBN or VBP, is still to come. The bias
figures of the last 100 ns window (``mp_a_ma``, ``mp_b_ma``, ``mp_low_ma``, ``batt_a_v``,
``batt_b_v``, ``eaout_v``, ``p_mw``) and the drifts (``drift_mp_ua``, ``drift_batt_mv``,
``drift_vb_mv``) are printed from that record. In the KLU check runs the largest drift still to
come was 2.3 uA of Mp current (``conv`` at ss_hot) and 0.11 mV of VBP (``blocker`` at ss_cold).
``batt_ab_uv`` is the mean of the two batteries' difference over the same window, in microvolts,
because the halves differ by less than the 10 uV that the sixth digit of ``batt_a_v`` resolves.
It shows the battery error that large signals bring between the halves. In ``blocker`` at
ss_cold on the extracted core it read -19.8 uV with the layout of commit fb585cb (computed from
a sign-off run's record) and -5.3 uV with the present layout (the CI run of commit dac2117). Note that each battery may still drift by about 0.1 mV in those records, so the
difference is not known to be settled.

Benches
-------

.. list-table::
   :header-rows: 1
   :widths: 15 30 55

   * - Bench
     - Prints
     - Circuit
   * - ``conv``
     - ``gc_ms``, ``vn_ip_nv``, ``vn_next_nv``, ``vn_mixer_nv``
     - Whole circuit, 900 MHz LO, one tone at 920 MHz, -30 dBm, a 200 ns record, then .noise at
       1, 3, 5 and 7 x 900 MHz with phase 0 parked (see "Noise with the mixer running")
   * - ``twotone``
     - ``piip3_dbm``, ``gc_ms``, ``gc_lower_ms``, ``gc_upper_ms``, ``piip3_error_db``, the
       model's figures, the bias figures
     - Whole circuit, tones at 880 and 920 MHz, -20 dBm each, FFT of I + jQ, a 500 ns record,
       then the real-number model at the same corner (a command bench, see the model page)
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
   * - ``phases``
     - ``pin_share``, ``pin_share_0`` to ``pin_share_3``, ``baseband_ms``, ``nmos_gate``,
       ``pmos_gate``
     - Whole circuit, differential AC source, each LO phase held high in turn, AC at 900 and
       960 MHz (see "LO phases and input transfer" below)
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
     - The ``twotone`` deck at a 2 ps step with the LO without breakpoints, outside CI
       (``make step-check``)
   * - ``twotone_deck``
     - ``piip3_dbm``
     - The ``twotone`` deck alone, outside CI (``make klu-check``)

LO phases and input transfer
----------------------------

The ``phases`` bench checks in one short ngspice run that each LO phase connects each half to
its own baseband pins, and that the input network passes the RF signal to the gates. Each LO
phase in turn is raised to VDD through its 50 ohm source while the other three stay low, and an
AC run at 900 and 960 MHz follows, driven differentially with 0.5 V a side behind 50 ohm. Each
phase needs its own operating point because the parked switches set the DC path of OUTA and
OUTB, so the run holds four. With the mixer wired as drawn the halves reach these pins.

.. list-table::
   :header-rows: 1

   * - LO phase held high
     - OUTA (half A) reaches
     - OUTB (half B) reaches
   * - 0
     - BBIP
     - BBIN
   * - 1
     - BBQP
     - BBQN
   * - 2
     - BBIN
     - BBIP
   * - 3
     - BBQN
     - BBQP

``measure.py phases`` reads the current in the four sense sources of the fixture at 900 MHz.
The core inverts, so half B's pin less half A's pin should be in phase with RFP - RFN. For each
phase the part of that difference in phase with the input is divided by the largest current
that any phase sends to all four pins together (``baseband_ms``, about 28 mS at tt). The worst
phase gives ``pin_share``, which is close to 1 for a correct mixer, because only the off
switches' leakage and the core's phase at 900 MHz are lost. A phase whose halves land on the
other pair of pins gives 0, halves that swap pins give -1, and a half that reaches no pin gives
0.5. The row ``mixer_phases`` needs at least 0.9.

The same runs give each gate's voltage (GNA0 to GNB2, GPA0 to GPB2) over its own pin's voltage
at 960 MHz, the top of the band, and ``nmos_gate`` and ``pmos_gate`` are the worst gate of each
kind over the four runs. Each coupling capacitor is ten times the gate capacitance that it
drives, so we expect about 0.91, a little less where the gate's Miller and wiring capacitance
add to its load. The rows ``input_transfer_n`` and ``input_transfer_p`` need at least 0.8,
about 1 dB under 0.91, which leaves room for the MIM against the gate oxide across the corners.
With every NMOS capacitor at half its area, one run a corner on a patched copy read 0.73 to
0.78.

The figures below come from one ``signoff sim signoff/tarpon.toml phases --corner C`` at each
corner on commit e05bd2a, on the whole circuit with ``lnta_core`` from its extracted layout and
the other blocks from their schematics.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - fs_hot
   * - ``pin_share``
     - at least 0.9
     - 0.9994
     - 0.9999
     - 0.9980
     - 0.9994
     - 1.0000
   * - ``nmos_gate``, V/V
     - at least 0.8
     - 0.858
     - 0.871
     - 0.873
     - 0.842
     - 0.856
   * - ``pmos_gate``, V/V
     - at least 0.8
     - 0.944
     - 0.950
     - 0.952
     - 0.937
     - 0.943
   * - ``baseband_ms``, mS
     - none
     - 28.5
     - 24.3
     - 29.2
     - 32.4
     - 25.2

The deck's ngspice run took 3.7 to 5.2 s of CPU a corner (user and system, the middle of three
timings at each corner on a machine shared with other runs) and the post script 0.6 s. A
``noise`` run took 2.9 to 5.4 s in the same timings. The bench came after the CI run of commit
dac2117, so the CPU figures below leave it out.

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

Noise with the mixer running
----------------------------

``noise`` holds phase 0, so it refers the output through the held transfer, about 28.5 mS from
the pins at tt. The running mixer converts at ``conv``'s gc (11.74 mS at tt), and it folds the
noise at the LO's odd harmonics onto the baseband as well. ``conv`` therefore follows its
transient with a noise analysis of the same circuit and prints the running-mixer estimate beside
gc, since benches share no results. The specification's ``noise`` row keeps the held estimate.

The differential I output is the RF current times a switching function that is +1, 0, -1 and 0
over the LO's quarters. Its odd harmonics k carry |c_k| = 2 |sin(pi k/4)| / (pi k), and noise at
k fLO + f and at k fLO - f both lands on f, so a current density S_k at k fLO gives
2 |c_k|^2 S_k at the baseband. For noise that is flat over the harmonics, the harmonics 1 to 7
give 0.475 S, against 0.5 S for all of them. ``benches/measure.py`` folds the IP's contributions at
1, 3, 5 and 7 x 900 MHz and refers them through gc.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Contents
   * - ``vn_ip_nv``
     - Every device under ``xdut`` (the LNTA, the mixer's switches, bias and wiring), folded,
       over gc, in nV/rtHz at the pins. Row ``noise_running``, at most 1.8 nV/rtHz.
   * - ``vn_next_nv``
     - The next stage's 200 ohm resistors. Their noise current is white and reaches the
       baseband without passing the mixer, so it is read at the fundamental and divided by gc
       without folding. No row judges it.
   * - ``vn_mixer_nv``
     - The switches' part of ``vn_ip_nv``.
   * - ``in_ip_h1_pa`` to ``in_ip_h7_pa``
     - The IP's held current density at each harmonic, in pA/rtHz of i(vsip) - i(vsin).

The switches are folded with the sources ahead of them, because the held analysis sees them in
series with the RF current. They carry 4.6 % of the IP's folded noise power at tt and 8.2 % at
ss_hot. The bench's source resistors, the LO's 50 ohm and the fixture's pin resistors count in
neither part.

The noise analysis runs in a ``.control`` section of ``conv.sp`` that follows the one of
``rf_run.inc``. Four things make it work in the same run:

- KLU refuses ``.noise`` ("not (yet) supported with 'option KLU'"), so the section starts with
  ``option sparse``. ngspice chooses the solver again for each analysis and reports it in the
  log. In a run of the deck at tt with a 10 ns transient, all 4,909 vectors of the noise record
  were identical, bit for bit, to those of the same deck without ``.options klu``, and
  ``make noise-klu-check`` compares the whole bench with and without KLU at every corner
  (``doc/records/noise_klu_check.csv``). At commit a917a18 every noise figure agreed there to
  all six printed digits. While ``noise_running`` is not met every run of that target misses the
  row, so its last step fails after the record is written.
- The PULSE LO gives every phase low at the operating point. ``alter vlo0 dc`` puts phase 0 at
  VDD for the noise analysis, whose operating point then takes the DC value, and the other
  phases keep their PULSE value at time zero, which is low. This is the parking of
  ``lo_park.inc``, behind the same 50 ohm.
- The transient's ``save`` list would keep the contributions out of the noise plot, so it is
  dropped (``delete all``). The spectrum is then the plot ``noise1``, the run's first noise
  analysis, and a record without the four harmonics is refused.
- The noise input is a current source from BBINL into BBIPL, 0 A in the transient. Each
  contribution referred to it is the current that the held switch passes into the next stage's
  nodes, in the quantity gc is measured in, counted twice since the probe's 1 A leaves one node
  and enters the other. The transient is untouched: ``rf.dat`` and ``bias.dat`` at tt were
  identical byte for byte with and without the noise section, and gc read 11.7399 mS with both.

The noise analysis adds about 4 s of CPU a corner to ``conv``'s 113 s at tt (one run of the deck
with and without it, side by side), and the fold about 1 s to its post script.

The fold leaves out the harmonics above the 7th. The IP's held noise rises with frequency, at tt
from 38 pA/rtHz at 900 MHz to 57 pA/rtHz at 6.3 GHz, mostly in the core's transistors while the
resistors' part falls. The higher harmonics therefore matter more than their 5 % share of the
switching function's power suggests. Folded up to the 39th harmonic, the IP's noise on the schematic
views at tt is 0.51 dB above the bench's fold. Note also that the figure is that of the I output
alone, into which the image sideband's noise folds as well.

Fold check
~~~~~~~~~~

``make noise-fold-check`` checks the fold once, at tt on the schematic views, outside CI. A copy of
the schematic netlist gives each half-slice a ``filesource`` of its own in series with Rp and Rn,
32 seeded sources of 4kTR at the corner's temperature and the resistors' value at the operating
point (223.99 ohm, 1.93 nV/rtHz at tt). The whole circuit runs with the breakpoint-free LO of
``lo_smooth.inc`` and no RF signal, 0.5 us to settle and then a 4 us record at 4 ps, and every
other device is silent, as in any ngspice transient. The density of i(vsip) - i(vsin) over the
401 bins from 5 to 105 MHz is compared with the fold of the same resistors' ``.noise``
contributions at 1, 3, 5 and 7 x LO. The two must agree within 0.5 dB, and the mean of 401 bins
has a spread of 0.22 dB.

The ``filesource`` interpolates linearly between samples 20 ps apart and sets no breakpoints,
unlike PULSE and PWL sources. Each source holds noise only up to 7.2 GHz, between the 7th
harmonic's sidebands and the 9th's, so the transient folds the harmonics that the bench folds
and none above them. The interpolation's roll-off (0.45 dB at 6.3 GHz) is divided out of each
source's spectrum. With every source at zero, a pilot run with a 1 us record
(``noise_fold_check.py run --record 1e-6 --silent``) read a floor 176 dB below the noise, so
the transient's own numerical error plays no part.

The check's run at commit 0254897 agreed (``doc/records/noise_fold_check.csv``). The differential
I current carried 14.79 pA/rtHz over the band against 15.38 pA/rtHz from the fold, -0.34 dB, and
the Q current 14.95 pA/rtHz. Over the gc of ``conv`` on the same views (12.27 mS) they are 1.21
and 1.25 nV/rtHz at the pins. The check took 3,148 s of CPU, ``conv``'s run beside it included.

CPU time of CI
--------------

CI's CPU time is counted in yardsticks. A yardstick is the CPU time (user and system) of one
``conv`` run at tt of commit d0f9c34, and CI's figure is the CPU time of a clean-clone
``.ci/run`` over it, on the same quiet machine. The latest clean-clone run, of commit ae58809
with both the core and the mixer drawn, took 12.6 minutes of wall time and 3,195 s of user CPU
(3,236 s with system time) on 8 cores. The ``conv`` run of d0f9c34, timed right after it, took
258.8 s of user CPU (260.3 s with system time), so CI takes 12.3 yardsticks by user time (12.4
by both) against the ceiling of 16. A second clean-clone run, of commit 1b66724 with only
documents and the layout scripts' shared primitives changed (the same GDS), took 14.6 minutes
and 3,697 s of user CPU against a yardstick of 237.8 s timed right after it, which is 15.5
yardsticks, so the two runs differ by a quarter. Four runs of commits dac2117 to d1d2a1a, before the changes
below, had taken 14.8 to 17.0 yardsticks, and the yardstick itself moved by 14 % within two
hours, which is why each run and its yardstick are timed side by side. At 12.3 yardsticks, a
2-core machine on which the yardstick takes 2.5 times 259 s would take about 53 minutes of
wall time.

Earlier changes brought the whole from 29.8 yardsticks down. The transistor two-tone runs once a
corner and serves PIIP3 and the model's row. KLU takes about a fifth of every transient
(``doc/records/klu_check.csv``). The model's DC sweeps hold the unbiased error amplifier and take
877 points instead of 4044. The trim search of ``dciip3`` takes four operating points instead of
eight. Since the run of d1d2a1a, the model runs 4.7 to 4.9 times faster in Icarus (13.6 s
against 64.1 s for one 500 ns record at tt, see the model's document), and ``measure.py`` reads a clean
record in one numpy call, which with the test records written a row at a time took the unit
tests from 115 s to 73 s. The drawn mixer's extraction, the ``phases`` bench, the running
mixer's noise in ``conv`` and ``signoff/mixer_4ph.toml`` were added in the same run.

The table gives each bench's runs in the CI run of commit ae58809, with the time from the first
to the last file that each run wrote, summed. With at most eight runs at once on eight cores that
is close to their CPU time. The rest of the run is the unit tests (73 s), the layouts and their
extraction, ``signoff/lnta_core.toml``, ``signoff/mixer_4ph.toml`` and the planted faults.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Record or sweep
     - Seconds, all runs
   * - ``twotone``
     - 5
     - 500 ns at 4 ps, then the model's block runs and a 500 ns Icarus run
     - 1440
   * - ``conv``
     - 5
     - 200 ns at 4 ps, then .noise at 1, 3, 5 and 7 x LO
     - 538
   * - ``dciip3``
     - 30 samples and 5 corners
     - 4 operating points and a 21-point DC sweep
     - 424
   * - ``blocker``
     - 1
     - 500 ns at 4 ps
     - 263
   * - ``startup``
     - 5
     - 16 us at 1 ns
     - 128
   * - ``power``
     - 1
     - 150 ns at 4 ps
     - 75
   * - ``loopw``
     - 15
     - AC
     - 41
   * - ``biasloop``, ``loop``, ``phases``, ``noise``, ``lnmode``
     - 23
     - AC and operating points
     - 57
