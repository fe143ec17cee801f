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

* The trim takes the code whose battery error is smallest, the lower code on a tie, as a wafer
* test would. The core's battery is the mean of the two halves' source nodes, since SP and SN
* sit one divider current times 1.3 kohm inside them.
*
* One code moves the battery by about 4.1 mV, and the error falls as the code rises. The search
* takes codes 0 and 7, whose errors are printed, and then, while they lie on either side of
* zero, the code that a straight line through the nearest codes on either side points at, until
* two adjacent codes bracket zero. Whenever the error is strictly monotonic in the code, this
* picks the code that a test of all eight would, usually from four operating points.
*
* Transient op is switched off, so that an operating point that fails stops the run instead
* of settling in a pseudo-transient. A failed op leaves no vectors, so its code's error stays
* at the starting 1e6 mV, and a failed sweep leaves too few points. Either ends the run with
* exit status 1.
*
* The sweep is +-200 mV in 20 mV steps at the chosen code only, and the post script fits it at
* fifth and seventh order. At the edge the cubic is about 3e-3 of the linear term, so the
* tolerances are tightened well below that. Every operating point and every sweep point still
* ends in gmin stepping, as with the default tolerances, so noopiter skips the direct Newton
* attempt that always failed before it. Looser tolerances, another gmin or gminfactor and KLU
* did not cut the iterations, and itl2 moved them erratically (at itl2=5 one run took over ten
* minutes), so it stays at its default. A 1e12 ohm rshunt did not stop the gmin stepping, and
* it is left out because it gives a floating node an operating point instead of failing the op.
.options reltol=1e-6 abstol=1e-15 vntol=1e-10 noopiter

.control
optran 1 1 1 0 0 0
set wr_singlescale
set wr_vecnames

* battery error at the codes searched, mV, with low and high the nearest codes on either side
let trim_errors = vector(8)*0 + 1e6
let sweep_points = 0
let code = 0
let low = 0
let high = 7
let searching = 1
let taken = 0
while searching gt 0
  let b2 = floor(code/4)
  let b1 = floor(code/2) - 2*b2
  let b0 = code - 2*floor(code/2)
  alterparam t2 = $&b2
  alterparam t1 = $&b1
  alterparam t0 = $&b0
  reset
  op
  let trim_errors[code] = 500*(v(spa) + v(xdut.spb) - v(sna) - v(xdut.snb)) - 1000*(v(xdut.spr) - v(xdut.snr))
  setplot const
  if abs(trim_errors[code]) ge 1e5
    echo Error: the battery error is missing at a trim code: $&trim_errors
    quit 1
  end
  let taken = taken + 1
  if taken gt 8
    echo Error: the trim search took more than eight operating points: $&trim_errors
    quit 1
  end

  * next code, none once both ends lie on one side of zero or two adjacent codes bracket it
  if code eq 0
    let code = 7
  else
    if code lt 7
      if trim_errors[code]*trim_errors[0] gt 0
        let low = code
      else
        let high = code
      end
    end
    if trim_errors[7]*trim_errors[0] ge 0
      let searching = 0
    end
    if high - low lt 2
      let searching = 0
    end
    if searching gt 0
      let code = floor(low + (high - low)*trim_errors[low]/(trim_errors[low] - trim_errors[high]) + 0.5)
      if code lt low + 1
        let code = low + 1
      end
      if code gt high - 1
        let code = high - 1
      end
    end
  end
end

* nearer of the bracketing codes, or of the ends when both lie on one side
let trim_code = low
if abs(trim_errors[high]) lt abs(trim_errors[low])
  let trim_code = high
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
