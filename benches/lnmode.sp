* lnmode: low-noise mode (LIN = 0), supply current and Mp current
.include $ROOT/cells/tarpon_lnta.spice
.include $ROOT/benches/next_stage.inc
.include $ROOT/benches/lo_park.inc

.param wcode=3 lin=0
.include $ROOT/benches/loops_fixture.inc
xwmp EAOUT MPGATE 0 tarpon_wire
xwvbn NDRV VBN 0 tarpon_wire
xwvbp PDRV VBP 0 tarpon_wire

.control
op
let mp_a_ma = @r.xdut.xwmpa.rw[i]*1000
let mp_b_ma = @r.xdut.xwmpb.rw[i]*1000
let mp_min_ma = mp_a_ma lt mp_b_ma ? mp_a_ma : mp_b_ma
let eaout_v = v(eaout)
let idd_ma = -i(vdd)*1000
print mp_a_ma mp_b_ma mp_min_ma eaout_v idd_ma
.endc
.end
