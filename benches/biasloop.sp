* biasloop: phase margin of the replica's servo loops, each broken between its amplifier and its gates
.include $ROOT/cells/tarpon_lnta.spice
.include $ROOT/benches/next_stage.inc
.include $ROOT/benches/lo_park.inc

.param wcode=3 lin=1
.include $ROOT/benches/loops_fixture.inc
xwmp EAOUT MPGATE 0 tarpon_wire

* probes after the wires, at VBN and VBP
xwvbn NDRV NDRW 0 tarpon_wire
vprobe_n VBN NDRW dc 0 ac 0
iprobe_n 0 VBN dc 0 ac 0
xwvbp PDRV PDRW 0 tarpon_wire
vprobe_p VBP PDRW dc 0 ac 0
iprobe_p 0 VBP dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* operating point: Mp current of each half and the error amplifier output
op
let mp_a_ma = @r.xdut.xwmpa.rw[i]*1000
let mp_b_ma = @r.xdut.xwmpb.rw[i]*1000
let eaout_v = v(eaout)
print mp_a_ma mp_b_ma eaout_v


* Tian's double injection, loop N
alter vprobe_n acmag = 1
ac dec 50 100 10g
set vinj = $curplot
alter vprobe_n acmag = 0
alter iprobe_n acmag = 1
ac dec 50 100 10g
let v_vinj = {$vinj}.v(vbn)
let i_vinj = {$vinj}.i(vprobe_n)
let v_iinj = v(vbn)
let i_iinj = i(vprobe_n)
wrdata loop_vbn.dat v_vinj i_vinj v_iinj i_iinj
alter iprobe_n acmag = 0

* loop P
alter vprobe_p acmag = 1
ac dec 50 100 10g
set vinj = $curplot
alter vprobe_p acmag = 0
alter iprobe_p acmag = 1
ac dec 50 100 10g
let v_vinj = {$vinj}.v(vbp)
let i_vinj = {$vinj}.i(vprobe_p)
let v_iinj = v(vbp)
let i_iinj = i(vprobe_p)
wrdata loop_vbp.dat v_vinj i_vinj v_iinj i_iinj
alter iprobe_p acmag = 0
.endc
.end
