* closein: PIIP3 with both tones above the LO, at fLO + 0.5 and fLO + 0.7 MHz, -20 dBm each
.include $ROOT/cells/tarpon_lnta.spice
.include $ROOT/benches/next_stage.inc
.include $ROOT/benches/fixture.inc
* LO at the bottom of the band, where a run costs least
.param flo=300meg
.include $ROOT/benches/lo_smooth.inc

vdd VDD 0 {vdd}
iref VDD IREF 50u

* -20 dBm a tone differential at the pins (44.7 mV peak), from 2 x 50 ohm
vrfp RFPS RFP1 sin(0 22.4m {flo+0.5meg})
vrfp2 RFP1 0 sin(0 22.4m {flo+0.7meg})
vrfn RFNS RFN1 sin(0 -22.4m {flo+0.5meg})
vrfn2 RFN1 0 sin(0 -22.4m {flo+0.7meg})
rsp RFPS RFP 50
rsn RFNS RFN 50

xdut VDD 0 RFP RFN LO0 LO1 LO2 LO3 BBIP BBIN BBQP BBQN IREF LIN W1 W0 T2 T1 T0 tarpon_lnta

.control
save v(rfp) v(rfn) i(vsip) i(vsin) i(vsqp) i(vsqn)
+ @r.xdut.xloops.xwmpa.rw[i]
+ @r.xdut.xloops.xwmpb.rw[i]

* 1 us to settle, then two 10 us windows for the spectrum's 0.1 MHz bins, the first to show that
* the last has settled. The LO has no
* breakpoints, and with a 10 ps limit nearly every step is the limit, so each LO edge is sampled
* alike. From 15 ps on, the error control cuts steps at some edges, the sampled edges wander
* from period to period, and in a 1 us run with the tones 5 and 7 MHz from the LO the spectrum
* floor came within 20 dB of the products.
tran 10p 21u 0.99u 10p
let vrf = v(rfp) - v(rfn)
let ii = i(vsip) - i(vsin)
let iq = i(vsqp) - i(vsqn)
set wr_singlescale
set wr_vecnames
wrdata rf.dat vrf ii iq

* battery over the last window
meas tran mpa avg @r.xdut.xloops.xwmpa.rw[i] from=11u to=21u
meas tran mpb avg @r.xdut.xloops.xwmpb.rw[i] from=11u to=21u
meas tran mpa_low min @r.xdut.xloops.xwmpa.rw[i] from=11u to=21u
meas tran mpb_low min @r.xdut.xloops.xwmpb.rw[i] from=11u to=21u
let mp_a_ma = mpa*1000
let mp_b_ma = mpb*1000
let mp_low_ma = mpa_low lt mpb_low ? mpa_low*1000 : mpb_low*1000
print mp_a_ma mp_b_ma mp_low_ma
.endc
.end
