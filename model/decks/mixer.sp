* model block run: one mixer switch of phase 0 against its drain-source and baseband voltages
.options reltol=1e-5 abstol=1e-12 vntol=1e-9 rshunt=1e12

vdd VDD 0 {vdd}
vlo0 LO0 0 {vdd}
vlo1 LO1 0 0
vlo2 LO2 0 0
vlo3 LO3 0 0

* phase 0 joins OUTA to BBIP; every other node rests at the baseband level
vsw OUTA BBIP 0
vbb BBIP 0 $vbb0
vbn BBIN 0 $vbb0
vqp BBQP 0 $vbb0
vqn BBQN 0 $vbb0
voutb OUTB 0 $vbb0

xmixer 0 OUTA OUTB LO0 LO1 LO2 LO3 BBIP BBIN BBQP BBQN mixer_4ph

.control
set wr_singlescale
set wr_vecnames
dc vsw $sw_low $sw_high $sw_step vbb $bb_low $bb_high $bb_step
let vds = v(outa) - v(bbip)
let vs = v(bbip)
let current = -i(vsw)
wrdata switch.dat vds vs current

* capacitance of OUTA beside the switch's conductance
alter vbb dc = $vbb0
alter vsw acmag = 1
ac lin 1 $cap_frequency $cap_frequency
let out = -i(vsw)
wrdata mixer_from_out.dat out
.endc
.end
