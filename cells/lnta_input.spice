* RF input coupling and gate bias with group switches
.subckt lnta_input VDD VSS RFP RFN VBNA VBPA VBNB VBPB EN1 EN1B EN2 EN2B GNA0 GNA1 GNA2 GPA0 GPA1 GPA2 GNB0 GNB1 GNB2 GPB0 GPB1 GPB2

* half A coupling caps, top plate on the gate
xcna0 GNA0 RFP sky130_fd_pr__cap_mim_m3_1 w=18.55 l=18.55  ; 700 fF, ten times one NMOS slice gate
xcna1 GNA1 RFP sky130_fd_pr__cap_mim_m3_1 w=18.55 l=18.55  ; as above
xcna2a GNA2 RFP sky130_fd_pr__cap_mim_m3_1 w=18.55 l=18.55  ; group 2 has two slices, so two units
xcna2b GNA2 RFP sky130_fd_pr__cap_mim_m3_1 w=18.55 l=18.55  ; group 2 has two slices, so two units
xcpa0a GPA0 RFP sky130_fd_pr__cap_mim_m3_1 w=29.43 l=29.43  ; 1.75 pF unit, two per PMOS slice give ten times its gate
xcpa0b GPA0 RFP sky130_fd_pr__cap_mim_m3_1 w=29.43 l=29.43  ; same unit
xcpa1a GPA1 RFP sky130_fd_pr__cap_mim_m3_1 w=29.43 l=29.43  ; same unit
xcpa1b GPA1 RFP sky130_fd_pr__cap_mim_m3_1 w=29.43 l=29.43  ; same unit
xcpa2a GPA2 RFP sky130_fd_pr__cap_mim_m3_1 w=29.43 l=29.43  ; same unit
xcpa2b GPA2 RFP sky130_fd_pr__cap_mim_m3_1 w=29.43 l=29.43  ; same unit
xcpa2c GPA2 RFP sky130_fd_pr__cap_mim_m3_1 w=29.43 l=29.43  ; same unit
xcpa2d GPA2 RFP sky130_fd_pr__cap_mim_m3_1 w=29.43 l=29.43  ; same unit

* half A gate bias
xrna0 GNA0 VBNA VSS sky130_fd_pr__res_high_po w=0.69 l=41.3  ; 20k, corner near 10 MHz with the 0.7 pF cap
xrna1 GNA1 bna1 VSS sky130_fd_pr__res_high_po w=0.69 l=41.3  ; same as group 0
xrna2 GNA2 bna2 VSS sky130_fd_pr__res_high_po w=0.69 l=41.3  ; same as group 0
xrpa0 GPA0 VBPA VSS sky130_fd_pr__res_high_po w=0.69 l=41.3  ; same as group 0
xrpa1 GPA1 bpa1 VSS sky130_fd_pr__res_high_po w=0.69 l=41.3  ; same as group 0
xrpa2 GPA2 bpa2 VSS sky130_fd_pr__res_high_po w=0.69 l=41.3  ; same as group 0

* half A group switches
xsna1n bna1 EN1 VBNA VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; n side of the bias gate, VBN can sit at 0.79 to 0.93 V
xsna1p bna1 EN1B VBNA VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; p side, gate at most 2.3k (ss -40 C), so its noise is small beside 20k
xona1 bna1 EN1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimal, carries no current
xspa1n bpa1 EN1 VBPA VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; as the NMOS bias gate, VBP can sit at 0.52 to 0.99 V
xspa1p bpa1 EN1B VBPA VDD sky130_fd_pr__pfet_01v8 w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; standard Vt: an lvt device leaks 5 uA from VDD into VBP when the group is off (fs, 125 C)
xopa1 bpa1 EN1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimal, carries no current
xsna2n bna2 EN2 VBNA VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; n side of the bias gate, VBN can sit at 0.79 to 0.93 V
xsna2p bna2 EN2B VBNA VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; p side, gate at most 2.3k (ss -40 C), so its noise is small beside 20k
xona2 bna2 EN2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimal, carries no current
xspa2n bpa2 EN2 VBPA VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; as the NMOS bias gate, VBP can sit at 0.52 to 0.99 V
xspa2p bpa2 EN2B VBPA VDD sky130_fd_pr__pfet_01v8 w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; standard Vt: an lvt device leaks 5 uA from VDD into VBP when the group is off (fs, 125 C)
xopa2 bpa2 EN2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimal, carries no current

* half B coupling caps, top plate on the gate
xcnb0 GNB0 RFN sky130_fd_pr__cap_mim_m3_1 w=18.55 l=18.55  ; 700 fF, ten times one NMOS slice gate
xcnb1 GNB1 RFN sky130_fd_pr__cap_mim_m3_1 w=18.55 l=18.55  ; as above
xcnb2a GNB2 RFN sky130_fd_pr__cap_mim_m3_1 w=18.55 l=18.55  ; group 2 has two slices, so two units
xcnb2b GNB2 RFN sky130_fd_pr__cap_mim_m3_1 w=18.55 l=18.55  ; group 2 has two slices, so two units
xcpb0a GPB0 RFN sky130_fd_pr__cap_mim_m3_1 w=29.43 l=29.43  ; 1.75 pF unit, two per PMOS slice give ten times its gate
xcpb0b GPB0 RFN sky130_fd_pr__cap_mim_m3_1 w=29.43 l=29.43  ; same unit
xcpb1a GPB1 RFN sky130_fd_pr__cap_mim_m3_1 w=29.43 l=29.43  ; same unit
xcpb1b GPB1 RFN sky130_fd_pr__cap_mim_m3_1 w=29.43 l=29.43  ; same unit
xcpb2a GPB2 RFN sky130_fd_pr__cap_mim_m3_1 w=29.43 l=29.43  ; same unit
xcpb2b GPB2 RFN sky130_fd_pr__cap_mim_m3_1 w=29.43 l=29.43  ; same unit
xcpb2c GPB2 RFN sky130_fd_pr__cap_mim_m3_1 w=29.43 l=29.43  ; same unit
xcpb2d GPB2 RFN sky130_fd_pr__cap_mim_m3_1 w=29.43 l=29.43  ; same unit

* half B gate bias
xrnb0 GNB0 VBNB VSS sky130_fd_pr__res_high_po w=0.69 l=41.3  ; 20k, corner near 10 MHz with the 0.7 pF cap
xrnb1 GNB1 bnb1 VSS sky130_fd_pr__res_high_po w=0.69 l=41.3  ; same as group 0
xrnb2 GNB2 bnb2 VSS sky130_fd_pr__res_high_po w=0.69 l=41.3  ; same as group 0
xrpb0 GPB0 VBPB VSS sky130_fd_pr__res_high_po w=0.69 l=41.3  ; same as group 0
xrpb1 GPB1 bpb1 VSS sky130_fd_pr__res_high_po w=0.69 l=41.3  ; same as group 0
xrpb2 GPB2 bpb2 VSS sky130_fd_pr__res_high_po w=0.69 l=41.3  ; same as group 0

* half B group switches
xsnb1n bnb1 EN1 VBNB VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; n side of the bias gate, VBN can sit at 0.79 to 0.93 V
xsnb1p bnb1 EN1B VBNB VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; p side, gate at most 2.3k (ss -40 C), so its noise is small beside 20k
xonb1 bnb1 EN1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimal, carries no current
xspb1n bpb1 EN1 VBPB VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; as the NMOS bias gate, VBP can sit at 0.52 to 0.99 V
xspb1p bpb1 EN1B VBPB VDD sky130_fd_pr__pfet_01v8 w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; standard Vt: an lvt device leaks 5 uA from VDD into VBP when the group is off (fs, 125 C)
xopb1 bpb1 EN1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimal, carries no current
xsnb2n bnb2 EN2 VBNB VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; n side of the bias gate, VBN can sit at 0.79 to 0.93 V
xsnb2p bnb2 EN2B VBNB VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; p side, gate at most 2.3k (ss -40 C), so its noise is small beside 20k
xonb2 bnb2 EN2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimal, carries no current
xspb2n bpb2 EN2 VBPB VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; as the NMOS bias gate, VBP can sit at 0.52 to 0.99 V
xspb2p bpb2 EN2B VBPB VDD sky130_fd_pr__pfet_01v8 w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; standard Vt: an lvt device leaks 5 uA from VDD into VBP when the group is off (fs, 125 C)
xopb2 bpb2 EN2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; minimal, carries no current

* wire load estimates
Cw_RFP RFP VSS 50f
Cw_RFN RFN VSS 50f

.ends lnta_input
