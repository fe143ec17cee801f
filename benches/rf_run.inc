* whole circuit with the LO running, recorded up to record_end at steps of tran_step: rf.dat holds
* the RF pins and the baseband currents, bias.dat the bias of the same run

.csparam record_end={record_end}
.csparam tran_step={tran_step}

* KLU gave the same transient figures as the default solver at every corner where they are
* judged (doc/records/klu_check.csv). It breaks .noise, so it stays out of the AC and noise decks.
.options klu

xdut VDD 0 RFP RFN LO0 LO1 LO2 LO3 BBIP BBIN BBQP BBQN IREF LIN W1 W0 T2 T1 T0 tarpon_lnta

.control
save v(rfp) v(rfn) i(vsip) i(vsin) i(vsqp) i(vsqn) v(xdut.eaout) i(vdd) v(vdd)
+ v(xdut.vbn) v(xdut.vbp) v(xdut.spa) v(xdut.sna) v(xdut.xloops.spb) v(xdut.xloops.snb)
+ @r.xdut.xloops.xwmpa.rw[i]
+ @r.xdut.xloops.xwmpb.rw[i]
tran $&tran_step $&record_end 0 $&tran_step
set wr_singlescale
set wr_vecnames

* spectrum
let vrf = v(rfp) - v(rfn)
let ii = i(vsip) - i(vsin)
let iq = i(vsqp) - i(vsqn)
wrdata rf.dat vrf ii iq

* bias, battery, error amplifier and supply
let mpa = @r.xdut.xloops.xwmpa.rw[i]
let mpb = @r.xdut.xloops.xwmpb.rw[i]
let batta = v(xdut.spa) - v(xdut.sna)
let battb = v(xdut.xloops.spb) - v(xdut.xloops.snb)
let vbn = v(xdut.vbn)
let vbp = v(xdut.vbp)
let eaout = v(xdut.eaout)
let idd = -i(vdd)
let vsupply = v(vdd)
wrdata bias.dat mpa mpb batta battb vbn vbp eaout idd vsupply
.endc
