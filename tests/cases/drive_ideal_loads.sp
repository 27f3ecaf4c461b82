* =============================================================================
* drive_ideal_loads.sp  Ideal loads for the band bank and varactor benches
* =============================================================================
* Varactor: 300 fF + 200 fF/V of VTUNE between the pins, 20 kohm across them.
* Band bank: 150 fF + 50 fF a code step between the pins, 40 kohm across them,
* the code read from the band pins against VDD.

.subckt varactor p n vtune vbv hold vss
cx p n c='300f + 200f*v(vtune)'
rx p n 20k
.ends varactor

.subckt band_bank p n b0 b1 b2 b3 vdd vss
cx p n c='150f + 50f*(v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3))/v(vdd)'
rx p n 40k
.ends band_bank
