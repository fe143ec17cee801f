* conv: conversion transconductance, 900 MHz LO, one tone at 920 MHz, -30 dBm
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
.end
