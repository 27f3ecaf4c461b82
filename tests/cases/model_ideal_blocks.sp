* Ideal stand-ins for the band bank and varactor, for the block decks' known answers:
* 400 fF and 10 kohm between the pins, 100 fF from each pin to ground, so
* 450 fF and 0.1 mS differential and 100 fF a pin in common mode. Bit 3 of the
* bank adds 200 fF between the pins through a behavioural switch, since the
* ngspice switch element stays off in an AC analysis.
.subckt varactor p n vtune vbv hold vss
cx p n 400f
rx p n 10k
cgp p vss 100f
cgn n vss 100f
rt vtune vss 1meg
rb vbv vss 1meg
.ends varactor

.subckt band_bank p n b0 b1 b2 b3 vdd vss
cx p n 400f
rx p n 10k
cgp p vss 100f
cgn n vss 100f
c3 p m3 200f
b3 m3 n i = v(m3, n) * (v(b3, vss) > 0.6 ? 1e3 : 1e-12)
rb0 b0 vss 1meg
rb1 b1 vss 1meg
rb2 b2 vss 1meg
rvdd vdd vss 1meg
.ends band_bank
