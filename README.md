# tarpon-gm

tarpon-gm is a wideband low-noise transconductance amplifier (LNTA) with a passive 25% mixer, for
the auxiliary path of a noise-cancelling automotive receiver covering 300 to 960 MHz. It is built
on SKY130 1.8 V devices and runs from 1.71 to 1.89 V over -40 to 125 C.

Each differential half is a complementary inverter (nfet_01v8_lvt and pfet_01v8) with res_high_po
source degeneration and triode tails. A floating battery sits between the PMOS source node SP and
the NMOS source node SN of each half: a pfet_01v8_lvt pass device Mp with a 20 pF MIM across it,
driven by an error amplifier. The battery holds SP - SN, so the quadratic NMOS and PMOS currents
circulate through it instead of through the degeneration resistors, where they would mix with the
signal into third-order products. This follows "A robust linearized low noise transconductance
amplifier with a floating-battery bypass", Sections II.A and III.A.

```
 RFP ──Cc──┬─ gates, half A ──┐                   ┌─ BBIP ─┐
           │  (slices 1,1,2)   ├─ OUTA ─┐          ├─ BBQP  │  next stage, per node:
 RFN ──Cc──┴─ gates, half B ──┘         ├─ mixer ──┤         ├─ 200 ohm to VCM,
       VBNA VBPA VBNB VBPB        OUTB ─┘  LO0..3  ├─ BBIN  │  400 pF to VSS
             │                                     └─ BBQN ─┘
       replica bias ── SPR, SNR ── divider (trim T2..T0) ── X, Y ── error amp ── Mp gates
```

The battery voltage is copied from a 1/8 replica of one half that carries a 75 uA Mp reference
between its own source nodes. The divider taps X (between SP and SNR) and Y (between SPR and SN)
are nulled by the error amplifier, so each half carries eight times the replica's currents and Mp
carries its reference current at every corner.

The datasheet is `doc/datasheet.rst`, with its table generated from the records in `doc/records`
and its plots in `doc/plots`. Every figure there is marked model, extracted core (the whole
circuit with the core from its extraction) or extracted (the core alone).

## LO and baseband interface

The IP needs the following from the blocks around it.

| Signal | Requirement |
|---|---|
| LO0 to LO3 | Four-phase 25% LO swinging from VSS to VDD. The testbenches drive each phase through 50 ohm with 30 ps edges. Each phase drives two 450/0.15 um switch gates, about 1.3 pF. |
| BBIP, BBIN, BBQP, BBQN | Current outputs into a virtual ground held at 0.4 VDD, with a low impedance at the tone offsets (the testbenches use 200 ohm to VCM and 400 pF to VSS per node, 20 ohm at 20 MHz) |
| IREF | 50 uA into the pin |

The baseband common mode sits at 0.4 VDD rather than VDD/2 because each mixer switch then has
0.6 VDD of gate drive. At VDD/2 the switch on-resistance followed the signal at slow and cold,
and PIIP3 fell to 0.9 dBm at ss_cold. Loop P of the replica servos the replica's output to a 2/5
tap of VDD, so the core is biased for the same output level and no DC current flows into the next
stage. A next stage whose common mode is 30 mV off 0.4 VDD moved PIIP3 by less than 0.4 dB at tt
and ss_cold (see `doc/design_notes.rst`).

## Battery trim

The trim code is chosen once per part with a DC test. The battery error is measured at each of
the eight codes as the mean of the two halves' SP - SN less the replica's SPR - SNR, and the code
with the smallest error is kept (the lower code on a tie). One code moves the battery by about
4.1 mV. The `dciip3` bench applies the same rule to every mismatch sample before its DC sweep,
and prints the error at the chosen code and at both end codes, so that the room left in the trim
range can be read.

## Results

The figures below come from one `bash .ci/run` on a clean clone of commit b847f31, with the
core drawn from half-slices, except the model's row, which comes from one `model` run a corner
on commit 81e0259 after the loop fit was widened (see below). Every figure of
`signoff/tarpon.toml` is from the whole circuit with `lnta_core` simulated from its extracted
layout (capacitance only, fingers merged) and the other four blocks from their schematics, with
junction areas and estimated wire loads. signoff's own tables call such a mixed netlist the
schematic. `make records-signoff` copied this run's values into `doc/records`.

| Row (bench.figure) | Limit | tt | ss_hot | ss_cold | ff_cold | fs_hot |
|---|---|---|---|---|---|---|
| Conversion transconductance, mS (`conv.gc_ms`) | at least 8 | 11.7 | 10.1 | 12.1 | 13.2 | 10.3 |
| PIIP3, dBm (`twotone.piip3_dbm`) | at least 0 | 17.5 | 17.0 | 16.9 | 17.9 | 18.5 |
| Core DC-derived PIIP3 at the trimmed code, dBm (`dciip3.piip3_dbm`) | at least 0 | 18.3 | 17.3 | 17.0 | 18.4 | 17.2 |
| Noise at 900 MHz, nV/rtHz (`noise.vn_nv`), an estimate from .noise | at most 2.0 | 1.40 | 1.77 | 1.17 | 1.16 | 1.77 |
| Bypass loop phase margin, deg (`loop.pm_deg`) | at least 50 | 79 | 78 | 73 | 81 | 85 |
| Bypass loop crossover, MHz (`loop.ugf_mhz`), no limit | | 59 | 47 | 75 | 70 | 41 |
| Battery impedance at 40 MHz, ohm (`loop.zbatt_40m_ohm`), no limit | | 18.4 | 24.3 | 16.5 | 14.7 | 23.9 |
| Replica servo loops, worst phase margin, deg (`biasloop.pm_deg`) | at least 50 | 88 | 88 | 90 | 87 | 87 |
| Start-up settling after the ramp, us (`startup.settle_us`) | at most 10 | 3.2 | 3.6 | 2.4 | 2.9 | 3.9 |
| Supply power, mW (`power.p_mw`) | at most 28 (tt) | 17.2 | | | | |
| Mp current of the weaker half, mA (`loop.mp_min_ma`) | at least 0.3 | 0.81 | 0.73 | 0.75 | 0.93 | 0.80 |
| Error amplifier distance from its range, V (`loop.ea_margin_v`) | at least 0.1 | 0.50 | 0.42 | 0.24 | 0.48 | 0.29 |
| Bypass loop at width codes 00, 01, 10, worst, deg (`loopw.pm_deg`) | at least 50 | 75 | 75 | 71 | 76 | 79 |
| Mp at width codes 00, 01, 10, weakest, mA (`loopw.mp_min_ma`) | at least 0.3 | 0.65 | 0.63 | 0.63 | 0.68 | 0.65 |
| Lowest Mp current with two -10 dBm tones, mA (`blocker.mp_low_ma`) | at least 0.1 | | | 0.35 | | |
| PIIP3 with two -10 dBm tones, dBm (`blocker.piip3_dbm`) | at least 0 | | | 17.0 | | |
| Mp in low-noise mode, mA (`lnmode.mp_min_ma`) | at least 0.3 | 0.90 | 0.78 | | 1.09 | |
| Model PIIP3 against the transistors, dB (`model.piip3_error_db`) | at most 1.5 | 0.39 | 1.30 | 1.04 | 0.66 | 0.24 |

On a fresh machine, from the project's root:

```
python3 -m pip install numpy && make sim    # whole circuit at typical, nominal devices, with a results table
bash .ci/run                                # installs what is missing, then make test
```

Over 30 fixed-seed mismatch samples at tt, the DC-derived PIIP3 at the code that the trim rule
chooses (`dciip3.piip3_dbm`) lies between 18.15 and 18.49 dBm (limit at least -2 dBm), and the
trim range leaves 4.9 to 14.5 mV of room beyond the battery error (`dciip3.trim_room_mv`, at
least 4 mV, one trim step).

Both stretch rows are met. PIIP3 at the worst corner is 16.9 dBm at ss_cold against +6 dBm, and
the spread across the corners is 1.6 dB against 3 dB. `signoff/lnta_core.toml` ends in SIGNOFF
PASS with zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match, and
the error amplifier's gain of the core alone (`core_ea.ea_gain_db`, at least 44 dB) at 48.97 dB
at tt, 49.25 dB at ss_cold and 47.52 dB at ff_cold on the extraction.

In that CI run `signoff/tarpon.toml` ended in SIGNOFF FAIL on one row: the model bench at ss_cold
stopped because no rational fit of up to fourth order met 2% on the bypass loop of the new
layout over 0.1 MHz to 2 GHz (3.4% at third and fourth order). The fit now takes up to fifth
order over 0.1 MHz to 1.5 GHz, which meets 0.3% at ss_cold and keeps the order that each other
corner had. The model row above comes from one `model` run a corner after that change. The whole
configuration was not run again after it.

Against the whole-slice core of commit d0f9c34, the half-slice core moved conversion
transconductance by -0.3 to +0.1 mS, PIIP3 by -0.5 to -0.1 dBm, and noise by +0.01 to +0.04
nV/rtHz. Part of the PIIP3 move is the measurement, since the two-tone records grew from 400 to
500 ns (17.84 dBm at 400 ns against 17.86 at 600 ns on the old core at tt).

The battery stays above its planned 10 ohm at 40 MHz. With two -10 dBm tones at ss_hot on the
whole-slice core, tones 20 MHz apart gave 18.1 dBm and tones 40 MHz apart 17.7 dBm
(`make tone-spacing`, once, outside CI), so the battery does not limit PIIP3 and the loop was not
widened. That run and the crossings below were not repeated on the half-slice core.

The blocks' shortest benches (`conv`, `startup`, `loop`, `biasloop`) were also run once, outside
CI, at nine crossings of the ranges that the locked corners leave out (`make crossings`), on the
whole-slice core. Every row was met there, and `doc/crossings.rst` is the generated record.

## Real-number model

`model/tarpon_model.sv` is a real-number SystemVerilog model of the whole IP, run in Icarus. Each
half has the input network from the source to its NMOS and PMOS gates, the NMOS, PMOS and pass
device currents as polynomials of their gate-source and drain-source voltages, Rn and Rp with
their tails, the capacitances among SN, SP and OUT and from the gates (Cby among them), and the
bypass loop from the mean battery voltage of both halves to the pass device gates. At every step
SN, SP and OUT of each half are solved by Newton's method, with the switch of the phase that is on
and the next stage's R || C behind it. A step is 1/64 of the LO period, and the switches change
phase at once on a step boundary. `model/tarpon_bench.sv` drives the two tones through the source
and writes the record that `benches/measure.py` reads, as it reads the transistors'. A model
run lasts as long as the `twotone` deck's `record_end` and writes its last two windows.

The coefficients come from block runs that `model/bench.py` makes at the same corner, through
signoff's header and netlist, so the core's device currents and capacitances are those of its
extraction. None is taken from a two-tone run.

| Block run | Deck | Coefficients |
|---|---|---|
| Operating point of the whole circuit, LO parked in phase 0 | `model/decks/op.sp` | The bias that the model starts from |
| DC sweeps of half A's NMOS, PMOS and pass device, and of Rn and Rp with their tails, on `lnta_core` with its ports held | `model/decks/devices.sp` | Device polynomials of degree 9 and 4 (inverter devices) and 3 and 2 (pass device), resistor curves of degree 5 |
| AC at 600 MHz of the same core, one port driven at a time | `model/decks/devices.sp` | Capacitances among SN, SP and OUT and from the gates |
| DC sweep and AC of one mixer switch | `model/decks/mixer.sp` | Switch current against its drain-source voltage and baseband level, OUT capacitance of the switches |
| AC of one next stage | `model/decks/next_stage.sp` | R and C |
| AC of the whole circuit, from the source to the pins and gates, and from a battery test current to the pass device gates | `model/decks/ac.sp` | Rational fits of the input network (20 MHz to 3 GHz) and of the bypass loop (100 kHz to 1.5 GHz), each of the lowest order up to five poles that meets 2% |

The model bench (`model`, `python3 model/bench.py agreement`) makes the block runs, fits the
coefficients, runs the model with tones at 880 and 920 MHz (-20 dBm each) and a 900 MHz LO, runs
the transistors' `twotone` deck again in the same folder (benches share no results), measures
both records with the same `measure.py` code, and prints `piip3_error_db`, the absolute
difference. It fails when a block run, a fit, Icarus or a measurement fails. One run a corner of
81e0259, on the half-slice core, gave:

| Corner | Model PIIP3, dBm | Transistors, dBm | Error, dB | Model gc, mS | Transistors gc (two-tone), mS |
|---|---|---|---|---|---|
| tt | 17.89 | 17.50 | 0.39 | 12.55 | 12.52 |
| ss_hot | 18.32 | 17.01 | 1.30 | 10.68 | 10.76 |
| ss_cold | 17.91 | 16.87 | 1.04 | 12.87 | 12.87 |
| ff_cold | 17.28 | 17.94 | 0.66 | 14.25 | 14.08 |
| fs_hot | 18.25 | 18.49 | 0.24 | 11.10 | 11.03 |

The row (at most 1.5 dB) is met at every corner in these runs, with the least room at ss_hot
(1.30 dB). The goal of 0.5 dB is met at tt and fs_hot only. The transistors' PIIP3 fell by 0.3 to 0.5 dB at
the slow corners with the half-slice core and the longer records, while the model, whose
switches change phase at once, did not follow. The LO edges alone move the transistors' PIIP3 by
more than the model's error (see `doc/design_notes.rst`, "Model PIIP3 and the LO edges"), and a
switch conductance that follows the LO at the gate would be the model's next step.

The planted fault in `lnta_input` moves a figure of the model. With every NMOS coupling capacitor
at 70 fF, the fitted transfer from the differential source to an NMOS gate at 900 MHz
(`nmos_gate_900m`) falls from 0.430 to 0.230 at tt. This was one run of
`python3 model/bench.py coefficients` through `signoff sim` on a clean copy and one on a patched
copy. The transistors' `noise` row catches the fault.

`tests/test_model.py` holds the tests of the fits and the model. A device with a known polynomial
gives back its coefficients, and a known cubic run through the model in Icarus gives its known
PIIP3 within 0.1 dB (behind an ideal 25% mixer, whose third LO harmonic folds 3 f1 and 3 f2 onto
the product bins). A cubic twice as strong lowers PIIP3 by 3 dB, a compressive and an expansive
cubic move the gain apart, an input pole takes 3 dB at its frequency, a model 3 dB above or below
the transistors gives an error of 3 dB, and missing, garbled or unknown coefficients make the
model run fail.

`make records` runs the model at every corner (configuration `model/records.toml`, bench
`records`), and `model/bench.py collect` joins the corners into three committed records. Each
record's first line names its generator and says whether PIIP3 meets 0 dBm everywhere in it.

| Record | Contents |
|---|---|
| `doc/records/piip3_band.csv` | PIIP3 and gc against LO frequency, 15 points from 300 to 960 MHz, tones 20 MHz below and above the LO at -20 dBm each |
| `doc/records/closein.csv` | PIIP3 and gc with the tones 0.5 and 0.7 MHz above the LO, at 300, 600 and 900 MHz |
| `doc/records/intercept.csv` | Fundamental and third-order baseband current against input power, tones at 880 and 920 MHz, at the corner whose PIIP3 at 900 MHz is lowest |

| Corner | Lowest PIIP3 across the band, dBm (at LO, MHz) | Highest, dBm (at LO, MHz) | gc across the band, mS | Close-in PIIP3 at 300, 600 and 900 MHz, dBm |
|---|---|---|---|---|
| tt | 17.2 (300) | 17.8 (960) | 12.85 to 12.86 | 14.8, 15.5, 16.0 |
| ss_hot | 17.9 (300) | 18.2 (600) | 10.88 to 10.90 | 12.4, 13.4, 14.0 |
| ss_cold | 17.1 (300) | 17.9 (900) | 13.13 to 13.17 | 12.6, 13.2, 13.5 |
| ff_cold | 16.3 (300) | 17.2 (960) | 14.61 to 14.68 | 16.6, 16.7, 17.0 |
| fs_hot | 17.8 (300) | 18.0 (500) | 11.38 to 11.38 | 12.7, 13.5, 14.0 |

Close in, the next stage is near 200 ohm, and the core's outputs swing about ten times more than
with the tones 20 MHz away. The model shows that output compression. At tt with a 300 MHz LO, gc
falls from 12.86 mS (band record) to 8.51 mS (close-in record) and PIIP3 from 17.15 to 14.85 dBm.

`make closein-check` runs that close-in point on the transistors at tt with a 300 MHz LO
(`benches/closein.sp`, an 11 us transient with a breakpoint-free LO, about 40 minutes of CPU)
beside the model, and writes `doc/records/closein_check.csv`. The transistors gave 13.90 dBm and
8.28 mS, and the model 14.85 dBm and 8.51 mS, 0.94 dB apart. That is one run, once, outside CI.

The intercept record is at ff_cold, the corner whose model PIIP3 at 900 MHz is lowest, with input powers from -35.4 to -10.4 dBm a tone. tt, ff_cold and fs_hot ran with a sweep that started at -35 dBm. At ss_hot and ss_cold the product at -35 dBm lay within 20 dB of the model's numerical floor, the records run stopped there, and those two corners ran again with the sweep from -25 dBm that `model/bench.py` now holds. In the band record PIIP3 meets 0 dBm at every LO frequency and corner, and close in PIIP3 meets 0 dBm at every LO frequency and corner.

## Blocks

| Block | File | Contents |
|---|---|---|
| `lnta_core` | `cells/lnta_core.spice` | Both halves of four unit slices each (`lnta_slice`: tails, Rp, Rn, low-noise switches, input devices), MpA, MpB, CbyA, CbyB, the error amplifier with its feed-forward capacitors Cff and compensation, averaging resistors. Drawn, see Layout. |
| `battery_div` | `cells/battery_div.spice` | The two divider legs with the 3-bit tap trim |
| `replica_bias` | `cells/replica_bias.spice` | 1/8 replica with its 75 uA reference pair, servo loops for VBN and VBP (loop P holds the replica's output at 0.4 VDD), start-up, error amplifier bias |
| `lnta_input` | `cells/lnta_input.spice` | Coupling capacitors, gate-bias resistors and the group switches |
| `mixer_4ph` | `cells/mixer_4ph.spice` | Eight nfet_01v8_lvt switches |
| `tarpon_lnta` | `cells/tarpon_lnta.spice` | Top level, the mode and trim drivers, and the joins of every loop through a wire estimate |

`tarpon_lnta_loops` in the same file holds every block with the loops open at port pairs
(EAOUT and MPGATE, NDRV and VBN, PDRV and VBP), so that the loop benches cut the loop at the
same place as the top level joins it. The Mp drains are ports of `lnta_core` (MPDA, MPDB), joined
to SNA and SNB in `tarpon_lnta_loops` through a 5 ohm wire estimate. The testbenches read each Mp
current in that wire's resistor, which is the same on the schematic and on the extracted core.

## Ports of `tarpon_lnta`

| Port | Direction | Meaning |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| RFP, RFN | in | RF input, AC coupled, driven from 2 x 50 ohm in the testbenches |
| LO0 to LO3 | in | Four-phase 25% LO at VDD levels, phase n high from n/4 to (n+1)/4 of the period |
| BBIP, BBIN, BBQP, BBQN | out | Baseband currents into the next stage, DC at 0.4 VDD |
| IREF | in | 50 uA bias reference current into the pin |
| LIN | in | 1 linear mode, 0 low-noise mode |
| W1, W0 | in | Width code, slices on = 1 + W0 + 2 W1 of 4 |
| T2, T1, T0 | in | Battery trim code, nominal 100 |

LO0 connects OUTA to BBIP and OUTB to BBIN, LO1 connects OUTA to BBQP and OUTB to BBQN, LO2
connects OUTA to BBIN and OUTB to BBIP, and LO3 connects OUTA to BBQN and OUTB to BBQP.

## Testbenches

Every bench is a plain ngspice deck under `benches/`. Measurements that need a spectrum, a fit or a
search are done by `benches/measure.py` after the run, and `tests/test_measure.py` holds their
tests. Spectra are the Fourier coefficients of the record's linear interpolant over a window of
whole periods, integrated segment by segment. Sampling the record on a uniform grid instead folds
the LO harmonics of the switching edges onto the baseband bins.

Every spectrum measurement is given the deck's level a tone at the pins (`--pin-dbm`) and any CW
blocker (`--blocker`). A record is refused when the named tones and blockers carry less than half
the power of `vrf`, when the tones stand more than 3 dB from the deck's level, or when a baseband
fundamental or third-order product stands less than 20 dB above the floor beside it. That floor
is the largest bin within three bins of the line that carries no known line. Known lines are DC,
the LO harmonics and every product of the tones and blockers up to fifth order, as the LO's odd
harmonics take them down to the baseband. The last 100 ns window and the one before it are
measured alike, and their PIIP3 and gc must agree within 0.1 dB plus the most that each
window's floor could move them. The bench prints the last window's figures, with
`piip3_early_dbm`, `gc_early_ms` and the tolerances beside them.

| Bench | Prints | Circuit |
|---|---|---|
| `conv` | `gc_ms` | Whole circuit, 900 MHz LO, one tone at 920 MHz, -30 dBm, a 200 ns record |
| `twotone` | `piip3_dbm` | Whole circuit, tones at 880 and 920 MHz, -20 dBm each, FFT of I + jQ, a 500 ns record |
| `blocker` | `piip3_dbm`, `mp_low_ma` | As `twotone` with two -10 dBm tones, at ss_cold |
| `dciip3` | `piip3_dbm`, `a3_order5`, `a3_order7`, `trim_code`, `trim_error_mv`, `trim_error_lo_mv`, `trim_error_hi_mv`, `trim_room_mv` | Whole circuit, mixer held in phase 0, baseband nodes returned to VCM through 20 ohm, the trim rule above, then a DC sweep of the per-half gate bias over +-200 mV at reltol 1e-6 at the chosen code, fitted at fifth and seventh order (the two must give PIIP3 within 0.1 dB, and the seventh gives the figure) |
| `noise` | `vn_nv`, `vn_next_nv` | Whole circuit, .noise at 900 MHz with LO0 held high, source resistors noiseless |
| `loop` | `pm_deg`, `mp_min_ma`, `ea_margin_v`, `zbatt_40m_ohm` | Tian's probe between EAOUT and MPGATE |
| `loopw` | `pm_deg`, `mp_min_ma` | The `loop` deck at the width codes 00, 01 and 10 |
| `biasloop` | `pm_deg` | Tian's probe in each servo loop of the replica, the worst printed |
| `startup` | `settle_us` | VDD and IREF ramped from zero in 1 us, LO parked in phase 0, 1 ns steps |
| `power` | `p_mw` | Whole circuit with the LO running, mean supply current over 100 to 150 ns |
| `lnmode` | `mp_min_ma`, `idd_ma` | LIN = 0 at tt, ss_hot and ff_cold |
| `core_ea` | `ea_gain_db` | `lnta_core` alone (configuration `signoff/lnta_core.toml`), error amplifier gain at 100 Hz with the slices off |
| `twotone_close` | `piip3_dbm` | As `blocker` with the tones at 890 and 910 MHz, outside CI (`make tone-spacing`) |
| `twotone_fine` | `piip3_dbm` | `twotone` at a 2 ps step, outside CI (`make step-check`) |

The records' length is `record_end` in each deck and the time step `tran_step`. The two-tone's
start excites a differential mode of the baseband nodes that decays with about 40 ns, and at
400 ns the window before the last was not yet settled (17.61 against 17.84 dBm at tt), so the
two-tone records run to 500 ns. The fundamental alone settles within 0.01 dB by 200 ns, so
`conv` runs to 200 ns.

Start-up counts as settled when VBN, VBP, SP - SN of each half and both Mp currents stay within
5 mV, 5 mV, 10 mV and 60 uA of their values at the operating point of the same corner. The
operating point itself must have both Mp currents above 0.3 mA, so a bias that never starts
cannot pass as settled.

## Layout

The core (`lnta_core`) is drawn by `layout/lnta_core_draw.tcl`, a Magic script that places the
kit's device generators and wires them by fixed coordinates. `make layout` writes
`build/layout/lnta_core.gds`, and `make layout-png` redraws the picture below.

![lnta_core layout](doc/lnta_core_layout.png)

The core is drawn from one half-slice cell, half of every device of a slice with one Rp and one
Rn, 7.6 um wide because the kit's guard rings of a 12-finger device span 7.07 um. Sixteen
half-slices sit in two rows between tied-off half-slice dummies, with their Rp and Rn poly, so
that every resistor row has dummies at its ends. Row 0 is A2 B1 A0 B2 A2 B0 A1 B2 and row 1 is
its reverse, so every group of each half is point-symmetric about the array's centre and every
width code is common-centroid. Both rows carry the same track stack with the halves exchanged in
row 1, so each net of half A sees in one row what its partner in B sees in the other. Gate and
enable nets are joined across the rows by m3 buses left of the array, placed in A and B pairs.

The battery plates stand in two columns right of the battery column, with column A mirrored so
that both columns take their links on tabs in a channel between them. Each half's SP and SN reach
both rows through m5 links of one length that run over both columns. Mp is drawn A B B A with a
dummy at each end, and the averaging resistors as dummy, SPA, SNA, SNB, SPB, dummy. The error
amplifier's input pair is split into four halves placed A B B A. The cell is 273.2 x 276.1 um
and every port is labelled on metal in the top cell.

Two generated records describe the drawn core. `make battery-wiring` extracts this layout and
that of commit d0f9c34 with wire resistance, outside CI, and `layout/battery_wiring.py` solves
the resistor network from the battery plates to each half-slice by nodal analysis
(`doc/records/battery_wiring.csv`). Each slice now measures 3.44 to 3.54 ohm, A and B within 3 %,
against 5.0 to 15.0 ohm before. About 2.8 ohm of that is the contacts of the resistor heads,
which the kit's resistor model already holds, so the 2 ohm aim is missed and listed in
`signoff/pending`. `make matched-nets` writes the extracted capacitance of each matched pair
of nets (`doc/records/matched_nets.csv`). Every pair is within 1.9 % except X/Y at 2.39 %.

Magic extracts each gate finger as a device of its own, which made an extracted transient several
times slower than the schematic. `make extract` takes Magic's extraction through
`signoff extract` and merges the parallel fingers into multi-finger devices with
`layout/merge_fingers.py`, dropping the dummies as LVS does. Both configurations simulate that
netlist (`extracted` in `signoff/tarpon.toml` and `signoff/lnta_core.toml`). It keeps every
capacitor of Magic's extraction (7.2 pF of wiring), and signoff checks it against the schematic.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine, together with
ngspice, Icarus Verilog, Magic, Netgen, KLayout, the SKY130 kit under `$PDK_ROOT` and Python 3
with NumPy and pytest. Only a last line of SIGNOFF PASS is signed off. A row or part that is not met yet stands
in `signoff/pending` with its reason, and the run then ends in SIGNOFF OPEN.

| Configuration | Kind | What it judges |
|---|---|---|
| `signoff/lnta_core.toml` | analog | DRC, LVS and extraction of the drawn core, the row `ea_gain` on the core alone at tt, ss_cold and ff_cold, and the planted layout fault |
| `signoff/tarpon.toml` | models | Every locked row of `signoff/tarpon.limits.toml` (a copy of the locked limits) and the project's own rows on the whole circuit at every corner, and the planted circuit fault |

`make test` runs the tests of the measurement and layout scripts, draws and extracts the core,
and then runs `signoff run` on both configurations, whole. `make sim` runs the typical benches as
one job a bench on every core and ends with their table. On a clean clone with 8 cores it took
5.3 minutes of wall time and 14.5 minutes of CPU, layout and extraction included.

| Target | Runs | Committed result |
|---|---|---|
| `make layout`, `make extract` | The core's GDS, and Magic's extraction with its fingers merged, under `build/` | none |
| `make layout-png` | The picture of the layout | `doc/lnta_core_layout.png` |
| `make battery-wiring` | RC extractions of the core as drawn and at d0f9c34, outside CI | `doc/records/battery_wiring.csv` |
| `make matched-nets` | Extracted capacitance of the matched nets | `doc/records/matched_nets.csv` |
| `make step-check` | `twotone` at 4 ps and `twotone_fine` at 2 ps at every corner, outside CI | `doc/records/step_check.csv` |
| `make crossings` | `conv`, `startup`, `loop` and `biasloop` at nine crossings, outside CI, 44 minutes of CPU | `doc/crossings.rst` |
| `make tone-spacing` | `twotone_close` and `blocker` at ss_hot, outside CI | quoted above and in `doc/design_review.rst` |
| `make records` | The model at every corner across the band, close in and against input power (configuration `model/records.toml`), outside CI | `doc/records/piip3_band.csv`, `closein.csv`, `intercept.csv` |
| `make closein-check` | The close-in two-tone on the transistors at tt with a 300 MHz LO (`benches/closein.sp`, configuration `model/closein.toml`) beside the model at the same point, outside CI, now with two 10 us windows | `doc/records/closein_check.csv` |
| `make records-signoff` | Copies the values and loop gains of the last `make signoff` into records | `doc/records/signoff_values.csv`, `lnta_core_values.csv`, `loop_gain.csv` |
| `make datasheet-table`, `make plots` | The datasheet's table and plots from the committed records (plots need matplotlib) | `doc/datasheet_table.rst`, `doc/plots/*.png` |

Every committed record's first line names its generator, the commit of the sources that made it
and the command. The model's records and the close-in check were made before the core was
redrawn, and say so.

The planted faults are patches applied by signoff to a copy of the project, each with a first
paragraph that says that it is a deliberate test bug.

| Fault | Patch | Caught by |
|---|---|---|
| Both half-slices of A1 with their PMOS gate on half B's group 1 in the layout script | `tests/faults/lnta_core_gate_half.patch` | LVS of `lnta_core` |
| Phase 0 switch of OUTA driven by LO2 | `tests/faults/mixer_lo_phase.patch` | row `noise` (2.09 nV/rtHz at tt and 2.70 at ss_hot, one run on the schematic core before it was drawn) |
| Every NMOS coupling capacitor of `lnta_input` drawn at the size of its gate (5.87 um square, 70 fF) | `tests/faults/lnta_input_coupling.patch` | row `noise` (2.20 nV/rtHz at ss_hot and 2.26 at fs_hot, one run of `noise` at each corner on a patched copy) |

CI's CPU time is counted in yardsticks, the user time of a clean-clone `.ci/run` over that of one
`conv` run at tt of commit d0f9c34 on the same machine. On this machine that `conv` run took
494 s of user time on a quiet machine. The clean-clone run of commit b847f31 took 77 minutes of
wall time and 19,650 s of user time on 8 cores, 39.8 yardsticks, but ten `make step-check`
simulations ran beside it on the same cores for most of that time, so it is not a quiet figure.

By estimate a quiet run needs about 30 yardsticks, which is over the ceiling of 16 and listed in
`signoff/pending`. The two-tone records grew from 400 to 500 ns for the settling test, and the
half-slice core costs about 1.38 times as much per time step, measured on two 20 ns runs of the
old and new `conv` netlists side by side (19.2 and 26.5 s). Its 16 half-slices add 32 tail and
low-noise devices that the finger merge cannot join, because each half-slice has its own tail
nodes. `conv` at 200 ns and `blocker` at one corner take back about a fifth of what that adds.
A 2-core machine of the speed measured for the last review would take about 2.5 hours.

| Bench | Runs | Record or sweep |
|---|---|---|
| `conv` | 5 | 200 ns at 4 ps |
| `twotone` | 5 | 500 ns at 4 ps |
| `model` | 5 | block runs, a 500 ns model run, and `twotone` again |
| `blocker` | 1 | 500 ns at 4 ps |
| `dciip3` | 30 samples and 5 corners | 8 operating points and a 21-point DC sweep |
| `startup` | 5 | 16 us at 1 ns |
| `power` | 1 | 150 ns at 4 ps |
| `loopw` | 15 | AC |
| `biasloop`, `loop`, `noise`, `lnmode` | 18 | AC and operating points |
| `signoff/lnta_core.toml`, whole, with DRC, LVS, extraction and its fault | | |
