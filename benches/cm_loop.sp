Gumtank common-mode loop gain: MP gate bias loops of both cores by double injection
* =============================================================================
* cm_loop.sp  Loop gain of the tank common-mode loops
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

* enable held high, so the gate hold is released at the operating point
ven en 0 dc {vdd}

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
xbias iref en bias0 bias1 bias2 band0 band1 band2 band3 itp itn qtp qtn vbc vbn vbv obi obq cmsi cmsq hold holdb vdd 0 tail_bias
xcore ip in qp qn itp itn qtp qtn vbc vbn vbpi vbpq cmsi cmsq hold holdb vdd 0 qvco_core

* loop breaks, OTA output to the MP gate feeds
vli obi vbpi dc 0 ac 0
iii 0 vbpi dc 0 ac 0
vlq obq vbpq dc 0 ac 0
iiq 0 vbpq dc 0 ac 0

* lumped tanks at band 8, VTUNE 0.6 V, as in the core bench
xli ip in tank_inductor
xlq qp qn tank_inductor
xci ip in cap_cmim w=29.1u l=29.1u
xcq qp qn cap_cmim w=29.1u l=29.1u
xri ip in 0 rhigh w=0.5u l=1.5u
xrq qp qn 0 rhigh w=0.5u l=1.5u

.control
set num_threads=1

* The loop is linearised at the DC operating point, where the core pair
* does not oscillate. Once it oscillates, the large signal on the MP gates
* moves the tank common mode and the loop's operating point with it.
op
let cm_i_mv = 1e3*(v(ip)+v(in))/2
let cm_q_mv = 1e3*(v(qp)+v(qn))/2
let vbp_i_mv = 1e3*v(vbpi)
let vbp_q_mv = 1e3*v(vbpq)
let vref_mv = 1e3*v(xbias.vref)
print cm_i_mv cm_q_mv vref_mv vbp_i_mv vbp_q_mv

* I core: voltage injection, then current injection at the same point
alter vli acmag = 1
ac dec 20 1e3 1e10
let tv = -v(obi)/v(vbpi)
set vplot = $curplot
alter vli acmag = 0
alter iii acmag = 1
ac dec 20 1e3 1e10
let ti = -i(vli)/(1 + i(vli))
let tv = {$vplot}.tv

* Middlebrook's combination of the two injection ratios
* The phase is taken from -270 to 90 degrees at the lowest frequency, so a
* loop that has turned positive reads a margin near or under zero.
let tloop = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(tloop)
let tph = 180/pi*cph(tloop) - 360*floor((180/pi*cph(tloop[0]) + 270)/360)
meas ac ugf_i when tdb=0 fall=1
meas ac phase_i find tph at=ugf_i
let cm_loop_i_gain_db = tdb[0]
let cm_loop_i_ugf_mhz = ugf_i/1e6
let cm_loop_i_pm_deg = 180 + phase_i
print cm_loop_i_gain_db cm_loop_i_ugf_mhz cm_loop_i_pm_deg
set iplot = $curplot
alter iii acmag = 0

* Q core, the same way
alter vlq acmag = 1
ac dec 20 1e3 1e10
let tv = -v(obq)/v(vbpq)
set vplot = $curplot
alter vlq acmag = 0
alter iiq acmag = 1
ac dec 20 1e3 1e10
let ti = -i(vlq)/(1 + i(vlq))
let tv = {$vplot}.tv
let tloop = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(tloop)
let tph = 180/pi*cph(tloop) - 360*floor((180/pi*cph(tloop[0]) + 270)/360)
meas ac ugf_q when tdb=0 fall=1
meas ac phase_q find tph at=ugf_q
let cm_loop_q_gain_db = tdb[0]
let cm_loop_q_ugf_mhz = ugf_q/1e6
let cm_loop_q_pm_deg = 180 + phase_q
print cm_loop_q_gain_db cm_loop_q_ugf_mhz cm_loop_q_pm_deg

* the core with the smaller margin
let pick_i = {$iplot}.cm_loop_i_pm_deg le cm_loop_q_pm_deg
let cm_loop_gain_db = pick_i ? {$iplot}.cm_loop_i_gain_db : cm_loop_q_gain_db
let cm_loop_ugf_mhz = pick_i ? {$iplot}.cm_loop_i_ugf_mhz : cm_loop_q_ugf_mhz
let cm_loop_pm_deg = pick_i ? {$iplot}.cm_loop_i_pm_deg : cm_loop_q_pm_deg
print cm_loop_gain_db cm_loop_ugf_mhz cm_loop_pm_deg
.endc
.end
