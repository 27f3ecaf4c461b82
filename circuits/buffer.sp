* =============================================================================
* buffer.sp  AC-coupled LO buffer, tank node to mixer gate
* =============================================================================

.subckt buffer in out en vdd vss

* Junction areas for every MOS below use a 0.29 um diffusion:
* ad = as = W*0.29u, pd = ps = 2*(W + 0.29u).

* input coupling and self-bias
xcc  in   gate cap_cmim w=6u l=6u                                                          $ 54 fF, bottom plate on the gate side
xrf  out1 gate vss rhigh w=0.5u l=100u                                                     $ about 300 kohm
xppk gate en   vdd vdd  sg13_lv_pmos w=0.3u  l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ parks the gate high

* first stage, self-biased at its trip point
xp1  out1 gate vdd vdd  sg13_lv_pmos w=5.04u l=0.3u ad=1.462p as=1.462p pd=10.66u ps=10.66u $ 3x nmos, trip near the output stages' trip
xn1  out1 gate foot1 vss sg13_lv_nmos w=1.68u l=0.3u ad=0.4872p as=0.4872p pd=3.94u ps=3.94u $ long channel, 44 uA at the trip point at tt
xnf1 foot1 en  vss vss  sg13_lv_nmos w=2.0u  l=0.13u ad=0.58p  as=0.58p  pd=4.58u ps=4.58u $ opens the rest path when parked

* second stage, a copy of the first so both trip points match
xp2  out2 out1 vdd vdd  sg13_lv_pmos w=5.04u l=0.3u ad=1.462p as=1.462p pd=10.66u ps=10.66u $ 2.0 um2 of gate in each stage for trip matching
xn2  out2 out1 foot2 vss sg13_lv_nmos w=1.68u l=0.3u ad=0.4872p as=0.4872p pd=3.94u ps=3.94u
xnf2 foot2 vdd vss vss  sg13_lv_nmos w=2.0u  l=0.13u ad=0.58p  as=0.58p  pd=4.58u ps=4.58u $ always on, same drop as the first footer

* third stage
xp3  out3 out2 vdd vdd  sg13_lv_pmos w=3.2u l=0.26u ad=0.928p as=0.928p pd=6.98u ps=6.98u $ 1.6x nmos, L 0.26u: 1.3 um2 against its offset
xn3  out3 out2 vss vss  sg13_lv_nmos w=2.0u l=0.26u ad=0.58p as=0.58p pd=4.58u ps=4.58u

* output stage
xp4  out  out3 vdd vdd  sg13_lv_pmos w=3.0u  l=0.13u ad=0.87p  as=0.87p  pd=6.58u ps=6.58u $ 55 fF mixer load at slow
xn4  out  out3 vss vss  sg13_lv_nmos w=1.5u  l=0.13u ad=0.435p as=0.435p pd=3.58u ps=3.58u

* wire loads until drawn
xcwi in   vss cparasitic c=3f
xcwg gate vss cparasitic c=2f
xcw1 out1 vss cparasitic c=2f
xcw2 out2 vss cparasitic c=2f
xcw3 out3 vss cparasitic c=2f

.ends buffer
