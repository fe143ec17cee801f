* four-phase passive mixer, 25% LO
.subckt mixer_4ph VSS OUTA OUTB LO0 LO1 LO2 LO3 BBIP BBIN BBQP BBQN

* Each switch is drawn as two units of 25 fingers that sit point-symmetric about the array's
* centre. 45 fingers cannot be split in two equal units, so the 450 um are 50 fingers of 9 um,
* which the generator draws exactly. The junctions are those drawn, 26 columns a side.

* phase 0
xsw0a OUTA LO0 BBIP VSS sky130_fd_pr__nfet_01v8_lvt w=450 l=0.15 nf=50 ad=67.86 as=67.86 pd=483.1 ps=483.1  ; 3.9 ohm at ss_cold in mixer_ron (outputs at 0.4 VDD), 14.8 ohm with the outputs at VDD/2
xsw0b OUTB LO0 BBIN VSS sky130_fd_pr__nfet_01v8_lvt w=450 l=0.15 nf=50 ad=67.86 as=67.86 pd=483.1 ps=483.1  ; as xsw0a

* phase 1
xsw1a OUTA LO1 BBQP VSS sky130_fd_pr__nfet_01v8_lvt w=450 l=0.15 nf=50 ad=67.86 as=67.86 pd=483.1 ps=483.1  ; as xsw0a
xsw1b OUTB LO1 BBQN VSS sky130_fd_pr__nfet_01v8_lvt w=450 l=0.15 nf=50 ad=67.86 as=67.86 pd=483.1 ps=483.1  ; as xsw0a

* phase 2
xsw2a OUTA LO2 BBIN VSS sky130_fd_pr__nfet_01v8_lvt w=450 l=0.15 nf=50 ad=67.86 as=67.86 pd=483.1 ps=483.1  ; as xsw0a
xsw2b OUTB LO2 BBIP VSS sky130_fd_pr__nfet_01v8_lvt w=450 l=0.15 nf=50 ad=67.86 as=67.86 pd=483.1 ps=483.1  ; as xsw0a

* phase 3
xsw3a OUTA LO3 BBQN VSS sky130_fd_pr__nfet_01v8_lvt w=450 l=0.15 nf=50 ad=67.86 as=67.86 pd=483.1 ps=483.1  ; as xsw0a
xsw3b OUTB LO3 BBQP VSS sky130_fd_pr__nfet_01v8_lvt w=450 l=0.15 nf=50 ad=67.86 as=67.86 pd=483.1 ps=483.1  ; as xsw0a

.ends mixer_4ph
