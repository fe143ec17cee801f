* tarpon-gm top level

.subckt tarpon_inv A Y VDD VSS
xmp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; static drive, about twice the NMOS for a mid-rail trip
xmn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends tarpon_inv

* One routed join between two blocks. The resistance and the load are wire estimates.
.subckt tarpon_wire A B VSS
rw A B 5
cwa A VSS 15f
cwb B VSS 15f
.ends tarpon_wire

* All blocks, with every loop left open at a pair of ports: EAOUT to MPGATE (bypass
* loop), NDRV to VBN and PDRV to VBP (replica servo loops). The gate-bias inputs of each
* half are ports too, so that a testbench can apply a differential DC input, and so are
* the battery nodes of half A, for its impedance. The Mp drains (MPDA, MPDB) are joined
* to SNA and SNB here through a wire, whose resistor current a testbench reads.
.subckt tarpon_lnta_loops VDD VSS RFP RFN LO0 LO1 LO2 LO3 BBIP BBIN BBQP BBQN IREF LIN W1 W0 T2 T1 T0
+ EAOUT MPGATE NDRV VBN PDRV VBP VBNA VBPA VBNB VBPB SPA SNA

* mode, width and trim drives
xilin LIN LNN VDD VSS tarpon_inv
xilnb LNN LNP VDD VSS tarpon_inv
xiw0 W0 EN1B VDD VSS tarpon_inv
xiw0b EN1B EN1 VDD VSS tarpon_inv
xiw1 W1 EN2B VDD VSS tarpon_inv
xiw1b EN2B EN2 VDD VSS tarpon_inv
xit2 T2 T2B VDD VSS tarpon_inv
xit2b T2B T2D VDD VSS tarpon_inv
xit1 T1 T1B VDD VSS tarpon_inv
xit1b T1B T1D VDD VSS tarpon_inv
xit0 T0 T0B VDD VSS tarpon_inv
xit0b T0B T0D VDD VSS tarpon_inv

* signal path
xinput VDD VSS RFP RFN VBNA VBPA VBNB VBPB EN1 EN1B EN2 EN2B
+ GNA0 GNA1 GNA2 GPA0 GPA1 GPA2 GNB0 GNB1 GNB2 GPB0 GPB1 GPB2 lnta_input
xcore VDD VSS GNA0 GNA1 GNA2 GPA0 GPA1 GPA2 GNB0 GNB1 GNB2 GPB0 GPB1 GPB2
+ OUTA OUTB EN1 EN2 EN1B EN2B LNN LNP SPA SNA SPB SNB MPDA MPDB SP SN X Y IBA EAOUT MPGATE lnta_core
xmixer VSS OUTA OUTB LO0 LO1 LO2 LO3 BBIP BBIN BBQP BBQN mixer_4ph
xwmpa MPDA SNA VSS tarpon_wire
xwmpb MPDB SNB VSS tarpon_wire

* estimated loads of the joins: core to mixer, mixer to the baseband pins, core to divider
cw_outa OUTA VSS 40f
cw_outb OUTB VSS 40f
cw_bbip BBIP VSS 30f
cw_bbin BBIN VSS 30f
cw_bbqp BBQP VSS 30f
cw_bbqn BBQN VSS 30f
cw_sp SP VSS 20f
cw_sn SN VSS 20f

* battery reference and bias
xdiv VDD VSS SP SN SPR SNR X Y T2D T1D T0D T2B T1B T0B battery_div
xbias VDD VSS IREF LNN LNP VBN VBP NDRV PDRV SPR SNR IBA EN1 EN2 EN1B EN2B replica_bias
.ends tarpon_lnta_loops

.subckt tarpon_lnta VDD VSS RFP RFN LO0 LO1 LO2 LO3 BBIP BBIN BBQP BBQN IREF LIN W1 W0 T2 T1 T0
xloops VDD VSS RFP RFN LO0 LO1 LO2 LO3 BBIP BBIN BBQP BBQN IREF LIN W1 W0 T2 T1 T0
+ EAOUT MPGATE NDRV VBN PDRV VBP VBN VBP VBN VBP SPA SNA tarpon_lnta_loops
xwmp EAOUT MPGATE VSS tarpon_wire
xwvbn NDRV VBN VSS tarpon_wire
xwvbp PDRV VBP VSS tarpon_wire
.ends tarpon_lnta
