* mixer_ron: on-resistance of each mixer switch in its phase, outputs near 0.4 VDD

.param lo_phase=0

vdd VDD 0 {vdd}

* baseband pins at the next stage's common mode
vbbip BBIP 0 {0.4*vdd}
vbbin BBIN 0 {0.4*vdd}
vbbqp BBQP 0 {0.4*vdd}
vbbqn BBQN 0 {0.4*vdd}

* 100 uA into each output, about 1 mV across a switch
iouta 0 OUTA 100u
ioutb 0 OUTB 100u

* the phase in lo_phase high, through the LO's 50 ohm source
vlo0 LOS0 0 {lo_phase == 0 ? vdd : 0}
vlo1 LOS1 0 {lo_phase == 1 ? vdd : 0}
vlo2 LOS2 0 {lo_phase == 2 ? vdd : 0}
vlo3 LOS3 0 {lo_phase == 3 ? vdd : 0}
rlo0 LOS0 LO0 50
rlo1 LOS1 LO1 50
rlo2 LOS2 LO2 50
rlo3 LOS3 LO3 50

xdut 0 OUTA OUTB LO0 LO1 LO2 LO3 BBIP BBIN BBQP BBQN mixer_4ph

* A failed operating point would leave the vectors of the phase before, so every phase checks
* that its own LO is the one high, that each output sits within 10 mV of 0.4 VDD and that its
* switch carries the output's current. ron_ohm is printed only when all four phases pass.
.control
let worst = 0
let failures = 0
foreach phase 0 1 2 3
  if $phase eq 0
    set pin_a = bbip
    set pin_b = bbin
  end
  if $phase eq 1
    set pin_a = bbqp
    set pin_b = bbqn
  end
  if $phase eq 2
    set pin_a = bbin
    set pin_b = bbip
  end
  if $phase eq 3
    set pin_a = bbqn
    set pin_b = bbqp
  end
  alterparam lo_phase = $phase
  reset
  op

  let lo_high = v(lo$phase)
  let lo_sum = v(lo0) + v(lo1) + v(lo2) + v(lo3)
  let bias = 0.4*v(vdd)
  if abs(lo_high - v(vdd)) gt 1e-3 or abs(lo_sum - lo_high) gt 1e-3
    echo "mixer_ron: phase $phase did not have LO$phase alone high"
    let const.failures = const.failures + 1
  end
  if abs(v(outa) - bias) gt 10e-3 or abs(v(outb) - bias) gt 10e-3
    echo "mixer_ron: phase $phase left an output over 10 mV from 0.4 VDD"
    let const.failures = const.failures + 1
  end
  if abs(i(v$pin_a) - 100e-6) gt 1e-6 or abs(i(v$pin_b) - 100e-6) gt 1e-6
    echo "mixer_ron: phase $phase switches do not carry the output current"
    let const.failures = const.failures + 1
  end

  let r_a = (v(outa) - v($pin_a))/i(v$pin_a)
  let r_b = (v(outb) - v($pin_b))/i(v$pin_b)
  echo ron_sw{$phase}a = $&r_a
  echo ron_sw{$phase}b = $&r_b
  if r_a gt const.worst
    let const.worst = r_a
  end
  if r_b gt const.worst
    let const.worst = r_b
  end
end
if failures eq 0
  let ron_ohm = worst
  print ron_ohm
else
  echo "mixer_ron: $&failures checks failed, no ron_ohm"
end
.endc
.end
