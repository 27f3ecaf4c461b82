Gumtank common-mode loop start-up: bias block and core pair from the EN edge, tanks damped
* =============================================================================
* cm_startup.sp  Tank common-mode loop start-up from EN
* =============================================================================

.include circuits/bias.sp
.include circuits/tank_inductor.sp
.param band=8 bias=0

* supply
vdd vdd 0 {vdd}

* reference current: 10 uA DC into the pin, 1 Mohm and 1 pF as its AC impedance
iref 0 iref dc 10u
rref iref irefac 1meg
cblk irefac 0 1u
cref iref 0 1p

* enable at 20 ns, 200 ps edge through 1 kohm; high for the operating point
ven enx 0 dc {vdd} pulse(0 {vdd} 20n 200p 200p 1 2)
ren enx en 1k

* static codes through 1 kohm
vk0 k0 0 {vdd*(floor(band/1)-2*floor(band/2))}
vk1 k1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vk2 k2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vk3 k3 0 {vdd*(floor(band/8)-2*floor(band/16))}
vt0 t0 0 {vdd*(floor(bias/1)-2*floor(bias/2))}
vt1 t1 0 {vdd*(floor(bias/2)-2*floor(bias/4))}
vt2 t2 0 {vdd*(floor(bias/4)-2*floor(bias/8))}
rk0 k0 band0 1k
rk1 k1 band1 1k
rk2 k2 band2 1k
rk3 k3 band3 1k
rt0 t0 bias0 1k
rt1 t1 bias1 1k
rt2 t2 bias2 1k

* bias block and the core pair
xbias iref en bias0 bias1 bias2 band0 band1 band2 band3 itp itn qtp qtn vbc vbn vbv vbpi vbpq cmsi cmsq hold holdb vdd 0 tail_bias
xcore ip in qp qn itp itn qtp qtn vbc vbn vbpi vbpq cmsi cmsq hold holdb vdd 0 qvco_core

* lumped tanks at band 8, VTUNE 0.6 V, as in the core bench
xli ip in tank_inductor
xlq qp qn tank_inductor
xci ip in cap_cmim w=29.1u l=29.1u
xcq qp qn cap_cmim w=29.1u l=29.1u
xri ip in 0 rhigh w=0.5u l=1.5u
xrq qp qn 0 rhigh w=0.5u l=1.5u

* About 230 ohm across each tank cuts its parallel resistance to about a fifth,
* so the loop gain stays well under one and the cores rest at their DC
* operating point. The inductor shorts the resistor at DC, and the common
* mode, the loop's own signal, does not see it.
xdi ip in 0 rppd w=2u l=1.5u
xdq qp qn 0 rppd w=2u l=1.5u

.control
set num_threads=1
save v(ip) v(in) v(qp) v(qn) v(vbpi) v(vbpq) v(en)

* operating point with EN high, the level the run must reach
op
let cm_i = (v(ip) + v(in))/2
let cm_q = (v(qp) + v(qn))/2
let vbp_i = v(vbpi)
let vbp_q = v(vbpq)
set wr_singlescale
set wr_vecnames
wrdata op.txt cm_i cm_q vbp_i vbp_q

* from the parked state through the EN edge
tran 100p 700n 0 1n
let cm_i = (v(ip) + v(in))/2
let cm_q = (v(qp) + v(qn))/2
let diff_i = v(ip) - v(in)
let diff_q = v(qp) - v(qn)
let vbp_i = v(vbpi)
let vbp_q = v(vbpq)
let enable = v(en)
linearize cm_i cm_q diff_i diff_q vbp_i vbp_q enable
wrdata waves.txt cm_i cm_q diff_i diff_q vbp_i vbp_q enable
.endc
.end
