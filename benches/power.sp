* power: supply power in linear mode with the LO running and no RF
.include $ROOT/cells/tarpon_lnta.spice
.include $ROOT/benches/next_stage.inc
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/lo_run.inc

vdd VDD 0 {vdd}
iref VDD IREF 50u

* RF source idle, still 2 x 50 ohm
rsp RFP 0 50
rsn RFN 0 50

.include $ROOT/benches/rf_run.inc
.end
