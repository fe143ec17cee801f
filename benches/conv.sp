* conv: conversion transconductance, 900 MHz LO, one tone at 920 MHz, -30 dBm, then the noise that the running mixer folds
.include $ROOT/cells/tarpon_lnta.spice
.include $ROOT/benches/next_stage.inc
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/lo_run.inc

vdd VDD 0 {vdd}
iref VDD IREF 50u

* -30 dBm differential at the pins (14.1 mV peak), from 2 x 50 ohm
vrfp RFPS 0 sin(0 7.07m 920meg)
vrfn RFNS 0 sin(0 -7.07m 920meg)
rsp RFPS RFP 50
rsn RFNS RFN 50

* The fundamental settles within 0.01 dB by 200 ns, two windows of the record.
.param record_end=200n
.param tran_step=4p
.include $ROOT/benches/rf_run.inc

* Differential current probe at the next stage's nodes, the input of the noise analysis. It
* carries nothing in the transient.
iprobe BBINL BBIPL dc 0 ac 1
.csparam lo_high={vdd}

.control
* KLU breaks .noise, so the solver goes back to the default for it, and the transient's save
* list is dropped, or the noise plot would hold only those vectors.
option sparse
delete all

* phase 0 parked: LO0 high, the other phases at their PULSE start, which is low
alter vlo0 dc = $&lo_high

* odd LO harmonics 1 to 7
noise v(bbipl, bbinl) iprobe lin 4 900meg 6300meg 1
setplot noise1
wrdata noise_fold.dat all
.endc
.end
