* plate to slice wiring by layer, with Magic's own node names, for tests/test_layout_records.py
* Rc poly contacts, Rm mcon, Rl li, Rw metal and vias
.subckt core VDD VSS SPA SNA SPB SNB MPGATE MPDA MPDB
* half A, slice 0 of group 0 at x 10 um
X1 SPA.t0 SNA.t0 sky130_fd_pr__cap_mim_m3_1 l=50 w=50
Rw1 SPA.t0 SPA.n1 0.4
Rm1 SPA.n1 SPA.n2 0.2
Rl1 SPA.n2 SPA.n3 2
Rl2 SPA.n2 SPA.n4 2
Rc1 SPA.n3 SPA.t1 0.4
Rc2 SPA.n4 SPA.t2 0.4
X10 a_2000_10000.t0 SPA.t1 VSS sky130_fd_pr__res_high_po_5p73 l=2.67
X11 a_2000_10000.t1 SPA.t2 VSS sky130_fd_pr__res_high_po_5p73 l=2.67
X12 a_2000_10000.t2 VSS.t1 VDD.t1 VDD.t2 sky130_fd_pr__pfet_01v8 w=5 l=0.15
Rw2 SNA.t0 SNA.n1 0.6
Rm2 SNA.n1 SNA.n2 0.1
Rl3 SNA.n2 SNA.n3 1
Rl4 SNA.n2 SNA.n4 1
Rc3 SNA.n3 SNA.t1 0.2
Rc4 SNA.n4 SNA.t2 0.2
X13 SNA.t1 a_2000_2000.t0 VSS sky130_fd_pr__res_high_po_5p73 l=2.67
X14 SNA.t2 a_2000_2000.t1 VSS sky130_fd_pr__res_high_po_5p73 l=2.67
X15 a_2000_2000.t2 VDD.t3 VSS.t2 VSS.t3 sky130_fd_pr__nfet_01v8 w=4 l=0.15
* half A, slice 1 of group 1 at x 30 um
Rw3 SPA.t0 SPA.n5 1.2
Rm3 SPA.n5 SPA.n6 0.3
Rl5 SPA.n6 SPA.n7 3
Rl6 SPA.n6 SPA.n8 3
Rc5 SPA.n7 SPA.t3 0.8
Rc6 SPA.n8 SPA.t4 0.8
X16 a_6000_10000.t0 SPA.t3 VSS sky130_fd_pr__res_high_po_5p73 l=2.67
X17 a_6000_10000.t1 SPA.t4 VSS sky130_fd_pr__res_high_po_5p73 l=2.67
X18 a_6000_10000.t2 ENP1.t0 VDD.t4 VDD.t5 sky130_fd_pr__pfet_01v8 w=5 l=0.15
Rw4 SNA.t0 SNA.n5 0.2
Rm4 SNA.n5 SNA.n6 0.1
Rl7 SNA.n6 SNA.n7 1
Rl8 SNA.n6 SNA.n8 1
Rc7 SNA.n7 SNA.t3 0.2
Rc8 SNA.n8 SNA.t4 0.2
X19 SNA.t3 a_6000_2000.t0 VSS sky130_fd_pr__res_high_po_5p73 l=2.67
X20 SNA.t4 a_6000_2000.t1 VSS sky130_fd_pr__res_high_po_5p73 l=2.67
X21 a_6000_2000.t2 ENN1.t0 VSS.t4 VSS.t5 sky130_fd_pr__nfet_01v8 w=4 l=0.15
* half A, Mp source on metal alone
Rw5 SPA.t0 SPA.n9 0.7
X22 MPDA.t0 MPGATE.t0 SPA.n9 SPA.n9 sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35
* half B, every wire twice half A's, slice 0 at x 40 um and slice 1 at x 20 um
X30 SPB.t0 SNB.t0 sky130_fd_pr__cap_mim_m3_1 l=50 w=50
Rw31 SPB.t0 SPB.n1 0.8
Rm31 SPB.n1 SPB.n2 0.4
Rl31 SPB.n2 SPB.n3 4
Rl32 SPB.n2 SPB.n4 4
Rc31 SPB.n3 SPB.t1 0.8
Rc32 SPB.n4 SPB.t2 0.8
X31 a_8000_10000.t0 SPB.t1 VSS sky130_fd_pr__res_high_po_5p73 l=2.67
X32 a_8000_10000.t1 SPB.t2 VSS sky130_fd_pr__res_high_po_5p73 l=2.67
X33 a_8000_10000.t2 VSS.t6 VDD.t6 VDD.t7 sky130_fd_pr__pfet_01v8 w=5 l=0.15
Rw32 SNB.t0 SNB.n1 1.2
Rm32 SNB.n1 SNB.n2 0.2
Rl33 SNB.n2 SNB.n3 2
Rl34 SNB.n2 SNB.n4 2
Rc33 SNB.n3 SNB.t1 0.4
Rc34 SNB.n4 SNB.t2 0.4
X34 SNB.t1 a_8000_2000.t0 VSS sky130_fd_pr__res_high_po_5p73 l=2.67
X35 SNB.t2 a_8000_2000.t1 VSS sky130_fd_pr__res_high_po_5p73 l=2.67
X36 a_8000_2000.t2 VDD.t8 VSS.t6 VSS.t7 sky130_fd_pr__nfet_01v8 w=4 l=0.15
Rw33 SPB.t0 SPB.n5 2.4
Rm33 SPB.n5 SPB.n6 0.6
Rl35 SPB.n6 SPB.n7 6
Rl36 SPB.n6 SPB.n8 6
Rc35 SPB.n7 SPB.t3 1.6
Rc36 SPB.n8 SPB.t4 1.6
X37 a_4000_10000.t0 SPB.t3 VSS sky130_fd_pr__res_high_po_5p73 l=2.67
X38 a_4000_10000.t1 SPB.t4 VSS sky130_fd_pr__res_high_po_5p73 l=2.67
X39 a_4000_10000.t2 ENP1.t1 VDD.t9 VDD.t10 sky130_fd_pr__pfet_01v8 w=5 l=0.15
Rw34 SNB.t0 SNB.n5 0.4
Rm34 SNB.n5 SNB.n6 0.2
Rl37 SNB.n6 SNB.n7 2
Rl38 SNB.n6 SNB.n8 2
Rc37 SNB.n7 SNB.t3 0.4
Rc38 SNB.n8 SNB.t4 0.4
X40 SNB.t3 a_4000_2000.t0 VSS sky130_fd_pr__res_high_po_5p73 l=2.67
X41 SNB.t4 a_4000_2000.t1 VSS sky130_fd_pr__res_high_po_5p73 l=2.67
X42 a_4000_2000.t2 ENN1.t1 VSS.t8 VSS.t9 sky130_fd_pr__nfet_01v8 w=4 l=0.15
Rw35 SPB.t0 SPB.n9 1.4
X43 MPDB.t0 MPGATE.t1 SPB.n9 SPB.n9 sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35
.ends core
