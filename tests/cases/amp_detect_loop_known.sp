Known detector output loop for the amp_detect_loop measurement: an ideal two-pole amplifier
* =============================================================================
* amp_detect_loop_known.sp  Ideal output loop with the bench's node names
* =============================================================================

.param gain=2000 first=3k second=20meg rout=2k sign=1

* hold input, gain stage, two poles, output resistance and the loop break
.subckt amp_detect ip in qp qn amp en vdd vss
egain a 0 hold amp {sign*gain}
rfirst a b 1k
cfirst b 0 {1/(6.2831853*1e3*first)}
ebuffer c 0 b 0 1
rsecond c d 1k
csecond d 0 {1/(6.2831853*1e3*second)}
eout e 0 d 0 1
rout e drv {rout}
vlp drv amp dc 0 ac 0
.ends amp_detect

vip ip 0 dc 0.7
vin in 0 dc 0.7
vqp qp 0 dc 0.7
vqn qn 0 dc 0.7
ven en 0 dc 1.2
vsup vdd 0 dc 1.2
xdut ip in qp qn amp en vdd 0 amp_detect

* tester
rtest amp 0 1meg
ctest amp 0 10p

vhold hset 0 dc 0.3
rhold hset xdut.hold 1k
iinj  0 amp dc 0 ac 0
