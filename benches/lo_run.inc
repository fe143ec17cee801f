* four-phase 25% LO at 900 MHz, 30 ps edges, 50 ohm source
.param tlo={1/900meg}
vlo0 LOS0 0 pulse(0 {vdd} 0 30p 30p {tlo/4-30p} {tlo})
vlo1 LOS1 0 pulse(0 {vdd} {tlo/4} 30p 30p {tlo/4-30p} {tlo})
vlo2 LOS2 0 pulse(0 {vdd} {tlo/2} 30p 30p {tlo/4-30p} {tlo})
vlo3 LOS3 0 pulse(0 {vdd} {3*tlo/4} 30p 30p {tlo/4-30p} {tlo})
rlo0 LOS0 LO0 50
rlo1 LOS1 LO1 50
rlo2 LOS2 LO2 50
rlo3 LOS3 LO3 50
