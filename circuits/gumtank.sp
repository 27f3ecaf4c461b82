* =============================================================================
* gumtank.sp  Gumtank quadrature VCO, top level
* =============================================================================

.include qvco_core.sp
.include bias.sp
.include band_bank.sp
.include varactor.sp
.include amp_detect.sp
.include buffer_pair.sp
.include tank_inductor.sp

.subckt gumtank vdd vss en iref vtune band3 band2 band1 band0 bias2 bias1 bias0 amp lo_ip lo_in lo_qp lo_qn

* bias and core pair
xbias iref en bias0 bias1 bias2 band0 band1 band2 band3 itp itn qtp qtn vbc vbn vbv vbpi vbpq cmsi cmsq hold holdb vdd vss tail_bias
xcore ip in qp qn itp itn qtp qtn vbc vbn vbpi vbpq cmsi cmsq hold holdb vdd vss qvco_core

* tanks
xli ip in tank_inductor
xlq qp qn tank_inductor
xki ip in band0 band1 band2 band3 vdd vss band_bank
xkq qp qn band0 band1 band2 band3 vdd vss band_bank
xvi ip in vtune vbv hold vss varactor
xvq qp qn vtune vbv hold vss varactor
xfi ip in cap_cmim w=12u l=12u  $ fixed tank cap, 0.22 pF, cut by the capacitance the larger varactor adds at band 15
xfq qp qn cap_cmim w=12u l=12u

* amplitude detector
xamp ip in qp qn amp en vdd vss amp_detect

* LO buffer pairs
xbi ip in lo_ip lo_in en vdd vss buffer_pair
xbq qp qn lo_qp lo_qn en vdd vss buffer_pair

* wire loads until drawn
xwvt vtune vss cparasitic c=50f
xwvb vbv vss cparasitic c=20f

.ends gumtank
