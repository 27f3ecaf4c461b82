amp_detect start-up: constant-gm reference from the EN edge, tanks at rest, tester load
* =============================================================================
* amp_detect_startup.sp  Detector reference start-up from EN
* =============================================================================

.param cm = {vdd < 1.1 ? 0.47 : (vdd > 1.3 ? 0.85 : 0.70)}

* supply, and enable at 20 ns with a 200 ps edge through 1 kohm, high for the
* operating point
vsup vdd 0 {vdd}
ven  enpin 0 dc {vdd} pulse(0 {vdd} 20n 200p 200p 1 2)
ren  enpin en 1k

* Both tanks sit at their common mode with no swing, each node through its
* own impedance, as in the whole circuit until the gate hold is released.
vcm  tank 0 {cm}
rip  tank ip 400
rin  tank in 400
rqp  tank qp 400
rqn  tank qn 400

xdut ip in qp qn amp en vdd 0 amp_detect

* tester
rtest amp 0 1meg
ctest amp 0 10p

* Gear, because the trapezoidal rule leaves the supply current ringing from
* step to step (by 19% at tt, -40 C) after the nodes have settled, and no 1%
* band holds that.
.option method=gear

.control
set num_threads=1
save v(en) v(xdut.rdeg) v(xdut.vbias) i(vsup)

* operating point with EN high, the level the run must reach
* (the reference current is read as its drop on the 60 kohm degeneration)
op
let reference = v(xdut.rdeg)
let gate_bias = v(xdut.vbias)
let supply = -i(vsup)
set wr_singlescale
set wr_vecnames
wrdata op.txt reference gate_bias supply

* from the parked state through the EN edge
tran 50p 400n 0 500p
let reference = v(xdut.rdeg)
let gate_bias = v(xdut.vbias)
let supply = -i(vsup)
let enable = v(en)
linearize reference gate_bias supply enable
wrdata waves.txt reference gate_bias supply enable
.endc

.end
