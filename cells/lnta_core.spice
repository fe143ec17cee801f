* tarpon-gm core: two degenerated inverter halves with floating-battery bypass

.subckt lnta_core VDD VSS GNA0 GNA1 GNA2 GPA0 GPA1 GPA2 GNB0 GNB1 GNB2 GPB0 GPB1 GPB2
+ OUTA OUTB ENN1 ENN2 ENP1 ENP2 LNN LNP SPA SNA SPB SNB SP SN X Y IBA EAOUT MPGATE

* half A, unit slices of groups 0, 1 and 2 (two slices)
xmpta0 TPA0 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=48 ad=69.6 as=69.6 pd=507.84 ps=507.84  ; triode tail near 19 ohm, so a fifth of the slice's 112 ohm
xrpa01 TPA0 SPA VSS sky130_fd_pr__res_high_po w=5.73 l=2.67  ; 224 ohm, two in parallel set Rp of the slice
xrpa02 TPA0 SPA VSS sky130_fd_pr__res_high_po w=5.73 l=2.67
xmplna0 SPA LNP TPA0 VDD sky130_fd_pr__pfet_01v8 w=96 l=0.15 nf=24 ad=27.84 as=27.84 pd=205.92 ps=205.92  ; shorts Rp in low-noise mode, 30 ohm on
xmpa0 OUTA GPA0 SPA SPA sky130_fd_pr__pfet_01v8 w=176 l=0.15 nf=32 ad=51.04 as=51.04 pd=370.56 ps=370.56  ; gm near 9 mS at 0.8 mA, matched to the NMOS
xmna0 OUTA GNA0 SNA VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64  ; gm/Id near 12 at 0.8 mA
xmnlna0 SNA LNN TNA0 VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=6.96 as=6.96 pd=51.48 ps=51.48  ; shorts Rn in low-noise mode, 30 ohm on
xrna01 SNA TNA0 VSS sky130_fd_pr__res_high_po w=5.73 l=2.67
xrna02 SNA TNA0 VSS sky130_fd_pr__res_high_po w=5.73 l=2.67
xmnta0 TNA0 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=12 ad=13.92 as=13.92 pd=102.96 ps=102.96  ; triode tail near 16 ohm

xmpta1 TPA1 ENP1 VDD VDD sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=48 ad=69.6 as=69.6 pd=507.84 ps=507.84
xrpa11 TPA1 SPA VSS sky130_fd_pr__res_high_po w=5.73 l=2.67
xrpa12 TPA1 SPA VSS sky130_fd_pr__res_high_po w=5.73 l=2.67
xmplna1 SPA LNP TPA1 VDD sky130_fd_pr__pfet_01v8 w=96 l=0.15 nf=24 ad=27.84 as=27.84 pd=205.92 ps=205.92
xmpa1 OUTA GPA1 SPA SPA sky130_fd_pr__pfet_01v8 w=176 l=0.15 nf=32 ad=51.04 as=51.04 pd=370.56 ps=370.56
xmna1 OUTA GNA1 SNA VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64
xmnlna1 SNA LNN TNA1 VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=6.96 as=6.96 pd=51.48 ps=51.48
xrna11 SNA TNA1 VSS sky130_fd_pr__res_high_po w=5.73 l=2.67
xrna12 SNA TNA1 VSS sky130_fd_pr__res_high_po w=5.73 l=2.67
xmnta1 TNA1 ENN1 VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=12 ad=13.92 as=13.92 pd=102.96 ps=102.96

xmpta2a TPA2a ENP2 VDD VDD sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=48 ad=69.6 as=69.6 pd=507.84 ps=507.84
xrpa2a1 TPA2a SPA VSS sky130_fd_pr__res_high_po w=5.73 l=2.67
xrpa2a2 TPA2a SPA VSS sky130_fd_pr__res_high_po w=5.73 l=2.67
xmplna2a SPA LNP TPA2a VDD sky130_fd_pr__pfet_01v8 w=96 l=0.15 nf=24 ad=27.84 as=27.84 pd=205.92 ps=205.92
xmpa2a OUTA GPA2 SPA SPA sky130_fd_pr__pfet_01v8 w=176 l=0.15 nf=32 ad=51.04 as=51.04 pd=370.56 ps=370.56
xmna2a OUTA GNA2 SNA VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64
xmnlna2a SNA LNN TNA2a VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=6.96 as=6.96 pd=51.48 ps=51.48
xrna2a1 SNA TNA2a VSS sky130_fd_pr__res_high_po w=5.73 l=2.67
xrna2a2 SNA TNA2a VSS sky130_fd_pr__res_high_po w=5.73 l=2.67
xmnta2a TNA2a ENN2 VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=12 ad=13.92 as=13.92 pd=102.96 ps=102.96

xmpta2b TPA2b ENP2 VDD VDD sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=48 ad=69.6 as=69.6 pd=507.84 ps=507.84
xrpa2b1 TPA2b SPA VSS sky130_fd_pr__res_high_po w=5.73 l=2.67
xrpa2b2 TPA2b SPA VSS sky130_fd_pr__res_high_po w=5.73 l=2.67
xmplna2b SPA LNP TPA2b VDD sky130_fd_pr__pfet_01v8 w=96 l=0.15 nf=24 ad=27.84 as=27.84 pd=205.92 ps=205.92
xmpa2b OUTA GPA2 SPA SPA sky130_fd_pr__pfet_01v8 w=176 l=0.15 nf=32 ad=51.04 as=51.04 pd=370.56 ps=370.56
xmna2b OUTA GNA2 SNA VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64
xmnlna2b SNA LNN TNA2b VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=6.96 as=6.96 pd=51.48 ps=51.48
xrna2b1 SNA TNA2b VSS sky130_fd_pr__res_high_po w=5.73 l=2.67
xrna2b2 SNA TNA2b VSS sky130_fd_pr__res_high_po w=5.73 l=2.67
xmnta2b TNA2b ENN2 VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=12 ad=13.92 as=13.92 pd=102.96 ps=102.96

* battery A
xmpassa SNA MPGATE SPA SPA sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=12 ad=17.4 as=17.4 pd=126.96 ps=126.96  ; 0.6 mA with 0.35 V of overdrive, gm near 5 mS
xcbya1 SPA SNA sky130_fd_pr__cap_mim_m3_1 w=50 l=50  ; four 5 pF plates, 20 pF per half
xcbya2 SPA SNA sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcbya3 SPA SNA sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcbya4 SPA SNA sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* half B, unit slices of groups 0, 1 and 2 (two slices)
xmptb0 TPB0 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=48 ad=69.6 as=69.6 pd=507.84 ps=507.84
xrpb01 TPB0 SPB VSS sky130_fd_pr__res_high_po w=5.73 l=2.67
xrpb02 TPB0 SPB VSS sky130_fd_pr__res_high_po w=5.73 l=2.67
xmplnb0 SPB LNP TPB0 VDD sky130_fd_pr__pfet_01v8 w=96 l=0.15 nf=24 ad=27.84 as=27.84 pd=205.92 ps=205.92
xmpb0 OUTB GPB0 SPB SPB sky130_fd_pr__pfet_01v8 w=176 l=0.15 nf=32 ad=51.04 as=51.04 pd=370.56 ps=370.56
xmnb0 OUTB GNB0 SNB VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64
xmnlnb0 SNB LNN TNB0 VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=6.96 as=6.96 pd=51.48 ps=51.48
xrnb01 SNB TNB0 VSS sky130_fd_pr__res_high_po w=5.73 l=2.67
xrnb02 SNB TNB0 VSS sky130_fd_pr__res_high_po w=5.73 l=2.67
xmntb0 TNB0 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=12 ad=13.92 as=13.92 pd=102.96 ps=102.96

xmptb1 TPB1 ENP1 VDD VDD sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=48 ad=69.6 as=69.6 pd=507.84 ps=507.84
xrpb11 TPB1 SPB VSS sky130_fd_pr__res_high_po w=5.73 l=2.67
xrpb12 TPB1 SPB VSS sky130_fd_pr__res_high_po w=5.73 l=2.67
xmplnb1 SPB LNP TPB1 VDD sky130_fd_pr__pfet_01v8 w=96 l=0.15 nf=24 ad=27.84 as=27.84 pd=205.92 ps=205.92
xmpb1 OUTB GPB1 SPB SPB sky130_fd_pr__pfet_01v8 w=176 l=0.15 nf=32 ad=51.04 as=51.04 pd=370.56 ps=370.56
xmnb1 OUTB GNB1 SNB VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64
xmnlnb1 SNB LNN TNB1 VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=6.96 as=6.96 pd=51.48 ps=51.48
xrnb11 SNB TNB1 VSS sky130_fd_pr__res_high_po w=5.73 l=2.67
xrnb12 SNB TNB1 VSS sky130_fd_pr__res_high_po w=5.73 l=2.67
xmntb1 TNB1 ENN1 VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=12 ad=13.92 as=13.92 pd=102.96 ps=102.96

xmptb2a TPB2a ENP2 VDD VDD sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=48 ad=69.6 as=69.6 pd=507.84 ps=507.84
xrpb2a1 TPB2a SPB VSS sky130_fd_pr__res_high_po w=5.73 l=2.67
xrpb2a2 TPB2a SPB VSS sky130_fd_pr__res_high_po w=5.73 l=2.67
xmplnb2a SPB LNP TPB2a VDD sky130_fd_pr__pfet_01v8 w=96 l=0.15 nf=24 ad=27.84 as=27.84 pd=205.92 ps=205.92
xmpb2a OUTB GPB2 SPB SPB sky130_fd_pr__pfet_01v8 w=176 l=0.15 nf=32 ad=51.04 as=51.04 pd=370.56 ps=370.56
xmnb2a OUTB GNB2 SNB VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64
xmnlnb2a SNB LNN TNB2a VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=6.96 as=6.96 pd=51.48 ps=51.48
xrnb2a1 SNB TNB2a VSS sky130_fd_pr__res_high_po w=5.73 l=2.67
xrnb2a2 SNB TNB2a VSS sky130_fd_pr__res_high_po w=5.73 l=2.67
xmntb2a TNB2a ENN2 VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=12 ad=13.92 as=13.92 pd=102.96 ps=102.96

xmptb2b TPB2b ENP2 VDD VDD sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=48 ad=69.6 as=69.6 pd=507.84 ps=507.84
xrpb2b1 TPB2b SPB VSS sky130_fd_pr__res_high_po w=5.73 l=2.67
xrpb2b2 TPB2b SPB VSS sky130_fd_pr__res_high_po w=5.73 l=2.67
xmplnb2b SPB LNP TPB2b VDD sky130_fd_pr__pfet_01v8 w=96 l=0.15 nf=24 ad=27.84 as=27.84 pd=205.92 ps=205.92
xmpb2b OUTB GPB2 SPB SPB sky130_fd_pr__pfet_01v8 w=176 l=0.15 nf=32 ad=51.04 as=51.04 pd=370.56 ps=370.56
xmnb2b OUTB GNB2 SNB VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64
xmnlnb2b SNB LNN TNB2b VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=6.96 as=6.96 pd=51.48 ps=51.48
xrnb2b1 SNB TNB2b VSS sky130_fd_pr__res_high_po w=5.73 l=2.67
xrnb2b2 SNB TNB2b VSS sky130_fd_pr__res_high_po w=5.73 l=2.67
xmntb2b TNB2b ENN2 VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=12 ad=13.92 as=13.92 pd=102.96 ps=102.96

* battery B
xmpassb SNB MPGATE SPB SPB sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=12 ad=17.4 as=17.4 pd=126.96 ps=126.96
xcbyb1 SPB SNB sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcbyb2 SPB SNB sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcbyb3 SPB SNB sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcbyb4 SPB SNB sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* sensed battery nodes
xravgpa SPA SP VSS sky130_fd_pr__res_high_po w=1.41 l=10  ; 2.6 kohm, far above the 32 ohm degeneration, so the differential signal stays put
xravgpb SPB SP VSS sky130_fd_pr__res_high_po w=1.41 l=10
xravgna SNA SN VSS sky130_fd_pr__res_high_po w=1.41 l=10
xravgnb SNB SN VSS sky130_fd_pr__res_high_po w=1.41 l=10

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

* wire load estimates
Cw_outa OUTA VSS 40f
Cw_outb OUTB VSS 40f
Cw_spa SPA VSS 60f
Cw_spb SPB VSS 60f
Cw_sna SNA VSS 60f
Cw_snb SNB VSS 60f
Cw_mpgate MPGATE VSS 20f
Cw_eaout EAOUT VSS 10f
.ends lnta_core
