Gumtank start-up testbench: EN edge alone, no initial condition
* =============================================================================
* startup.sp  Start-up time from EN and idle current
* =============================================================================

.include circuits/gumtank.sp
.param band=15 bias=0 vtune=0.6 en_static=0

.include benches/rig.inc

* The slow corner (1.08 V) starts last and overshoots until about 400 ns at
* 105 C, before the settled window of 200 ns.
.tran 10p {vdd < 1.1 ? 600n : 500n} 0 26p

.control
set num_threads=1
save v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(en) i(vdd)
run

* parked current, before the EN edge
meas tran idle_amps avg i(vdd) from=5n to=19n
let idle_ua = -idle_amps*1e6
print idle_ua

let ip = v(xdut.ip)
let in = v(xdut.in)
let qp = v(xdut.qp)
let qn = v(xdut.qn)
set wr_singlescale
set wr_vecnames
wrdata waves.txt ip in qp qn en
.endc
.end
