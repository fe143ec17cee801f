* tarpon-gm replica bias

.subckt replica_bias VDD VSS IREF LNN LNP VBN VBP NDRV PDRV SPR SNR IBA W0 W1 W0B W1B

* replica, half of one unit slice
xmptail ptail VSS VDD VDD sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=24 ad=34.8 as=34.8 pd=253.92 ps=253.92 ; core tail 240/48 halved
xrp ptail SPR VSS sky130_fd_pr__res_high_po w=5.73 l=2.67 ; one of the two core units
xmpln SPR LNP ptail VDD sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=12 ad=13.92 as=13.92 pd=102.96 ps=102.96 ; core MPLN 96/24 halved
xmpin outr VBP SPR SPR sky130_fd_pr__pfet_01v8 w=88 l=0.15 nf=16 ad=25.52 as=25.52 pd=185.28 ps=185.28 ; core 176/32 halved
xmnin outr VBN SNR VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 ; core 32/8 halved
xrn SNR ntail VSS sky130_fd_pr__res_high_po w=5.73 l=2.67 ; one of the two core units
xmnln SNR LNN ntail VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=3.48 as=3.48 pd=25.74 ps=25.74 ; core MNLN 24/6 halved
xmntail ntail VDD VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=6.96 as=6.96 pd=51.48 ps=51.48 ; core tail 48/12 halved

* current reference
xmiref IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 nf=10 ad=5.8 as=5.8 pd=45.8 ps=45.8 ; 50 uA, 5 uA a finger
xmfeed pbias IREF VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=5 ad=2.9 as=2.9 pd=22.9 ps=22.9 ; 25 uA
xmpbias pbias pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=2 nf=6 ad=6.96 as=6.96 pd=51.48 ps=51.48 ; 4.2 uA a finger, lvt because pfet_01v8 needs 1.3 V at l=2

* Mp reference pair
* The cascode gates sit on the opposite rail, so the mirror devices see about the Vds
* of their diodes. Without them the outputs ran 6 % high with 1.7 V across them.
xmsink sink_mid IREF VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=2 nf=15 ad=8.7 as=8.7 pd=68.7 ps=68.7 ; 75 uA
xmsinkc SPR VDD sink_mid VSS sky130_fd_pr__nfet_01v8 w=30 l=2 nf=15 ad=8.7 as=8.7 pd=68.7 ps=68.7
xmsource source_mid pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=72 l=2 nf=18 ad=20.88 as=20.88 pd=154.44 ps=154.44 ; 75 uA
xmsourcec SNR VSS source_mid VDD sky130_fd_pr__pfet_01v8_lvt w=72 l=2 nf=18 ad=20.88 as=20.88 pd=154.44 ps=154.44

* Reference legs for the reduced width codes. A core half with n of its 4 slices on carries
* n times the slice current, so the replica's reference must be 300/n uA for Mp to stay at
* its full-width current: 3 units of 25 uA always, 1 more when W0 = 0, 3 more when W1 = 0
* and 5 more when both are 0 (two cascodes in series). The cascodes are the switches.
xmsinka sinka_mid IREF VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=5 ad=2.9 as=2.9 pd=22.9 ps=22.9 ; 25 uA
xmsinkac SPR W0B sinka_mid VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=5 ad=2.9 as=2.9 pd=22.9 ps=22.9
xmsinkb sinkb_mid IREF VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=2 nf=15 ad=8.7 as=8.7 pd=68.7 ps=68.7 ; 75 uA
xmsinkbc SPR W1B sinkb_mid VSS sky130_fd_pr__nfet_01v8 w=30 l=2 nf=15 ad=8.7 as=8.7 pd=68.7 ps=68.7
xmsinkc5 sinkc_mid IREF VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=2 nf=25 ad=14.5 as=14.5 pd=114.5 ps=114.5 ; 125 uA
xmsinkcc1 sinkc_cas W0B sinkc_mid VSS sky130_fd_pr__nfet_01v8 w=50 l=2 nf=25 ad=14.5 as=14.5 pd=114.5 ps=114.5
xmsinkcc2 SPR W1B sinkc_cas VSS sky130_fd_pr__nfet_01v8 w=50 l=2 nf=25 ad=14.5 as=14.5 pd=114.5 ps=114.5
xmsourcea sourcea_mid pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=2 nf=6 ad=6.96 as=6.96 pd=51.48 ps=51.48 ; 25 uA
xmsourceac SNR W0 sourcea_mid VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=2 nf=6 ad=6.96 as=6.96 pd=51.48 ps=51.48
xmsourceb sourceb_mid pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=72 l=2 nf=18 ad=20.88 as=20.88 pd=154.44 ps=154.44 ; 75 uA
xmsourcebc SNR W1 sourceb_mid VDD sky130_fd_pr__pfet_01v8_lvt w=72 l=2 nf=18 ad=20.88 as=20.88 pd=154.44 ps=154.44
xmsourcec5 sourcec_mid pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=2 nf=30 ad=34.8 as=34.8 pd=257.4 ps=257.4 ; 125 uA
xmsourcecc1 sourcec_cas W0 sourcec_mid VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=2 nf=30 ad=34.8 as=34.8 pd=257.4 ps=257.4
xmsourcecc2 SNR W1 sourcec_cas VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=2 nf=30 ad=34.8 as=34.8 pd=257.4 ps=257.4

* tail reference leg
* Every part is 24 times the replica's Rn, MNLN and tail in resistance, so VREF tracks the
* resistor and triode corners and the low-noise mode. 20.8 uA here sets 500 uA in the replica tail.
xmref ref_mid pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=5 ad=5.8 as=5.8 pd=42.9 ps=42.9 ; 20.8 uA
xmrefc vref VSS ref_mid VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=5 ad=5.8 as=5.8 pd=42.9 ps=42.9
* The extra reference units of the reduced width codes flow into the replica tail too, so
* the reference leg takes 1/24 of each unit to keep the replica's inverter current.
xmrefa refa_mid pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1.04 uA, with W0 = 0
xmrefac vref W0 refa_mid VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrefb refb_mid pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 3.1 uA, with W1 = 0
xmrefbc vref W1 refb_mid VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmrefc5 refc_mid pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 5.2 uA, with both 0
xmrefcc1 refc_cas W0 refc_mid VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmrefcc2 vref W1 refc_cas VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrref1 vref ref1 VSS sky130_fd_pr__res_high_po w=5.73 l=2.67
xrref2 ref1 ref2 VSS sky130_fd_pr__res_high_po w=5.73 l=2.67
xrref3 ref2 ref3 VSS sky130_fd_pr__res_high_po w=5.73 l=2.67
xrref4 ref3 ref4 VSS sky130_fd_pr__res_high_po w=5.73 l=2.67
xrref5 ref4 ref5 VSS sky130_fd_pr__res_high_po w=5.73 l=2.67
xrref6 ref5 ref6 VSS sky130_fd_pr__res_high_po w=5.73 l=2.67
xrref7 ref6 ref7 VSS sky130_fd_pr__res_high_po w=5.73 l=2.67
xrref8 ref7 ref8 VSS sky130_fd_pr__res_high_po w=5.73 l=2.67
xrref9 ref8 ref9 VSS sky130_fd_pr__res_high_po w=5.73 l=2.67
xrref10 ref9 ref10 VSS sky130_fd_pr__res_high_po w=5.73 l=2.67
xrref11 ref10 ref11 VSS sky130_fd_pr__res_high_po w=5.73 l=2.67
xrref12 ref11 ref12 VSS sky130_fd_pr__res_high_po w=5.73 l=2.67
xrref13 ref12 ref13 VSS sky130_fd_pr__res_high_po w=5.73 l=2.67
xrref14 ref13 ref14 VSS sky130_fd_pr__res_high_po w=5.73 l=2.67
xrref15 ref14 ref15 VSS sky130_fd_pr__res_high_po w=5.73 l=2.67
xrref16 ref15 ref16 VSS sky130_fd_pr__res_high_po w=5.73 l=2.67
xrref17 ref16 ref17 VSS sky130_fd_pr__res_high_po w=5.73 l=2.67
xrref18 ref17 ref18 VSS sky130_fd_pr__res_high_po w=5.73 l=2.67
xrref19 ref18 ref19 VSS sky130_fd_pr__res_high_po w=5.73 l=2.67
xrref20 ref19 ref20 VSS sky130_fd_pr__res_high_po w=5.73 l=2.67
xrref21 ref20 ref21 VSS sky130_fd_pr__res_high_po w=5.73 l=2.67
xrref22 ref21 ref22 VSS sky130_fd_pr__res_high_po w=5.73 l=2.67
xrref23 ref22 ref23 VSS sky130_fd_pr__res_high_po w=5.73 l=2.67
xrref24 ref23 ref_tail VSS sky130_fd_pr__res_high_po w=5.73 l=2.67

* low-noise switches of the reference leg, one per unit as in the replica
xmrefln1 vref LNN ref1 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=3.48 as=3.48 pd=25.74 ps=25.74
xmrefln2 ref1 LNN ref2 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=3.48 as=3.48 pd=25.74 ps=25.74
xmrefln3 ref2 LNN ref3 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=3.48 as=3.48 pd=25.74 ps=25.74
xmrefln4 ref3 LNN ref4 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=3.48 as=3.48 pd=25.74 ps=25.74
xmrefln5 ref4 LNN ref5 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=3.48 as=3.48 pd=25.74 ps=25.74
xmrefln6 ref5 LNN ref6 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=3.48 as=3.48 pd=25.74 ps=25.74
xmrefln7 ref6 LNN ref7 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=3.48 as=3.48 pd=25.74 ps=25.74
xmrefln8 ref7 LNN ref8 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=3.48 as=3.48 pd=25.74 ps=25.74
xmrefln9 ref8 LNN ref9 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=3.48 as=3.48 pd=25.74 ps=25.74
xmrefln10 ref9 LNN ref10 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=3.48 as=3.48 pd=25.74 ps=25.74
xmrefln11 ref10 LNN ref11 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=3.48 as=3.48 pd=25.74 ps=25.74
xmrefln12 ref11 LNN ref12 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=3.48 as=3.48 pd=25.74 ps=25.74
xmrefln13 ref12 LNN ref13 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=3.48 as=3.48 pd=25.74 ps=25.74
xmrefln14 ref13 LNN ref14 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=3.48 as=3.48 pd=25.74 ps=25.74
xmrefln15 ref14 LNN ref15 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=3.48 as=3.48 pd=25.74 ps=25.74
xmrefln16 ref15 LNN ref16 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=3.48 as=3.48 pd=25.74 ps=25.74
xmrefln17 ref16 LNN ref17 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=3.48 as=3.48 pd=25.74 ps=25.74
xmrefln18 ref17 LNN ref18 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=3.48 as=3.48 pd=25.74 ps=25.74
xmrefln19 ref18 LNN ref19 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=3.48 as=3.48 pd=25.74 ps=25.74
xmrefln20 ref19 LNN ref20 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=3.48 as=3.48 pd=25.74 ps=25.74
xmrefln21 ref20 LNN ref21 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=3.48 as=3.48 pd=25.74 ps=25.74
xmrefln22 ref21 LNN ref22 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=3.48 as=3.48 pd=25.74 ps=25.74
xmrefln23 ref22 LNN ref23 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=3.48 as=3.48 pd=25.74 ps=25.74
xmrefln24 ref23 LNN ref_tail VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=3.48 as=3.48 pd=25.74 ps=25.74

* tail fingers of the replica, four in series
xmreft1 ref_tail VDD reft1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmreft2 reft1 VDD reft2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmreft3 reft2 VDD reft3 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmreft4 reft3 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* loop N amplifier
* PMOS input for the 0.13 V common mode, folded to a symmetrical output so that NDRV reaches VBN.
xmntl ampn_tail pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 ; 8.3 uA
xmnin1 ampn_d1 SNR ampn_tail VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 ; high Vt lifts the tail node clear of the loads
xmnin2 ampn_d2 vref ampn_tail VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xmnd1 ampn_d1 ampn_d1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; long for gain
xmnd2 ampn_d2 ampn_d2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmno1 ampn_mirror ampn_d1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmno2 NDRV ampn_d2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnm1 ampn_mirror ampn_mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnm2 NDRV ampn_mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcn NDRV VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 1.8 pF, rolls off the loop above the gate-resistor zero

* loop P amplifier and mid-supply divider
xmptl ampp_tail IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 ; 10 uA
xmpin1 ampp_mirror outr ampp_tail VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=10 ad=11.6 as=11.6 pd=82.32 ps=82.32 ; wide lvt pair, its inputs at 0.4 VDD still leave the tail 0.14 V at ss_cold
xmpin2 PDRV mid ampp_tail VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=10 ad=11.6 as=11.6 pd=82.32 ps=82.32
xmpm1 ampp_mirror ampp_mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpm2 PDRV ampp_mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcp PDRV VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70 ; 10 pF, keeps the loop falling past the gate-resistor zero
* The next stage holds the baseband at 0.4 VDD, so the replica's output is servoed there too.
xrmid1 VDD mid_top1 VSS sky130_fd_pr__res_high_po w=0.69 l=100 ; five equal units, 7 uA, mid at 2/5 of VDD
xrmid2 mid_top1 mid_top2 VSS sky130_fd_pr__res_high_po w=0.69 l=100
xrmid3 mid_top2 mid VSS sky130_fd_pr__res_high_po w=0.69 l=100
xrmid4 mid mid_bottom VSS sky130_fd_pr__res_high_po w=0.69 l=100
xrmid5 mid_bottom VSS VSS sky130_fd_pr__res_high_po w=0.69 l=100

* start-up
* While VBN is below the lvt threshold the kick device pulls NDRV up. Once VBN is up
* only the 1 uA of the sense branch remains.
xmsup1 startup_sense pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 uA
xmsus1 startup_sense VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; trips near 0.5 V
xmsup2 startup_gate pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 uA, only while the kick is on
xmsus2 startup_gate startup_sense VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmkick NDRV startup_gate VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; about 11 uA into NDRV at tt

* error amplifier bias
xmiba1 iba_mid pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=2 nf=6 ad=6.96 as=6.96 pd=51.48 ps=51.48 ; 25 uA
xmiba2 iba_switch pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=2 nf=6 ad=6.96 as=6.96 pd=51.48 ps=51.48 ; 25 uA, off in low-noise mode
xmibaln iba_mid LNN iba_switch VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmibac IBA VSS iba_mid VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=12 ad=13.92 as=13.92 pd=102.96 ps=102.96

* wire load estimates
Cw_vbn VBN VSS 20f
Cw_vbp VBP VSS 20f
Cw_ndrv NDRV VSS 20f
Cw_pdrv PDRV VSS 20f

.ends replica_bias
