* startup: supply ramp from zero in 1 us, LO parked in phase 0, settling of the bias and battery
.include $ROOT/cells/tarpon_lnta.spice
.include $ROOT/benches/next_stage.inc
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/lo_park.inc

* The reference current ramps with the supply, as a bandgap's would.
vdd VDD 0 dc {vdd} pwl(0 0 1u {vdd})
iref VDD IREF dc 50u pwl(0 0 1u 50u)
rsp RFP 0 50
rsn RFN 0 50

* KLU: see rf_run.inc
.options klu

xdut VDD 0 RFP RFN LO0 LO1 LO2 LO3 BBIP BBIN BBQP BBQN IREF LIN W1 W0 T2 T1 T0 tarpon_lnta

.control
save v(xdut.vbn) v(xdut.vbp) v(xdut.spa) v(xdut.sna) v(xdut.xloops.spb) v(xdut.xloops.snb)
+ @r.xdut.xloops.xwmpa.rw[i]
+ @r.xdut.xloops.xwmpb.rw[i]
set wr_singlescale
set wr_vecnames

* working point at full supply
op
let vbn = v(xdut.vbn)
let vbp = v(xdut.vbp)
let batta = v(xdut.spa) - v(xdut.sna)
let battb = v(xdut.xloops.spb) - v(xdut.xloops.snb)
let mpa = @r.xdut.xloops.xwmpa.rw[i]
let mpb = @r.xdut.xloops.xwmpb.rw[i]
wrdata startup_op.dat vbn vbp batta battb mpa mpb

* ramp
tran 1n 16u 0 1n
let vbn = v(xdut.vbn)
let vbp = v(xdut.vbp)
let batta = v(xdut.spa) - v(xdut.sna)
let battb = v(xdut.xloops.spb) - v(xdut.xloops.snb)
let mpa = @r.xdut.xloops.xwmpa.rw[i]
let mpb = @r.xdut.xloops.xwmpb.rw[i]
wrdata startup.dat vbn vbp batta battb mpa mpb
.endc
.end
