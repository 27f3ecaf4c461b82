* =============================================================================
* amp_detect.sp  I tank peak detector with equal Q dummy
* =============================================================================

.subckt amp_detect ip in qp qn amp en vdd vss

* Junction areas for every MOS below use a 0.29 um diffusion:
* ad = as = W*0.29u, pd = ps = 2*(W + 0.29u).

* enable
xpen enb   en    vdd   vdd   sg13_lv_pmos w=0.5u  l=0.13u        ad=0.145p  as=0.145p  pd=1.58u  ps=1.58u
xnen enb   en    vss   vss   sg13_lv_nmos w=0.3u  l=0.13u        ad=0.087p  as=0.087p  pd=1.18u  ps=1.18u

* constant-gm reference, about 1 uA a branch
xpr1 nb    pg    vdd   vdd   sg13_lv_pmos w=2u    l=1u           ad=0.58p   as=0.58p   pd=4.58u  ps=4.58u
xpr2 pg    pg    vdd   vdd   sg13_lv_pmos w=2u    l=1u           ad=0.58p   as=0.58p   pd=4.58u  ps=4.58u
xnr1 nb    nb    vss   vss   sg13_lv_nmos w=2u    l=1u           ad=0.58p   as=0.58p   pd=4.58u  ps=4.58u
xnr2 pgs   nb    rdeg  vss   sg13_lv_nmos w=8u    l=1u    ng=4   ad=2.32p   as=2.32p   pd=16.58u ps=16.58u  $ K = 4
xrr  rdeg  vss   vss   rppd  w=0.5u l=115u                                                                  $ 60 kohm, rppd for its flat temperature coefficient
xpgs pg    enb   pgs   vdd   sg13_lv_pmos w=1u    l=0.13u        ad=0.29p   as=0.29p   pd=2.58u  ps=2.58u
xpk1 pg    en    vdd   vdd   sg13_lv_pmos w=0.3u  l=0.13u        ad=0.087p  as=0.087p  pd=1.18u  ps=1.18u
xnk1 nb    enb   vss   vss   sg13_lv_nmos w=0.3u  l=0.13u        ad=0.087p  as=0.087p  pd=1.18u  ps=1.18u

* Parked, the K device would see the whole supply from drain to source and
* leak about 150 nA at fast, so its drain is opened by xpgs while EN is low.

* start-up, pulls pg until nb carries current
xpst st    enb   vdd   vdd   sg13_lv_pmos w=0.15u l=12u          ad=0.0435p as=0.0435p pd=0.88u  ps=0.88u   $ about 0.5 uA while EN is high
xnst st    nb    vss   vss   sg13_lv_nmos w=2u    l=1u           ad=0.58p   as=0.58p   pd=4.58u  ps=4.58u
xnsk st    enb   vss   vss   sg13_lv_nmos w=0.3u  l=0.13u        ad=0.087p  as=0.087p  pd=1.18u  ps=1.18u
xnsu pg    st    vss   vss   sg13_lv_nmos w=0.3u  l=0.13u        ad=0.087p  as=0.087p  pd=1.18u  ps=1.18u

* feedback divider, beta = 0.372
xrf1 amp   grep  vss   rhigh w=0.5u l=140.1u                                                                $ 415 kohm
xrf2 grep  vss   vss   rhigh w=0.5u l=82.9u                                                                 $ 245 kohm
xcff grep  amp   cap_cmim w=3.6u l=3.6u                                                                     $ 20 fF lead, about 8 ns with xrf1

* level shifters for the detector gates and the replica gate
xpcv vbias pg    vdd   vdd   sg13_lv_pmos w=8u    l=1u    ng=4   ad=2.32p   as=2.32p   pd=16.58u ps=16.58u  $ 4 uA, charges the four gate networks after EN
xpbv vbd   vss   vbias vbias sg13_lv_pmos w=4u    l=1u    ng=4   ad=1.16p   as=1.16p   pd=8.58u  ps=8.58u   $ same finger and density as xpbg
xnbv vbd   en    vss   vss   sg13_lv_nmos w=1u    l=0.13u        ad=0.29p   as=0.29p   pd=2.58u  ps=2.58u
xnkv vbias enb   vss   vss   sg13_lv_nmos w=0.3u  l=0.13u        ad=0.087p  as=0.087p  pd=1.18u  ps=1.18u
xpcg grepb pg    vdd   vdd   sg13_lv_pmos w=2u    l=1u           ad=0.58p   as=0.58p   pd=4.58u  ps=4.58u   $ 1 uA
xpbg gbd   grep  grepb grepb sg13_lv_pmos w=1u    l=1u           ad=0.29p   as=0.29p   pd=2.58u  ps=2.58u
xnbg gbd   en    vss   vss   sg13_lv_nmos w=1u    l=0.13u        ad=0.29p   as=0.29p   pd=2.58u  ps=2.58u
xnkg grepb enb   vss   vss   sg13_lv_nmos w=0.3u  l=0.13u        ad=0.087p  as=0.087p  pd=1.18u  ps=1.18u

* I tank peak detector
xcip ip    gip   cap_cmim w=5.1u l=5.1u                                                                     $ 40 fF, bottom plate on the gate side
xcin in    gin   cap_cmim w=5.1u l=5.1u
xrip gip   vbias vss   rhigh w=0.5u l=60u                                                                   $ 177 kohm, the tank's former load
xrin gin   vbias vss   rhigh w=0.5u l=60u
xdp  vdd   gip   hold  vss   sg13_lv_nmos w=2u    l=0.3u         ad=0.58p   as=0.58p   pd=4.58u  ps=4.58u   $ weak inversion at the peaks
xdn  vdd   gin   hold  vss   sg13_lv_nmos w=2u    l=0.3u         ad=0.58p   as=0.58p   pd=4.58u  ps=4.58u
xch  hold  vss   cap_cmim w=8u l=8u                                                                         $ 0.1 pF, 2 mV droop between peaks
xnsd hold  nb    vss   vss   sg13_lv_nmos w=1u    l=1u           ad=0.29p   as=0.29p   pd=2.58u  ps=2.58u   $ 0.5 uA, a 10 ns hold time constant

* replica, its density set by simulation to cancel the detector's offset
xrep vdd   grepb rsrc  vss   sg13_lv_nmos w=3.3u  l=0.3u  ng=2   ad=0.957p  as=0.957p  pd=7.18u  ps=7.18u
xnsr rsrc  nb    vss   vss   sg13_lv_nmos w=2u    l=1u    ng=2   ad=0.58p   as=0.58p   pd=4.58u  ps=4.58u   $ 1 uA, keeps its source pole above 50 MHz

* Q tank dummy, a copy of the detector
xcqp qp    gqp   cap_cmim w=5.1u l=5.1u
xcqn qn    gqn   cap_cmim w=5.1u l=5.1u
xrqp gqp   vbias vss   rhigh w=0.5u l=60u
xrqn gqn   vbias vss   rhigh w=0.5u l=60u
xqp  vdd   gqp   qhold vss   sg13_lv_nmos w=2u    l=0.3u         ad=0.58p   as=0.58p   pd=4.58u  ps=4.58u
xqn  vdd   gqn   qhold vss   sg13_lv_nmos w=2u    l=0.3u         ad=0.58p   as=0.58p   pd=4.58u  ps=4.58u
xchq qhold vss   cap_cmim w=8u l=8u
xnsq qhold nb    vss   vss   sg13_lv_nmos w=1u    l=1u           ad=0.29p   as=0.29p   pd=2.58u  ps=2.58u

* input stage, hold against the replica
xpt  tail  pg    vdd   vdd   sg13_lv_pmos w=6u    l=0.5u  ng=6   ad=1.74p   as=1.74p   pd=12.58u ps=12.58u  $ about 6 uA
xpa  da    hold  tail  tail  sg13_lv_pmos w=16u   l=0.25u ng=4   ad=4.64p   as=4.64p   pd=32.58u ps=32.58u  $ weak inversion for gm, 4 um2 for offset
xpb  db    rsrc  tail  tail  sg13_lv_pmos w=16u   l=0.25u ng=4   ad=4.64p   as=4.64p   pd=32.58u ps=32.58u
xnla da    cm    vss   vss   sg13_lv_nmos w=2u    l=0.5u  ng=2   ad=0.58p   as=0.58p   pd=4.58u  ps=4.58u   $ sets da and db at an output-device Vgs
xnlb db    cm    vss   vss   sg13_lv_nmos w=2u    l=0.5u  ng=2   ad=0.58p   as=0.58p   pd=4.58u  ps=4.58u
xrla da    cm    vss   rhigh w=0.5u l=222u                                                                  $ 660 kohm, sets the first-stage gain
xrlb db    cm    vss   rhigh w=0.5u l=222u
xnka da    enb   vss   vss   sg13_lv_nmos w=0.3u  l=0.13u        ad=0.087p  as=0.087p  pd=1.18u  ps=1.18u
xnkb db    enb   vss   vss   sg13_lv_nmos w=0.3u  l=0.13u        ad=0.087p  as=0.087p  pd=1.18u  ps=1.18u

* push-pull output into the pin, quiescent 5 uA
xnls gp    db    lss   vss   sg13_lv_nmos w=1u    l=0.5u         ad=0.29p   as=0.29p   pd=2.58u  ps=2.58u   $ same finger and length as xnla
xnlk lss   en    vss   vss   sg13_lv_nmos w=1u    l=0.13u        ad=0.29p   as=0.29p   pd=2.58u  ps=2.58u
xpdp gp    gp    vdd   vdd   sg13_lv_pmos w=1.5u  l=0.5u         ad=0.435p  as=0.435p  pd=3.58u  ps=3.58u
xpkp gp    en    vdd   vdd   sg13_lv_pmos w=0.3u  l=0.13u        ad=0.087p  as=0.087p  pd=1.18u  ps=1.18u
xpo  drv   gp    vdd   vdd   sg13_lv_pmos w=4.5u  l=0.5u  ng=3   ad=1.305p  as=1.305p  pd=9.58u  ps=9.58u   $ 3 x xpdp; L = 0.5 um against the drain swing
xno  drv   da    vss   vss   sg13_lv_nmos w=3u    l=0.5u  ng=3   ad=0.87p   as=0.87p   pd=6.58u  ps=6.58u   $ 1.5 x xnla
vlp  drv   amp   dc 0 ac 0
xnkz amp   enb   vss   vss   sg13_lv_nmos w=0.3u  l=0.13u        ad=0.087p  as=0.087p  pd=1.18u  ps=1.18u

* The 0 V source vlp is where the loop-gain testbench injects. It carries the
* output current and nothing else.

* wire loads until drawn
xcw1 ip    vss cparasitic c=3f
xcw2 in    vss cparasitic c=3f
xcw3 qp    vss cparasitic c=3f
xcw4 qn    vss cparasitic c=3f
xcb1 gip   vss cparasitic c=1f
xcb2 gin   vss cparasitic c=1f
xcb3 gqp   vss cparasitic c=1f
xcb4 gqn   vss cparasitic c=1f
xcw5 hold  vss cparasitic c=5f
xcw6 rsrc  vss cparasitic c=5f
xcw7 grep  vss cparasitic c=3f
xcw9 grepb vss cparasitic c=3f
xcwa vbias vss cparasitic c=5f
xcw8 amp   vss cparasitic c=10f

.ends amp_detect
