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

RESULTS_TABLE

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
python3 -m pip install numpy && make sim    # whole circuit at typical, one bench after another
bash .ci/run                                # installs what is missing, then make test
```

`make test` runs the measurement tests and then `signoff run signoff/tarpon.toml`, whole.
CI_TIME
