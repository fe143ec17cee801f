* whole circuit with its loops open at ports, LO parked in phase 0, no RF
* (the deck sets the parameters wcode and lin, and closes or probes each loop)

vdd VDD 0 {vdd}
iref VDD IREF 50u
rsp RFP 0 50
rsn RFN 0 50

* width code and mode from parameters, trim 100
vw1 W1S 0 {vdd*floor(wcode/2)}
vw0 W0S 0 {vdd*(wcode-2*floor(wcode/2))}
vlin LINS 0 {vdd*lin}
rw1 W1S W1 1k
rw0 W0S W0 1k
rlin LINS LIN 1k
rt2 T2 VDD 1k
rt1 T1 0 1k
rt0 T0 0 1k

ecm VCM 0 VDD 0 0.4
xnsip BBIP VCM 0 next_stage
xnsin BBIN VCM 0 next_stage
xnsqp BBQP VCM 0 next_stage
xnsqn BBQN VCM 0 next_stage

xdut VDD 0 RFP RFN LO0 LO1 LO2 LO3 BBIP BBIN BBQP BBQN IREF LIN W1 W0 T2 T1 T0
+ EAOUT MPGATE NDRV VBN PDRV VBP VBN VBP VBN VBP SPA SNA tarpon_lnta_loops
