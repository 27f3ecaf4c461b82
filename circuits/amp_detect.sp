* =============================================================================
* amp_detect.sp  I tank peak detector with equal Q dummy
* =============================================================================

.subckt amp_detect ip in qp qn amp en vdd vss

* Junction areas for every MOS below use a 0.29 um diffusion:
* ad = as = W*0.29u, pd = ps = 2*(W + 0.29u).

* enable
xpen enb   en    vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xnen enb   en    vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u

* reference current, about 1 uA
xpsr rtop  enb   vdd vdd sg13_lv_pmos w=1u   l=0.13u ad=0.29p  as=0.29p  pd=2.58u ps=2.58u
xrr  rtop  nbias vss rhigh w=0.5u l=240u
xnrd nbias nbias vss vss sg13_lv_nmos w=1u   l=2u    ad=0.29p  as=0.29p  pd=2.58u ps=2.58u  $ unit sink
xnpk nbias enb   vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u

* pmos bias for the amplifier tail
xnpb pbias nbias vss vss sg13_lv_nmos w=1u   l=2u    ad=0.29p  as=0.29p  pd=2.58u ps=2.58u
xppd pbias pbias vdd vdd sg13_lv_pmos w=2u   l=1u    ad=0.58p  as=0.58p  pd=4.58u ps=4.58u  $ unit source
xppk pbias en    vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u

* Both dividers hang from xmid with the same ratio, so the replica gate sits
* exactly 0.347*amp above the detector bias wherever xmid settles. The ratio
* below one half makes up the coupling loss and the detector's slope.
xpsx xtop  enb   vdd vdd sg13_lv_pmos w=2u   l=0.13u ad=0.58p  as=0.58p  pd=4.58u ps=4.58u
xrx  xtop  xmid  vss rhigh w=0.5u l=85u                                                          $ about 250 kohm, keeps the bias low enough for the tail
xrv1 xmid  vbias vss rhigh w=0.5u l=117u                                                         $ 347 kohm
xrv2 vbias vss   vss rhigh w=0.5u l=221u                                                         $ 653 kohm
xrv3 xmid  grep  vss rhigh w=0.5u l=117u
xrv4 grep  amp   vss rhigh w=0.5u l=221u

* I tank peak detector
xcip ip    gip   cap_cmim w=8u l=8u                                                              $ 100 fF, bottom plate on the gate side
xcin in    gin   cap_cmim w=8u l=8u
xrip gip   vbias vss rhigh w=0.5u l=60u
xrin gin   vbias vss rhigh w=0.5u l=60u
xdp  vdd   gip   hold vss sg13_lv_nmos w=4u l=0.3u ng=2 ad=1.16p as=1.16p pd=8.58u ps=8.58u       $ wide for weak inversion at the peaks
xdn  vdd   gin   hold vss sg13_lv_nmos w=4u l=0.3u ng=2 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xch  hold  vss   cap_cmim w=20u l=20u                                                            $ 0.6 pF, 1 mV droop a half period
xnsd hold  nbias vss vss sg13_lv_nmos w=1u   l=2u ad=0.29p  as=0.29p  pd=2.58u ps=2.58u            $ 1 unit

* replica, its density set by simulation to cancel the detector's offset
xrep vdd   grep  rsrc vss sg13_lv_nmos w=5.1u l=0.3u ng=2 ad=1.479p as=1.479p pd=10.78u ps=10.78u
xnsr rsrc  nbias vss vss sg13_lv_nmos w=1u   l=2u ad=0.29p  as=0.29p  pd=2.58u ps=2.58u            $ 1 unit

* Q tank dummy, a copy of the detector
xcqp qp    gqp   cap_cmim w=8u l=8u
xcqn qn    gqn   cap_cmim w=8u l=8u
xrqp gqp   vbias vss rhigh w=0.5u l=60u
xrqn gqn   vbias vss rhigh w=0.5u l=60u
xqp  vdd   gqp   qhold vss sg13_lv_nmos w=4u l=0.3u ng=2 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xqn  vdd   gqn   qhold vss sg13_lv_nmos w=4u l=0.3u ng=2 ad=1.16p as=1.16p pd=8.58u ps=8.58u
xchq qhold vss   cap_cmim w=20u l=20u
xnsq qhold nbias vss vss sg13_lv_nmos w=1u   l=2u ad=0.29p  as=0.29p  pd=2.58u ps=2.58u

* output amplifier, hold node against replica, drives the pin
xpt  tail  pbias vdd vdd sg13_lv_pmos w=40u l=1u ng=20 ad=11.6p as=11.6p pd=80.58u ps=80.58u    $ 20 units, sets the settling into the tester's 10 pF
xpa  mirr  hold  tail vdd sg13_lv_pmos w=16u l=0.5u ng=8 ad=4.64p as=4.64p pd=32.58u ps=32.58u   $ weak inversion for gm, 8 um2 for offset
xpb  amp   rsrc  tail vdd sg13_lv_pmos w=16u l=0.5u ng=8 ad=4.64p as=4.64p pd=32.58u ps=32.58u
xnma mirr  mirr  vss vss  sg13_lv_nmos w=2u l=1u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xnmb amp   mirr  vss vss  sg13_lv_nmos w=2u l=1u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xcc  amp   vss   cap_cmim w=25u l=25u                                                            $ 1 pF, stable without the tester load

* wire loads until drawn
xcw1 ip    vss cparasitic c=3f
xcw2 in    vss cparasitic c=3f
xcw3 qp    vss cparasitic c=3f
xcw4 qn    vss cparasitic c=3f
xcw5 hold  vss cparasitic c=5f
xcw6 rsrc  vss cparasitic c=5f
xcw7 grep  vss cparasitic c=3f
xcw8 amp   vss cparasitic c=10f

.ends amp_detect
