* loop: phase margin of the bypass loop, broken between EAOUT and MPGATE, and the battery impedance
.include $ROOT/cells/tarpon_lnta.spice
.include $ROOT/benches/next_stage.inc
.include $ROOT/benches/lo_park.inc

.param wcode=3 lin=1
.include $ROOT/benches/loops_fixture.inc
xwvbn NDRV VBN 0 tarpon_wire
xwvbp PDRV VBP 0 tarpon_wire

* probe after the wire, at the Mp gates
xwmp EAOUT MPW 0 tarpon_wire
vprobe MPGATE MPW dc 0 ac 0
iprobe 0 MPGATE dc 0 ac 0

* battery test current, out of SNA into SPA
ibatt SNA SPA dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* operating point: Mp current of each half, and the error amplifier output against its range
op
let mp_a_ma = @r.xdut.xwmpa.rw[i]*1000
let mp_b_ma = @r.xdut.xwmpb.rw[i]*1000
let eaout_v = v(eaout)
let mp_min_ma = mp_a_ma lt mp_b_ma ? mp_a_ma : mp_b_ma
let headroom_low = eaout_v - 0.5
let headroom_high = v(vdd) - 0.3 - eaout_v
let ea_margin_v = headroom_low lt headroom_high ? headroom_low : headroom_high
print mp_a_ma mp_b_ma eaout_v mp_min_ma ea_margin_v


* Tian's double injection
alter vprobe acmag = 1
ac dec 50 10k 10g
set vinj = $curplot
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 50 10k 10g
let v_vinj = {$vinj}.v(mpgate)
let i_vinj = {$vinj}.i(vprobe)
let v_iinj = v(mpgate)
let i_iinj = i(vprobe)
wrdata loop_bypass.dat v_vinj i_vinj v_iinj i_iinj
alter iprobe acmag = 0

* closed-loop battery impedance of half A
alter ibatt acmag = 1
ac dec 20 10meg 10g
let zbatt = abs(v(spa) - v(sna))
meas ac zbatt_40m_ohm find zbatt at=40meg
meas ac zbatt_1g8_ohm find zbatt at=1.8g
.endc
.end
