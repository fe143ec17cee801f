* LO parked in phase 0, through its 50 ohm source
rlo0 VDD LO0 50
rlo1 LO1 0 50
rlo2 LO2 0 50
rlo3 LO3 0 50
