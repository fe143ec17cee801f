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

## Results

The figures below come from one `signoff run signoff/tarpon.toml` of this commit, on the
schematic (SPICE netlists with junction areas and estimated wire loads). No figure here is from
the model or an extracted layout, since neither exists yet. The bench and its printed name are
given in each row.

| Row (bench.figure) | Limit | tt | ss_hot | ss_cold | ff_cold | fs_hot |
|---|---|---|---|---|---|---|
| Conversion transconductance, mS (`conv.gc_ms`) | at least 8 | 11.9 | 9.9 | 11.3 | 13.8 | 10.1 |
| PIIP3, dBm (`twotone.piip3_dbm`) | at least 0 | 14.6 | 8.4 | 0.9 | 9.0 | 7.8 |
| Noise at 900 MHz, nV/rtHz (`noise.vn_nv`), an estimate from .noise | at most 2.0 | 1.32 | 1.70 | 1.13 | 1.08 | 1.67 |
| of which the next stage, nV/rtHz (`noise.vn_next_nv`) | | 0.44 | 0.56 | 0.37 | 0.36 | 0.57 |
| Bypass loop phase margin, deg (`loop.pm_deg`) | at least 50 | 76 | 75 | 68 | 78 | 83 |
| Replica servo loops, worst phase margin, deg (`biasloop.pm_deg`) | at least 50 | 87 | 88 | 89 | 86 | 87 |
| Start-up settling after the ramp, us (`startup.settle_us`) | at most 10 | 2.7 | 3.2 | 2.0 | 2.4 | 3.5 |
| Supply power, mW (`power.p_mw`) | at most 28 (tt) | 17.2 | | | | |
| Mp current of the weaker half, mA (`loop.mp_min_ma`) | at least 0.3 | 0.81 | 0.73 | 0.76 | 0.93 | 0.80 |
| Error amplifier distance from its range, V (`loop.ea_margin_v`) | at least 0.1 | 0.50 | 0.42 | 0.24 | 0.48 | 0.29 |
| Battery impedance at 40 MHz, ohm (`loop.zbatt_40m_ohm`), no limit | | 16.9 | 21.9 | 15.3 | 13.7 | 21.6 |
| Bypass loop at width codes 00, 01, 10, worst, deg (`loopw.pm_deg`) | at least 50 | 75 | 74 | 69 | 76 | 79 |
| Mp at width codes 00, 01, 10, weakest, mA (`loopw.mp_min_ma`) | at least 0.3 | 0.65 | 0.63 | 0.63 | 0.68 | 0.65 |
| Lowest Mp current with two -10 dBm tones, mA (`blocker.mp_low_ma`) | at least 0.1 | 0.46 | 0.46 | 0.40 | 0.51 | 0.56 |
| PIIP3 with two -10 dBm tones, dBm (`blocker.piip3_dbm`) | at least 0 | 16.3 | 11.2 | 2.0 | 16.6 | 10.2 |
| Mp in low-noise mode, mA (`lnmode.mp_min_ma`) | at least 0.3 | 0.90 | 0.78 | | 1.09 | |

The DC-derived PIIP3 over 30 fixed-seed mismatch samples at tt, each at the trim code with the
highest figure (`dciip3.piip3_dbm`), lies between 16.3 and 16.8 dBm (limit at least -2 dBm).

Two stretch rows are printed and gate nothing. PIIP3 at the worst corner is 0.9 dBm at ss_cold
against a stretch goal of +6 dBm, and the spread across the corners is 13.7 dB against 3 dB. The
agreement of the model with the transistors is not measured, because the model is not written
yet. Every open item is listed in `signoff/pending`, and the run ends in SIGNOFF OPEN.

## Blocks

| Block | File | Contents |
|---|---|---|
| `lnta_core` | `cells/lnta_core.spice` | Both halves (unit slices 1, 1 and 2 of four), Rp, Rn, tails, low-noise switches, MpA, MpB, CbyA, CbyB, error amplifier, averaging resistors |
| `battery_div` | `cells/battery_div.spice` | The two divider legs with the 3-bit tap trim, and Cff |
| `replica_bias` | `cells/replica_bias.spice` | 1/8 replica with its 75 uA reference pair, servo loops for VBN and VBP, start-up, error amplifier bias |
| `lnta_input` | `cells/lnta_input.spice` | Coupling capacitors, gate-bias resistors and the group switches |
| `mixer_4ph` | `cells/mixer_4ph.spice` | Eight nfet_01v8_lvt switches |
| `tarpon_lnta` | `cells/tarpon_lnta.spice` | Top level, the mode and trim drivers, and the joins of every loop through a wire estimate |

`tarpon_lnta_loops` in the same file holds every block with the loops open at port pairs
(EAOUT and MPGATE, NDRV and VBN, PDRV and VBP), so that the loop benches cut the loop at the
same place as the top level joins it.

## Ports of `tarpon_lnta`

| Port | Direction | Meaning |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| RFP, RFN | in | RF input, AC coupled, driven from 2 x 50 ohm in the testbenches |
| LO0 to LO3 | in | Four-phase 25% LO at VDD levels, phase n high from n/4 to (n+1)/4 of the period |
| BBIP, BBIN, BBQP, BBQN | out | Baseband currents into the next stage, DC near VDD/2 |
| IREF | in | 50 uA bias reference current into the pin |
| LIN | in | 1 linear mode, 0 low-noise mode |
| W1, W0 | in | Width code, slices on = 1 + W0 + 2 W1 of 4 |
| T2, T1, T0 | in | Battery trim code, nominal 100 |

LO0 connects OUTA to BBIP and OUTB to BBIN, LO1 connects OUTA to BBQP and OUTB to BBQN, LO2
connects OUTA to BBIN and OUTB to BBIP, and LO3 connects OUTA to BBQN and OUTB to BBQP.

## Testbenches

Every bench is a plain ngspice deck under `benches/`. Measurements that need an FFT, a fit or a
search are done by `benches/measure.py` after the run, and `tests/test_measure.py` holds their
tests.

| Bench | Prints | Circuit |
|---|---|---|
| `conv` | `gc_ms` | Whole circuit, 900 MHz LO, one tone at 920 MHz, -30 dBm |
| `twotone` | `piip3_dbm` | Whole circuit, tones at 880 and 920 MHz, -20 dBm each, FFT of I + jQ |
| `blocker` | `piip3_dbm`, `mp_low_ma` | As `twotone` with two -10 dBm tones |
| `dciip3` | `piip3_dbm` | Whole circuit, mixer held in phase 0, baseband nodes returned to VCM through 20 ohm, DC sweep of the per-half gate bias over +-100 mV, fifth-order fit, best of the 8 trim codes |
| `noise` | `vn_nv`, `vn_next_nv` | Whole circuit, .noise at 900 MHz with LO0 held high, source resistors noiseless |
| `loop` | `pm_deg`, `mp_min_ma`, `ea_margin_v`, `zbatt_40m_ohm` | Tian's probe between EAOUT and MPGATE |
| `loopw` | `pm_deg`, `mp_min_ma` | The `loop` deck at the width codes 00, 01 and 10 |
| `biasloop` | `pm_deg` | Tian's probe in each servo loop of the replica, the worst printed |
| `startup` | `settle_us` | VDD and IREF ramped from zero in 1 us, LO parked in phase 0, 1 ns steps |
| `power` | `p_mw` | Whole circuit with the LO running |
| `lnmode` | `mp_min_ma`, `idd_ma` | LIN = 0 at tt, ss_hot and ff_cold |

Start-up counts as settled when VBN, VBP, SP - SN of each half and both Mp currents stay within
5 mV, 5 mV, 10 mV and 60 uA of their values at the operating point of the same corner. The
operating point itself must have both Mp currents above 0.3 mA, so a bias that never starts
cannot pass as settled.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine, together with
ngspice and Python 3 with NumPy and pytest. `signoff run signoff/tarpon.toml` runs every bench at
every corner of `signoff/tarpon.limits.toml` (a copy of the locked limits) and judges each row.
Only a last line of SIGNOFF PASS is signed off. A row or part that is not met yet stands in
`signoff/pending` with its reason, and the run then ends in SIGNOFF OPEN.

On a fresh machine, from the project's root:

```
python3 -m pip install numpy && make sim    # whole circuit at typical, nominal devices
bash .ci/run                                # installs what is missing, then make test
```

`make test` runs the measurement tests and then `signoff run signoff/tarpon.toml`, whole.
On 8 cores a whole CI run on a clean clone took 15 minutes of wall time and 107 minutes of CPU.
With 2 cores it will take about four times as long.
