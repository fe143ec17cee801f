* blocker: two strong tones at 880 and 920 MHz, -10 dBm each, 900 MHz LO
.include $ROOT/cells/tarpon_lnta.spice
.include $ROOT/benches/next_stage.inc
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/lo_run.inc

vdd VDD 0 {vdd}
iref VDD IREF 50u

* -10 dBm a tone differential at the pins (141 mV peak), from 2 x 50 ohm
vrfp RFPS RFP1 sin(0 70.7m 880meg)
vrfp2 RFP1 0 sin(0 70.7m 920meg)
vrfn RFNS RFN1 sin(0 -70.7m 880meg)
vrfn2 RFN1 0 sin(0 -70.7m 920meg)
rsp RFPS RFP 50
rsn RFNS RFN 50

.param record_end=500n
.param tran_step=4p
.include $ROOT/benches/rf_run.inc
.end
