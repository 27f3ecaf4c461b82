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

The table lists the figures of run F, the clean-clone run of `.ci/run` at
commit 5ac2232 on 2026-12-23 (eight cores), unless another run is named.
Every bench simulates the extracted core pair (C-only extraction of the drawn
qvco_core); the other blocks are schematics with estimated wire loads. The
limits are the specification's. Rows marked unmet are listed in
signoff/pending.

| Figure | Condition | Limit | Value | Source, run |
|---|---|---|---|---|
| Frequency | tt, band 8, bias 4, VTUNE 0.6 V | 840 to 940 MHz | 871.96 MHz | extracted, F |
| Phase error | tt, band 8, bias 4 | 2 deg | 0.62 deg | extracted, F |
| Phase error, corners | bands 0, 8, 15, bias 4, three corners | 2 deg | 0.41 to 0.96 deg | extracted, F |
| Sense against a start-up kick | band 0, bias 7 and band 15, bias 0, both kicks, three corners | 2 deg | 0.20 to 0.64 deg, every sense returns | extracted, F |
| Phase error, mismatch | 20 samples, tt, band 8, bias 4 | 4 deg | no figure: sample 16 gave none (Q tank still moving by 2.0%); the other 19 give 11.23 deg worst, 2.31 deg sigma, unmet | extracted, F |
| Core pair alone, tank quadrature | tt, slow, fast, band 8 | 2 deg | met at three corners | extracted, F (core) |
| LO swing | bands 0, 8, 15, bias 4, three corners | 90% | 101.66% smallest | extracted, F |
| Supply power | tt, 1.2 V, 27 C, band 8, bias 4 | 2.0 mW | 1.927 mW | extracted, F |
| Start-up t90 | band 15, bias 0, -40 and 105 C, three corners | 1000 ns | 158 to 291 ns (tt 195 and 222 ns) | extracted, F |
| Current with EN low | band 15, bias 0 | | 28.8 uA worst (fast, 105 C) | extracted, E |
| Loop gain, Q lagging | ss, 1.08 V, 105 C, band 15, bias 0, VTUNE 1.0 V | 1.3 | 1.311 | extracted, F |
| Loop gain, Q lagging | ff, 1.32 V, 105 C, band 0, bias 7 | 1.3 | 1.959 | extracted, F |
| Loop gain, Q lagging | tt, band 8, bias 4 | 1 | 1.862 | extracted, F |
| Tuning cover margin | trimmed, three corners | 0 MHz | 13.57 MHz smallest (fast) | extracted, F |
| Fine range | every band, three corners | 2.6 LSB | 2.822 (slow), 3.061 (tt), 3.292 (fast) | extracted, F |
| Tank amplitude after trim | every band, both VTUNE ends, three corners | 300 to 600 mV | 313.1 to 385.1 mV | extracted, F |
| Amplitude spread | every band, both VTUNE ends | 1.23 | 1.127 (tt), 1.185 (slow), 1.189 (fast) | extracted, F |
| Detector error | every trim read | 5% | 4.57% worst (fast) | extracted, F |
| Trim reach | ss, 1.08 V, 105 C, code 7, band 15, VTUNE 1.0 V | 315 mV | 446.6 mV | extracted, F |
| Detector loop phase margin | three corners, AMP at 200, 310, 660 mV | 45 deg | 72.5 deg smallest | schematic, F |
| Common-mode loop phase margin | three corners, band 8, bias 0, 4, 7 | 45 deg | 88.9 deg smallest | extracted, F |
| Stack margin above vdsat, worst | slow, 105 C, bias 7 | 50 mV | MP -135, MC -34, MN -141, sink 1 mV, unmet | extracted, F |

The mismatch row is set by the varactors. The kit draws one 2 nm length
offset for each instance whatever its m, so the 200 fingers of a varactor
share one length, and the tank quadrature alone reaches 9.37 deg in sample 7
of run F (4.25 deg rms). Twenty repeated instances cut that by four in a
scratch run but cost 62% more CPU time (design notes, section 3).

The supply current by block comes from one transient at typical, band 8,
bias 4 (`make power`, run P2 on commit 5ac2232, the tree of run F). The
buffer pairs take 37% of the power. The core pair and the bias take 1.183 mW,
so the plan's 1.6 mW aim needs LO buffers of under 0.39 mW.

| Block | Current | Power |
|---|---|---|
| Core pair | 835.2 uA | 1.002 mW |
| LO buffer pairs, I and Q | 595.7 uA | 0.715 mW |
| Bias, common-mode loops and hold | 150.8 uA | 0.181 mW |
| Amplitude detector | 24.0 uA | 0.029 mW |
| Band banks | under 0.1 uA | 0.000 mW |
| Total | 1605.8 uA | 1.927 mW |

The whole-circuit transient and CPU time of run F are given below, next to
the plan's CPU budget. CPU time is the user and system time that `.ci/run`
printed for `make test`. The tuning benches print their own ngspice CPU time;
the rest is given as one figure, the measured total less the tuning benches.

| Runs in CI | Count | Each | Transient | CPU |
|---|---|---|---|---|
| quadrature, corners and mismatch | 29 | 0.5 us (0.6 us at slow) | 14.8 us | |
| quadrature, forced sense | 12 | 0.7 us (0.8 us at slow) | 8.8 us | |
| startup | 6 | 0.7 us | 4.2 us | |
| headroom | 4 | 0.5 us | 2.0 us | |
| planted coupling fault | 1 | 0.5 us | 0.5 us | |
| core bench, loop gains, layout checks, tests | | | | |
| the rows above together | | | 30.3 us | 165 min |
| tuning, trim and band sweep | 3 corners | 5.8 to 6.0 us | 17.6 us | 93 min (ngspice) |
| tuning_reach | 1 | 0.6 us | 0.6 us | 3 min (ngspice) |
| whole circuit in all | | | 48.5 us | |
| `make test` in all | | | | 261 min (2359 s wall) |

Runs E (247 CPU minutes), E2 (300, the same tree on a slower machine) and F
(261) are all over the plan: 48.5 us of whole-circuit transient against
45 us and about 260 CPU minutes against 200. The tuning bench takes twice its
9 us, because a band step needs up to 100 ns for the tanks to settle within
1% at slow and a 40 ns read follows, and one microsecond of the whole circuit
costs about 5 CPU minutes with the extracted core, whose 128 transistor
fingers replace the schematic's 32 devices. The attempts and the analysis are
in the design notes, section 2.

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
| gumtank/ | measurements, the production trim procedure and the ngspice runner that the benches use |
| signoff/ | the configuration, the locked rows and the pending list |
| tests/ | measurement tests, their cases, and the planted faults |
| doc/ | design review and design notes |
