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
stage. A next stage whose common mode sits 30 mV above 0.4 VDD lowers PIIP3 by more than 0.4 dB
at ss_cold, so its common-mode loop should hold 0.4 VDD closely (design notes, "Baseband
common-mode tolerance").

## Results

Two blocks are drawn: `lnta_core` (the inverter halves, the battery, its error amplifier and the
compensation) and `mixer_4ph` (the eight switches). Each is signed off on its own by
`signoff/lnta_core.toml` and `signoff/mixer_4ph.toml` (DRC, LVS, extraction and one row on the
block alone). `lnta_input`, `battery_div` and `replica_bias` are schematics, simulated with
junction areas and estimated wire loads.

The figures below come from one `bash .ci/run` on a clean clone of commit ae58809 (see
`doc/results.rst`). Both drawn blocks ended in SIGNOFF PASS, and `signoff/tarpon.toml` in SIGNOFF
OPEN, with 22 of its 23 rows met and the one open row, `noise_running`, listed in
`signoff/pending`. Every figure of `signoff/tarpon.toml` is from the whole circuit with
`lnta_core` and `mixer_4ph` simulated from their extracted layouts (capacitance only, fingers
merged) and the other three blocks from their schematics. signoff's own tables call such a mixed
netlist the schematic. `make records-signoff` copied this run's values into `doc/records`.

The run took 12.6 minutes of wall time and 3,195 s of user CPU on 8 cores, 12.3 times one `conv`
run of commit d0f9c34 timed right after it on the same machine (258.8 s, the yardstick; the
ceiling is 16). A second clean-clone run, of commit 1b66724, took 3,697 s against a yardstick of
237.8 s, which is 15.5. By bench, as the time from the first to the last file of each run of
ae58809, summed:

| Bench | Runs | Seconds |
|---|---|---|
| `twotone` (transistors, then the model) | 5 | 1440 |
| `conv` (with the running mixer's noise) | 5 | 538 |
| `dciip3` | 35 | 424 |
| `blocker` | 1 | 263 |
| `startup` | 5 | 128 |
| `power` | 1 | 75 |
| `loopw`, `biasloop`, `loop`, `phases`, `noise`, `lnmode` | 38 | 98 |

The rest is the unit tests (73 s), the layouts and their extraction, the two drawn blocks' own
configurations and the planted faults (see `doc/testbenches.rst`).

| Row (bench.figure) | Limit | tt | ss_hot | ss_cold | ff_cold | fs_hot |
|---|---|---|---|---|---|---|
| Conversion transconductance, mS (`conv.gc_ms`) | at least 8 | 11.6 | 10.0 | 12.0 | 13.1 | 10.2 |
| PIIP3, dBm (`twotone.piip3_dbm`) | at least 0 | 17.5 | 18.2 | 17.1 | 18.3 | 18.3 |
| Core DC-derived PIIP3 at the trimmed code, dBm (`dciip3.piip3_dbm`) | at least 0 | 18.3 | 17.3 | 17.0 | 18.4 | 17.2 |
| Noise at 900 MHz, nV/rtHz (`noise.vn_nv`), an estimate from .noise with phase 0 held | at most 2.0 | 1.40 | 1.77 | 1.17 | 1.16 | 1.77 |
| Running-mixer noise, the IP's part, nV/rtHz (`conv.vn_ip_nv`), an estimate folded from .noise, not met | at most 1.8 | 2.37 | 3.01 | 1.99 | 1.96 | 3.03 |
| Running-mixer noise, the next stage's part, nV/rtHz (`conv.vn_next_nv`), no limit | | 1.12 | 1.37 | 0.90 | 0.95 | 1.44 |
| Worst LO phase's share at its own pins (`phases.pin_share`) | at least 0.9 | 0.999 | 1.000 | 0.998 | 0.999 | 1.000 |
| Pins to the NMOS gates at 960 MHz, V/V (`phases.nmos_gate`) | at least 0.8 | 0.86 | 0.87 | 0.87 | 0.84 | 0.86 |
| Pins to the PMOS gates at 960 MHz, V/V (`phases.pmos_gate`) | at least 0.8 | 0.94 | 0.95 | 0.95 | 0.94 | 0.94 |
| Bypass loop phase margin, deg (`loop.pm_deg`) | at least 50 | 79 | 78 | 72 | 82 | 86 |
| Bypass loop crossover, MHz (`loop.ugf_mhz`), no limit | | 61 | 49 | 77 | 73 | 42 |
| Battery impedance at 40 MHz, ohm (`loop.zbatt_40m_ohm`), no limit | | 18.3 | 24.0 | 16.4 | 14.7 | 23.7 |
| Replica servo loops, worst phase margin, deg (`biasloop.pm_deg`) | at least 50 | 88 | 88 | 90 | 87 | 87 |
| Start-up settling after the ramp, us (`startup.settle_us`) | at most 10 | 3.2 | 3.6 | 2.4 | 2.9 | 3.9 |
| Supply power, mW (`power.p_mw`) | at most 28 (tt) | 17.2 | | | | |
| Mp current of the weaker half, mA (`loop.mp_min_ma`) | at least 0.3 | 0.81 | 0.73 | 0.75 | 0.93 | 0.80 |
| Error amplifier distance from its range, V (`loop.ea_margin_v`) | at least 0.1 | 0.50 | 0.42 | 0.24 | 0.48 | 0.29 |
| Bypass loop at width codes 00, 01, 10, worst, deg (`loopw.pm_deg`) | at least 50 | 75 | 75 | 70 | 76 | 79 |
| Mp at width codes 00, 01, 10, weakest, mA (`loopw.mp_min_ma`) | at least 0.3 | 0.65 | 0.63 | 0.63 | 0.68 | 0.65 |
| Lowest Mp current with two -10 dBm tones, mA (`blocker.mp_low_ma`) | at least 0.1 | | | 0.36 | | |
| PIIP3 with two -10 dBm tones, dBm (`blocker.piip3_dbm`) | at least 0 | | | 16.9 | | |
| Mp in low-noise mode, mA (`lnmode.mp_min_ma`) | at least 0.3 | 0.90 | 0.78 | | 1.09 | |
| Model PIIP3 against the transistors, dB (`twotone.piip3_error_db`) | at most 1.5 | 0.45 | 0.18 | 0.85 | 0.95 | 0.04 |
| Mixer switch on-resistance, mixer alone, ohm (`ron.ron_ohm`, `signoff/mixer_4ph.toml`) | at most 15 | 3.5 | | 3.9 | 2.1 | |

## Running it

On a fresh machine, from the project's root:

```
make sim        # whole circuit at typical, nominal devices, with a results table
bash .ci/run    # installs what is missing, then make test
```

make creates a Python environment with NumPy and pytest in `build/venv` on first use and runs
every script in it, because a distribution's own `python3` refuses pip installs (PEP 668). It
needs `python3 -m venv` (Debian's python3-venv), which `.ci/run` installs where it is missing.

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice,
Icarus Verilog 13 (Icarus 12 refuses a `break` in the model), Magic, Netgen, KLayout, the SKY130
kit under `$PDK_ROOT` and Python 3 with its venv module. signoff judges what the project has built
against the specification's limits and builds nothing itself. Its last line is its verdict
(SIGNOFF PASS, OPEN, PARTIAL, FAIL or ERROR). Only a last line of SIGNOFF PASS is signed off. A
row or part that is not met yet stands in `signoff/pending` with its reason, and the run then ends
in SIGNOFF OPEN.

## Documents

| Document | What it holds |
|---|---|
| `doc/datasheet.rst` | The datasheet, with pins, modes, operating range, the table of every row at every corner (generated from the records in `doc/records`) and the plots in `doc/plots`. Every figure names the views of the run that made it, or the model. |
| `doc/blocks.rst` | The blocks and their netlists, the ports of `tarpon_lnta` and the battery trim rule |
| `doc/testbenches.rst` | Every testbench and what it prints, the spectrum measurement, record lengths, settling rules and CI's CPU time |
| `doc/model.rst` | The real-number model, its coefficients, its agreement with the transistors and its records across the band |
| `doc/layout.rst` | The drawn core and mixer, their wiring records and the finger merge of their extractions |
| `doc/results.rst` | The CI run behind the results table, with its verdicts, mismatch, stretch rows and the runs outside CI |
| `doc/signoff.rst` | The sign-off configurations, the Python environment, the make targets, the step record and the planted faults |
| `doc/crossings.rst` | The generated record of the supply and temperature crossings |
| `doc/design_notes.rst` | Failures met while the design was built, with their causes and fixes |
| `doc/design_review.rst` | The reviews of the plan and of the design |
| `signoff/pending` | Rows and parts that are not met yet, with their reasons |
