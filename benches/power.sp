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

* KLU: see rf_run.inc
.options klu

xdut VDD 0 RFP RFN LO0 LO1 LO2 LO3 BBIP BBIN BBQP BBQN IREF LIN W1 W0 T2 T1 T0 tarpon_lnta

* The bias does not wait for the baseband poles, so 100 ns settle and a 50 ns window of
* whole LO periods are enough for the mean supply current.
.control
save i(vdd) v(vdd)
tran 4p 150n 0 4p
meas tran idd avg i(vdd) from=100n to=150n
meas tran vsupply avg v(vdd) from=100n to=150n
meas tran idd_early avg i(vdd) from=50n to=100n
let p_mw = -idd*vsupply*1000
let drift_pct = 100*abs(idd - idd_early)/abs(idd)
print p_mw drift_pct
.endc
.end
