# Gumtank

Gumtank is a hard-macro quadrature VCO on IHP SG13G2 for the sub-GHz radio of
a coin-cell sensor node. It delivers I and Q local-oscillator edges from 840 to
940 MHz at about 1.9 mW, buffers included. Two differential Colpitts cores run
in anti-phase injection lock. Each core stacks a PMOS cross-coupled pair, the
Colpitts devices MC and an NMOS current-switching pair MN over a split tail.
The MN gates are driven from the core's own tank, which raises the loop gain by
(CA+CB)/CA, and the MC gates are driven from the other core through an RC lag,
so the core devices are also the coupling devices and only the Q-lagging sense
settles. A 4-bit band bank and MOS varactors tune the tanks, a 3-bit tail trim
sets the amplitude, and AMP reports the amplitude to the tester. Every trim bit
is a pin and there is no on-chip logic.

## 1 Block diagram

The diagram shows the I core. The Q core is the same, with its MC gates driven
from the I core and that coupling inverted.

```
 VDD ──┬──────────────┬─────────┐        EN  IREF  BIAS[2:0]  BAND[3:0]
   MP cross pair      │         │                  │
       ├── I+ ── L 18 nH, Q 10 ── I- ──┤    ┌──────┴─────────┐
  band bank, varactors, 4 LO buffers, AMP │    │ tail_bias:     │
  MC gates ◄── 2-section lag ◄── Q±       │    │ VBC, VBN, VBV, │
       CA ├─ S+                S- ─┤ CA  │    │ four sinks     │
       CB ┴  MN cross pair (AC)    ┴ CB  │    └──────┬─────────┘
                T+ ──── CS ──── T-  ◄────────── split-tail sinks
```

## 2 Ports

The top level, gumtank, has the ports below. Note the sign of the fine tune.

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | one supply for all blocks |
| EN | input | CMOS | high runs the oscillator; low parks every block (leakage only) |
| IREF | input | 10 uA into the pin | reference current |
| VTUNE | input | 0.2 to 1.0 V | fine tune; the frequency falls as VTUNE rises |
| BAND[3:0] | input | CMOS, static | band code, 0 is the highest frequency |
| BIAS[2:0] | input | CMOS, static | tail-current trim, steps of 10% or less, 4 is nominal |
| AMP | output | DC, 0 to 0.6 V | differential tank amplitude, read during trim |
| LO_IP, LO_IN, LO_QP, LO_QN | output | rail to rail | LO edges, each into one mixer gate load |

## 3 Results

The table lists the second-cut figures. They come from `signoff sim` runs in
the working tree on 2026-12-23 (runs named W below), on the extracted core pair
(C-only extraction of the drawn qvco_core) unless marked schematic; the other
blocks are schematics with estimated wire loads. Run E, the clean-clone run of
`.ci/run` for this design, had not finished when this table was written, so no
figure here is from run E yet. The limits are the specification's. Rows marked
unmet are listed in signoff/pending.

| Figure | Condition | Limit | Value | Source, run |
|---|---|---|---|---|
| Frequency | tt, band 8, bias 4, VTUNE 0.6 V | 840 to 940 MHz | 866.5 MHz | extracted, W |
| Phase error | tt, band 8, bias 4 | 2 deg | 0.47 deg | extracted, W |
| Supply power | tt, 1.2 V, 27 C, bias 4, band 8 | 2.0 mW | 1.881 mW | extracted, W |
| Tank amplitude, untrimmed | tt, band 8, bias 4 | | 446 mV | extracted, W |
| Phase error, mismatch | 20 samples, tt, band 8, bias 4 | 4 deg | 7.19 deg worst, unmet | extracted, W |
| Core pair alone, tank quadrature | tt, slow, fast, band 8 | 2 deg | 0.136 to 0.157 deg | extracted, W |
| Phase error and sense, corners | bands 0, 8, 15 at bias 4; forced sense at band 0, bias 7 and band 15, bias 0 | 2 deg | 0.305 deg worst, every sense returns | schematic, W |
| Start-up t90 | band 15, bias 0, -40 and 105 C, three corners | 1000 ns | 147 to 318 ns (tt 204 and 228 ns) | schematic, W |
| Current with EN low | band 15, bias 0 | | 26 uA worst (fast, 105 C) | schematic, W |
| Loop gain, Q lagging and leading | ss, 1.08 V, 105 C, band 15, bias 0, VTUNE 1.0 V | lagging 1.3 | 1.303 and 1.089 | extracted, W |
| Loop gain, Q lagging and leading | ff, 1.32 V, 105 C, band 0, bias 7 | lagging 1.3 | 1.917 and 1.591 | extracted, W |
| Loop gain, Q lagging and leading | tt, band 8, bias 4 | | 1.796 and 1.499 | extracted, W |
| Tuning at fast | trimmed, both VTUNE ends | | cover 9.89 MHz, fine range 2.52 LSB (unmet), spread 1.266 (unmet), detector error 4.62% | extracted, W |
| Trim reach | ss, 1.08 V, 105 C, code 7, band 15, VTUNE 1.0 V | 315 mV | 445 mV | extracted, W |
| Stack margin above vdsat, worst | slow, 105 C, bias 7 | 50 mV | MP -122, MC -31, MN -133, sink 7 mV, unmet | extracted, W |

The supply current by block comes from `make power` (benches/power.py, one
transient at typical, band 8, bias 4); that table was not yet recorded for this
design. The CPU time of `make test` is printed by `.ci/run`; the run-by-run CPU
table of the plan is still to be filled from run E.

## 4 Use

The project needs ngspice 45 with the OSDI models of the IHP SG13G2 PDK in
`$PDK_ROOT/ihp-sg13g2`, Python 3.11 with the packages of requirements.txt, GNU
make, and `signoff`, the project's sign-off tool. `signoff` judges every row of
the specification at every corner. Only a last line of `SIGNOFF PASS` is signed
off; `SIGNOFF OPEN` means that what failed is listed in signoff/pending.

| Command | What it does |
|---|---|
| `make` | the whole circuit at typical, nominal codes; prints frequency, phase error, amplitude, LO swing and power |
| `make test` | the measurement tests, then `signoff run` on every configuration in signoff/ |
| `make size` | the gm/ID tables of sg13_lv devices at each corner, the first-cut sizes and the slow-corner stack |
| `make blocks` | the block benches (band bank, varactor, buffer, detector) at tt, slow and fast |
| `make power` | supply power by block, one transient at typical |
| `make layout` | draws build/layout/qvco_core.gds from layout/qvco_core.py |
| `make plot` | doc/layout.png from the drawn core |

## 5 Files

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and the top level gumtank.sp |
| benches/ | ngspice decks and the tuning command bench |
| design/ | gm/ID sweep and sizing scripts |
| gumtank/ | measurements that the benches' post scripts use |
| signoff/ | the configuration, the locked rows and the pending list |
| tests/ | measurement tests, their cases, and the planted fault |
| doc/ | design review and design notes |
