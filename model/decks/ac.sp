* model block run: AC of the whole circuit about its operating point, LO parked in phase 0
.include $ROOT/cells/tarpon_lnta.spice
.include $ROOT/benches/next_stage.inc
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/lo_park.inc

vdd VDD 0 {vdd}
iref VDD IREF 50u

* unit differential source, half on each side
vrfp RFPS 0 dc 0 ac 0
vrfn RFNS 0 dc 0 ac 0
rsp RFPS RFP 50
rsn RFNS RFN 50

* loops closed through their wires, with the battery nodes of half A as ports
xdut VDD 0 RFP RFN LO0 LO1 LO2 LO3 BBIP BBIN BBQP BBQN IREF LIN W1 W0 T2 T1 T0
+ EAOUT MPGATE NDRV VBN PDRV VBP VBN VBP VBN VBP SPA SNA tarpon_lnta_loops
xwmp EAOUT MPGATE 0 tarpon_wire
xwvbn NDRV VBN 0 tarpon_wire
xwvbp PDRV VBP 0 tarpon_wire

* battery test current, out of SNA into SPA
ibatt SNA SPA dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* input network, from the source to the pins and to the gates of half A
alter vrfp acmag = 0.5
alter vrfn acmag = 0.5
alter vrfn acphase = 180
ac dec 20 $input_low $input_high
let pins = v(rfp) - v(rfn)
let nmos_gate = v(xdut.gna0)
let pmos_gate = v(xdut.gpa0)
wrdata input.dat pins nmos_gate pmos_gate
alter vrfp acmag = 0
alter vrfn acmag = 0

* bypass loop, from the mean battery voltage of the halves to the pass device gates
alter ibatt acmag = 1
ac dec 20 $loop_low $loop_high
let battery = (v(spa) - v(sna) + v(xdut.spb) - v(xdut.snb)) / 2
let gate = v(mpgate)
wrdata loop.dat battery gate
.endc
.end
