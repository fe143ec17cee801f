* twotone_close: PIIP3 with the tones closer in, 900 MHz LO, tones at 890 and 910 MHz, tone level from a parameter
.include $ROOT/cells/tarpon_lnta.spice
.include $ROOT/benches/next_stage.inc
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/lo_run.inc

vdd VDD 0 {vdd}
iref VDD IREF 50u

* At -20 dBm the products at +-30 MHz lie in the spectrum floor, so the tone level is a
* parameter, the power of each tone at the pins in 100 ohm.
.param level=-10
.param side={sqrt(2*100*1e-3*pwr(10,level/10))/2}
vrfp RFPS RFP1 sin(0 {side} 890meg)
vrfp2 RFP1 0 sin(0 {side} 910meg)
vrfn RFNS RFN1 sin(0 {-side} 890meg)
vrfn2 RFN1 0 sin(0 {-side} 910meg)
rsp RFPS RFP 50
rsn RFNS RFN 50

.param record_end=500n
.param tran_step=4p
.include $ROOT/benches/rf_run.inc
.end
