Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked
concrete cases through the plan by hand, and the plan was fixed for every finding. A second
review later added the cases S1 to S5, which were checked against the circuit as built. The
first cut, the change of the baseband common mode and the signed-off design were each reviewed
again (F, C and G below). No limit of the specification was eased for any of them.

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
     - ``blocker`` at ss_cold (rows ``blocker_mp``, lowest instantaneous Mp current at least
       0.1 mA, and ``blocker_piip3``). It ran at ss_cold and fs_hot until the CPU time was cut,
       and fs_hot gave the larger figures (0.55 mA, 17.6 dBm). Two -5 dBm tones were run once at
       tt outside CI (lowest Mp 0.14 mA, PIIP3 16.6 dBm). They are not a row and no other
       corner was run.
   * - S3
     - The model's device currents ignore Vds, so it cannot show the output compression that
       limits close-in PIIP3, where each baseband node is about 194 ohm.
     - serious
     - The device currents are polynomials of both voltages, and OUT of each half is solved
       with the switch that is on and the next stage's R and C behind it.
     - ``model`` at every corner (row ``model_agreement``), and ``make closein-check``, one
       close-in point on the transistors at tt with a 300 MHz LO beside the model (13.90
       against 14.85 dBm, outside CI, ``doc/records/closein_check.csv``).
   * - S4
     - At DC the next stage's capacitors are open, so a DC sweep into 200 ohm measures an
       output compression that the RF signal never sees.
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

Review of the first cut
-----------------------

The first cut was read block by block, and the benches below were run on it at the corners
named. Figures are from the schematic unless the row says extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - ``twotone`` gave 0.9 dBm at ss_cold. Each mixer switch had only VDD - VCM = 0.855 V
       of gate drive at 1.71 V, so at slow and cold its on-resistance followed the signal.
       Halving the switches (faster gate edges, twice the resistance) left ss_cold at
       0.4 dBm, so the gate drive and not the LO edge sets it.
     - serious
     - The IP asks its next stage for a baseband common mode of 0.4 VDD, and loop P of the
       replica servos the replica's output to a 2/5 tap of VDD, so the core is biased for
       that output level. PIIP3 is 17.3 to 18.2 dBm over the five corners on the schematic
       and 17.3 to 18.7 dBm with the core extracted. The first runs
       of this fix showed tt falling to 7.6 dBm, which was the measurement and not the
       circuit (see the design notes on the spectrum of a switched record).
     - ``twotone`` at every corner (row ``piip3``, stretch rows ``piip3_stretch`` and the
       spread), with the core's DC-derived PIIP3 at every corner beside it (row
       ``dciip3_corner``).
   * - F2
     - The DC-derived PIIP3 rose with the trim code at every corner and sample, so the
       rule "highest figure" picked code 7 every time.
     - serious
     - The code is the one with the smallest battery error, the mean of the two halves'
       SP - SN less the replica's SPR - SNR, as a wafer test would measure it. The first
       30-sample run left one sample with 0.26 mV of room at code 0, so the trim step was
       widened from 101 to 148 ohm (4.1 mV of battery a code).
     - ``dciip3`` over 30 samples at the chosen code (rows ``iip3_mismatch`` and
       ``trim_room``, at least one step of room at both ends).
   * - F3
     - The battery is 15 to 22 ohm at 40 MHz against a 10 ohm budget, and the loop crosses
       at 65 to 104 MHz (schematic). On the extracted core it is 14.6 to 23.9 ohm and 43 to
       78 MHz.
     - moderate
     - Not widened, because the battery does not limit PIIP3 at the worst corner. At ss_hot
       with two -10 dBm tones on the extracted core, tones at 880 and 920 MHz (40 MHz apart)
       gave 17.7 dBm and tones at 890 and 910 MHz (20 MHz apart, where the battery is lower)
       gave 18.1 dBm. On the schematic the same pair gave 18.05 and 17.97 dBm. At -20 dBm the
       closer products lay in the spectrum floor. The 10 ohm budget stays unmet.
     - ``make tone-spacing`` (``twotone_close`` and ``blocker`` at ss_hot), run once outside
       CI.
   * - F4
     - ``make sim`` ran nine benches one after another and printed raw lines.
     - minor
     - ``make sim`` runs one job a bench on every core and ends with the results table.
     - ``make sim``.
   * - F5
     - The unit slice was written out eight times.
     - minor
     - ``lnta_slice`` is one subcircuit, placed eight times in the schematic and drawn once
       and placed eight times in the layout.
     - LVS of ``lnta_core``.
   * - F6
     - The benches read the Mp currents as device parameters, which an extracted netlist
       renames.
     - serious
     - Each Mp drain is a port of ``lnta_core`` (MPDA, MPDB), joined to SNA or SNB in
       ``tarpon_lnta_loops`` through a wire estimate, and every bench reads the current of
       that wire's resistor.
     - Every bench on the extracted core at every corner.
   * - F7
     - The feed-forward capacitors sat in ``battery_div``, outside the drawn block.
     - serious
     - The four Cff moved into ``lnta_core`` and are drawn beside the amplifier.
     - ``loop`` on the extracted core (row ``bypass_pm``).
   * - F8
     - The CPU budget left no room for the model bench and its fault.
     - serious
     - ``dciip3`` sweeps one code a sample instead of eight, ``power`` runs 150 ns instead
       of 400 ns, and the blocker rows run at ss_cold and fs_hot only. The README keeps a
       CPU table per bench.
     - The clean-clone CI run's CPU time, in the README.

Review of the baseband common-mode change
-----------------------------------------

The fix of F1 changes the interface of the IP, so the changed plan was read once more by a
reviewer with no part in it, by hand and without simulation.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Loop P of the replica has an NMOS input pair whose inputs now sit at 0.4 VDD. At
       ss_cold its tail node was 0.096 V against a saturation voltage of 0.148 V, and the
       tail carried 7.4 uA of its 10 uA.
     - moderate
     - The pair was widened from 8/1 to 40/0.5 um, which lifts the tail node to 0.137 V
       and its current to 8.6 uA at ss_cold, with outr within 4.3 mV of its tap at every
       corner. A PMOS input pair, as suggested, was tried and lost regulation at fs_hot
       (outr 56 mV off its tap), so it was not taken.
     - ``biasloop`` and ``startup`` at every corner, and the crossings.
   * - C2
     - The 0.4 VDD interface was stated nowhere and had no tolerance, and a next stage that
       misses it shifts the NMOS and PMOS currents apart.
     - moderate
     - The README states the LO and baseband interface. A run with the next stage's common
       mode 30 mV off 0.4 VDD is recorded in the design notes. A reference pin for the next
       stage's common-mode loop was not added.
     - One ``twotone`` run each at tt and ss_cold with VCM at 0.4 VDD +- 30 mV, outside CI,
       on the first-cut schematic core.

Review of the signed-off design
-------------------------------

The signed-off design was read again, layout, benches, model and documents, by a reviewer with
no part in it, who also reran the two-tone with a spectrum code of its own (17.84 dBm at tt, as
``measure.py`` gives). G5 and G7 were left for the drawn mixer. The model's findings M1 to M6
are taken up with the model's next revision and are not in this table yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - A one-off RC extraction gave 5.0 to 13.7 ohm (half A) and 6.5 to 15.0 ohm (half B)
       from the battery plates to the slices' Rp and Rn ends. Each half's plates reached only
       one row, and half B's link was 94 um long against 38 um for A. The capacitance-only
       extraction that the benches simulate sees none of it.
     - serious
     - Each half's plates join both rows through m5 links of one length that run over both
       plate columns. Every slice measures 3.45 to 3.55 ohm in all, A and B within 3 %. Split
       by layer, the metal and vias are 0.85 to 0.95 ohm a slice (slice A0 0.89 ohm), so the
       2 ohm aim is met. The rest is 0.08 ohm of head contacts that the kit's resistor model
       holds, 0.11 ohm of mcon, and 2.41 ohm of li that Magic carries sideways across heads
       whose current is vertical (H8).
     - ``make battery-wiring`` (``doc/records/battery_wiring.csv``, before and after by nodal
       analysis of the RC extraction, the after layout split by layer from extractions with
       the poly contacts, mcon and li near zero). The two-tone on the RC extraction is not
       needed, because 0.9 ohm is about a tenth of the plates' 8.3 ohm at 960 MHz.
   * - G2
     - At width code 00 the active A and B slices sat side by side, their centroids 14.4 um
       apart, and at code 01 both A slices sat at the row ends.
     - moderate
     - The slice is drawn as a half-slice, sixteen of them in two rows,
       A2 B1 A0 B2 A2 B0 A1 B2 over its reverse. Every group of each half is point-symmetric
       about the array's centre, so every width code is common-centroid.
     - LVS of ``lnta_core`` against the half-slice schematic, and the layout picture.
   * - G3
     - The row-end dummy was a 5 um cell of 4-finger devices, and the resistors had no
       dummies. The averaging row was SPA SPB SNA SNB.
     - moderate
     - Each row ends in a tied-off half-slice with its Rp and Rn poly. The averaging row is
       dummy, SPA, SNA, SNB, SPB, dummy.
     - The layout picture and DRC and LVS of ``lnta_core``.
   * - G4
     - GNA1 to OUTA was 10.2 fF against 4.3 fF for GNB1 to OUTB, GNA2 totalled 52.0 fF
       against 57.3 fF for GNB2, and the two Mp devices sat side by side with no dummies.
     - moderate
     - One track stack serves both rows with the halves exchanged in row 1, the gate buses are
       placed in A and B pairs, and Mp is drawn A B B A between dummies. Every matched pair is
       now within 2 %, X/Y at 1.21 % since the feed-forward capacitors moved (H6).
     - ``make matched-nets`` (``doc/records/matched_nets.csv``).
   * - G5
     - With phase 0 held, ``noise`` refers the output through about 28.5 mS while the
       running mixer converts at 11.8 mS, and the core's noise folds from the LO's odd
       harmonics. A first estimate gives about 2.0 nV/rtHz at ss_hot against 1.75 printed.
     - serious
     - ``conv`` runs .noise at 1, 3, 5 and 7 x LO with phase 0 parked after its transient,
       folds the IP's contributions and refers them through its own gc, and prints the next
       stage's part apart. A seeded-noise transient at tt agrees with the fold within
       -0.34 dB. The IP's part misses its 1.8 nV/rtHz at every corner (1.93 to 3.01). Three
       recorded attempts on patched copies (wider switches, more tail current, Rn and Rp
       halved) reached 2.16 at fs_hot at best, and the input pair alone would need about 3.4
       times the core's current, beyond the 28 mW row. The row stays listed as not met (design
       notes, "Noise with the mixer running" and "Running-mixer noise: three attempts").
     - Row ``noise_running`` at every corner, ``make noise-fold-check``
       (``doc/records/noise_fold_check.csv``) and ``make noise-klu-check``
       (``doc/records/noise_klu_check.csv``).
   * - G6
     - A 910 MHz record read as 920 MHz gave 1.35 mS with no error. A record cut at 250 ns,
       not yet settled, passed at 17.09 against 17.84 dBm, and a record with a 0 dBm blocker
       at 1030 MHz was refused, because the floor was the median of every bin.
     - moderate
     - Each measurement checks that the tones carry the record's power and stand within 3 dB
       of the deck's level, takes the floor from the bins beside each line that carry no known
       line, and compares the last window with the one before it. The two-tone records grew
       to 500 ns, because at 400 ns the window before the last was not settled.
     - ``tests/test_measure.py`` (misplaced tone and LO, level, unsettled and settled records,
       blocker), and ``make step-check`` for the 2 ps step at every corner
       (``doc/records/step_check.csv``).
   * - G7
     - The mixer fault is on phase 0, the one phase that ``noise`` parks, and the coupling
       fault fails only at the two hot corners.
     - moderate
     - The mixer's schematic fault was removed, since the benches simulate the drawn mixer
       from its extraction. Its place among the circuit faults is taken by LO1 and LO2 swapped
       at the mixer's instance, which the bench ``phases`` catches by parking every LO phase in
       turn. The coupling fault is held by the transfer from the pins to the NMOS gates at
       960 MHz. The mixer's LO-phase slip is a layout fault that puts the gates of column 1,
       phase 1, on LO2.
     - Rows ``mixer_phases`` and ``input_transfer_n``, each failed by its fault at all five
       corners (0 and 0.37 to 0.44 against 0.9 and 0.8), and LVS of ``mixer_4ph``
       (``tests/faults/mixer_lo_phase_layout.patch``).
   * - G8
     - The DC sweep spanned +-100 mV against an intercept near 3.7 V with default tolerances,
       so the cubic was about 1e-3 of the linear term at the sweep's edge.
     - moderate
     - The sweep is +-200 mV at reltol 1e-6, fitted at fifth and seventh order, whose PIIP3
       must agree within 0.1 dB. The seventh-order fit gives the figure.
     - ``dciip3`` at every corner and over the 30 samples (rows ``iip3_mismatch`` and
       ``dciip3_corner``), and the tests of ``measure.py dciip3``.

Review of the redrawn core and the measurements
-----------------------------------------------

The half-slice core and the hardened measurements were read again by two reviewers with no part
in them, from a clean clone of commit 00c7ffc. They probed ``benches/measure.py`` with synthetic
records of known answer (tones at -20 dBm, a true PIIP3 of 17.50 dBm) and re-extracted the
layout. H6 to H9 concern the core's layout and were taken up in its next revision. Each test
named below as failing before the fix was run against the measurement code as it stood, and
every one of its records was accepted there.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - With a 0 dBm CW blocker at 1000 MHz the two-tone read 4.35 dBm, because the blocker's
       product with the tones lands on 2f2 - f1, and at 940 MHz it read -2.67 dBm, a false
       fail. A ``--blocker`` that was absent from the record passed.
     - serious
     - A record is refused when a product of a named blocker with the tones, up to fifth
       order, lands on a measured line, and each blocker is held to the level that the deck
       states, as each tone is. A blocker at 1030 MHz puts no such product on a measured line
       and is still measured.
     - ``test_twotone_refuses_a_blocker_product_on_a_measured_line`` (1000 and 940 MHz read
       4.347 and -2.674 dBm before), ``test_blocker_products_on_the_measured_lines``,
       ``test_conv_refuses_a_blocker_product_on_a_measured_line``,
       ``test_twotone_refuses_a_blocker_away_from_where_told`` (an absent blocker passed
       before) and ``test_a_blocker_needs_its_level``.
   * - H2
     - A product drifting with a 1 us time constant, 1 dB off in the last window, passed at
       16.50 dBm, and a ``conv`` gain drifting with 1 us passed at 13.47 against 12.0 mS. The
       allowance for each window's floor grew with the fault, up to 0.92 dB for PIIP3.
     - serious
     - A slow drift can only come from the bias, so every RF deck writes ``bias.dat`` in the
       same run, and a record whose Mp currents, batteries, VBN or VBP still have more than
       10 uA or 1 mV to come is refused. The floor's allowance is capped at 0.2 dB a window.
       A product that drifts with no bias drift behind it still passes the spectral check
       (its windows are 0.09 dB apart), since no third window can be had from these records.
     - ``test_spectra_refuse_a_drifting_bias``, ``test_bias_refuses_a_slow_drift`` and
       ``test_bias_counts_a_steady_ramp_as_its_slowest_drift`` (the bias was not read
       before), ``test_floor_allowance_is_capped`` (a 0.6 dB step was allowed 0.73 to
       0.82 dB before), and the drifts printed by every RF bench, at most 8.0 uA and 0.21 mV
       in the KLU check runs (``conv`` at fs_hot).
   * - H3
     - The level was checked on the mean of the two tones, so one tone 5.9 dB high passed,
       and so did tones at -8 and -32 dBm.
     - moderate
     - Each tone is held to the deck's level within 3 dB.
     - ``test_refuses_one_tone_away_from_the_deck``.
   * - H4
     - A record cut at a line end at 250 or 481.7 ns passed, and the step record read 2 ps
       runs that ngspice had stopped at 481.7 ns.
     - moderate
     - Every spectrum and bias measurement takes the deck's ``record_end`` and refuses a
       record that ends short of it. The step record names a run that stopped and gives it
       no figure, and ``twotone_fine`` now uses the LO without breakpoints, so that its runs
       reach the end.
     - ``test_a_record_cut_short_of_the_deck_is_refused``,
       ``test_conv_and_closein_refuse_a_short_record``, the step record's tests in
       ``tests/test_datasheet.py``, and ``make step-check`` (``doc/records/step_check.csv``).
   * - H5
     - ``test_twotone_with_a_cw_blocker`` passed with the old median floor and with a floor
       that ignores known lines, because its blocker lines sat 27 dB under the product.
     - minor
     - Its blocker's products now stand 6 dB above the third-order product, within three bins
       of it but not on it.
     - ``test_twotone_with_a_cw_blocker_reads_the_free_bins``, refused by both old rules
       (-6.0 and 6.0 dB of floor margin) and measured at 15.695 dBm by the present one.
   * - H6
     - Y coupled 300.4 fF to half A's battery nets and 264.6 fF to half B's (SPA 24.46 against
       SPB 0.76 fF, SNA 26.92 against SNB 14.84 fF), so about 6 % of the differential swing
       reached one input of the error amplifier. X balanced only by chance. Both Y capacitors
       sat under row 1's SPA link, the X capacitors under row 0's SNB and SPA links, and the Y
       bus ran 0.6 um beside column A's SNA sheet for 118 um. SP and SN of A and B differed by
       7.0 and 6.5 % in capacitance to VSS.
     - serious
     - The four feed-forward capacitors sit below the battery column, under no link, as X Y Y
       X about Mp's centre line with half B's pair mirrored, and reach X and Y on the error
       amplifier's own tracks, so the buses are gone. Half B's links had the free outer edges
       of the link stack, which gave B the extra capacitance to VSS, so VSS shields in m5 now
       run beside the links at the outer edges and between the rows. X and Y now couple
       262.1 and 262.6 fF to each half alike, and SP and SN to VSS are 0.73 and 1.81 % apart.
       With two -10 dBm tones at ss_cold the halves' batteries differ by -5.3 uV against
       -19.8 uV before (``batt_ab_uv`` of ``blocker``, with 1.43454 V a half).
     - ``make matched-nets`` (``doc/records/matched_nets.csv``, with each tap's coupling to
       either half and each battery net's capacitance to VSS), ``blocker`` at ss_cold on the
       extracted core in the CI run of commit dac2117 (-5.32 uV, the same as one run of
       commit 804081d) against a sign-off run of the layout of commit fb585cb (-19.79 uV),
       and ``test_bias_battery_difference_in_microvolts``.
   * - H7
     - The error amplifier's input pair was drawn Y X X Y, but its PMOS mirror loads sat at
       +-14.9 um from its centre and its cascodes at +-11.3 and +-6.7 um, so a gradient across
       the loads became a battery offset that the mismatch run does not see.
     - moderate
     - Each load and each cascode, NMOS and PMOS, is split in two and placed A B B A about the
       pair's centre, each PMOS load half beside the cascode half that it feeds, with the F1
       and F2 halves joined by tracks above the row.
     - DRC and LVS of ``lnta_core`` and its ``ea_gain`` row (47.5 to 49.3 dB), and the layout
       picture.
   * - H8
     - The wiring record blamed about 2.8 ohm a slice on the resistor heads' contacts and
       missed the 2 ohm aim.
     - moderate
     - Split by layer, slice A0's 3.49 ohm is 0.08 ohm of head contacts, 0.11 ohm of mcon,
       2.41 ohm of li and 0.89 ohm of metal and vias. The li part is Magic's lateral model of a
       head whose current runs down through its 96 mcons, so the wiring is its metal and vias,
       0.85 to 0.95 ohm a slice, and meets the aim.
     - ``make battery-wiring`` and the tests of ``layout/battery_wiring.py`` and
       ``layout/wiring_tech.py``.
   * - H9
     - LVS cannot see placement, so a mistyped row that kept each group's count would pass.
     - moderate
     - ``layout/placement.py`` reads the places file that the draw script writes and checks
       that both halves' enabled half-slices share one centroid within 0.01 um at every width
       code.
     - ``tests/test_placement.py``, on the array drawn in the same CI run and on copies with
       every exchange of two different labels within a row (52 exchanges, each caught).
   * - H10
     - CI took 7,511 s of CPU on a quiet clean clone, 29.8 times one ``conv`` run of commit
       d0f9c34, against a ceiling of 16. Every corner ran the transistor two-tone twice, once
       in ``twotone`` and once in ``model``.
     - serious
     - One transistor two-tone a corner serves PIIP3 and the model's row, KLU in the
       transient decks, cheaper model block runs and a shorter trim search.
     - The clean-clone CI run and the bench table in ``doc/testbenches.rst``, and
       ``make klu-check`` (``doc/records/klu_check.csv``).
   * - H11
     - The README was 30.7 kB, and its first command failed where ``python3`` is the
       distribution's (PEP 668).
     - moderate
     - The README keeps the IP, its interface, the results and the commands, and the rest is
       on pages under ``doc/``. Python packages go into ``build/venv``, which make creates and
       puts first on the path.
     - ``make venv`` and the unit tests with ``/usr/bin/python3`` first on the path, once.
   * - H12
     - In CI's two-tone record at tt the 880 MHz tone converts at 13.27 mS and the 920 MHz
       tone at 11.75 mS, which ``gc_ms`` averages and ``conv`` does not show.
     - moderate
     - ``twotone`` prints ``gc_lower_ms`` and ``gc_upper_ms``, for the transistors and for
       the model, and the design notes explain the split.
     - ``test_twotone_gain_of_each_sideband`` and ``test_conv_refuses_a_tone_on_the_wrong_side``.
   * - H13
     - Levels are the pin voltage expressed in 100 ohm, about 6 dB above the available power
       of the testbenches' unmatched source, and the datasheet did not say so.
     - minor
     - The datasheet says so where the levels are defined.
     - The datasheet.
