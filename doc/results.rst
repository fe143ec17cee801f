Results of the CI run
=====================

The results table of the README comes from one ``bash .ci/run`` on a clean clone of commit
ae58809, with two blocks drawn: the core from half-slices, and the mixer as sixteen switch units
in two rows. Every figure of ``signoff/tarpon.toml`` there is from the whole circuit with
``lnta_core`` and ``mixer_4ph`` simulated from their extracted layouts and the other three blocks
from their schematics. The run passed 465 unit tests.

Verdicts
--------

``signoff/lnta_core.toml`` and ``signoff/mixer_4ph.toml`` ended in SIGNOFF PASS, each with zero
DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match and its planted
layout fault caught by LVS. The core's error amplifier gain (``core_ea.ea_gain_db``, at least
44 dB) is 48.97 dB at tt, 49.25 dB at ss_cold and 47.52 dB at ff_cold on the extraction. The
mixer's worst switch on-resistance in its phase (``ron.ron_ohm``, at most 15 ohm) is 3.53 ohm at
tt, 3.91 ohm at ss_cold and 2.12 ohm at ff_cold on its extraction, which carries capacitance
only. The wiring from each output to each baseband pin adds 1.99 to 2.11 ohm
(``doc/records/mixer_wiring.csv``, one RC extraction outside CI).

``signoff/tarpon.toml`` ended in SIGNOFF OPEN. Of its 23 rows, 22 were met at every corner where
they are judged, and both planted circuit faults were caught. The open row is
``noise_running``, the IP's part of the running-mixer noise, 1.96 to 3.03 nV/rtHz against at
most 1.8, which ``signoff/pending`` lists with the three attempts of the design notes
("Running-mixer noise: three attempts"). The model's agreement with the transistors
(``twotone.piip3_error_db``, at most 1.5 dB) was 0.45 (tt), 0.18 (ss_hot), 0.85 (ss_cold), 0.95
(ff_cold) and 0.04 dB (fs_hot), from the same transistor two-tone that gives PIIP3.

Mismatch and trim
-----------------

Over 30 fixed-seed mismatch samples at tt, the DC-derived PIIP3 at the code that the trim rule
chooses (``dciip3.piip3_dbm``) lies between 18.15 and 18.47 dBm (limit at least -2 dBm). The
trim range leaves 4.0 to 14.6 mV of room beyond the battery error (``dciip3.trim_room_mv``, at
least 4 mV, one trim step).

Stretch rows
------------

Both stretch rows are met. PIIP3 at the worst corner is 17.1 dBm at ss_cold against +6 dBm, and
the spread across the corners is 1.2 dB against 3 dB.

The mixer drawn
---------------

``make mixer-drawn`` compares the values of this run with those of the CI run of dac2117, the
last with the mixer's schematic (``doc/records/mixer_drawn.csv``). Drawing the mixer cost 0.8 to
1.3 % of conversion transconductance at every corner, most of it the 400 fF from each output to
the baseband pins that the switches' own contact columns and bands carry. The held-phase noise
moved by less than 0.1 %. PIIP3 moved by -0.31 (fs_hot) to +1.14 dB (ss_hot). At ss_hot the
figure is the one most sensitive to the transient's step (0.9 dB between 4 and 2 ps, in the tool
notes' run), and no 2 ps run was made with the mixer drawn, so that rise is not put down to the
layout.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gc, mS
     - PIIP3, dBm
     - Noise (held), nV/rtHz
   * - tt
     - 11.74 to 11.62
     - 17.61 to 17.51
     - 1.399 to 1.398
   * - ss_hot
     - 10.08 to 10.00
     - 17.09 to 18.23
     - 1.773 to 1.773
   * - ss_cold
     - 12.09 to 11.99
     - 16.98 to 17.13
     - 1.172 to 1.171
   * - ff_cold
     - 13.24 to 13.06
     - 18.00 to 18.28
     - 1.159 to 1.159
   * - fs_hot
     - 10.26 to 10.17
     - 18.57 to 18.26
     - 1.767 to 1.765

Half-slice against whole-slice core
-----------------------------------

Against the whole-slice core of commit d0f9c34, the half-slice core moved conversion
transconductance by -0.3 to +0.1 mS, PIIP3 by -0.5 to -0.1 dBm, and noise by +0.01 to +0.04
nV/rtHz. Part of the PIIP3 move is the measurement, since the two-tone records grew from 400 to
500 ns (17.84 dBm at 400 ns against 17.86 at 600 ns on the old core at tt).

Layout of the feed-forward capacitors and shields
-------------------------------------------------

Against the CI run of commit dd1a78c, whose layout had the feed-forward capacitors under the
links and no shields, PIIP3 rose by 0.06 to 0.11 dB at every corner, conversion transconductance
moved by 0.01 mS at most, and noise did not move at the printed digits. With two -10 dBm tones at
ss_cold the batteries of the two halves differ by -5.3 uV against -19.8 uV before
(``blocker.batt_ab_uv``).

Battery at the tone spacing
---------------------------

The battery stays above its planned 10 ohm at 40 MHz. With two -10 dBm tones at ss_hot on the
whole-slice core, tones 20 MHz apart gave 18.1 dBm and tones 40 MHz apart 17.7 dBm
(``make tone-spacing``, once, outside CI). The battery therefore does not limit PIIP3, and the
loop was not widened. That run and the crossings below were not repeated on the half-slice
core.

Crossings
---------

The blocks' shortest benches (``conv``, ``startup``, ``loop``, ``biasloop``) were also run
once, outside CI, at nine crossings of the ranges that the locked corners leave out
(``make crossings``), on the whole-slice core. Every row was met there, and
``doc/crossings.rst`` is the generated record.
