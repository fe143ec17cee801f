* four-phase passive mixer, 25% LO
.subckt mixer_4ph VSS OUTA OUTB LO0 LO1 LO2 LO3 BBIP BBIN BBQP BBQN

* phase 0
xsw0a OUTA LO0 BBIP VSS sky130_fd_pr__nfet_01v8_lvt w=450 l=0.15 nf=45 ad=130.5 as=130.5 pd=926.1 ps=926.1  ; 14.7 ohm at ss 1.71 V -40 C with VDD/2 of gate drive, less with the 0.6 VDD it has now
xsw0b OUTB LO0 BBIN VSS sky130_fd_pr__nfet_01v8_lvt w=450 l=0.15 nf=45 ad=130.5 as=130.5 pd=926.1 ps=926.1  ; as xsw0a

* phase 1
xsw1a OUTA LO1 BBQP VSS sky130_fd_pr__nfet_01v8_lvt w=450 l=0.15 nf=45 ad=130.5 as=130.5 pd=926.1 ps=926.1  ; as xsw0a
xsw1b OUTB LO1 BBQN VSS sky130_fd_pr__nfet_01v8_lvt w=450 l=0.15 nf=45 ad=130.5 as=130.5 pd=926.1 ps=926.1  ; as xsw0a

* phase 2
xsw2a OUTA LO2 BBIN VSS sky130_fd_pr__nfet_01v8_lvt w=450 l=0.15 nf=45 ad=130.5 as=130.5 pd=926.1 ps=926.1  ; as xsw0a
xsw2b OUTB LO2 BBIP VSS sky130_fd_pr__nfet_01v8_lvt w=450 l=0.15 nf=45 ad=130.5 as=130.5 pd=926.1 ps=926.1  ; as xsw0a

* phase 3
xsw3a OUTA LO3 BBQN VSS sky130_fd_pr__nfet_01v8_lvt w=450 l=0.15 nf=45 ad=130.5 as=130.5 pd=926.1 ps=926.1  ; as xsw0a
xsw3b OUTB LO3 BBQP VSS sky130_fd_pr__nfet_01v8_lvt w=450 l=0.15 nf=45 ad=130.5 as=130.5 pd=926.1 ps=926.1  ; as xsw0a

* wire load estimates
Cw_OUTA OUTA VSS 40f
Cw_OUTB OUTB VSS 40f
Cw_BBIP BBIP VSS 30f
Cw_BBIN BBIN VSS 30f
Cw_BBQP BBQP VSS 30f
Cw_BBQN BBQN VSS 30f

.ends mixer_4ph
