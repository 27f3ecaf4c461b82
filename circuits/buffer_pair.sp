* =============================================================================
* buffer_pair.sp  LO buffer pair, both nodes of one tank
* =============================================================================

.subckt buffer_pair inp inn outp outn en vdd vss

* Junction areas for every MOS below use a 0.29 um diffusion:
* ad = as = W*0.29u, pd = ps = 2*(W + 0.29u).
* The two chains are drawn alike; the I+ to I- spacing is their difference.

* -----------------------------------------------------------------------------
* positive chain
* -----------------------------------------------------------------------------

* input coupling and self-bias
xccp  inp    gatep  cap_cmim w=6u l=6u                                                          $ 54 fF, bottom plate on the gate side
xrfp  out1p  gatep  vss rhigh w=0.5u l=100u                                                     $ about 300 kohm
xppkp gatep  en     vdd vdd   sg13_lv_pmos w=0.3u  l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ parks the gate high

* first stage, self-biased at its trip point
xp1p  out1p  gatep  vdd vdd   sg13_lv_pmos w=5.04u l=0.3u ad=1.462p as=1.462p pd=10.66u ps=10.66u $ 3x nmos, trip near mid-supply
xn1p  out1p  gatep  foot1p vss sg13_lv_nmos w=1.68u l=0.3u ad=0.4872p as=0.4872p pd=3.94u ps=3.94u $ long channel, 44 uA at the trip point at tt
xnf1p foot1p en     vss vss   sg13_lv_nmos w=2.0u  l=0.13u ad=0.58p  as=0.58p  pd=4.58u ps=4.58u  $ opens the rest path when parked

* Stage 2 is AC-coupled and self-biased too, so the trip offset between the
* first two stages no longer shifts the edges.
xc2p  out1p  gate2p cap_cmim w=6u l=6u                                                          $ 54 fF against about 15 fF of gate
xr2p  out2p  gate2p vss rhigh w=0.5u l=100u                                                     $ about 300 kohm
xp2p  out2p  gate2p vdd vdd   sg13_lv_pmos w=3.78u l=0.3u ad=1.096p as=1.096p pd=8.14u ps=8.14u $ 0.75 of stage 1, holds the pair's power
xn2p  out2p  gate2p foot2p vss sg13_lv_nmos w=1.26u l=0.3u ad=0.3654p as=0.3654p pd=3.1u ps=3.1u
xnf2p foot2p en     vss vss   sg13_lv_nmos w=1.5u  l=0.13u ad=0.435p as=0.435p pd=3.58u ps=3.58u $ opens the rest path when parked

* third stage
xp3p  out3p  out2p  vdd vdd   sg13_lv_pmos w=3.2u  l=0.26u ad=0.928p as=0.928p pd=6.98u ps=6.98u $ 1.6x nmos, L 0.26u: 1.3 um2 against its offset
xn3p  out3p  out2p  vss vss   sg13_lv_nmos w=2.0u  l=0.26u ad=0.58p  as=0.58p  pd=4.58u ps=4.58u

* output stage
xp4p  outp   out3p  vdd vdd   sg13_lv_pmos w=3.0u  l=0.13u ad=0.87p  as=0.87p  pd=6.58u ps=6.58u  $ 55 fF mixer load at slow
xn4p  outp   out3p  vss vss   sg13_lv_nmos w=1.5u  l=0.13u ad=0.435p as=0.435p pd=3.58u ps=3.58u

* -----------------------------------------------------------------------------
* negative chain, a copy of the positive one
* -----------------------------------------------------------------------------
xccn  inn    gaten  cap_cmim w=6u l=6u
xrfn  out1n  gaten  vss rhigh w=0.5u l=100u
xppkn gaten  en     vdd vdd   sg13_lv_pmos w=0.3u  l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xp1n  out1n  gaten  vdd vdd   sg13_lv_pmos w=5.04u l=0.3u ad=1.462p as=1.462p pd=10.66u ps=10.66u
xn1n  out1n  gaten  foot1n vss sg13_lv_nmos w=1.68u l=0.3u ad=0.4872p as=0.4872p pd=3.94u ps=3.94u
xnf1n foot1n en     vss vss   sg13_lv_nmos w=2.0u  l=0.13u ad=0.58p  as=0.58p  pd=4.58u ps=4.58u
xc2n  out1n  gate2n cap_cmim w=6u l=6u
xr2n  out2n  gate2n vss rhigh w=0.5u l=100u
xp2n  out2n  gate2n vdd vdd   sg13_lv_pmos w=3.78u l=0.3u ad=1.096p as=1.096p pd=8.14u ps=8.14u
xn2n  out2n  gate2n foot2n vss sg13_lv_nmos w=1.26u l=0.3u ad=0.3654p as=0.3654p pd=3.1u ps=3.1u
xnf2n foot2n en     vss vss   sg13_lv_nmos w=1.5u  l=0.13u ad=0.435p as=0.435p pd=3.58u ps=3.58u
xp3n  out3n  out2n  vdd vdd   sg13_lv_pmos w=3.2u  l=0.26u ad=0.928p as=0.928p pd=6.98u ps=6.98u
xn3n  out3n  out2n  vss vss   sg13_lv_nmos w=2.0u  l=0.26u ad=0.58p  as=0.58p  pd=4.58u ps=4.58u
xp4n  outn   out3n  vdd vdd   sg13_lv_pmos w=3.0u  l=0.13u ad=0.87p  as=0.87p  pd=6.58u ps=6.58u
xn4n  outn   out3n  vss vss   sg13_lv_nmos w=1.5u  l=0.13u ad=0.435p as=0.435p pd=3.58u ps=3.58u

* wire loads until drawn
xcwip inp    vss cparasitic c=3f
xcwgp gatep  vss cparasitic c=2f
xcw1p out1p  vss cparasitic c=2f
xcwhp gate2p vss cparasitic c=2f
xcw2p out2p  vss cparasitic c=2f
xcw3p out3p  vss cparasitic c=2f
xcwin inn    vss cparasitic c=3f
xcwgn gaten  vss cparasitic c=2f
xcw1n out1n  vss cparasitic c=2f
xcwhn gate2n vss cparasitic c=2f
xcw2n out2n  vss cparasitic c=2f
xcw3n out3n  vss cparasitic c=2f

.ends buffer_pair
