* core_ea: error amplifier gain of lnta_core alone, slices off, loop open at EAOUT

vdd VDD 0 {vdd}
iba VDD IBA 50u

* taps near 0.45 VDD, 1 V differential for AC
vx X 0 dc {0.45*vdd} ac 0.5
vy Y 0 dc {0.45*vdd} ac 0.5 180

* slices off: input gates at their off rails, switched tails and low-noise switches off;
* the group 0 tails stay on and hold the battery nodes near the rails through Rp and Rn
vout_a OUTA 0 {vdd/2}
vout_b OUTB 0 {vdd/2}

xdut VDD 0 0 0 0 VDD VDD VDD 0 0 0 VDD VDD VDD OUTA OUTB 0 0 VDD VDD 0 VDD
+ SPA SNA SPB SNB SNA SNB SP SN X Y IBA EAOUT EAOUT lnta_core

.control
op
let eaout_v = v(eaout)
let spa_v = v(spa)
let sna_v = v(sna)
print eaout_v spa_v sna_v
ac dec 10 1 1g
meas ac ea_gain_db find vdb(eaout) at=100
meas ac ea_ugf_hz when vdb(eaout)=0
.endc
.end
