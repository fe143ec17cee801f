* model block run: impedance of one baseband node's next stage
.include $ROOT/benches/next_stage.inc

vcm VCM 0 $vbb0
ibb 0 BB dc 0 ac 1
xload BB VCM 0 next_stage

.control
set wr_singlescale
set wr_vecnames
ac dec 20 100k 1g
let impedance = v(bb)
wrdata next_stage.dat impedance
.endc
.end
