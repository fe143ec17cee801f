* plate to slice wiring of a two-slice core, for tests/test_layout_records.py
.subckt core VDD VSS SPA SNA SPB SNB MPGATE MPDA MPDB
* half A: plates joined, a bridge between n1 and e1
X1 SPA__p1 SNA__q1 sky130_fd_pr__cap_mim_m3_1 l=50 w=50
X2 SPA__p2 SNA__q2 sky130_fd_pr__cap_mim_m3_1 l=50 w=50
Rw1 SPA__p1 SPA__n1 1
Rw2 SPA__p2 SPA__n1 1
Rw3 SPA__n1 SPA__e1 2
Rw4 SPA__n1 SPA__n2 1
Rw5 SPA__n2 SPA__e1 1
Rw6 SPA__n2 SPA__e2 4
Rw7 SPA__e1 SPA__e1b 2
Rw8 SPA__e2 SPA__e2b 2
Rw9 SPA__n1 SPA__m 0.3
Rw10 SNA__q1 SNA__f1 0.7
Rw11 SNA__q2 SNA__f2 0.9
Rw12 SNA__f1 SNA__f1b 1
Rw13 SNA__f2 SNA__f2b 1
* slice 0 of half A, group 0, at x 10 um
X10 tpa0__a_2000_10000t0 SPA__e1 VSS sky130_fd_pr__res_high_po_5p73 l=2.67
X11 tpa0__a_2000_10000t1 SPA__e1b VSS sky130_fd_pr__res_high_po_5p73 l=2.67
X12 tpa0__a_2000_10100t2 VSS__s VDD__v VDD__v sky130_fd_pr__pfet_01v8 w=5 l=0.15
X13 SNA__f1 tna0__a_2000_2000t0 VSS sky130_fd_pr__res_high_po_5p73 l=2.67
X14 SNA__f1b tna0__a_2000_2000t1 VSS sky130_fd_pr__res_high_po_5p73 l=2.67
X15 tna0__a_2000_2100t2 VDD__v VSS__s VSS__s sky130_fd_pr__nfet_01v8 w=4 l=0.15
* slice 1 of half A, group 1, at x 30 um
X16 tpa1__a_6000_10000t0 SPA__e2 VSS sky130_fd_pr__res_high_po_5p73 l=2.67
X17 tpa1__a_6000_10000t1 SPA__e2b VSS sky130_fd_pr__res_high_po_5p73 l=2.67
X18 tpa1__a_6000_10100t2 ENP1__x VDD__v VDD__v sky130_fd_pr__pfet_01v8 w=5 l=0.15
X19 SNA__f2 tna1__a_6000_2000t0 VSS sky130_fd_pr__res_high_po_5p73 l=2.67
X20 SNA__f2b tna1__a_6000_2000t1 VSS sky130_fd_pr__res_high_po_5p73 l=2.67
X21 tna1__a_6000_2100t2 ENN1__x VSS__s VSS__s sky130_fd_pr__nfet_01v8 w=4 l=0.15
X22 MPDA__d MPGATE__g SPA__m SPA__m sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35
* half B: one plate, every wire twice half A's
X30 SPB__p1 SNB__q1 sky130_fd_pr__cap_mim_m3_1 l=50 w=50
Rw30 SPB__p1 SPB__e1 3
Rw31 SPB__p1 SPB__e2 8
Rw32 SPB__e1 SPB__e1b 4
Rw33 SPB__e2 SPB__e2b 4
Rw34 SPB__p1 SPB__m 1.6
Rw35 SNB__q1 SNB__f1 1.4
Rw36 SNB__q1 SNB__f2 1.8
Rw37 SNB__f1 SNB__f1b 2
Rw38 SNB__f2 SNB__f2b 2
X31 tpb1__a_4000_10000t0 SPB__e2 VSS sky130_fd_pr__res_high_po_5p73 l=2.67
X32 tpb1__a_4000_10000t1 SPB__e2b VSS sky130_fd_pr__res_high_po_5p73 l=2.67
X33 tpb1__a_4000_10100t2 ENP1__x VDD__v VDD__v sky130_fd_pr__pfet_01v8 w=5 l=0.15
X34 SNB__f2 tnb1__a_4000_2000t0 VSS sky130_fd_pr__res_high_po_5p73 l=2.67
X35 SNB__f2b tnb1__a_4000_2000t1 VSS sky130_fd_pr__res_high_po_5p73 l=2.67
X36 tnb1__a_4000_2100t2 ENN1__x VSS__s VSS__s sky130_fd_pr__nfet_01v8 w=4 l=0.15
X37 tpb0__a_8000_10000t0 SPB__e1 VSS sky130_fd_pr__res_high_po_5p73 l=2.67
X38 tpb0__a_8000_10000t1 SPB__e1b VSS sky130_fd_pr__res_high_po_5p73 l=2.67
X39 tpb0__a_8000_10100t2 VSS__s VDD__v VDD__v sky130_fd_pr__pfet_01v8 w=5 l=0.15
X40 SNB__f1 tnb0__a_8000_2000t0 VSS sky130_fd_pr__res_high_po_5p73 l=2.67
X41 SNB__f1b tnb0__a_8000_2000t1 VSS sky130_fd_pr__res_high_po_5p73 l=2.67
X42 tnb0__a_8000_2100t2 VDD__v VSS__s VSS__s sky130_fd_pr__nfet_01v8 w=4 l=0.15
X43 SPB__m MPGATE__g MPDB__d SPB__m sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35
.ends core
