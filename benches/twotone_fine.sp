* twotone_fine: the twotone bench at half its time step, outside CI
.include $ROOT/cells/tarpon_lnta.spice
.include $ROOT/benches/next_stage.inc
.include $ROOT/benches/fixture.inc

* The LO is the breakpoint-free form of the twotone bench's PULSE LO, with the same 30 ps edges
* behind the same 50 ohm, because at 2 ps the PULSE LO stopped every run at 481.7 ns with
* 'Timestep too small'.
.param flo=900meg
.include $ROOT/benches/lo_smooth.inc

vdd VDD 0 {vdd}
iref VDD IREF 50u

* -20 dBm a tone differential at the pins (44.7 mV peak), from 2 x 50 ohm
vrfp RFPS RFP1 sin(0 22.4m 880meg)
vrfp2 RFP1 0 sin(0 22.4m 920meg)
vrfn RFNS RFN1 sin(0 -22.4m 880meg)
vrfn2 RFN1 0 sin(0 -22.4m 920meg)
rsp RFPS RFP 50
rsn RFNS RFN 50

.param record_end=500n
.param tran_step=2p
.include $ROOT/benches/rf_run.inc
.end
