* =============================================================================
* colpitts_core.sp  Current-switching gm-enhanced differential Colpitts core
* =============================================================================

.subckt colpitts_core outp outn cgp cgn tp tn vbn vdd vss

* junctions: 0.29 um diffusion, shared between finger pairs

* pmos cross pair
xmpp outp outn vdd vdd sg13_lv_pmos w=140u l=0.13u ng=14 ad=23.2p as=23.2p pd=164.6u ps=164.6u  $ 1.5 uA/um: gm/ID 17, vsg 0.55 V at slow for headroom
xmpn outn outp vdd vdd sg13_lv_pmos w=140u l=0.13u ng=14 ad=23.2p as=23.2p pd=164.6u ps=164.6u

* colpitts devices, gates driven by the other core
xmcp outp cgp sp vss sg13_lv_nmos w=70u l=0.13u ng=7 ad=11.6p as=11.6p pd=82.32u ps=82.32u  $ 3 uA/um: gm/ID 18, 3.9 mS
xmcn outn cgn sn vss sg13_lv_nmos w=70u l=0.13u ng=7 ad=11.6p as=11.6p pd=82.32u ps=82.32u

* capacitive divider
xcap outp sp cap_cmim w=28.3u l=28.3u  $ CA 1.2 pF: CA = CB doubles the MN drive
xcan outn sn cap_cmim w=28.3u l=28.3u
xcbp sp vss cap_cmim w=28.3u l=28.3u   $ CB 1.2 pF: 150 ohm at 900 MHz, below 1/gmc
xcbn sn vss cap_cmim w=28.3u l=28.3u

* switching pair, gates on the own tank
xmnp sp gnp tp vss sg13_lv_nmos w=70u l=0.13u ng=7 ad=11.6p as=11.6p pd=82.32u ps=82.32u  $ as MC, switches fully at 150 mV
xmnn sn gnn tn vss sg13_lv_nmos w=70u l=0.13u ng=7 ad=11.6p as=11.6p pd=82.32u ps=82.32u

* MN gate coupling
xccp outn gnp cap_cmim w=14u l=14u  $ 300 fF, 10x the MN gate
xccn outp gnn cap_cmim w=14u l=14u
xrnp gnp vbn vss rhigh w=0.5u l=15u  $ 50 kohm: 11 MHz corner with 300 fF
xrnn gnn vbn vss rhigh w=0.5u l=15u

* split tail
xcs tp tn cap_cmim w=25.8u l=25.8u  $ CS 1 pF between the tail halves

* wire and bottom-plate loads until drawn
xwop outp vss cparasitic c=40f
xwon outn vss cparasitic c=40f
xwsp sp vss cparasitic c=60f
xwsn sn vss cparasitic c=60f
xwgp gnp vss cparasitic c=25f
xwgn gnn vss cparasitic c=25f
xwtp tp vss cparasitic c=60f
xwtn tn vss cparasitic c=60f

.ends colpitts_core
