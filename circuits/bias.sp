* =============================================================================
* bias.sp  Split-tail bias with 3-bit trim and replica gate biases
* =============================================================================

.subckt tail_bias iref en bias0 bias1 bias2 band2 band3 itp itn qtp qtn vbc vbn vbv vdd vss

* junctions: 0.29 um diffusion, shared between finger pairs

* enable inverter
xmei enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xmen enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u

* cascoded reference, always on so IREF settles before EN
* the copy sits 0.4 V higher than the diode, so it is cascoded to hold 10 uA within 2%
xmrc iref iref nref vss sg13_lv_nmos w=10u l=1u ad=2.9p as=2.9p pd=20.58u ps=20.58u
xmref nref nref vss vss sg13_lv_nmos w=10u l=1u ad=2.9p as=2.9p pd=20.58u ps=20.58u  $ 1 uA/um, same density as the sinks

* copy to the pmos side, gated by EN
xmrp nrp nref vss vss sg13_lv_nmos w=10u l=1u ad=2.9p as=2.9p pd=20.58u ps=20.58u
xmrq nrq iref nrp vss sg13_lv_nmos w=10u l=1u ad=2.9p as=2.9p pd=20.58u ps=20.58u
xmre vgp en nrq vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmpd vgp vgp vdd vdd sg13_lv_pmos w=40u l=2u ng=10 ad=6.96p as=6.96p pd=51.48u ps=51.48u  $ ten 1 uA units, L = 2 um to hold the copies within 3%
xmpo vgp en vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u  $ holds the pmos array off while EN is low

* programmable current, 1 uA units: 10 base, BIAS 1/2/4, BAND[2] 1, BAND[3] 2
* base of ten units keeps every trim step at or under 10%
xmpb  vgm vgp vdd vdd sg13_lv_pmos w=40u l=2u ng=10 ad=6.96p as=6.96p pd=51.48u ps=51.48u
xmp0  np0 vgp vdd vdd sg13_lv_pmos w=4u l=2u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xmp1  np1 vgp vdd vdd sg13_lv_pmos w=8u l=2u ng=2 ad=2.32p as=2.32p pd=17.16u ps=17.16u
xmp2  np2 vgp vdd vdd sg13_lv_pmos w=16u l=2u ng=4 ad=3.48p as=3.48p pd=25.48u ps=25.48u
xmpk2 npk2 vgp vdd vdd sg13_lv_pmos w=4u l=2u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xmpk3 npk3 vgp vdd vdd sg13_lv_pmos w=8u l=2u ng=2 ad=2.32p as=2.32p pd=17.16u ps=17.16u
xms0  np0  bias0 vgm vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u  $ 0.5 V of drive at slow for 4 uA
xms1  np1  bias1 vgm vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xms2  np2  bias2 vgm vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xmsk2 npk2 band2 vgm vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xmsk3 npk3 band3 vgm vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u

* master diode, 1/13 of a sink
xmmd vgm vgm vss vss sg13_lv_nmos w=16u l=1u ng=2 ad=4.64p as=4.64p pd=33.16u ps=33.16u
xmmo vgm enb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u

* sink gate filters
* the I core's T+ sink gets the short RC, so EN kicks the I tank differentially
xrki vgm gitp vss rhigh w=0.5u l=6u    $ 20 kohm with 1.1 pF of sink gate: 22 ns
xrkj vgm gitn vss rhigh w=0.5u l=30u   $ 100 kohm: 110 ns
xrkq vgm gqtp vss rhigh w=0.5u l=30u
xrkr vgm gqtn vss rhigh w=0.5u l=30u

* tail sinks, 208 uA each at bias 4 and band 8
xmtip itp gitp vss vss sg13_lv_nmos w=208u l=1u ng=26 ad=32.48p as=32.48p pd=232.1u ps=232.1u  $ 1 uA/um: vdsat near 0.1 V, L = 1 um for output resistance
xmtin itn gitn vss vss sg13_lv_nmos w=208u l=1u ng=26 ad=32.48p as=32.48p pd=232.1u ps=232.1u
xmtqp qtp gqtp vss vss sg13_lv_nmos w=208u l=1u ng=26 ad=32.48p as=32.48p pd=232.1u ps=232.1u
xmtqn qtn gqtn vss vss sg13_lv_nmos w=208u l=1u ng=26 ad=32.48p as=32.48p pd=232.1u ps=232.1u

* replica gate biases: VBN puts the tail node 0.2 V up, VBC the MN drain 0.4 V up
* 10 uA each: they slew 1.5 pF of gate coupling within 100 ns of EN
xmpn vbn vgp vdd vdd sg13_lv_pmos w=40u l=2u ng=10 ad=6.96p as=6.96p pd=51.48u ps=51.48u
xmnr vbn vbn nrt vss sg13_lv_nmos w=3.37u l=0.13u ad=0.9773p as=0.9773p pd=7.32u ps=7.32u  $ MN at 10/208 of its width
xrt nrt vss vss rppd w=0.5u l=38.4u  $ 20 kohm: 0.2 V at 10 uA
xmpc vbc vgp vdd vdd sg13_lv_pmos w=40u l=2u ng=10 ad=6.96p as=6.96p pd=51.48u ps=51.48u
xmcr vbc vbc nrs vss sg13_lv_nmos w=3.37u l=0.13u ad=0.9773p as=0.9773p pd=7.32u ps=7.32u  $ MC at 10/208 of its width
xrs nrs vss vss rppd w=0.5u l=76.8u  $ 40 kohm: 0.4 V at 10 uA

* varactor gate bias
* VBV recharges the four varactor gate nodes, about 22 pF, after EN, when the
* falling tank common mode has pulled them below ground through the coupling
* caps. The source is kept at 7.5 kohm, for a recovery time constant near
* 300 ns; at 75 kohm the frequency was still drifting a microsecond after EN.
xmpv vbv vgp vdd vdd sg13_lv_pmos w=80u l=2u ng=20 ad=12.76p as=12.76p pd=94.38u ps=94.38u  $ 20 uA
xrv vbv vss vss rppd w=0.5u l=14.4u  $ 7.5 kohm: 0.15 V keeps the varactor monotonic from 0.2 to 1.0 V

* varactor bias decoupling
xcbv vbv vss cap_cmim w=10u l=10u

* wire loads until drawn
xwgm vgm vss cparasitic c=20f
xwgp vgp vss cparasitic c=20f
xwti itp vss cparasitic c=20f
xwtj itn vss cparasitic c=20f
xwtq qtp vss cparasitic c=20f
xwtr qtn vss cparasitic c=20f

.ends tail_bias
