LO buffer start-up: resistor self-bias of the buffer pair and the single buffer from the EN edge
* =============================================================================
* buffer_startup.sp  Buffer self-bias start-up from EN
* =============================================================================

.param cm = {vdd < 1.1 ? 0.47 : (vdd > 1.3 ? 0.85 : 0.70)}

* supplies, one a block, and enable at 20 ns with a 200 ps edge through
* 1 kohm, high for the operating point
vpair vddp 0 {vdd}
vone  vdds 0 {vdd}
ven   enpin 0 dc {vdd} pulse(0 {vdd} 20n 200p 200p 1 2)
ren   enpin en 1k

* The tank nodes sit at their common mode with no swing, each through its own
* impedance, as in the whole circuit until the gate hold is released.
vcm  tank 0 {cm}
rip  tank ip 400
rin  tank in 400
ris  tank is 400

xpair ip in lo_p lo_n en vddp 0 buffer_pair
xone  is lo_s en vdds 0 buffer

* mixer gate loads: two 10/0.13 gates and 15 fF of wire each
xmpa 0 lo_p 0 0 sg13_lv_nmos w=10u l=0.13u ad=2.9p as=2.9p pd=20.58u ps=20.58u
xmpb 0 lo_p 0 0 sg13_lv_nmos w=10u l=0.13u ad=2.9p as=2.9p pd=20.58u ps=20.58u
xwp  lo_p 0 cparasitic c=15f
xmna 0 lo_n 0 0 sg13_lv_nmos w=10u l=0.13u ad=2.9p as=2.9p pd=20.58u ps=20.58u
xmnb 0 lo_n 0 0 sg13_lv_nmos w=10u l=0.13u ad=2.9p as=2.9p pd=20.58u ps=20.58u
xwn  lo_n 0 cparasitic c=15f
xmsa 0 lo_s 0 0 sg13_lv_nmos w=10u l=0.13u ad=2.9p as=2.9p pd=20.58u ps=20.58u
xmsb 0 lo_s 0 0 sg13_lv_nmos w=10u l=0.13u ad=2.9p as=2.9p pd=20.58u ps=20.58u
xws  lo_s 0 cparasitic c=15f

* Gear, because the trapezoidal rule leaves the supply current ringing from
* step to step (by 4% at tt, -40 C) after the nodes have settled, and no 1%
* band holds that.
.option method=gear

.control
set num_threads=1
save v(en) v(xpair.gatep) v(xpair.gaten) v(xpair.gate2p) v(xpair.gate2n) v(xone.gate) i(vpair) i(vone)

* operating point with EN high, the level the run must reach
op
let gate_p = v(xpair.gatep)
let gate_n = v(xpair.gaten)
let gate2_p = v(xpair.gate2p)
let gate2_n = v(xpair.gate2n)
let gate_one = v(xone.gate)
let supply_pair = -i(vpair)
let supply_one = -i(vone)
set wr_singlescale
set wr_vecnames
wrdata op.txt gate_p gate_n gate2_p gate2_n gate_one supply_pair supply_one

* from the parked state through the EN edge
tran 50p 200n 0 500p
let gate_p = v(xpair.gatep)
let gate_n = v(xpair.gaten)
let gate2_p = v(xpair.gate2p)
let gate2_n = v(xpair.gate2n)
let gate_one = v(xone.gate)
let supply_pair = -i(vpair)
let supply_one = -i(vone)
let enable = v(en)
linearize gate_p gate_n gate2_p gate2_n gate_one supply_pair supply_one enable
wrdata waves.txt gate_p gate_n gate2_p gate2_n gate_one supply_pair supply_one enable
.endc

.end
