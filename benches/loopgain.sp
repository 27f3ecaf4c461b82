Gumtank small-signal loop gain of both quadrature modes
* =============================================================================
* loopgain.sp  Loop gain of the Q-lagging and Q-leading modes
* =============================================================================

.include circuits/gumtank.sp
.param band=8 bias=4 vtune=0.6 en_static=1

.include benches/rig.inc

* unit test currents into the tanks, I at 0 degrees and Q at -90 (lagging)
iip 0 xdut.ip dc 0 ac 1 0
iin 0 xdut.in dc 0 ac 1 180
iqp 0 xdut.qp dc 0 ac 1 -90
iqn 0 xdut.qn dc 0 ac 1 90

.control
set num_threads=1

* The mode admittance is the test current over the I tank's voltage. Its
* real part where its imaginary part crosses zero, against the same with the
* reference current removed (tanks and loads alone), gives the loop gain of that
* mode. With no reference current every tail, replica and loop is off while
* the MP gates sit near VDD. EN low is no reference, because the parked MP
* pair is then a switch across the tank.
ac lin 601 600meg 1200meg
let g = real(1/(v(xdut.ip)-v(xdut.in)))
let b = imag(1/(v(xdut.ip)-v(xdut.in)))
meas ac lagging_hz when b=0 cross=1
meas ac lagging_g find g at=lagging_hz
set lagging_at = "$&lagging_hz"

alter @iqp[acphase] = 90
alter @iqn[acphase] = -90
ac lin 601 600meg 1200meg
let g = real(1/(v(xdut.ip)-v(xdut.in)))
let b = imag(1/(v(xdut.ip)-v(xdut.in)))
meas ac leading_hz when b=0 cross=1
meas ac leading_g find g at=leading_hz
set leading_at = "$&leading_hz"

* passive reference: no reference current, EN still high
alter @iref[dc] = 0
ac lin 601 600meg 1200meg
let g = real(1/(v(xdut.ip)-v(xdut.in)))
meas ac passive_lagging_g find g at=$lagging_at
meas ac passive_leading_g find g at=$leading_at

let lagging_mhz = ac1.lagging_hz/1e6
let leading_mhz = ac2.leading_hz/1e6
let lagging_gain = 1 - ac1.lagging_g/passive_lagging_g
let leading_gain = 1 - ac2.leading_g/passive_leading_g
print lagging_mhz lagging_gain leading_mhz leading_gain
.endc
.end
