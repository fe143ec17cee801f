* noise: input-referred differential noise at 900 MHz, linear mode, mixer held in phase 0
.include $ROOT/cells/tarpon_lnta.spice
.include $ROOT/benches/next_stage.inc
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/lo_park.inc

vdd VDD 0 {vdd}
iref VDD IREF 50u

* One floating source, so that .noise has a single input. Its resistors are noiseless
* because the figure is the circuit's own noise.
vrf RFPS RFNS dc 0 ac 1
rsp RFPS RFP 50 noisy=0
rsn RFNS RFN 50 noisy=0
rdc RFNS 0 1g noisy=0

xdut VDD 0 RFP RFN LO0 LO1 LO2 LO3 BBIP BBIN BBQP BBQN IREF LIN W1 W0 T2 T1 T0 tarpon_lnta

.control
set wr_singlescale
set wr_vecnames

* gain from the source to the pins
ac lin 1 900meg 900meg
let hpin = abs(v(rfp) - v(rfn))
wrdata noise_gain.dat hpin

* The post script refers the noise to the pins and takes the next stage's share from
* the contributions of the xns resistors.
noise v(bbipl, bbinl) vrf lin 1 900meg 900meg 1
setplot noise1
wrdata noise_parts.dat all
.endc
.end
