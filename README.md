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
  band bank, varactors, buffer pair, AMP  │    │ tail_bias:     │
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

The table lists the second-cut figures from run E, the clean-clone run of
`.ci/run` at commit 6375084 on 2026-12-23 (eight cores), unless another run
is named. Every bench simulates the extracted core pair (C-only extraction of
the drawn qvco_core); the other blocks are schematics with estimated wire
loads. The limits are the specification's. Rows marked unmet are listed in
signoff/pending.

| Figure | Condition | Limit | Value | Source, run |
|---|---|---|---|---|
| Frequency | tt, band 8, bias 4, VTUNE 0.6 V | 840 to 940 MHz | 866.5 MHz | extracted, E |
| Phase error | tt, band 8, bias 4 | 2 deg | 0.46 deg | extracted, E |
| Phase error, corners | bands 0, 8, 15, bias 4, three corners | 2 deg | 0.34 to 0.82 deg | extracted, E |
| Sense against a start-up kick | band 0, bias 7 and band 15, bias 0, both kicks, three corners | 2 deg | 0.30 to 0.58 deg, every sense returns | extracted, E |
| Phase error, mismatch | 20 samples, tt, band 8, bias 4 | 4 deg | 7.20 deg worst, 1.63 deg sigma, unmet | extracted, E |
| Core pair alone, tank quadrature | tt, slow, fast, band 8 | 2 deg | met at three corners | extracted, E (core) |
| LO swing | bands 0, 8, 15, bias 4, three corners | 90% | 102.0% smallest | extracted, E |
| Supply power | tt, 1.2 V, 27 C, band 8, bias 4 | 2.0 mW | 1.894 mW | extracted, E |
| Start-up t90 | band 15, bias 0, -40 and 105 C, three corners | 1000 ns | 153 to 291 ns (tt 194 and 218 ns) | extracted, E |
| Current with EN low | band 15, bias 0 | | 28.8 uA worst (fast, 105 C) | extracted, E |
| Loop gain, Q lagging | ss, 1.08 V, 105 C, band 15, bias 0, VTUNE 1.0 V | 1.3 | 1.303 | extracted, E |
| Loop gain, Q lagging | ff, 1.32 V, 105 C, band 0, bias 7 | 1.3 | 2.006 | extracted, E |
| Loop gain, Q lagging | tt, band 8, bias 4 | 1 | 1.863 | extracted, E |
| Tuning cover margin | trimmed, three corners | 0 MHz | 9.30 MHz smallest (slow) | extracted, E |
| Fine range | every band, three corners | 2.6 LSB | 2.176 (slow), 2.356 (tt), 2.519 (fast), unmet | extracted, E |
| Tank amplitude after trim | every band, both VTUNE ends, three corners | 300 to 600 mV | 311.5 to 393.5 mV | extracted, E |
| Amplitude spread | every band, both VTUNE ends | 1.23 | 1.119 (tt), 1.181 (slow), 1.180 (fast) | extracted, E |
| Detector error | every trim read | 5% | 4.62% worst (fast) | extracted, E |
| Trim reach | ss, 1.08 V, 105 C, code 7, band 15, VTUNE 1.0 V | 315 mV | 445 mV | extracted, E |
| Detector loop phase margin | three corners, AMP at 200, 310, 660 mV | 45 deg | 72.5 deg smallest | schematic, E |
| Common-mode loop phase margin | three corners, band 8, bias 0, 4, 7 | 45 deg | 88.9 deg smallest | extracted, E |
| Stack margin above vdsat, worst | slow, 105 C, bias 7 | 50 mV | MP -132, MC -35, MN -138, sink 4 mV, unmet | extracted, E |

The supply current by block comes from one transient at typical, band 8,
bias 4 (`make power`, run P on the tree of run E). The buffers take 37% of
the power. The core pair and the bias take 1.157 mW, so the plan's 1.6 mW
aim needs LO buffers of under 0.44 mW.

| Block | Current | Power |
|---|---|---|
| Core pair | 815.1 uA | 0.978 mW |
| LO buffers, four single-ended chains | 590.4 uA | 0.708 mW |
| Bias, common-mode loops and hold | 149.0 uA | 0.179 mW |
| Amplitude detector | 23.9 uA | 0.029 mW |
| Band banks | under 0.1 uA | 0.000 mW |
| Total | 1578.5 uA | 1.894 mW |

The whole-circuit transient and CPU time of run E are given below, next to
the plan's CPU budget. CPU time is the user and system time that `.ci/run`
printed for `make test`. The tuning benches print their own ngspice CPU time;
the other rows are the run folders' wall times, scaled so that all rows add
up to the measured total, so they are estimates.

| Runs in CI | Count | Each | Transient | CPU, estimated |
|---|---|---|---|---|
| quadrature, corners and mismatch | 29 | 0.5 us (0.6 us at slow) | 14.8 us | 78 min |
| quadrature, forced sense | 12 | 0.7 us (0.8 us at slow) | 8.8 us | 46 min |
| startup | 6 | 0.7 us | 4.2 us | 17 min |
| tuning, trim and band sweep | 3 corners | 5.8 to 6.3 us | 17.8 us | 87 min |
| tuning_reach | 1 | 0.6 us | 0.6 us | 3 min |
| headroom | 4 | 0.5 us | 2.0 us | 9 min |
| planted coupling fault | 1 | 0.5 us | 0.5 us | 3 min |
| whole circuit in all | | | 48.7 us | |
| core bench, loop gains, layout checks, tests | | | | about 5 min |
| `make test` in all | | | | 247 min (2242 s wall) |

A repeat of `.ci/run` in a clean clone of commit 227f728 (run E2), which
changed only documents and the pending list after run E, gave the same
figure on every row and took 2656 s of wall time and 300 CPU minutes. The tuning benches' own ngspice counts rose by the same 23%
(6422 against 5235 s), so the machine ran slower, not the design.

Run E is over the plan on both counts: 48.7 us of whole-circuit transient
against 45 us and 247 CPU minutes against 200. The tuning bench takes twice
its 9 us, because a band step needs 140 ns for the tanks to settle within 1%
(the tail current follows the band slices through the 60 ns sink gate
filters), and one microsecond of the whole circuit costs about 5 CPU minutes
with the extracted core, whose 128 transistor fingers replace the
schematic's 32 devices. Both are recorded in the design notes, section 2.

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
| `make blocks` | the block benches (band bank, varactor, buffer, buffer pair, detector) at tt, slow and fast |
| `make power` | supply power by block, one transient at typical |
| `make layout` | draws build/layout/qvco_core.gds from layout/qvco_core.py |
| `make plot` | doc/layout.png from the drawn core |

## 5 Files

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and the top level gumtank.sp |
| benches/ | ngspice decks and the command benches (tuning, headroom, power) |
| design/ | gm/ID sweep and sizing scripts |
| gumtank/ | measurements and the ngspice runner that the benches use |
| signoff/ | the configuration, the locked rows and the pending list |
| tests/ | measurement tests, their cases, and the planted faults |
| doc/ | design review and design notes |
