* whole circuit with the LO running, recorded up to record_end at steps of tran_step: its last two 100 ns windows
* give the spectrum and show that it has settled, and the last gives the bias figures

.csparam record_end={record_end}
.csparam tran_step={tran_step}
.csparam window_start={record_end - 100n}

xdut VDD 0 RFP RFN LO0 LO1 LO2 LO3 BBIP BBIN BBQP BBQN IREF LIN W1 W0 T2 T1 T0 tarpon_lnta

.control
save v(rfp) v(rfn) i(vsip) i(vsin) i(vsqp) i(vsqn) v(xdut.eaout) i(vdd) v(vdd)
+ @r.xdut.xloops.xwmpa.rw[i]
+ @r.xdut.xloops.xwmpb.rw[i]
tran $&tran_step $&record_end 0 $&tran_step
let vrf = v(rfp) - v(rfn)
let ii = i(vsip) - i(vsin)
let iq = i(vsqp) - i(vsqn)
set wr_singlescale
set wr_vecnames
wrdata rf.dat vrf ii iq

* battery, error amplifier and supply over the last window
meas tran mpa avg @r.xdut.xloops.xwmpa.rw[i] from=$&window_start to=$&record_end
meas tran mpb avg @r.xdut.xloops.xwmpb.rw[i] from=$&window_start to=$&record_end
meas tran eaout_v avg v(xdut.eaout) from=$&window_start to=$&record_end
meas tran idd avg i(vdd) from=$&window_start to=$&record_end
meas tran mpa_low min @r.xdut.xloops.xwmpa.rw[i] from=$&window_start to=$&record_end
meas tran mpb_low min @r.xdut.xloops.xwmpb.rw[i] from=$&window_start to=$&record_end
let mp_a_ma = mpa*1000
let mp_b_ma = mpb*1000
let mp_low_ma = mpa_low lt mpb_low ? mpa_low*1000 : mpb_low*1000
meas tran vsupply avg v(vdd) from=$&window_start to=$&record_end
let p_mw = -idd*vsupply*1000
print mp_a_ma mp_b_ma mp_low_ma p_mw
.endc
