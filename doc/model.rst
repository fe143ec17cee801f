Real-number model
=================

``model/tarpon_model.sv`` is a real-number SystemVerilog model of the whole IP, run in Icarus.
Each half has the input network from the source to its NMOS and PMOS gates, the NMOS, PMOS and
pass device currents as polynomials of their gate-source and drain-source voltages, Rn and Rp
with their tails, the capacitances among SN, SP and OUT and from the gates (Cby among them), and
the bypass loop from the mean battery voltage of both halves to the pass device gates. At every
step SN, SP and OUT of each half are solved by Newton's method, with the switch of the phase that
is on and the next stage's R || C behind it. A step is 1/64 of the LO period, and the switches
change phase at once on a step boundary. ``model/tarpon_bench.sv`` drives the two tones through
the source and writes the record that ``benches/measure.py`` reads, as it reads the
transistors'. A model run lasts as long as the ``twotone`` deck's ``record_end`` and writes its
last two windows.

The polynomials are evaluated by Horner's rule written out for each device's degrees, because
vvp runs a loop at about four times the cost of its unrolled form. The switch's rows in its
baseband level are taken once a step, the 3 x 3 Newton step uses the Jacobian's inverse by
cofactors, and once a correction is below 1 mV that inverse is kept and only the currents are
taken again. The convergence test stays at 1 nV. On the coefficients of one tt run, a 300 ns
record took 6.5 to 8.2 s of CPU against 31.6 to 39.4 s for the loop form of commit 7d111ef
(three runs each, on a machine shared with other simulations), and the currents agreed to the
last printed digit (1e-12 A). Both models gave 17.9414 dBm and 12.5553 mS on the 500 ns record
of that run.

Coefficients
------------

The coefficients come from block runs that ``model/bench.py`` makes at the same corner, through
signoff's header and netlist, so the core's device currents and capacitances are those of its
extraction. None is taken from a two-tone run.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Block run
     - Deck
     - Coefficients
   * - Operating point of the whole circuit, LO parked in phase 0
     - ``model/decks/op.sp``
     - The bias that the model starts from
   * - DC sweeps of half A's NMOS, PMOS and pass device, and of Rn and Rp with their tails, on
       ``lnta_core`` with its ports held
     - ``model/decks/devices.sp``
     - Device polynomials of degree 9 and 4 (inverter devices) and 3 and 2 (pass device),
       resistor curves of degree 5
   * - AC at 600 MHz of the same core, one port driven at a time
     - ``model/decks/devices.sp``
     - Capacitances among SN, SP and OUT and from the gates
   * - DC sweep and AC of one mixer switch
     - ``model/decks/mixer.sp``
     - Switch current against its drain-source voltage and baseband level, OUT capacitance of
       the switches
   * - AC of one next stage
     - ``model/decks/next_stage.sp``
     - R and C
   * - AC of the whole circuit, from the source to the pins and gates, and from a battery test
       current to the pass device gates
     - ``model/decks/ac.sp``
     - Rational fits of the input network (20 MHz to 3 GHz) and of the bypass loop (100 kHz to
       1.5 GHz), each of the lowest order up to five poles that meets 2%

Agreement with the transistors
------------------------------

The ``twotone`` bench (``python3 model/bench.py twotone``) runs the transistors' deck
``benches/twotone.sp``, then makes the model's block runs, fits the coefficients and runs the
model with the same tones at 880 and 920 MHz (-20 dBm each) and a 900 MHz LO. It measures both
records with the same ``measure.py`` code and prints the transistors' figures, the model's
(``piip3_model_dbm``, ``gc_model_ms``, ``gc_lower_model_ms``, ``gc_upper_model_ms``) and
``piip3_error_db``, the absolute difference, which row ``model_agreement`` holds. It fails when
the transistors' run, a block run, a fit, Icarus or a measurement fails. Before one transistor
two-tone served both rows, a bench of its own (``model``) ran the transistors' deck a second
time. The CI run of commit dac2117 gave the figures below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model PIIP3, dBm
     - Transistors, dBm
     - Error, dB
     - Model gc, mS
     - Transistors gc (two-tone), mS
   * - tt
     - 17.94
     - 17.61
     - 0.34
     - 12.56
     - 12.51
   * - ss_hot
     - 18.39
     - 17.09
     - 1.29
     - 10.68
     - 10.75
   * - ss_cold
     - 17.96
     - 16.98
     - 0.98
     - 12.88
     - 12.86
   * - ff_cold
     - 17.32
     - 18.00
     - 0.68
     - 14.25
     - 14.08
   * - fs_hot
     - 18.30
     - 18.57
     - 0.26
     - 11.10
     - 11.03

The row (at most 1.5 dB) is met at every corner, with the least room at ss_hot (1.29 dB). The
goal of 0.5 dB is met at tt and fs_hot only. The transistors' PIIP3 fell by 0.3 to 0.5 dB at
the slow corners with the half-slice core and the longer records, while the model, whose
switches change phase at once, did not follow. The LO edges alone move the transistors' PIIP3
by more than the model's error (design notes, "Model PIIP3 and the LO edges"). A switch
conductance that follows the LO at the gate would be the model's next step. The model also
gives each sideband's conversion, 13.34 and 11.76 mS at tt against the transistors' 13.27 and
11.75 mS (design notes, "Sidebands convert differently").

The planted fault in ``lnta_input`` moves a figure of the model. With every NMOS coupling
capacitor at 70 fF, the fitted transfer from the differential source to an NMOS gate at 900 MHz
(``nmos_gate_900m``) falls from 0.430 to 0.230 at tt. This was one run of
``python3 model/bench.py coefficients`` through ``signoff sim`` on a clean copy and one on a
patched copy. On the transistors the row ``input_transfer_n`` catches the fault, with the
worst NMOS gate at 0.37 to 0.44 of its pin at 960 MHz against at least 0.8.

Tests
-----

``tests/test_model.py`` holds the tests of the fits and the model. A device with a known
polynomial gives back its coefficients. A known cubic run through the model in Icarus gives its
known PIIP3 within 0.1 dB (behind an ideal 25% mixer, whose third LO harmonic folds 3 f1 and
3 f2 onto the product bins). A cubic twice as strong lowers PIIP3 by 3 dB, a compressive and an
expansive cubic move the gain apart, and an input pole takes 3 dB at its frequency. A model 3 dB
above or below the transistors gives an error of 3 dB, and missing, garbled or unknown
coefficients make the model run fail.

Records across the band
-----------------------

``make records`` runs the model at every corner (configuration ``model/records.toml``, bench
``records``), and ``model/bench.py collect`` joins the corners into three committed records. Each
record's first line names its generator and says whether PIIP3 meets 0 dBm everywhere in it.
The three records come from the sources committed as 4d75983, before the core was redrawn from
half-slices, and were not made again since.

.. list-table::
   :header-rows: 1

   * - Record
     - Contents
   * - ``doc/records/piip3_band.csv``
     - PIIP3 and gc against LO frequency, 15 points from 300 to 960 MHz, tones 20 MHz below and
       above the LO at -20 dBm each
   * - ``doc/records/closein.csv``
     - PIIP3 and gc with the tones 0.5 and 0.7 MHz above the LO, at 300, 600 and 900 MHz
   * - ``doc/records/intercept.csv``
     - Fundamental and third-order baseband current against input power, tones at 880 and
       920 MHz, at the corner whose PIIP3 at 900 MHz is lowest

.. list-table::
   :header-rows: 1

   * - Corner
     - Lowest PIIP3 across the band, dBm (at LO, MHz)
     - Highest, dBm (at LO, MHz)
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

In the band record PIIP3 meets 0 dBm at every LO frequency and corner, and close in PIIP3 meets
0 dBm at every LO frequency and corner.

Close in, the next stage is near 200 ohm, and the core's outputs swing about ten times more than
with the tones 20 MHz away. The model shows that output compression. At tt with a 300 MHz LO, gc
falls from 12.86 mS (band record) to 8.51 mS (close-in record) and PIIP3 from 17.15 to
14.85 dBm.

``make closein-check`` runs that close-in point on the transistors at tt with a 300 MHz LO
(``benches/closein.sp``, an 11 us transient with a breakpoint-free LO, about 40 minutes of CPU)
beside the model, and writes ``doc/records/closein_check.csv``. The transistors gave 13.90 dBm
and 8.28 mS, and the model 14.85 dBm and 8.51 mS, 0.94 dB apart. That is one run, once, outside
CI, made before the core was redrawn (sources committed as 1837af4).

The intercept record is at ff_cold, the corner whose model PIIP3 at 900 MHz is lowest, with
input powers from -35.4 to -10.4 dBm a tone. tt, ff_cold and fs_hot ran with a sweep that
started at -35 dBm. At ss_hot and ss_cold the product at -35 dBm lay within 20 dB of the model's
numerical floor, so the records run stopped there. Those two corners ran again with the sweep
from -25 dBm that ``model/bench.py`` now holds.
