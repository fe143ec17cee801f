* phases: baseband pins of each half with each LO phase parked, and the input network's transfer
.include $ROOT/cells/tarpon_lnta.spice
.include $ROOT/benches/next_stage.inc
.include $ROOT/benches/fixture.inc

vdd VDD 0 {vdd}
iref VDD IREF 50u

* differential source, 50 ohm a side
vrfp RFPS 0 dc 0 ac 0.5
vrfn RFNS 0 dc 0 ac 0.5 180
rsp RFPS RFP 50
rsn RFNS RFN 50

* LO, one phase at a time raised to VDD through its 50 ohm source
.csparam vhigh={vdd}
vlo0 LOS0 0 0
vlo1 LOS1 0 0
vlo2 LOS2 0 0
vlo3 LOS3 0 0
rlo0 LOS0 LO0 50
rlo1 LOS1 LO1 50
rlo2 LOS2 LO2 50
rlo3 LOS3 LO3 50

xdut VDD 0 RFP RFN LO0 LO1 LO2 LO3 BBIP BBIN BBQP BBQN IREF LIN W1 W0 T2 T1 T0 tarpon_lnta

.save v(rfp) v(rfn) i(vsip) i(vsin) i(vsqp) i(vsqn)
+ v(xdut.xloops.gna0) v(xdut.xloops.gna1) v(xdut.xloops.gna2)
+ v(xdut.xloops.gpa0) v(xdut.xloops.gpa1) v(xdut.xloops.gpa2)
+ v(xdut.xloops.gnb0) v(xdut.xloops.gnb1) v(xdut.xloops.gnb2)
+ v(xdut.xloops.gpb0) v(xdut.xloops.gpb1) v(xdut.xloops.gpb2)

.control
set wr_singlescale
set wr_vecnames

* Each phase needs its own operating point, since the parked switches set the DC path of
* OUTA and OUTB. ngspice's lin sweep of two points gives only the first, hence three.
* A failed ac would leave the last phase's plot current and write it again, so the plots are
* destroyed first and a missing one gives an error, which voids the run.
foreach phase 0 1 2 3
  destroy all
  alter vlo$phase dc = vhigh
  ac lin 3 900meg 960meg

  let rfp = v(rfp)
  let rfn = v(rfn)
  let bbip = i(vsip)
  let bbin = i(vsin)
  let bbqp = i(vsqp)
  let bbqn = i(vsqn)
  let gna0 = v(xdut.xloops.gna0)
  let gna1 = v(xdut.xloops.gna1)
  let gna2 = v(xdut.xloops.gna2)
  let gpa0 = v(xdut.xloops.gpa0)
  let gpa1 = v(xdut.xloops.gpa1)
  let gpa2 = v(xdut.xloops.gpa2)
  let gnb0 = v(xdut.xloops.gnb0)
  let gnb1 = v(xdut.xloops.gnb1)
  let gnb2 = v(xdut.xloops.gnb2)
  let gpb0 = v(xdut.xloops.gpb0)
  let gpb1 = v(xdut.xloops.gpb1)
  let gpb2 = v(xdut.xloops.gpb2)
  wrdata phase{$phase}.dat rfp rfn bbip bbin bbqp bbqn gna0 gna1 gna2 gpa0 gpa1 gpa2 gnb0 gnb1 gnb2 gpb0 gpb1 gpb2

  alter vlo$phase dc = 0
end
.endc
.end
