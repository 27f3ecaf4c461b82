* =============================================================================
* startup_ideal_detector.sp  Ideal detector for the start-up bench
* =============================================================================
* Once EN is high the reference node rises to 50 mV with 10 ns, the gate bias
* to 0.5 V with 20 ns, and the supply current follows the reference to 20 uA.

.subckt amp_detect ip in qp qn amp en vdd vss
brs src   vss v = 0.05*v(en, vss)/1.2
rrs src   rdeg 10k
crs rdeg  vss 1p
bvb sgb   vss v = 0.5*v(en, vss)/1.2
rvb sgb   vbias 20k
cvb vbias vss 1p
gsu vdd   vss rdeg vss 4e-4
rou amp   vss 1meg
rtk ip    vss 1meg
rtn in    vss 1meg
rtq qp    vss 1meg
rtr qn    vss 1meg
.ends amp_detect
