* model block run: operating point of the whole circuit, LO parked in phase 0
.include $ROOT/cells/tarpon_lnta.spice
.include $ROOT/benches/next_stage.inc
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/lo_park.inc

vdd VDD 0 {vdd}
iref VDD IREF 50u
rsp RFP 0 50
rsn RFN 0 50

xdut VDD 0 RFP RFN LO0 LO1 LO2 LO3 BBIP BBIN BBQP BBQN IREF LIN W1 W0 T2 T1 T0 tarpon_lnta

.control
op
let vdd_v = v(vdd)
let vcm_v = v(vcm)
let vgn_v = v(xdut.xloops.gna0)
let vgp_v = v(xdut.xloops.gpa0)
let vsn_v = v(xdut.sna)
let vsp_v = v(xdut.spa)
let vout_v = v(xdut.xloops.outa)
let vbb_v = v(bbip)
let vmg_v = v(xdut.mpgate)
let vmpd_v = v(xdut.xloops.mpda)
let imp_a = @r.xdut.xloops.xwmpa.rw[i]
let vsnb_v = v(xdut.xloops.snb)
let vspb_v = v(xdut.xloops.spb)
let voutb_v = v(xdut.xloops.outb)
print vdd_v vcm_v vgn_v vgp_v vsn_v vsp_v vout_v vbb_v vmg_v vmpd_v imp_a vsnb_v vspb_v voutb_v
.endc
.end
