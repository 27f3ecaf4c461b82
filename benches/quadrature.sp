Gumtank quadrature testbench: whole circuit settled from EN
* =============================================================================
* quadrature.sp  Whole-circuit quadrature, frequency, swing and power
* =============================================================================

.include circuits/gumtank.sp
.param band=8 bias=4 kick=0 vtune=0.6 en_static=0

.include benches/rig.inc

* opposing start-up drive, used when kick is +1 or -1
* Both polarities force the Q-leading sense from EN until the hold has let go
* and the tanks have grown in that sense, then release; the lagging sense must
* come back by itself. The slow corner (1.08 V) lets go of its hold last.
.param force_amp=200u force_freq={1e6*(1000-11*band)}
.param release={vdd < 1.1 ? 250n : 180n}
vfg fg 0 pwl(0 0 20n 0 30n 1 {release} 1 {release+20n} 0)
bfip 0 xdut.ip i={kick*force_amp}*v(fg)*sin(6.2831853*force_freq*time)
bfin 0 xdut.in i={-kick*force_amp}*v(fg)*sin(6.2831853*force_freq*time)
bfqp 0 xdut.qp i={kick*force_amp}*v(fg)*cos(6.2831853*force_freq*time)
bfqn 0 xdut.qn i={-kick*force_amp}*v(fg)*cos(6.2831853*force_freq*time)
rfg fg 0 1meg

* The tanks settle about 250 ns after the hold lets go (band 0 at typical
* overshoots and returns by 250 ns), and 130 ns after a forced sense is
* released; the settled window of 200 ns follows. Forced-sense runs ending
* 340 ns after the release left the Q tank at fast, band 0, bias 7 still
* moving by 3% over that window.
* 26 ps steps read the frequency 0.03 to 0.05% lower than 23 ps and the phase
* error within 0.01 degree (tt and fast, bands 0 and 8); the step limit sets
* nearly every timepoint.
.tran 10p {abs(kick) > 0 ? release + 400n : (vdd < 1.1 ? 500n : 450n)} 0 26p

.control
set num_threads=1
save v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) v(en) i(vdd)
run
let ip = v(xdut.ip)
let in = v(xdut.in)
let qp = v(xdut.qp)
let qn = v(xdut.qn)
let supply = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata waves.txt ip in qp qn lo_ip lo_in lo_qp lo_qn en supply
.endc
.end
