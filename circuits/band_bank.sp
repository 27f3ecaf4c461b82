* =============================================================================
* band_bank.sp  4-bit binary switched-capacitor band bank
* =============================================================================

.subckt band_bank p n b0 b1 b2 b3 vdd vss

* -----------------------------------------------------------------------------
* Bit capacitors
* -----------------------------------------------------------------------------
* Bit k is 2^k unit caps a side, top plate on the tank. A unit steps the tank
* by about 52.6 fF at tt (band_bank bench), after what an off bit keeps.
* The middle-node wire and the pull-up body do not scale with the bit, so an
* off bit 0 keeps more of its unit than bit 3 does. The units of bits 0 to 2
* are enlarged until every bit steps by the same amount per unit as bit 3;
* with equal units the 7 to 8 step was 8% above the mean.
xcp0a p mid_p0 cap_cmim w=9.14u l=9.14u  $ 3.8% above the unit
xcn0a n mid_n0 cap_cmim w=9.14u l=9.14u

xcp1a p mid_p1 cap_cmim w=9.02u l=9.02u  $ 1.1% above
xcp1b p mid_p1 cap_cmim w=9.02u l=9.02u
xcn1a n mid_n1 cap_cmim w=9.02u l=9.02u
xcn1b n mid_n1 cap_cmim w=9.02u l=9.02u

xcp2a p mid_p2 cap_cmim w=8.985u l=8.985u  $ 0.3% above
xcp2b p mid_p2 cap_cmim w=8.985u l=8.985u
xcp2c p mid_p2 cap_cmim w=8.985u l=8.985u
xcp2d p mid_p2 cap_cmim w=8.985u l=8.985u
xcn2a n mid_n2 cap_cmim w=8.985u l=8.985u
xcn2b n mid_n2 cap_cmim w=8.985u l=8.985u
xcn2c n mid_n2 cap_cmim w=8.985u l=8.985u
xcn2d n mid_n2 cap_cmim w=8.985u l=8.985u

xcp3a p mid_p3 cap_cmim w=8.97u l=8.97u
xcp3b p mid_p3 cap_cmim w=8.97u l=8.97u
xcp3c p mid_p3 cap_cmim w=8.97u l=8.97u
xcp3d p mid_p3 cap_cmim w=8.97u l=8.97u
xcp3e p mid_p3 cap_cmim w=8.97u l=8.97u
xcp3f p mid_p3 cap_cmim w=8.97u l=8.97u
xcp3g p mid_p3 cap_cmim w=8.97u l=8.97u
xcp3h p mid_p3 cap_cmim w=8.97u l=8.97u
xcn3a n mid_n3 cap_cmim w=8.97u l=8.97u
xcn3b n mid_n3 cap_cmim w=8.97u l=8.97u
xcn3c n mid_n3 cap_cmim w=8.97u l=8.97u
xcn3d n mid_n3 cap_cmim w=8.97u l=8.97u
xcn3e n mid_n3 cap_cmim w=8.97u l=8.97u
xcn3f n mid_n3 cap_cmim w=8.97u l=8.97u
xcn3g n mid_n3 cap_cmim w=8.97u l=8.97u
xcn3h n mid_n3 cap_cmim w=8.97u l=8.97u

* -----------------------------------------------------------------------------
* Switches
* -----------------------------------------------------------------------------
* junctions: 0.38u strips shared between fingers, so ad = as = 0.19u*W
* and pd = ps = W + 0.38u*ng
xsw0 mid_p0 b0 mid_n0 vss sg13_lv_nmos w=26u  l=0.13u ng=8  ad=4.94p  as=4.94p  pd=29.04u  ps=29.04u   $ Q 75 at ss, 1.08 V, 105 C against 60
xsw1 mid_p1 b1 mid_n1 vss sg13_lv_nmos w=52u  l=0.13u ng=16 ad=9.88p  as=9.88p  pd=58.08u  ps=58.08u
xsw2 mid_p2 b2 mid_n2 vss sg13_lv_nmos w=104u l=0.13u ng=32 ad=19.76p as=19.76p pd=116.16u ps=116.16u
xsw3 mid_p3 b3 mid_n3 vss sg13_lv_nmos w=208u l=0.13u ng=64 ad=39.52p as=39.52p pd=232.32u ps=232.32u

* -----------------------------------------------------------------------------
* Switch bias
* -----------------------------------------------------------------------------
* An off switch has its drain and source pulled to VDD, so the junctions stay
* reverse-biased and the gate stays 1 V below them through the tank swing.

* complement drivers
xinvp0 band_bar0 b0 vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u
xinvn0 band_bar0 b0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.1p  as=0.1p  pd=0.88u ps=0.88u
xinvp1 band_bar1 b1 vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u
xinvn1 band_bar1 b1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.1p  as=0.1p  pd=0.88u ps=0.88u
xinvp2 band_bar2 b2 vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u
xinvn2 band_bar2 b2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.1p  as=0.1p  pd=0.88u ps=0.88u
xinvp3 band_bar3 b3 vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.19p as=0.19p pd=1.38u ps=1.38u
xinvn3 band_bar3 b3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.1p  as=0.1p  pd=0.88u ps=0.88u

* drain and source pull-ups
* Each bit's pull-up scales inversely with its width, so every bit charges its
* MIM and switch junctions with the same time constant, about 35 ns, after a band
* change. A common 200 kohm left bit 3 settling for about a microsecond.
xrp0 mid_p0 band_bar0 vss rhigh w=0.5u l=68u   $ about 200 kohm
xrn0 mid_n0 band_bar0 vss rhigh w=0.5u l=68u
xrp1 mid_p1 band_bar1 vss rhigh w=0.5u l=34u   $ 100 kohm
xrn1 mid_n1 band_bar1 vss rhigh w=0.5u l=34u
xrp2 mid_p2 band_bar2 vss rhigh w=0.5u l=17u   $ 50 kohm
xrn2 mid_n2 band_bar2 vss rhigh w=0.5u l=17u
xrp3 mid_p3 band_bar3 vss rhigh w=0.5u l=8.5u  $ 25 kohm, off-bank loss 2% of the tank at band 0
xrn3 mid_n3 band_bar3 vss rhigh w=0.5u l=8.5u

* shunt pull-downs
* An on bit grounds its middle nodes at once. Through the pull-ups alone the
* switch turned on 30 ns late and slowly, and its loss on the way nearly
* stopped the oscillator at the 7 to 8 step.
xdp0 mid_p0 b0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u  $ 1 ns with the middle node
xdn0 mid_n0 b0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xdp1 mid_p1 b1 vss vss sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.29p  as=0.29p  pd=2.58u ps=2.58u
xdn1 mid_n1 b1 vss vss sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.29p  as=0.29p  pd=2.58u ps=2.58u
xdp2 mid_p2 b2 vss vss sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.58p  as=0.58p  pd=4.58u ps=4.58u
xdn2 mid_n2 b2 vss vss sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.58p  as=0.58p  pd=4.58u ps=4.58u
xdp3 mid_p3 b3 vss vss sg13_lv_nmos w=4u   l=0.13u ng=1 ad=1.16p  as=1.16p  pd=8.58u ps=8.58u
xdn3 mid_n3 b3 vss vss sg13_lv_nmos w=4u   l=0.13u ng=1 ad=1.16p  as=1.16p  pd=8.58u ps=8.58u

* -----------------------------------------------------------------------------
* Estimated parasitics until drawn
* -----------------------------------------------------------------------------
* bottom plates, 5% of the MIM
xbp0 mid_p0 vss cparasitic c=6.3f
xbn0 mid_n0 vss cparasitic c=6.3f
xbp1 mid_p1 vss cparasitic c=12.3f
xbn1 mid_n1 vss cparasitic c=12.3f
xbp2 mid_p2 vss cparasitic c=24.5f
xbn2 mid_n2 vss cparasitic c=24.5f
xbp3 mid_p3 vss cparasitic c=48.8f
xbn3 mid_n3 vss cparasitic c=48.8f

* middle-node wires
xwp0 mid_p0 vss cparasitic c=3f
xwn0 mid_n0 vss cparasitic c=3f
xwp1 mid_p1 vss cparasitic c=3f
xwn1 mid_n1 vss cparasitic c=3f
xwp2 mid_p2 vss cparasitic c=4f
xwn2 mid_n2 vss cparasitic c=4f
xwp3 mid_p3 vss cparasitic c=6f
xwn3 mid_n3 vss cparasitic c=6f

* tank spine
xwp p vss cparasitic c=10f
xwn n vss cparasitic c=10f

.ends band_bank
