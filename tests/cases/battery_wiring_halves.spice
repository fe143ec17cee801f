* a slice drawn as two half-slices placed point-symmetric about the centre, for tests/test_layout_records.py
.subckt core VDD VSS SPA SNA SPB SNB MPGATE MPDA MPDB
X1 SPA__p SNA__q sky130_fd_pr__cap_mim_m3_1 l=50 w=50
Rw1 SPA__p SPA__e1 2
Rw2 SPA__p SPA__e2 3
Rw3 SPA__p SPA__m 1
Rw4 SNA__q SNA__f1 1
Rw5 SNA__q SNA__f2 1
X10 tpa0l__a_2000_18000t0 SPA__e1 VSS sky130_fd_pr__res_high_po_5p73 l=2.67
X11 tpa0l__a_2000_18000t1 VSS__s VDD__v VDD__v sky130_fd_pr__pfet_01v8 w=5 l=0.15
X12 SNA__f1 tna0l__a_2000_17000t0 VSS sky130_fd_pr__res_high_po_5p73 l=2.67
X13 tna0l__a_2000_17000t1 VDD__v VSS__s VSS__s sky130_fd_pr__nfet_01v8 w=4 l=0.15
X14 tpa0r__a_18000_3000t0 SPA__e2 VSS sky130_fd_pr__res_high_po_5p73 l=2.67
X15 tpa0r__a_18000_3000t1 VSS__s VDD__v VDD__v sky130_fd_pr__pfet_01v8 w=5 l=0.15
X16 SNA__f2 tna0r__a_18000_2000t0 VSS sky130_fd_pr__res_high_po_5p73 l=2.67
X17 tna0r__a_18000_2000t1 VDD__v VSS__s VSS__s sky130_fd_pr__nfet_01v8 w=4 l=0.15
X18 MPDA__d MPGATE__g SPA__m SPA__m sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35
X2 SPB__p SNB__q sky130_fd_pr__cap_mim_m3_1 l=50 w=50
Rw11 SPB__p SPB__e1 4
Rw12 SPB__p SPB__e2 6
Rw13 SPB__p SPB__m 1
Rw14 SNB__q SNB__f1 2
Rw15 SNB__q SNB__f2 2
X20 tpb0l__a_18000_18000t0 SPB__e1 VSS sky130_fd_pr__res_high_po_5p73 l=2.67
X21 tpb0l__a_18000_18000t1 VSS__s VDD__v VDD__v sky130_fd_pr__pfet_01v8 w=5 l=0.15
X22 SNB__f1 tnb0l__a_18000_17000t0 VSS sky130_fd_pr__res_high_po_5p73 l=2.67
X23 tnb0l__a_18000_17000t1 VDD__v VSS__s VSS__s sky130_fd_pr__nfet_01v8 w=4 l=0.15
X24 tpb0r__a_2000_3000t0 SPB__e2 VSS sky130_fd_pr__res_high_po_5p73 l=2.67
X25 tpb0r__a_2000_3000t1 VSS__s VDD__v VDD__v sky130_fd_pr__pfet_01v8 w=5 l=0.15
X26 SNB__f2 tnb0r__a_2000_2000t0 VSS sky130_fd_pr__res_high_po_5p73 l=2.67
X27 tnb0r__a_2000_2000t1 VDD__v VSS__s VSS__s sky130_fd_pr__nfet_01v8 w=4 l=0.15
X28 MPDB__d MPGATE__g SPB__m SPB__m sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35
.ends core
