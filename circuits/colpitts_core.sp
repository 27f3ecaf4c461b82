* =============================================================================
* colpitts_core.sp  Current-switching gm-enhanced differential Colpitts core
* =============================================================================

.subckt colpitts_core outp outn cgp cgn tp tn vbn vbp cms hold holdb vdd vss

* junctions: 0.29 um diffusion, shared between finger pairs

* pmos pair, gates AC-coupled from the other output
xmpp outp gpp vdd vdd sg13_lv_pmos w=140u l=0.13u ng=14 ad=23.2p as=23.2p pd=164.6u ps=164.6u  $ 1.65 uA/um at bias 4, band 8
xmpn outn gpn vdd vdd sg13_lv_pmos w=140u l=0.13u ng=14 ad=23.2p as=23.2p pd=164.6u ps=164.6u
xcpp outn gpp cap_cmim w=25.8u l=25.8u  $ 1 pF, 4x the MP gate
xcpn outp gpn cap_cmim w=25.8u l=25.8u
xrpp gpp vbp vss rhigh w=0.5u l=6u      $ 20 kohm from the common-mode loop, 1.6% of the tank loss
xrpn gpn vbp vss rhigh w=0.5u l=6u
xhpp gpp hold vbp vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u     $ transmission gate: VBP spans 0.45 to 0.9 V
xhqp gpp holdb vbp vdd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xhpn gpn hold vbp vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xhqn gpn holdb vbp vdd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u

* colpitts devices, gates driven by the other core
xmcp outp cgp sp vss sg13_lv_nmos w=70u l=0.13u ng=7 ad=11.6p as=11.6p pd=82.32u ps=82.32u  $ 3.3 uA/um: 4.2 mS
xmcn outn cgn sn vss sg13_lv_nmos w=70u l=0.13u ng=7 ad=11.6p as=11.6p pd=82.32u ps=82.32u

* capacitive divider, CA above CB
xcap outp sp cap_cmim w=32.7u l=32.7u  $ CA 1.6 pF
xcan outn sn cap_cmim w=32.7u l=32.7u
xcbp sp vss cap_cmim w=23.1u l=23.1u   $ CB 0.8 pF: 220 ohm at 900 MHz, below 1/gmc
xcbn sn vss cap_cmim w=23.1u l=23.1u

* switching pair, gates on the own tank
xmnp sp gnp tp vss sg13_lv_nmos w=70u l=0.13u ng=7 ad=11.6p as=11.6p pd=82.32u ps=82.32u  $ as MC, switches fully at 150 mV
xmnn sn gnn tn vss sg13_lv_nmos w=70u l=0.13u ng=7 ad=11.6p as=11.6p pd=82.32u ps=82.32u

* MN gate coupling
xccp outn gnp cap_cmim w=14u l=14u  $ 300 fF, 10x the MN gate
xccn outp gnn cap_cmim w=14u l=14u
xrnp gnp vbn vss rhigh w=0.5u l=15u  $ 50 kohm: 11 MHz corner with 300 fF
xrnn gnn vbn vss rhigh w=0.5u l=15u

* MN gate hold while the common mode falls after EN
xhnp gnp holdb vbn vdd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u  $ pmos: VBN is too high for an nmos switch at 1.08 V
xhnn gnn holdb vbn vdd sg13_lv_pmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u

* split tail
xcs tp tn cap_cmim w=25.8u l=25.8u  $ CS 1 pF between the tail halves

* common-mode sense
xrsp outp cms vss rhigh w=0.5u l=30u  $ 100 kohm, 0.5% of the tank loss
xrsn outn cms vss rhigh w=0.5u l=30u

.ends colpitts_core
