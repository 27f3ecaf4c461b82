* =============================================================================
* rig.inc  Gumtank pins, sources and loads shared by the benches
* =============================================================================

* supply
vdd vdd 0 {vdd}

* reference current: 10 uA DC into the pin, 1 Mohm and 1 pF as its AC impedance
iref 0 iref dc 10u
rref iref irefac 1meg
cblk irefac 0 1u
cref iref 0 1p

* enable at 20 ns, 200 ps edge through 1 kohm (held high throughout when en_static = 1)
ven enx 0 pulse({vdd*en_static} {vdd} 20n 200p 200p 1 2)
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

* fine tune from the loop filter through 10 kohm
vtn vtx 0 {vtune}
rtn vtx vtune 10k

* device under test
xdut vdd 0 en iref vtune band3 band2 band1 band0 bias2 bias1 bias0 amp lo_ip lo_in lo_qp lo_qn gumtank

* tester load on AMP
ramp amp 0 1meg
camp amp 0 10p

* mixer switch gates: two 10/0.13 gates, drawn as one 20 um device, and 15 fF of wire
xmip 0 lo_ip 0 0 sg13_lv_nmos w=20u l=0.13u ng=4 ad=2.9p as=2.9p pd=13.16u ps=13.16u
xmin 0 lo_in 0 0 sg13_lv_nmos w=20u l=0.13u ng=4 ad=2.9p as=2.9p pd=13.16u ps=13.16u
xmqp 0 lo_qp 0 0 sg13_lv_nmos w=20u l=0.13u ng=4 ad=2.9p as=2.9p pd=13.16u ps=13.16u
xmqn 0 lo_qn 0 0 sg13_lv_nmos w=20u l=0.13u ng=4 ad=2.9p as=2.9p pd=13.16u ps=13.16u
xwip lo_ip 0 cparasitic c=15f
xwin lo_in 0 cparasitic c=15f
xwqp lo_qp 0 cparasitic c=15f
xwqn lo_qn 0 cparasitic c=15f
