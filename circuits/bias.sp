* =============================================================================
* bias.sp  Split-tail bias with 3-bit trim and replica gate biases
* =============================================================================

.subckt tail_bias iref en bias0 bias1 bias2 band0 band1 band2 band3 itp itn qtp qtn vbc vbn vbv vbpi vbpq cmsi cmsq hold holdb vdd vss

* junctions: 0.29 um diffusion, shared between finger pairs

* enable inverter
xmei enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xmen enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u

* cascoded reference, always on so IREF settles before EN
* the copy sits 0.4 V higher than the diode, so it is cascoded to hold its ratio within 2%
xmrc iref iref nref vss sg13_lv_nmos w=10.2u l=1u ad=2.96p as=2.96p pd=20.98u ps=20.98u
xmref nref nref vss vss sg13_lv_nmos w=10.2u l=1u ad=2.96p as=2.96p pd=20.98u ps=20.98u  $ 9.8 uA a 10 um copy: the tail unit for 1.35 of loop gain at the weakest point

* copy to the pmos side, gated by EN
xmrp nrp nref vss vss sg13_lv_nmos w=10u l=1u ad=2.9p as=2.9p pd=20.58u ps=20.58u
xmrq nrq iref nrp vss sg13_lv_nmos w=10u l=1u ad=2.9p as=2.9p pd=20.58u ps=20.58u
xmre vgp en nrq vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmpd vgp vgp vdd vdd sg13_lv_pmos w=20u l=1u ng=10 ad=3.48p as=3.48p pd=43.48u ps=43.48u  $ ten 0.98 uA units, L = 1 um: 1.3 pF on VGP settles in 60 ns
xmpo vgp en vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u  $ holds the pmos array off while EN is low

* programmable current, 0.98 uA units: 11 base, BIAS 0.375/0.75/1.5, BAND[3:0] 2.733/1.367/0.683/0.342
* The band slices follow every band bit. Base and slices together hold 16.125
* units at band 15, bias 0, for the loop gain there with the faster varactor
* bias, and the slices level the trimmed amplitude across the band.
* Trim steps of 0.375 unit, 3.4% of the base, hold bias 4 under 2.0 mW of
* supply at band 15, and code 7 still reaches the trim target at slow, 105 C.
xmpb  vgm vgp vdd vdd sg13_lv_pmos w=22u l=1u ng=10 ad=3.83p as=3.83p pd=47.76u ps=47.76u
xmp0  np0 vgp vdd vdd sg13_lv_pmos w=0.75u l=1u ad=0.218p as=0.218p pd=2.08u ps=2.08u
xmp1  np1 vgp vdd vdd sg13_lv_pmos w=1.5u l=1u ng=2 ad=0.435p as=0.435p pd=4.16u ps=4.16u
xmp2  np2 vgp vdd vdd sg13_lv_pmos w=3u l=1u ng=4 ad=0.653p as=0.653p pd=7.74u ps=7.74u
xmpk0 npk0 vgp vdd vdd sg13_lv_pmos w=0.683u l=1u ad=0.198p as=0.198p pd=1.95u ps=1.95u
xmpk1 npk1 vgp vdd vdd sg13_lv_pmos w=1.367u l=1u ad=0.396p as=0.396p pd=3.31u ps=3.31u
xmpk2 npk2 vgp vdd vdd sg13_lv_pmos w=2.733u l=1u ad=0.793p as=0.793p pd=6.05u ps=6.05u  $ spread 1.12 to 1.18 across the band, three corners
xmpk3 npk3 vgp vdd vdd sg13_lv_pmos w=5.467u l=1u ng=3 ad=1.06p as=1.06p pd=12.09u ps=12.09u
xms0  np0  bias0 vgm vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u  $ 0.5 V of drive at slow for 2.7 uA, the largest switched unit (band bit 3)
xms1  np1  bias1 vgm vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xms2  np2  bias2 vgm vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xmsk0 npk0 band0 vgm vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xmsk1 npk1 band1 vgm vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xmsk2 npk2 band2 vgm vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xmsk3 npk3 band3 vgm vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u

* master diode, 1/13 of a sink
xmmd vgm vgm vss vss sg13_lv_nmos w=16u l=1u ng=2 ad=4.64p as=4.64p pd=33.16u ps=33.16u
xmmo vgm enb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u

* sink gate filters
* the I core's T+ sink gets the short RC, so EN kicks the I tank differentially
xrki vgm gitp vss rhigh w=0.5u l=1u    $ 3.3 kohm with 2 pF of sink gate: 7 ns
xrkj vgm gitn vss rhigh w=0.5u l=3u    $ 10 kohm: 20 ns, so a band slice reaches the tanks within 35 ns
xrkq vgm gqtp vss rhigh w=0.5u l=3u
xrkr vgm gqtn vss rhigh w=0.5u l=3u

* tail sinks, 12.7 uA a unit: 194 uA each at bias 4 and band 8
xmtip itp gitp vss vss sg13_lv_nmos w=208u l=1u ng=26 ad=32.48p as=32.48p pd=232.1u ps=232.1u  $ 1 uA/um: vdsat near 0.1 V, L = 1 um for output resistance
xmtin itn gitn vss vss sg13_lv_nmos w=208u l=1u ng=26 ad=32.48p as=32.48p pd=232.1u ps=232.1u
xmtqp qtp gqtp vss vss sg13_lv_nmos w=208u l=1u ng=26 ad=32.48p as=32.48p pd=232.1u ps=232.1u
xmtqn qtn gqtn vss vss sg13_lv_nmos w=208u l=1u ng=26 ad=32.48p as=32.48p pd=232.1u ps=232.1u

* replica gate biases: VBN puts the tail node 0.17 V up, VBC the MN drain 0.42 V up
* 19.6 uA each, for a line impedance near 15 kohm, so they recover within
* 50 ns from the charge that the held gate nodes draw at EN
xmpn vbn vgp vdd vdd sg13_lv_pmos w=40u l=1u ng=20 ad=6.67p as=6.67p pd=86.7u ps=86.7u
xmnr vbn vbn nrt vss sg13_lv_nmos w=6.74u l=0.13u ad=1.955p as=1.955p pd=14.06u ps=14.06u  $ MN at 20/208 of its width
xrt nrt nrx vss rppd w=0.5u l=16.3u  $ 8.5 kohm: 0.17 V at 19.6 uA
xmrx nrx en vss vss sg13_lv_nmos w=8u l=0.13u ad=2.32p as=2.32p pd=16.58u ps=16.58u  $ opens the replica while VBN is parked
xmpc vbc vgp vdd vdd sg13_lv_pmos w=40u l=1u ng=20 ad=6.67p as=6.67p pd=86.7u ps=86.7u
xmcr vbc vbc nrs vss sg13_lv_nmos w=6.74u l=0.13u ad=1.955p as=1.955p pd=14.06u ps=14.06u  $ MC at 20/208 of its width
xrs nrs nsx vss rppd w=0.5u l=43.2u  $ 22 kohm: 0.42 V at 19.1 uA
xmsx nsx en vss vss sg13_lv_nmos w=8u l=0.13u ad=2.32p as=2.32p pd=16.58u ps=16.58u

* varactor gate bias
* A source follower holds VBV at 0.15 V, so the hold switches can recharge the
* four varactor gate nodes, about 15 pF through their coupling caps, while the
* tank common mode falls after EN.
xmpv vbg vgp vdd vdd sg13_lv_pmos w=20u l=1u ng=10 ad=3.48p as=3.48p pd=43.48u ps=43.48u  $ 9.8 uA
xmvd vbg vbg vbr vss sg13_lv_nmos w=20u l=0.13u ng=2 ad=5.8p as=5.8p pd=40.58u ps=40.58u    $ replica of the follower
xrvr vbr vss vss rppd w=0.5u l=28.8u  $ 15 kohm: 0.15 V at 9.8 uA
xmvf vdd vbg vbv vss sg13_lv_nmos w=20u l=0.13u ng=2 ad=5.8p as=5.8p pd=40.58u ps=40.58u    $ weak inversion, sources 0.1 mA for 0.1 V of droop
xrv vbv vss vss rppd w=0.5u l=28.8u
xcbv vbv vss cap_cmim w=10u l=10u

* -----------------------------------------------------------------------------
* Gate hold after EN
* -----------------------------------------------------------------------------
* hold is high while EN is low and for about 90 ns after it rises. It closes
* the switches that tie every AC-coupled gate node to its bias line, so the
* tank common mode, falling from VDD as the tails turn on, cannot drag them.
xrdl en dly vss rhigh w=0.5u l=60u     $ 200 kohm
xcdl dly vss cap_cmim w=20.8u l=20.8u  $ 0.65 pF: 130 ns, so the tank common mode has settled
xph0 hld0 dly vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xnh0 hld0 dly vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xph1 holdb hld0 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xnh1 holdb hld0 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xph2 hold holdb vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xnh2 hold holdb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u

* parked lines with EN low
* VBC and VBN rest at VDD, so their replica diodes pull them down fast at EN,
* and VBP rests at ground, so the MP pair holds the tanks at VDD.
xmkc vbc en vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xmkn vbn en vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u

* fast master while holding
* An extra 157 uA into a diode ten times the master's width keeps VGM at its
* own level while it charges the four sink gates, about 8 pF, in 25 ns.
xmfa nfa nref vss vss sg13_lv_nmos w=10u l=1u ad=2.9p as=2.9p pd=20.58u ps=20.58u
xmfb nfb hold nfa vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmfc vgf en nfb vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmfd vgf vgf vdd vdd sg13_lv_pmos w=4u l=0.5u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xmfo vgf en vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xmfs nfs vgf vdd vdd sg13_lv_pmos w=64u l=0.5u ng=8 ad=10.4p as=10.4p pd=82.3u ps=82.3u  $ 16x the diode: 157 uA
xmft vgm holdb nfs vdd sg13_lv_pmos w=10u l=0.13u ad=2.9p as=2.9p pd=20.58u ps=20.58u
xmfm nfm vgm vss vss sg13_lv_nmos w=160u l=1u ng=16 ad=23.2p as=23.2p pd=180.6u ps=180.6u
xmfn nfm hold nfn vss sg13_lv_nmos w=10u l=0.13u ad=2.9p as=2.9p pd=20.58u ps=20.58u
xmfp nfn en vgm vss sg13_lv_nmos w=10u l=0.13u ad=2.9p as=2.9p pd=20.58u ps=20.58u

* replica boost while holding
* Nine more replicas, fed 176 uA from the fast branch, keep VBC and VBN at
* their own levels with a ninth of the impedance while the held gate nodes,
* dragged down by the falling tank common mode, draw their charge.
xmbc nbc vgf vdd vdd sg13_lv_pmos w=72u l=0.5u ng=8 ad=11.7p as=11.7p pd=92.6u ps=92.6u  $ 18x the fast diode
xmbcs vbc holdb nbc vdd sg13_lv_pmos w=10u l=0.13u ad=2.9p as=2.9p pd=20.58u ps=20.58u
xmbcr vbc vbc nbcr vss sg13_lv_nmos w=60.7u l=0.13u ng=6 ad=10.6p as=10.6p pd=82.4u ps=82.4u
xrbc nbcr nbcs vss rppd w=2u l=21.4u  $ 2.8 kohm with its two switches, set by simulation against the plain replica
xmbcx nbcs hold nbcy vss sg13_lv_nmos w=20u l=0.13u ng=2 ad=3.48p as=3.48p pd=41.16u ps=41.16u
xmbcy nbcy en vss vss sg13_lv_nmos w=20u l=0.13u ng=2 ad=3.48p as=3.48p pd=41.16u ps=41.16u  $ open with EN low, when VBC is parked at VDD
xmbn nbn vgf vdd vdd sg13_lv_pmos w=72u l=0.5u ng=8 ad=11.7p as=11.7p pd=92.6u ps=92.6u
xmbns vbn holdb nbn vdd sg13_lv_pmos w=10u l=0.13u ad=2.9p as=2.9p pd=20.58u ps=20.58u
xmbnr vbn vbn nbnr vss sg13_lv_nmos w=60.7u l=0.13u ng=6 ad=10.6p as=10.6p pd=82.4u ps=82.4u
xrbn nbnr nbns vss rppd w=2u l=7.5u  $ 0.98 kohm with its two switches
xmbnx nbns hold nbny vss sg13_lv_nmos w=20u l=0.13u ng=2 ad=3.48p as=3.48p pd=41.16u ps=41.16u
xmbny nbny en vss vss sg13_lv_nmos w=20u l=0.13u ng=2 ad=3.48p as=3.48p pd=41.16u ps=41.16u

* -----------------------------------------------------------------------------
* Tank common-mode loop
* -----------------------------------------------------------------------------
* Each core has its own loop, because one loop on the mean of both tanks
* leaves their difference to settle through the MP gate resistors over about
* 500 ns. VBP is a pmos diode at a third of MP's density when a pair is
* balanced, because the swing on the MP gates raises their mean current above
* the DC one. The pair steers the diode's current to hold the tank common mode
* at VREF, 0.39 V below VDD.
xrcm vdd vref vss rppd w=0.5u l=63.4u  $ 32 kohm: 0.39 V at 11.9 uA, length from simulation
xmcm vref en ncm vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmcs ncm nref vss vss sg13_lv_nmos w=10u l=1u ad=2.9p as=2.9p pd=20.58u ps=20.58u  $ 11.9 uA: uncascoded, its drain 0.33 V above the diode's

* I core loop
xmoti oti vgm vss vss sg13_lv_nmos w=20u l=1u ng=2 ad=5.8p as=5.8p pd=40.58u ps=40.58u  $ 19 uA at bias 4, band 8, tracks the tails
xmo1i oai cmsi oti vss sg13_lv_nmos w=10u l=0.5u ng=2 ad=2.9p as=2.9p pd=20.58u ps=20.58u
xmo2i vbpi vref oti vss sg13_lv_nmos w=10u l=0.5u ng=2 ad=2.9p as=2.9p pd=20.58u ps=20.58u
xmd1i oai oai nsi vdd sg13_lv_pmos w=12u l=0.13u ng=2 ad=2.32p as=2.32p pd=25.16u ps=25.16u
xmd2i vbpi vbpi nsi vdd sg13_lv_pmos w=12u l=0.13u ng=2 ad=2.32p as=2.32p pd=25.16u ps=25.16u  $ with the cross pair, 0.55 uA/um balanced
xmx1i oai vbpi nsi vdd sg13_lv_pmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u  $ cross pair at half the diodes doubles the gain
xmx2i vbpi oai nsi vdd sg13_lv_pmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u
xmsi nsi enb vdd vdd sg13_lv_pmos w=20u l=0.13u ng=2 ad=3.48p as=3.48p pd=41.16u ps=41.16u  $ opens the diodes while VBP is parked
xmpki vbpi enb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u

* Q core loop
xmotq otq vgm vss vss sg13_lv_nmos w=20u l=1u ng=2 ad=5.8p as=5.8p pd=40.58u ps=40.58u
xmo1q oaq cmsq otq vss sg13_lv_nmos w=10u l=0.5u ng=2 ad=2.9p as=2.9p pd=20.58u ps=20.58u
xmo2q vbpq vref otq vss sg13_lv_nmos w=10u l=0.5u ng=2 ad=2.9p as=2.9p pd=20.58u ps=20.58u
xmd1q oaq oaq nsq vdd sg13_lv_pmos w=12u l=0.13u ng=2 ad=2.32p as=2.32p pd=25.16u ps=25.16u
xmd2q vbpq vbpq nsq vdd sg13_lv_pmos w=12u l=0.13u ng=2 ad=2.32p as=2.32p pd=25.16u ps=25.16u
xmx1q oaq vbpq nsq vdd sg13_lv_pmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u  $ cross pair at half the diodes doubles the gain
xmx2q vbpq oaq nsq vdd sg13_lv_pmos w=6u l=0.13u ad=1.74p as=1.74p pd=12.58u ps=12.58u
xmsq nsq enb vdd vdd sg13_lv_pmos w=20u l=0.13u ng=2 ad=3.48p as=3.48p pd=41.16u ps=41.16u
xmpkq vbpq enb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u

* wire loads until drawn
xwgm vgm vss cparasitic c=20f
xwgp vgp vss cparasitic c=20f
xwti itp vss cparasitic c=20f
xwtj itn vss cparasitic c=20f
xwtq qtp vss cparasitic c=20f
xwtr qtn vss cparasitic c=20f
xwbi vbpi vss cparasitic c=30f
xwbq vbpq vss cparasitic c=30f
xwci cmsi vss cparasitic c=20f
xwcq cmsq vss cparasitic c=20f

.ends tail_bias
