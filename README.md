# Gumtank

Gumtank is a hard-macro quadrature VCO on IHP SG13G2 for the sub-GHz radio of
a coin-cell sensor node. It delivers I and Q local-oscillator edges from 840 to
940 MHz at 1.7 to 1.9 mW, buffers included. Two differential Colpitts cores run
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
| IREF | input | 10 uA into the pin | reference current; the testbenches feed 10 uA DC with 1 Mohm and 1 pF as its AC source impedance |
| VTUNE | input | 0.2 to 1.0 V | fine tune; the frequency falls as VTUNE rises |
| BAND[3:0] | input | CMOS, static | band code, 0 is the highest frequency |
| BIAS[2:0] | input | CMOS, static | tail-current trim, steps of 3.4% of the base or less, 4 is nominal |
| AMP | output | DC, 0 to 0.6 V | differential tank amplitude, read during trim |
| LO_IP, LO_IN, LO_QP, LO_QN | output | rail to rail | LO edges, each into one mixer gate load |

## 3 Results

The datasheet (doc/datasheet.rst) gives the pins, the electrical
characteristics with the source and run of each figure, the tester's trim
procedure and the main curves. The table lists the figures of run Q1, the
clean-clone run of `.ci/run` at commit cc0b9f9 on 2026-12-25 (eight cores).
Every whole-circuit bench simulates the extracted core pair (C-only
extraction of the drawn qvco_core); the other blocks are schematics with
estimated wire loads. Model figures come from the tank model, whose
parameters each bench takes from block runs at its own corner. The limits
are the specification's. Rows marked unmet are listed in signoff/pending.

| Figure | Condition | Limit | Value | Source, run |
|---|---|---|---|---|
| Frequency | tt, band 8, bias 4, VTUNE 0.6 V | 840 to 940 MHz | 871.10 MHz | extracted, Q1 |
| Phase error | tt, band 8, bias 4 | 2 deg | 0.71 deg | extracted, Q1 |
| Phase error, corners | bands 0, 8, 15, bias 4, three corners | 2 deg | 0.37 to 1.16 deg | extracted, Q1 |
| Sense against a start-up kick | band 0, bias 7 and band 15, bias 0, both kicks, three corners | 2 deg | 0.36 to 1.10 deg, every sense returns | extracted, Q1 |
| Phase error, mismatch | 20 samples, tt, band 8, bias 4 | 4 deg | 9.66 deg worst (sample 1), 10 samples outside, 2.45 deg sigma, unmet | extracted, Q1 |
| Core pair alone, tank quadrature | tt, slow, fast, band 8 | 2 deg | 0.19 deg worst | extracted, Q1 (core) |
| LO swing | bands 0, 8, 15, bias 4, three corners | 90% | 101.52% smallest | extracted, Q1 |
| Supply power | tt, 1.2 V, 27 C, bias 4, 10 uA into IREF, bands 0, 8, 15 | 2.0 mW | 1.732, 1.826, 1.922 mW | extracted, Q1 |
| Start-up t90 | band 15, bias 0, -40 and 105 C, three corners | 1000 ns | 119 to 246 ns (tt 167 and 182 ns) | extracted, Q1 |
| Current with EN low | band 15, bias 0 | | 28.7 uA worst (fast, 105 C) | extracted, Q1 |
| Loop gain, Q lagging | ss, 1.08 V, 105 C, band 15, bias 0, VTUNE 1.0 V | 1.3 | 1.346 | extracted, Q1 |
| Loop gain, Q lagging | ff, 1.32 V, 105 C, band 0, bias 7 | 1.3 | 1.670 | extracted, Q1 |
| Loop gain, Q lagging | tt, band 8, bias 4 | 1 | 1.731 | extracted, Q1 |
| Tuning cover margin | trimmed, three corners | 0 MHz | 13.37 MHz smallest (fast) | extracted, Q1 |
| Fine range | every band, three corners | 2.6 LSB | 2.845 (slow), 3.064 (tt), 3.281 (fast) | extracted, Q1 |
| Tank amplitude after trim | every band, both VTUNE ends, three corners, trimmed at each corner | 300 to 600 mV | 309.5 to 392.7 mV | extracted, Q1 |
| Amplitude spread | every band, both VTUNE ends | 1.23 | 1.122 (tt), 1.152 (slow), 1.182 (fast) | extracted, Q1 |
| Detector error | every trim read | 5% | 4.52% worst (fast) | extracted, Q1 |
| Trim reach | ss, 1.08 V, 105 C, code 7, band 15, VTUNE 1.0 V | 315 mV | 363.2 mV | extracted, Q1 |
| Model against transistors | every band, both VTUNE ends, trimmed code | 1% | 0.110% (tt), 0.107% (slow), 0.100% (fast) | model and extracted, Q1 |
| Trim, frequency measurements | three corners | 8 | 8 | model, Q1 |
| Trim, 868 MHz margin | three corners | 0 MHz | 15.30 (tt, band 9, bias 0), 15.24 (slow, band 6, bias 0), 18.83 MHz (fast, band 11, bias 0) | model, Q1 |
| Trim confirmed on transistors | the model's codes, slow and fast | 0 MHz | 15.55 (slow), 19.08 MHz (fast) | extracted, Q1 |
| Phase noise at 1 MHz | 900 MHz region, band 8, bias 4, three corners | -108 dBc/Hz (stretch -115) | -123.06 (tt), -124.09 (slow), -121.17 dBc/Hz (fast), Leeson -123.07, -123.98, -121.26 | model estimate, Q1 |
| Detector loop phase margin | three corners, AMP at 200, 310, 660 mV | 45 deg | 72.5 deg smallest | schematic, Q1 |
| Common-mode loop phase margin | three corners, band 8, bias 0, 4, 7 | 45 deg | 89.0 deg smallest | extracted, Q1 |
| Start-up of self-biased blocks from EN | detector, buffers; three corners, -40 and 105 C | 350 ns | 235.0 ns (detector), 80.1 ns (buffers) | schematic, Q1 |
| Start-up of the common-mode loop from EN | tanks damped, band 8, bias 0 and 7 | 350 ns | 492.3 ns at slow, -40 C, unmet | extracted, Q1 |
| Varactor read, cycle to cycle | varactor bench, 300 and 600 mV | 0.1% | 0.042% | schematic, Q1 |
| Stack margin above vdsat, worst | slow, bias 7, -40 and 105 C | 50 mV | MP -36, MC -23, MN -93, sink 27 mV, unmet | extracted, Q1 |

The phase noise is a model estimate: the noise densities come from .noise at
the operating point of the core pair with lumped tanks, and the
impulse-sensitivity function from charge injected into the oscillating I
tank; tail and common-mode flicker up-conversion is outside it. The bench
runs at band 8, so the carrier is 860 MHz at tt (899 MHz at fast), and the
figure is not scaled to 900 MHz, which would add about 0.4 dB at tt
(design notes, section 12). The model's frequency lies within -0.04 and
+0.11% of the transistors'. Its AMP reads up to 7% above the transistors'
(fast), so the model's bias trim may stop a code lower than a part.

Run Q1 simulates with a 26 ps maximum time step, where run K used 23 ps.
The frequencies read 0.036 to 0.048% lower for it and the phase error
moved by 0.006 degree at most (run S26, design notes, section 2).

The mismatch row is set by the varactors. The kit draws one 2 nm length
offset for each instance whatever its m, so the 200 fingers of a varactor
share one length, and the tank quadrature alone reached 8.13 deg in run K
(4.35 deg rms). Twenty repeated instances cut that by four in a scratch run
but cost 62% more CPU time (design notes, section 3).

The supply current by block comes from one transient at typical, bias 4,
10 uA into IREF, for each of bands 8 and 15 (`make power` and the same bench
at band 15, run P3 on commit cc0b9f9, the commit of run Q1). At band 8 the
buffer pairs take 39% of the power, and the core pair and the bias take
1.080 mW, so the plan's 1.6 mW aim needs LO buffers of under 0.49 mW. Each band bit adds a tail
slice, so band 15 draws the most, while its lower frequency lowers the
buffers' share.

| Block | Current, band 8 | Power, band 8 | Power, band 15 |
|---|---|---|---|
| Core pair | 753.8 uA | 0.905 mW | 1.036 mW |
| LO buffer pairs, I and Q | 598.3 uA | 0.718 mW | 0.673 mW |
| Bias, common-mode loops and hold | 145.7 uA | 0.175 mW | 0.186 mW |
| Amplitude detector | 23.5 uA | 0.028 mW | 0.028 mW |
| Band banks | under 0.1 uA | 0.000 mW | 0.000 mW |
| Total | 1521.3 uA | 1.826 mW | 1.922 mW |

The whole-circuit transient and CPU time of run Q1 are given below.
`.ci/run` printed 13501 s of user and 76 s of system time for
`make test` (226.3 CPU minutes, 2047 s of wall time). This is over
the architecture's budget of 200 CPU minutes on eight cores. Run T1, a
clean-clone CI of the same circuit, took 195.0 CPU minutes (11636 s user,
66 s system, 1767 s of wall time). The spread between the two runs is
larger than the margin, so the budget stays listed in signoff/pending as
unmet. The command benches print their own
ngspice CPU time. For the decks, the CPU column adds the wall times of their
single-threaded runs, from the deck's writing to its post script's log, so
it counts the netlist set-up of each run too. Every model bench (tuning,
trim, trim_confirm and the model fault's trim runs) makes its own block
runs at its corner, about 1.5 to 2 CPU minutes each.

| Runs in CI | Count | Each | Transient | CPU |
|---|---|---|---|---|
| quadrature, corners | 9 | 0.45 us (0.5 us at slow) | 4.2 us | 23.5 min |
| quadrature, mismatch | 20 | 0.45 us | 9.0 us | 40.2 min |
| quadrature, forced sense | 12 | 0.58 us (0.65 us at slow) | 7.2 us | 39.3 min |
| startup | 6 | 0.5 us (0.6 us at slow) | 3.2 us | 17.7 min |
| headroom | 4 | 0.45 us | 1.8 us | 7.6 min |
| tuning, trim and both band sweeps in one run, with the model's block runs | 3 corners | 3.94 to 4.14 us | 12.0 us | 62.2 min (ngspice) |
| tuning_reach | 1 | 0.52 us | 0.5 us | 1.8 min (ngspice) |
| trim_confirm, the model's block runs, then its codes at both VTUNE ends | 2 corners | 0.68 us | 1.4 us | 8.6 min (ngspice) |
| trim, the model's block runs (core pair without detector and buffers, 0.52 us, 0.65 us at slow) | 3 corners | | | 5.0 min (ngspice) |
| phase_noise, ISF injections in one run of the core pair with lumped tanks, and .noise | 3 corners | 1.0 us (core pair only) | | 7.0 min (ngspice) |
| self-biased start-up benches, loop gains, loop phase margins, varactor | | | | 3.1 min |
| planted faults (coupling: one quadrature run; model fault: the trim bench at three corners), core pair configuration, layout checks, tests | | | | 10.3 min |
| whole circuit in all | | | 39.8 us | |
| `make test` in all | | | | 226.3 min |

Run K took 190.7 CPU minutes for the benches of the previous release. The
model benches, the phase-noise estimate and the start-up benches of the
self-biased blocks added about 45 minutes. The 26 ps step and the model's
cheaper core-pair runs were meant to pay for them, but in CI the same
benches took 28 to 44% more CPU time than in the runs made while designing
with fewer jobs beside them (phase noise at tt 152 against 119 s, the trim
bench at tt 130 against 90 s, runs L2 and m2), so the saving did not show
(design notes, section 2).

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
| `make datasheet-plots RUN=Q1` | the datasheet's curves (doc/*.png) from the last sign-off run's folder |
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
