* model block run: DC sweeps of the core's devices of half A about the operating point
* (the bench fills in each $ value from the operating point run)

vdd VDD 0 {vdd}
.options reltol=1e-5 abstol=1e-12 vntol=1e-9 rshunt=1e12

* half A ports held by sources, every enable on, linear mode
vgn GN 0 $vgn0
vgp GP 0 $vgp0
vo OUTA 0 $vout0
vsn SNA 0 $vsn0
vsp SPA 0 $vsp0
vmpd MPDA SNA $vmpd_offset
vmg MPGATE 0 $vmg0

* The pass device's drain follows SNA through a source, as its wire joins it there. Half B
* copies half A, so that the averaging resistors to SP and SN carry no current.
egnb GNB 0 GN 0 1
egpb GPB 0 GP 0 1
eoutb OUTB 0 OUTA 0 1
esnb SNB 0 SNA 0 1
espb SPB 0 SPA 0 1
empdb MPDB 0 MPDA 0 1

* error amplifier unbiased, divider taps left on their capacitors
rx X 0 1g
ry Y 0 1g
riba IBA 0 1g
rea EAOUT 0 1g

xcore VDD 0 GN GN GN GP GP GP GNB GNB GNB GPB GPB GPB OUTA OUTB VDD VDD 0 0 0 VDD
+ SPA SNA SPB SNB MPDA MPDB SP SN X Y IBA EAOUT MPGATE lnta_core

.control
set wr_singlescale
set wr_vecnames

* The unbiased error amplifier's nodes rest on leakage alone. With IBA and EAOUT on 1 Gohm a
* sweep point took about 170 Newton iterations at ss_hot, and nearly every point fell back to
* gmin stepping at every corner. Holding both through 1 kohm made the sweeps 4.5 to 7 times
* cheaper at tt, ss_hot and fs_hot and 1.8 times at ss_cold, with the same currents to 1e-11.
* At ff_cold every point still falls back. Neither node carries current into a swept port,
* and the AC runs see 1 Gohm again.
alter riba = 1k
alter rea = 1k

* NMOS of the half: PMOS and pass device off
alter vgp dc = $vdd
alter vmg dc = $vdd
dc vgn $gn_low $gn_high $gate_step vo $out_low $out_high $out_step
let vg = v(gn)
let vd = v(outa)
let current = -i(vo)
wrdata dev_nmos.dat vg vd current

* PMOS of the half: NMOS and pass device off
alter vgp dc = $vgp0
alter vgn dc = 0
dc vgp $gp_low $gp_high $gate_step vo $out_low $out_high $out_step
let vg = v(gp)
let vd = v(outa)
let current = i(vo)
wrdata dev_pmos.dat vg vd current

* pass device: both inverter devices off
alter vgp dc = $vdd
alter vmg dc = $vmg0
dc vmg $mg_low $mg_high $pass_gate_step vmpd $mpd_low $mpd_high $pass_drain_step
let vg = v(mpgate)
let vd = v(mpda)
let current = i(vmpd)
wrdata dev_pass.dat vg vd current

* degeneration with its tails: every device off
alter vmg dc = $vdd
dc vsn $sn_low $sn_high $source_step
let vs = v(sna)
let current = -i(vsn)
wrdata dev_rn.dat vs current
dc vsp $sp_low $sp_high $source_step
let vs = v(spa)
let current = i(vsp)
wrdata dev_rp.dat vs current

* capacitances between the half's nodes, every device at its operating point
alter riba = 1g
alter rea = 1g
alter vgn dc = $vgn0
alter vgp dc = $vgp0
alter vmg dc = $vmg0
alter vsn dc = $vsn0
alter vsp dc = $vsp0
alter vmpd dc = $vmpd_offset
alter vgn acmag = 1
ac lin 1 $cap_frequency $cap_frequency
let sn = -i(vsn)
let sp = -i(vsp)
let out = -i(vo)
wrdata core_from_gn.dat sn sp out
alter vgn acmag = 0
alter vgp acmag = 1
ac lin 1 $cap_frequency $cap_frequency
let sn = -i(vsn)
let sp = -i(vsp)
let out = -i(vo)
wrdata core_from_gp.dat sn sp out
alter vgp acmag = 0
alter vsn acmag = 1
ac lin 1 $cap_frequency $cap_frequency
let sn = -i(vsn)
let sp = -i(vsp)
let out = -i(vo)
wrdata core_from_sn.dat sn sp out
alter vsn acmag = 0
alter vsp acmag = 1
ac lin 1 $cap_frequency $cap_frequency
let sn = -i(vsn)
let sp = -i(vsp)
let out = -i(vo)
wrdata core_from_sp.dat sn sp out
alter vsp acmag = 0
alter vo acmag = 1
ac lin 1 $cap_frequency $cap_frequency
let sn = -i(vsn)
let sp = -i(vsp)
let out = -i(vo)
wrdata core_from_out.dat sn sp out
.endc
.end
