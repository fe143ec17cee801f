* four-phase 25% LO at flo, 30 ps edges, 50 ohm source, with no breakpoints

* Each phase is a function of time rather than a PULSE, because PULSE breakpoints stop a
* transient longer than about 4 us with 'Timestep too small'. The deck sets flo, and its step
* limit must resolve the edges.
.param tlo={1/flo} tedge=30p
.func lo_wrap(cycles) {tlo*(cycles - floor(cycles))}
.func lo_level(x) {max(0, min(1, min(x/tedge, (tlo/4 + tedge - x)/tedge)))}
blo0 LOS0 0 v={vdd}*lo_level(lo_wrap(time*flo))
blo1 LOS1 0 v={vdd}*lo_level(lo_wrap(time*flo - 0.25))
blo2 LOS2 0 v={vdd}*lo_level(lo_wrap(time*flo - 0.5))
blo3 LOS3 0 v={vdd}*lo_level(lo_wrap(time*flo - 0.75))
rlo0 LOS0 LO0 50
rlo1 LOS1 LO1 50
rlo2 LOS2 LO2 50
rlo3 LOS3 LO3 50
