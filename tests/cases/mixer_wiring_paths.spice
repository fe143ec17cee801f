* mixer wiring: each switch's fingers on hand-made wiring of known resistance
.subckt mixer_4ph VSS OUTA OUTB LO0 LO1 LO2 LO3 BBIP BBIN BBQP BBQN
* OUTA: a 1 ohm hub, 0A through two 2 ohm branches, 2A straight from the port
Rw1 OUTA OUTA__hub 1
Rw2 OUTA__hub OUTA__d0a1 2
Rw3 OUTA__hub OUTA__d0a2 2
Rw4 OUTA__hub OUTA__d1a 3
Rw5 OUTA OUTA__d2a 0.5
Rw6 OUTA__hub OUTA__d3a 1.5
* OUTB: each switch straight from the port, 0B with two fingers on one node
Rw7 OUTB OUTB__d0b 0.4
Rw8 OUTB OUTB__d1b 0.8
Rw9 OUTB OUTB__d2b 1.2
Rw10 OUTB OUTB__d3b 1.6
* BBIP: 0A through a 0.25 ohm hub and two 1 ohm branches, 2B straight
Rw11 BBIP BBIP__hub 0.25
Rw12 BBIP__hub BBIP__s0a1 1
Rw13 BBIP__hub BBIP__s0a2 1
Rw14 BBIP BBIP__s2b 2
Rw15 BBIN BBIN__s0b 0.3
Rw16 BBIN BBIN__s2a 0.6
Rw17 BBQP BBQP__s1a 0.7
Rw18 BBQP BBQP__s3b 0.9
* BBQN: 1B through two 1 ohm resistors in series
Rw19 BBQN BBQN__m 1
Rw20 BBQN__m BBQN__s1b 1
Rw21 BBQN BBQN__s3a 5
* fingers, the second of 0A with its output on the source
X0 OUTA__d0a1 LO0 BBIP__s0a1 VSS sky130_fd_pr__nfet_01v8_lvt ad=1.485 pd=9.33 as=1.485 ps=9.33 w=9 l=0.15
X1 BBIP__s0a2 LO0 OUTA__d0a2 VSS sky130_fd_pr__nfet_01v8_lvt ad=1.485 pd=9.33 as=1.485 ps=9.33 w=9 l=0.15
X2 OUTA__d1a LO1 BBQP__s1a VSS sky130_fd_pr__nfet_01v8_lvt ad=1.485 pd=9.33 as=1.485 ps=9.33 w=9 l=0.15
X3 OUTA__d2a LO2 BBIN__s2a VSS sky130_fd_pr__nfet_01v8_lvt ad=1.485 pd=9.33 as=1.485 ps=9.33 w=9 l=0.15
X4 OUTA__d3a LO3 BBQN__s3a VSS sky130_fd_pr__nfet_01v8_lvt ad=1.485 pd=9.33 as=1.485 ps=9.33 w=9 l=0.15
X5 OUTB__d0b LO0 BBIN__s0b VSS sky130_fd_pr__nfet_01v8_lvt ad=1.485 pd=9.33 as=1.485 ps=9.33 w=9 l=0.15
X6 OUTB__d0b LO0 BBIN__s0b VSS sky130_fd_pr__nfet_01v8_lvt ad=1.485 pd=9.33 as=1.485 ps=9.33 w=9 l=0.15
X7 OUTB__d1b LO1 BBQN__s1b VSS sky130_fd_pr__nfet_01v8_lvt ad=1.485 pd=9.33 as=1.485 ps=9.33 w=9 l=0.15
X8 OUTB__d2b LO2 BBIP__s2b VSS sky130_fd_pr__nfet_01v8_lvt ad=1.485 pd=9.33 as=1.485 ps=9.33 w=9 l=0.15
X9 OUTB__d3b LO3 BBQP__s3b VSS sky130_fd_pr__nfet_01v8_lvt ad=1.485 pd=9.33 as=1.485 ps=9.33 w=9 l=0.15
Cw0 OUTA VSS 1f
Cw1 OUTA__hub BBIP__hub 0.5f
.ends mixer_4ph
