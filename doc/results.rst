Results of the CI run
=====================

The results table of the README comes from one ``bash .ci/run`` on a clean clone of commit
dac2117, with the core drawn from half-slices, its feed-forward capacitors below the battery
column and VSS shields beside its links. Every figure of ``signoff/tarpon.toml`` there is
from the whole circuit with ``lnta_core`` simulated from its extracted layout and the other four
blocks from their schematics. The run passed 377 unit tests.

Verdicts
--------

Both configurations ended in SIGNOFF PASS. In ``signoff/tarpon.toml`` every one of the 19 rows
was met, and both planted circuit faults were caught. The model's agreement with the
transistors (``twotone.piip3_error_db``, at most 1.5 dB) was 0.34 (tt), 1.29 (ss_hot), 0.98
(ss_cold), 0.68 (ff_cold) and 0.26 dB (fs_hot), from the same transistor two-tone that gives
PIIP3. In the CI run of commit b847f31 before it, the model's bench had stopped at ss_cold on
its fit of the bypass loop, which the fit of up to fifth order over 0.1 MHz to 1.5 GHz mended.

``signoff/lnta_core.toml`` ends in SIGNOFF PASS with zero DRC errors in the kit's KLayout deck
and in Magic's full rules, and an LVS match. The error amplifier's gain of the core alone
(``core_ea.ea_gain_db``, at least 44 dB) is 48.97 dB at tt, 49.25 dB at ss_cold and 47.52 dB at
ff_cold on the extraction.

Mismatch and trim
-----------------

Over 30 fixed-seed mismatch samples at tt, the DC-derived PIIP3 at the code that the trim rule
chooses (``dciip3.piip3_dbm``) lies between 18.15 and 18.47 dBm (limit at least -2 dBm). The
trim range leaves 4.0 to 14.6 mV of room beyond the battery error (``dciip3.trim_room_mv``, at
least 4 mV, one trim step).

Stretch rows
------------

Both stretch rows are met. PIIP3 at the worst corner is 17.0 dBm at ss_cold against +6 dBm, and
the spread across the corners is 1.6 dB against 3 dB.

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
