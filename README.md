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

The table lists the figures of run J, the clean-clone run of `.ci/run` at
commit bb778b2 on 2026-12-24 (eight cores), unless another run is named.
Every bench simulates the extracted core pair (C-only extraction of the drawn
qvco_core); the other blocks are schematics with estimated wire loads. The
limits are the specification's. Rows marked unmet are listed in
signoff/pending.

| Figure | Condition | Limit | Value | Source, run |
|---|---|---|---|---|
| Frequency | tt, band 8, bias 4, VTUNE 0.6 V | 840 to 940 MHz | 871.80 MHz | extracted, J |
| Phase error | tt, band 8, bias 4 | 2 deg | 0.66 deg | extracted, J |
| Phase error, corners | bands 0, 8, 15, bias 4, three corners | 2 deg | 0.39 to 1.05 deg | extracted, J |
| Sense against a start-up kick | band 0, bias 7 and band 15, bias 0, both kicks, three corners | 2 deg | 0.20 to 0.66 deg, every sense returns | extracted, J |
| Phase error, mismatch | 20 samples, tt, band 8, bias 4 | 4 deg | 9.64 deg worst (sample 1), 10 samples outside, 2.45 deg sigma, unmet | extracted, J |
| Core pair alone, tank quadrature | tt, slow, fast, band 8 | 2 deg | met at three corners | extracted, J (core) |
| LO swing | bands 0, 8, 15, bias 4, three corners | 90% | 101.66% smallest | extracted, J |
| Supply power | tt, 1.2 V, 27 C, band 8, bias 4 | 2.0 mW | 1.930 mW | extracted, J |
| Start-up t90 | band 15, bias 0, -40 and 105 C, three corners | 1000 ns | 120 to 260 ns (tt 171 and 188 ns) | extracted, J |
| Current with EN low | band 15, bias 0 | | 28.7 uA worst (fast, 105 C) | extracted, J |
| Loop gain, Q lagging | ss, 1.08 V, 105 C, band 15, bias 0, VTUNE 1.0 V | 1.3 | 1.311 | extracted, J |
| Loop gain, Q lagging | ff, 1.32 V, 105 C, band 0, bias 7 | 1.3 | 1.958 | extracted, J |
| Loop gain, Q lagging | tt, band 8, bias 4 | 1 | 1.861 | extracted, J |
| Tuning cover margin | trimmed, three corners | 0 MHz | 13.57 MHz smallest (fast) | extracted, J |
| Fine range | every band, three corners | 2.6 LSB | 2.827 (slow), 3.068 (tt), 3.300 (fast) | extracted, J |
| Tank amplitude after trim | every band, both VTUNE ends, three corners | 300 to 600 mV | 312.8 to 384.9 mV | extracted, J |
| Amplitude spread | every band, both VTUNE ends | 1.23 | 1.128 (tt), 1.186 (slow), 1.190 (fast) | extracted, J |
| Detector error | every trim read | 5% | 4.43% worst (fast) | extracted, J |
| Trim reach | ss, 1.08 V, 105 C, code 7, band 15, VTUNE 1.0 V | 315 mV | 447.1 mV | extracted, J |
| Detector loop phase margin | three corners, AMP at 200, 310, 660 mV | 45 deg | 72.5 deg smallest | schematic, J |
| Common-mode loop phase margin | three corners, band 8, bias 0, 4, 7 | 45 deg | 88.9 deg smallest | extracted, J |
| Stack margin above vdsat, worst | slow, 105 C, bias 7 | 50 mV | MP -136, MC -38, MN -137, sink 2 mV, unmet | extracted, J |

The mismatch row is set by the varactors. The kit draws one 2 nm length
offset for each instance whatever its m, so the 200 fingers of a varactor
share one length, and the tank quadrature alone reaches 8.14 deg in run J
(4.35 deg rms). Twenty repeated instances cut that by four in a scratch run
but cost 62% more CPU time (design notes, section 3). Since run F the band
switches turn on through shunt pull-downs and the sink gate filters are a
third as slow (design notes, note 49), so every mismatch sample now settles
within its window and start-up is 30 to 40 ns faster.

The supply current by block comes from one transient at typical, band 8,
bias 4 (`make power`, run P2 on commit 5ac2232, the tree of run F, before
the band bank's shunts and the faster sink gate filters; run J reads
1.930 mW at the same point). The buffer pairs take 37% of the power. The core pair and the bias take 1.183 mW,
so the plan's 1.6 mW aim needs LO buffers of under 0.39 mW.

| Block | Current | Power |
|---|---|---|
| Core pair | 835.2 uA | 1.002 mW |
| LO buffer pairs, I and Q | 595.7 uA | 0.715 mW |
| Bias, common-mode loops and hold | 150.8 uA | 0.181 mW |
| Amplitude detector | 24.0 uA | 0.029 mW |
| Band banks | under 0.1 uA | 0.000 mW |
| Total | 1605.8 uA | 1.927 mW |

The whole-circuit transient and CPU time of run J are given below, next to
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
| the rows above together | | | 30.3 us | 211 min |
| tuning, trim and band sweep | 3 corners | 6.4 to 6.6 us | 19.4 us | 128 min (ngspice) |
| tuning_reach | 1 | 0.6 us | 0.6 us | 3 min (ngspice) |
| whole circuit in all | | | 50.3 us | |
| `make test` in all | | | | 341 min (2997 s wall) |

Runs F (261 CPU minutes), H (278) and J (341) are all over the plan, with
50.3 us of whole-circuit transient in run J against 45 us. The tuning
bench takes more than twice its 9 us, because a band step needs up to 107 ns for the
tanks to settle within 1% at slow (the step into band 8, where every bit
changes) and a 40 ns read follows, and one microsecond of the whole circuit
costs 5 to 7 CPU minutes with the extracted core. A Gray-order band
schedule with a step for each bit (run H) read slow and tt but gave no
figure at fast. The attempts and the analysis are in the design notes,
section 2.

The last run of run I, its planted fault, shared the eight cores with the
first ten minutes of run J, so run J's CPU time is somewhat high.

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
