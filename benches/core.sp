Gumtank core pair testbench: core with lumped tanks at band 8, settled from EN
* =============================================================================
* core.sp  Tank quadrature of the core pair alone
* =============================================================================

.include circuits/bias.sp
.include circuits/tank_inductor.sp
.param band=8 bias=4

* supply
vdd vdd 0 {vdd}

* reference current: 10 uA DC into the pin, 1 Mohm and 1 pF as its AC impedance
iref 0 iref dc 10u
rref iref irefac 1meg
cblk irefac 0 1u
cref iref 0 1p

* enable at 20 ns, 200 ps edge through 1 kohm
ven enx 0 pulse(0 {vdd} 20n 200p 200p 1 2)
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

* lumped tanks at band 8, VTUNE 0.6 V
* The capacitor stands for the band bank, varactors, fixed cap, buffers and
* detector (1.27 pF differential), the resistor for their loss (5 kohm).
xli ip in tank_inductor
xlq qp qn tank_inductor
xci ip in cap_cmim w=29.1u l=29.1u
xcq qp qn cap_cmim w=29.1u l=29.1u
xri ip in 0 rhigh w=0.5u l=1.5u
xrq qp qn 0 rhigh w=0.5u l=1.5u

* The slow corner (1.08 V) runs 100 ns longer, because its hold is released last.
.tran 10p {vdd < 1.1 ? 600n : 500n} 0 20p

.control
set num_threads=1
save v(ip) v(in) v(qp) v(qn)
run
let ip = v(ip)
let in = v(in)
let qp = v(qp)
let qn = v(qn)
set wr_singlescale
set wr_vecnames
wrdata waves.txt ip in qp qn
.endc
.end
