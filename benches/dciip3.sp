* dciip3: DC-derived PIIP3 of the core at the trim code that nulls the battery error
.include $ROOT/cells/tarpon_lnta.spice
.include $ROOT/benches/lo_park.inc

vdd VDD 0 {vdd}
iref VDD IREF 50u

* linear mode, all slices on, trim code from parameters
.param t2=0 t1=0 t0=0
rlin LIN VDD 1k
rw1 W1 VDD 1k
rw0 W0 VDD 1k
vt2 T2S 0 {vdd*t2}
vt1 T1S 0 {vdd*t1}
vt0 T0S 0 {vdd*t0}
rt2 T2S T2 1k
rt1 T1S T1 1k
rt0 T0S T0 1k
rsp RFP 0 50
rsn RFN 0 50

* At DC the next stage's capacitors are open, and its 200 ohm would add an output
* compression that the RF signal never sees. Each baseband node returns to VCM
* through 20 ohm instead, the next stage's impedance at 20 MHz.
ecm VCM 0 VDD 0 0.4
vsip BBIP BBIPL 0
vsin BBIN BBINL 0
xldip BBIPL VCM 0 dc_load
xldin BBINL VCM 0 dc_load
xldqp BBQP VCM 0 dc_load
xldqn BBQN VCM 0 dc_load

.subckt dc_load BB VCM VSS
xr1 BB VCM VSS sky130_fd_pr__res_high_po w=5.73 l=2.67
xr2 BB VCM VSS sky130_fd_pr__res_high_po w=5.73 l=2.67
xr3 BB VCM VSS sky130_fd_pr__res_high_po w=5.73 l=2.67
xr4 BB VCM VSS sky130_fd_pr__res_high_po w=5.73 l=2.67
xr5 BB VCM VSS sky130_fd_pr__res_high_po w=5.73 l=2.67
xr6 BB VCM VSS sky130_fd_pr__res_high_po w=5.73 l=2.67
xr7 BB VCM VSS sky130_fd_pr__res_high_po w=5.73 l=2.67
xr8 BB VCM VSS sky130_fd_pr__res_high_po w=5.73 l=2.67
xr9 BB VCM VSS sky130_fd_pr__res_high_po w=5.73 l=2.67
xr10 BB VCM VSS sky130_fd_pr__res_high_po w=5.73 l=2.67
xr11 BB VCM VSS sky130_fd_pr__res_high_po w=5.73 l=2.67
.ends dc_load

* Differential gate input: both gates of a half move together, +vd/2 on half A and
* -vd/2 on half B, around the bias that the replica gives.
vsweep VD 0 0
ebna VBNA VBN VD 0 0.5
ebpa VBPA VBP VD 0 0.5
ebnb VBNB VBN VD 0 -0.5
ebpb VBPB VBP VD 0 -0.5

xdut VDD 0 RFP RFN LO0 LO1 LO2 LO3 BBIP BBIN BBQP BBQN IREF LIN W1 W0 T2 T1 T0
+ EAOUT MPGATE NDRV VBN PDRV VBP VBNA VBPA VBNB VBPB SPA SNA tarpon_lnta_loops
xwmp EAOUT MPGATE 0 tarpon_wire
xwvbn NDRV VBN 0 tarpon_wire
xwvbp PDRV VBP 0 tarpon_wire

* The trim takes the code whose battery error is smallest, as a wafer test would. The core's
* battery is the mean of the two halves' source nodes, since SP and SN sit one divider
* current times 1.3 kohm inside them.
*
* Transient op is switched off, so that an operating point that fails stops the run instead
* of settling in a pseudo-transient. A failed op leaves its code's error at the starting
* 1e6 mV, and a failed sweep leaves too few points. Either ends the run with exit status 1.
*
* The sweep is +-200 mV in 20 mV steps at the chosen code only, and the post script fits it at
* fifth and seventh order. At the edge the cubic is about 3e-3 of the linear term, so the
* tolerances are tightened well below that. Every point still ends in gmin stepping, as with the
* default tolerances. A 1e12 ohm rshunt did not change that, and it is left out because it gives
* a floating node an operating point instead of failing the op.
.options reltol=1e-6 abstol=1e-15 vntol=1e-10

.control
optran 1 1 1 0 0 0
set wr_singlescale
set wr_vecnames

* battery error at every code, mV
let trim_errors = vector(8)*0 + 1e6
let sweep_points = 0
foreach code 0 1 2 3 4 5 6 7
  let b2 = floor($code/4)
  let b1 = floor($code/2) - 2*b2
  let b0 = $code - 2*floor($code/2)
  alterparam t2 = $&b2
  alterparam t1 = $&b1
  alterparam t0 = $&b0
  reset
  op
  let trim_errors[$code] = 500*(v(spa) + v(xdut.spb) - v(sna) - v(xdut.snb)) - 1000*(v(xdut.spr) - v(xdut.snr))
end
setplot const
if vecmax(abs(trim_errors)) ge 1e5
  echo Error: the battery error is missing at a trim code: $&trim_errors
  quit 1
end

* smallest error, lowest code on a tie
let trim_code = 0
foreach code 1 2 3 4 5 6 7
  if abs(trim_errors[$code]) lt abs(trim_errors[trim_code])
    let trim_code = $code
  end
end
let trim_error = trim_errors[trim_code]
let trim_error_lo = trim_errors[0]
let trim_error_hi = trim_errors[7]

* This is the end error nearer zero, counted negative when both ends lie on one side.
let trim_room = (abs(trim_error_lo - trim_error_hi) - abs(trim_error_lo + trim_error_hi))/2

echo trim_code = $&trim_code
echo trim_error_mv = $&trim_error
echo trim_error_lo_mv = $&trim_error_lo
echo trim_error_hi_mv = $&trim_error_hi
echo trim_room_mv = $&trim_room

* sweep at the chosen code
let b2 = floor(trim_code/4)
let b1 = floor(trim_code/2) - 2*b2
let b0 = trim_code - 2*floor(trim_code/2)
alterparam t2 = $&b2
alterparam t1 = $&b1
alterparam t0 = $&b0
reset
dc vsweep -0.2 0.2 0.02
let sweep_points = length(v(vd))
if sweep_points ne 21
  echo Error: the sweep stopped after $&sweep_points of 21 points
  quit 1
end
let vd = v(vd)
let id = i(vsip) - i(vsin)
wrdata dciip3.dat vd id
.endc
.end
