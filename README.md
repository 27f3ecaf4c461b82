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

The table lists the figures of run K, the clean-clone run of `.ci/run` at
commit ffe3103 on 2026-12-24 (eight cores), unless another run is named.
Every bench simulates the extracted core pair (C-only extraction of the drawn
qvco_core); the other blocks are schematics with estimated wire loads. The
limits are the specification's. Rows marked unmet are listed in
signoff/pending.

| Figure | Condition | Limit | Value | Source, run |
|---|---|---|---|---|
| Frequency | tt, band 8, bias 4, VTUNE 0.6 V | 840 to 940 MHz | 871.54 MHz | extracted, K |
| Phase error | tt, band 8, bias 4 | 2 deg | 0.66 deg | extracted, K |
| Phase error, corners | bands 0, 8, 15, bias 4, three corners | 2 deg | 0.39 to 1.06 deg | extracted, K |
| Sense against a start-up kick | band 0, bias 7 and band 15, bias 0, both kicks, three corners | 2 deg | 0.20 to 0.66 deg, every sense returns | extracted, K |
| Phase error, mismatch | 20 samples, tt, band 8, bias 4 | 4 deg | 9.64 deg worst (sample 1), 10 samples outside, 2.45 deg sigma, unmet | extracted, K |
| Core pair alone, tank quadrature | tt, slow, fast, band 8 | 2 deg | 0.16 deg worst | extracted, K (core) |
| LO swing | bands 0, 8, 15, bias 4, three corners | 90% | 101.61% smallest | extracted, K |
| Supply power | tt, 1.2 V, 27 C, band 8, bias 4 | 2.0 mW | 1.930 mW | extracted, K |
| Start-up t90 | band 15, bias 0, -40 and 105 C, three corners | 1000 ns | 120 to 260 ns (tt 171 and 188 ns) | extracted, K |
| Current with EN low | band 15, bias 0 | | 28.7 uA worst (fast, 105 C) | extracted, K |
| Loop gain, Q lagging | ss, 1.08 V, 105 C, band 15, bias 0, VTUNE 1.0 V | 1.3 | 1.311 | extracted, K |
| Loop gain, Q lagging | ff, 1.32 V, 105 C, band 0, bias 7 | 1.3 | 1.958 | extracted, K |
| Loop gain, Q lagging | tt, band 8, bias 4 | 1 | 1.861 | extracted, K |
| Tuning cover margin | trimmed, three corners | 0 MHz | 13.39 MHz smallest (fast) | extracted, K |
| Fine range | every band, three corners | 2.6 LSB | 2.828 (slow), 3.070 (tt), 3.281 (fast) | extracted, K |
| Tank amplitude after trim | every band, both VTUNE ends, three corners | 300 to 600 mV | 312.3 to 383.9 mV | extracted, K |
| Amplitude spread | every band, both VTUNE ends | 1.23 | 1.126 (tt), 1.187 (slow), 1.186 (fast) | extracted, K |
| Detector error | every trim read | 5% | 4.44% worst (fast) | extracted, K |
| Trim reach | ss, 1.08 V, 105 C, code 7, band 15, VTUNE 1.0 V | 315 mV | 446.8 mV | extracted, K |
| Detector loop phase margin | three corners, AMP at 200, 310, 660 mV | 45 deg | 72.5 deg smallest | schematic, K |
| Common-mode loop phase margin | three corners, band 8, bias 0, 4, 7 | 45 deg | 88.9 deg smallest | extracted, K |
| Stack margin above vdsat, worst | slow, 105 C, bias 7 | 50 mV | MP -135, MC -36, MN -139, sink 2 mV, unmet | extracted, K |

Run K simulates with a 23 ps maximum time step, where runs up to J used
20 ps. The frequencies read 0.03 to 0.04% lower for it (run S23, design
notes, section 2). The other figures moved little from run J: the phase
error at tt from 0.655 to 0.662 deg, the smallest cover margin from 13.57 to
13.39 MHz and the fine range at fast from 3.300 to 3.281 LSB.

The mismatch row is set by the varactors. The kit draws one 2 nm length
offset for each instance whatever its m, so the 200 fingers of a varactor
share one length, and the tank quadrature alone reaches 8.13 deg in run K
(4.35 deg rms). Twenty repeated instances cut that by four in a scratch run
but cost 62% more CPU time (design notes, section 3).

The supply current by block comes from one transient at typical, band 8,
bias 4 (`make power`, run P2 on commit 5ac2232, the tree of run F, before
the band bank's shunts and the faster sink gate filters; run K reads
1.930 mW at the same point). The buffer pairs take 37% of the power. The
core pair and the bias take 1.183 mW, so the plan's 1.6 mW aim needs LO
buffers of under 0.39 mW.

| Block | Current | Power |
|---|---|---|
| Core pair | 835.2 uA | 1.002 mW |
| LO buffer pairs, I and Q | 595.7 uA | 0.715 mW |
| Bias, common-mode loops and hold | 150.8 uA | 0.181 mW |
| Amplitude detector | 24.0 uA | 0.029 mW |
| Band banks | under 0.1 uA | 0.000 mW |
| Total | 1605.8 uA | 1.927 mW |

The whole-circuit transient and CPU time of run K are given below. `.ci/run`
printed 11386 s of user and 55 s of system time for `make test`
(190.7 CPU minutes, 1800 s of wall time). Run K2, the same `.ci/run` on a
clean clone of commit 3ac6d9b (the same benches, one helper of the tuning
bench refactored), printed 11926 s user and 55 s system (199.7 CPU minutes,
1846 s of wall time) with the same figures; the 9 minutes between the two
runs were not traced. The tuning benches print their
own ngspice CPU time. For the decks, the CPU column adds the wall times of
their single-threaded runs, from the deck's writing to its post script's
log, so it counts the netlist set-up of each run too.

| Runs in CI | Count | Each | Transient | CPU |
|---|---|---|---|---|
| quadrature, corners | 9 | 0.45 us (0.5 us at slow) | 4.2 us | 21.1 min |
| quadrature, mismatch | 20 | 0.45 us | 9.0 us | 40.6 min |
| quadrature, forced sense | 12 | 0.58 us (0.65 us at slow) | 7.2 us | 36.7 min |
| startup | 6 | 0.5 us (0.6 us at slow) | 3.2 us | 14.7 min |
| headroom | 4 | 0.45 us | 1.8 us | 8.2 min |
| tuning, trim and both band sweeps in one run | 3 corners | 3.94 to 4.14 us | 12.0 us | 56.2 min (ngspice) |
| tuning_reach | 1 | 0.52 us | 0.5 us | 2.4 min (ngspice) |
| planted coupling fault | 1 | 0.45 us | 0.5 us | |
| core pair configuration, loop gains, layout checks, tests, the fault | | | | 10.8 min |
| whole circuit in all | | | 38.4 us | |
| `make test` in all | | | | 190.7 min |

Run K is within the budget that the architecture first set for this tree,
200 CPU minutes and 45 us on eight cores. The plan's revised table of
33.3 us also holds the trim_confirm and phase_noise benches, which are not
built yet.

## 4 Use

The project needs ngspice 45 with the OSDI models of the IHP SG13G2 PDK in
`$PDK_ROOT/ihp-sg13g2`, Python 3.11 with the packages of requirements.txt, GNU
make, and `signoff`, the project's sign-off tool. `signoff` judges every row of
the specification at every corner. Only a last line of `SIGNOFF PASS` is signed
off; `SIGNOFF OPEN` means that what failed is listed in signoff/pending.

| Command | What it does |
|---|---|
| `make` | installs the packages of requirements.txt once, draws the core, then runs the whole circuit at typical, nominal codes; prints frequency, phase error, amplitude, LO swing and power |
| `make test` | the measurement tests, then `signoff run` on every configuration in signoff/ |
| `make size` | the gm/ID tables of sg13_lv devices at each corner, the first-cut sizes and the slow-corner stack |
| `make blocks` | the block benches (band bank, varactor, buffer, buffer pair, detector) and the self-biased start-up benches at tt, slow and fast |
| `make power` | supply power by block, one transient at typical |
| `make layout` | draws build/layout/qvco_core.gds from layout/qvco_core.py |
| `make plot` | doc/layout.png from the drawn core |
| `make datasheet-plots RUN=L` | the datasheet's curves (doc/*.png) from the last sign-off run's folder |
| `make sim BENCH=trim CORNER=slow` | one bench at one corner, here the trim procedure on the model |

## 5 Files

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and the top level gumtank.sp |
| benches/ | ngspice decks and the command benches (tuning and trim confirmation, trim, phase noise, headroom, power) |
| design/ | gm/ID sweep and sizing scripts |
| gumtank/ | the tank model and its block runs, the production trim procedure, the phase-noise estimate, measurements and the ngspice runner that the benches use |
| signoff/ | the configuration, the locked rows and the pending list |
| tests/ | measurement tests, their cases, and the planted faults |
| doc/ | datasheet with its curves and their script, design review and design notes |
