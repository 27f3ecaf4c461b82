# Gumtank

Gumtank is a hard-macro quadrature VCO on IHP SG13G2 for the sub-GHz radio of
a coin-cell sensor node. It delivers I and Q local-oscillator edges from 840 to
940 MHz at about 1.75 mW, buffers included. Two differential Colpitts cores run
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
 VDD ──┬──────────────┬─────────┐        EN  IREF  BIAS[2:0]  BAND[3:2]
   MP cross pair      │         │                  │
       ├── I+ ── L 14 nH, Q 10 ── I- ──┤    ┌──────┴─────────┐
  band bank, varactors, 4 LO buffers, AMP │    │ tail_bias:     │
  MC gates ◄── 1 kohm lag ◄── Q±         │    │ VBC, VBN, VBV, │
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

The table lists the first-cut figures. Every figure is from the schematic
(estimated junction areas and wire loads, no layout yet) and comes from run D,
the `signoff run signoff/gumtank.toml` that `.ci/run` made in a clean clone
of the committed design on 2026-12-23. The limits are the specification's.
Rows marked unmet are listed in signoff/pending.

| Figure | Condition | Limit | Value | Source, run |
|---|---|---|---|---|
| Frequency | tt, band 8, bias 4, VTUNE 0.6 V | 840 to 940 MHz | 872.6 MHz | schematic, D |
| Frequency, band 0 and 15 | tt, bias 4, VTUNE 0.6 V | | 991.1 and 798.3 MHz | schematic, D |
| Phase error | bands 0, 8, 15, bias 4, tt, slow, fast | 2 deg | 0.127 deg worst (slow, band 15) | schematic, D |
| Phase error, mismatch | 20 samples, tt, band 8, bias 4 | 4 deg | 6.90 deg worst (sample 11), unmet | schematic, D |
| Tank quadrature, same samples | 20 samples, tt, band 8, bias 4 | | 3.31 deg worst | schematic, D |
| Sense after a forced Q lead | band 15, bias 0, kick +1 and -1, three corners | 2 deg | 0.028 deg worst | schematic, D |
| Sense after a forced Q lead | band 0, bias 7, kick +1 and -1 | 2 deg | 0.002 (tt), 0.007 (slow), 180.0 deg (fast), unmet | schematic, D |
| LO swing | bands 0, 8, 15, three corners | 90% or more | 101.8% worst | schematic, D |
| Supply power | tt, 1.2 V, 27 C, bias 4, band 8 | 2.0 mW | 1.748 mW | schematic, D |
| Tank amplitude, untrimmed | tt, band 8, bias 4 | | 352.4 mV | schematic, D |
| Start-up t90 | band 15, bias 0, -40 and 105 C | 1000 ns | 530 and 708 ns (tt), 648 ns and no start (slow), 403 and 512 ns (fast), unmet | schematic, D |
| Current with EN low | band 15, bias 0 | | 1.69 uA worst (fast, 105 C) | schematic, D |
| Trimmed bias code | band 15, VTUNE 1.0 V, AMP at 310 mV | code 7 at most | 6 (tt), 7 (slow), 5 (fast) | schematic, D |
| Tuning cover margin | 840 to 940 MHz, VTUNE 0.2 to 1.0 V | 0 MHz or more | 9.84 (tt), 9.94 MHz (fast), no figure at slow, unmet | schematic, D |
| Tank amplitude after trim | every band, both VTUNE ends | 300 to 600 mV | 342.7 to 502.5 (tt), 351.6 to 465.1 mV (fast), no figure at slow, unmet | schematic, D |
| Fine-tune fall, smallest band | VTUNE 0.2 to 1.0 V | above 0 | 27.2 (tt), 28.9 MHz (fast), no figure at slow, unmet | schematic, D |
| Loop gain, Q lagging and leading | tt, band 8, bias 4 | lagging above 1 | 1.750 and 1.470 | schematic, D |
| Stack margin above vdsat, worst | slow, 1.08 V, bias 7 | 50 mV | MP -83.6, MC -59.5, MN -107.1, sink 42.3 mV, unmet | schematic, D |

Run D took 52 minutes of wall time on eight cores, from `.ci/run` to its
last line.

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
