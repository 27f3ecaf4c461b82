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

* Detector and buffer pair stand-ins, for the inputs deck: the detector puts
* 60 fF and 40 kohm between each tank's pins, a buffer pair 90 fF and
* 40 kohm, so a tank sees 150 fF and 0.05 mS between its pins. The buffer
* pair also puts 25 fF from each pin to ground, 162.5 fF differential in
* all. The LO loads' kit devices are
* stood in for by capacitors.
.subckt amp_detect ip in qp qn amp en vdd vss
ci ip in 60f
ri ip in 40k
cq qp qn 60f
rq qp qn 40k
ra amp vss 1meg
.ends amp_detect

.subckt buffer_pair p n outp outn en vdd vss
cx p n 90f
rx p n 40k
cgp p vss 25f
cgn n vss 25f
rop outp vss 1meg
ron outn vss 1meg
.ends buffer_pair

.subckt sg13_lv_nmos d g s b w=1u l=1u ng=1 ad=0 as=0 pd=0 ps=0
cg g s 10f
.ends sg13_lv_nmos

.subckt cparasitic a b c=1f
cw a b {c}
.ends cparasitic
