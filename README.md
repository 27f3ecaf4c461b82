# Gumtank

Gumtank is a hard-macro quadrature VCO on IHP SG13G2 for the sub-GHz radio of
a coin-cell sensor node. It delivers I and Q local-oscillator edges from 840 to
940 MHz at about 1.5 mW, buffers included. Two differential Colpitts cores run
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

## 2 Results

The table lists the first-cut figures. Every figure is from the schematic
(estimated junction areas and wire loads, no layout yet) and names the run
that made it. The limits are the specification's.

| Figure | Condition | Limit | Value | Source | Run |
|---|---|---|---|---|---|
| Frequency | tt, band 8, bias 4, VTUNE 0.6 V | 840 to 940 MHz | 864.2 MHz | schematic | quadrature bench, tt, band 8 (1) |
| Phase error | tt, band 8, bias 4 | 2 deg | 0.029 deg | schematic | quadrature bench, tt, band 8 (1) |
| Tank amplitude | tt, band 8, bias 4, untrimmed | 300 to 600 mV after trim | 354 mV | schematic | quadrature bench, tt, band 8 (1) |
| LO swing | tt, band 8 | 90% or more | 103% | schematic | quadrature bench, tt, band 8 (1) |
| Supply power | tt, 1.2 V, 27 C, bias 4, band 8 | 2.0 mW | 1.49 mW | schematic | quadrature bench, tt, band 8 (1) |
| Frequency, band 0 and 15 | tt, bias 4, VTUNE 0.6 V | | 977.7 and 792.5 MHz | schematic | quadrature bench, tt, bands 0 and 15 (1) |
| Sense after forced Q lead | tt, band 8, kick +1 and -1 | 2 deg | 0.018 deg | schematic | quadrature bench, tt, band 8, kick (2) |
| Loop gain, Q lagging and leading | tt, band 8, bias 4 | lagging above 1 | 1.63 and 1.37 | schematic | loopgain bench, tt (3) |

Runs: (1) `signoff sim` of the quadrature deck at tt with band 0, 8 and 15,
bias 4, 2026-12-22. (2) `signoff sim signoff/gumtank.toml quadrature --corner tt
--at band=8 --at bias=4`, 2026-12-22, before the tail current was raised to
13 uA a unit. (3) the loopgain deck at tt, 2026-12-22, before the same change.
The corner, mismatch, start-up and tuning figures are printed by `signoff run`
and are listed in signoff/pending where they are not met yet.

## 3 Use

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

## 4 Files

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and the top level gumtank.sp |
| benches/ | ngspice decks and the tuning command bench |
| design/ | gm/ID sweep and sizing scripts |
| gumtank/ | measurements that the benches' post scripts use |
| signoff/ | the configuration, the locked rows and the pending list |
| tests/ | measurement tests, their cases, and the planted fault |
| doc/ | design review and design notes |
