* tarpon-gm core: two degenerated inverter halves with floating-battery bypass

* Half of one unit slice: half of every device and one resistor of each pair. A slice is two
* of these, placed point-symmetric about the array's centre, so a half has eight: two in
* group 0 (tails always on), two in group 1 and four in group 2.
.subckt lnta_slice VDD VSS GN GP OUT SP SN ENP ENN LNP LNN
xmpt TP ENP VDD VDD sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=24 ad=34.8 as=34.8 pd=253.92 ps=253.92  ; triode tail near 19 ohm for the whole slice, a fifth of its 112 ohm
xrp TP SP VSS sky130_fd_pr__res_high_po w=5.73 l=2.67  ; 224 ohm, the two halves in parallel set Rp of the slice
xmpln SP LNP TP VDD sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=12 ad=13.92 as=13.92 pd=102.96 ps=102.96  ; shorts Rp in low-noise mode, 30 ohm on for the slice
xmp OUT GP SP SP sky130_fd_pr__pfet_01v8 w=88 l=0.15 nf=16 ad=25.52 as=25.52 pd=185.28 ps=185.28  ; gm near 9 mS at 0.8 mA for the slice, matched to the NMOS
xmn OUT GN SN VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32  ; gm/Id near 12 at 0.8 mA
xmnln SN LNN TN VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=3.48 as=3.48 pd=25.74 ps=25.74  ; shorts Rn in low-noise mode, 30 ohm on for the slice
xrn SN TN VSS sky130_fd_pr__res_high_po w=5.73 l=2.67
xmnt TN ENN VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=6.96 as=6.96 pd=51.48 ps=51.48  ; triode tail near 16 ohm for the slice
.ends lnta_slice

.subckt lnta_core VDD VSS GNA0 GNA1 GNA2 GPA0 GPA1 GPA2 GNB0 GNB1 GNB2 GPB0 GPB1 GPB2
+ OUTA OUTB ENN1 ENN2 ENP1 ENP2 LNN LNP SPA SNA SPB SNB MPDA MPDB SP SN X Y IBA EAOUT MPGATE

* half A, slices 0 to 3, each in two halves
xsa0a VDD VSS GNA0 GPA0 OUTA SPA SNA VSS VDD LNP LNN lnta_slice
xsa0b VDD VSS GNA0 GPA0 OUTA SPA SNA VSS VDD LNP LNN lnta_slice
xsa1a VDD VSS GNA1 GPA1 OUTA SPA SNA ENP1 ENN1 LNP LNN lnta_slice
xsa1b VDD VSS GNA1 GPA1 OUTA SPA SNA ENP1 ENN1 LNP LNN lnta_slice
xsa2a VDD VSS GNA2 GPA2 OUTA SPA SNA ENP2 ENN2 LNP LNN lnta_slice
xsa2b VDD VSS GNA2 GPA2 OUTA SPA SNA ENP2 ENN2 LNP LNN lnta_slice
xsa3a VDD VSS GNA2 GPA2 OUTA SPA SNA ENP2 ENN2 LNP LNN lnta_slice
xsa3b VDD VSS GNA2 GPA2 OUTA SPA SNA ENP2 ENN2 LNP LNN lnta_slice

* half B
xsb0a VDD VSS GNB0 GPB0 OUTB SPB SNB VSS VDD LNP LNN lnta_slice
xsb0b VDD VSS GNB0 GPB0 OUTB SPB SNB VSS VDD LNP LNN lnta_slice
xsb1a VDD VSS GNB1 GPB1 OUTB SPB SNB ENP1 ENN1 LNP LNN lnta_slice
xsb1b VDD VSS GNB1 GPB1 OUTB SPB SNB ENP1 ENN1 LNP LNN lnta_slice
xsb2a VDD VSS GNB2 GPB2 OUTB SPB SNB ENP2 ENN2 LNP LNN lnta_slice
xsb2b VDD VSS GNB2 GPB2 OUTB SPB SNB ENP2 ENN2 LNP LNN lnta_slice
xsb3a VDD VSS GNB2 GPB2 OUTB SPB SNB ENP2 ENN2 LNP LNN lnta_slice
xsb3b VDD VSS GNB2 GPB2 OUTB SPB SNB ENP2 ENN2 LNP LNN lnta_slice

* Battery of each half. The Mp drains are ports, joined to SNA and SNB one level up, so
* that a testbench reads each Mp current in a wire of the top level on every view.
xmpassa MPDA MPGATE SPA SPA sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=12 ad=17.4 as=17.4 pd=126.96 ps=126.96  ; 0.6 mA with 0.35 V of overdrive, gm near 5 mS
xmpassb MPDB MPGATE SPB SPB sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=12 ad=17.4 as=17.4 pd=126.96 ps=126.96
xcbya1 SPA SNA sky130_fd_pr__cap_mim_m3_1 w=50 l=50  ; four 5 pF plates, 20 pF per half
xcbya2 SPA SNA sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcbya3 SPA SNA sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcbya4 SPA SNA sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcbyb1 SPB SNB sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcbyb2 SPB SNB sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcbyb3 SPB SNB sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcbyb4 SPB SNB sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* sensed battery nodes
xravgpa SPA SP VSS sky130_fd_pr__res_high_po w=1.41 l=10  ; 2.6 kohm, far above the 32 ohm degeneration, so the differential signal stays put
xravgpb SPB SP VSS sky130_fd_pr__res_high_po w=1.41 l=10
xravgna SNA SN VSS sky130_fd_pr__res_high_po w=1.41 l=10
xravgnb SNB SN VSS sky130_fd_pr__res_high_po w=1.41 l=10

* feed-forward caps, top plate on the tap
xcffpa X SPA sky130_fd_pr__cap_mim_m3_1 w=11 l=11  ; 249 fF, split per half so the RF difference cancels
xcffpb X SPB sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcffna Y SNA sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcffnb Y SNB sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* error amplifier bias
xmebias IBA IBA VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32  ; reference diode for 50 uA, 0.1 V overdrive keeps the tail saturated at ss_cold
xmetail CS IBA VSS VSS sky130_fd_pr__nfet_01v8 w=176 l=0.5 nf=44 ad=51.04 as=51.04 pd=377.52 ps=377.52  ; 11 times the reference, 0.55 mA
xmecm VPC IBA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; a quarter of the reference
xmepd VPC VPC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; weak device puts VPC a volt below VDD
xmepcs VNC VPC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmend VNC VNC CS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; cascode gate one Vgs above the tail node, so it follows the input common mode

* error amplifier, X on the output side so that a large battery lowers MPGATE
xmein1 D1 Y CS VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.3 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64  ; 1 mV sigma offset, near 4 mS
xmein2 D2 X CS VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.3 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64
xmencas1 E1 VNC D1 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xmencas2 EAOUT VNC D2 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xmepcas1 E1 VPC F1 VDD sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=6 ad=17.4 as=17.4 pd=123.48 ps=123.48
xmepcas2 EAOUT VPC F2 VDD sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=6 ad=17.4 as=17.4 pd=123.48 ps=123.48
xmeload1 F1 E1 VDD VDD sky130_fd_pr__pfet_01v8 w=120 l=0.5 nf=12 ad=34.8 as=34.8 pd=246.96 ps=246.96  ; mirror load, low-voltage cascode
xmeload2 F2 E1 VDD VDD sky130_fd_pr__pfet_01v8 w=120 l=0.5 nf=12 ad=34.8 as=34.8 pd=246.96 ps=246.96
xcc EAOUT VSS sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7  ; 150 fF, crossover near 85 MHz with all slices on

* Compensation for the reduced width codes. With fewer slices the battery node has a higher
* impedance and a lower pole while Mp keeps its current, so EAOUT takes 0.3 pF more when
* W0 = 0, 1 pF more when W1 = 0 and 2.7 pF more when both are 0 (two switches in series).
xcca EAOUT CCA sky130_fd_pr__cap_mim_m3_1 w=12.3 l=12.3  ; 0.3 pF
xmcca CCA ENP1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 0.3 kohm, zero far above the crossover
xccb EAOUT CCB sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4  ; 1 pF
xmccb CCB ENP2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xccc EAOUT CCC sky130_fd_pr__cap_mim_m3_1 w=36.7 l=36.7  ; 2.7 pF
xmccc1 CCC ENP1 CCD VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
xmccc2 CCD ENP2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
.ends lnta_core
