.. ============================================================================
.. design_notes.rst  Design failures met while building, cause and fix
.. ============================================================================

Gumtank design notes
====================

1 Design failures
-----------------

Each failure below was met in simulation while the first cut was built. The
runs are schematic runs at typical unless a corner is named.

.. list-table:: Failures, causes and fixes
   :header-rows: 1
   :widths: 5 25 35 35

   * - #
     - Failure
     - Cause
     - Fix
   * - 1
     - The core pair started 350 ns after EN and the output common mode rose
       above VDD first.
     - VBN and VBC were fed with 4 uA each and had to slew about 1.5 pF of
       gate coupling (four coupling caps and gates on each line).
     - Replica branches raised to 10 uA, line decoupling caps removed, MC
       gate bias resistors cut from 100 to 50 kohm.
   * - 2
     - The tail current was 19% high (210 uA for 176 uA).
     - The reference copy sat 0.4 V above its diode, and an L = 1 um mirror
       at 1 uA/um has little output resistance.
     - Cascoded reference and copy, and the PMOS trim array at L = 2 um.
   * - 3
     - Every bench failed to parse once the bias block was placed
       (``Undefined parameter [bias]``).
     - ngspice loses a ``.param`` whose name equals a subcircuit that is
       instantiated. The locked rows pass the bias code as ``bias``.
     - The subcircuit is named ``tail_bias``; the file stays
       ``circuits/bias.sp``.
   * - 4
     - Band 15 reached only 132 mV of tank amplitude at bias 0 and would
       not trim to 310 mV by code 7.
     - 11 uA a trim unit gave too little current for the tank loss at the
       low end of the band.
     - 13 uA a unit (208 uA a sink at bias 4, band 8), with MP, MC, MN,
       CA and CB scaled by ``design/size.py``.
   * - 5
     - A LO buffer output stuck while running.
     - The parking PMOS was driven from the inverted enable and pulled the
       gate high while EN was high.
     - It takes EN directly, and the enable inverter was removed.
   * - 6
     - A parked buffer drew 2.6 uA at slow.
     - A header PMOS on the second stage left its output floating with EN
       low.
     - NMOS footers replace the headers. The second stage's footer is
       always on, to match the first stage's drop.
   * - 7
     - The buffer output froze at slow and the duty cycle was 57 to 60%.
     - A 0.35 um first stage drove a 0.13 um stage 50 to 90 mV off its trip
       point.
     - The second stage is a copy of the first, followed by a small
       trip-matched inverter before the output stage.
   * - 8
     - The detector's slope was 0.77.
     - Loss in the input coupling caps and the detector's conduction angle.
     - Feedback divider ratio 0.347, and a replica follower sized to cancel
       the offset.
   * - 9
     - The detector loop took over 200 ns to settle.
     - About 11 pF on AMP with low loop gain.
     - The amplifier tail raised from 10 to 20 units.
   * - 10
     - The varactor's Q read in the thousands.
     - The plain PSP model has no channel loss at 900 MHz.
     - ``rfmode=1``. Its gate resistance is added once an instance and is
       not divided by fingers, so each side is one instance with m=21, whose
       mismatch scales with the whole area.
   * - 11
     - Band switch Q fell to 63 at ss, 1.08 V, 105 C.
     - Mobility falls with temperature.
     - Switches widened from 27 to 33 um per LSB (Q 74.5 there).
   * - 12
     - The off bank's Q was 43 at fast.
     - 100 kohm pull-ups on the middle nodes loaded the tank.
     - 200 kohm pull-ups (off-bank resistance 96 kohm, 0.8% of the tank's
       loss).
   * - 13
     - The whole circuit did not start within 1.2 us at ss, 1.08 V, 105 C,
       band 15, bias 0 (startup bench, amplitude 3.2 mV at the end).
     - The Q-lagging mode's small-signal loop gain there is only 1.09
       (loopgain deck at that corner, VTUNE 1.0 V), so growth from the EN
       kick takes about 45 ns an e-fold.
     - Open. Six changes were tried in the loopgain deck at that corner:
       CB doubled (0.99), CA 0.8 and CB 1.6 pF (1.02), CA 1.6 and CB 0.8 pF
       (1.14), MP doubled (1.13), MC and MN at 120 um (1.06), and 16 uA a
       trim unit in place of 13 (1.27). The last is the planned fix; it
       raises the supply power at typical to about 1.7 mW.
   * - 14
     - At fast (ff, 1.32 V, 105 C), band 0, bias 7, the Q-leading sense
       forced until 400 ns stayed after release (phase error 180.0 degrees
       for kick +1 and -1). Slow and typical returned to Q lagging.
     - The RC lag in the MC paths leaves the leading mode with a loop gain
       well above one where the current is highest (1.49 at typical, band 8,
       bias 4, against 1.77 for the lagging mode).
     - Open. A larger lag (more resistance or shunt capacitance at the MC
       gates) must lower the leading mode's gain at fast, band 0, bias 7.
   * - 15
     - Over 20 mismatch samples at typical the worst phase error was 7.08
       degrees (sample 11) against 4, with a spread about twice the 0.9
       degree budget.
     - Not yet separated between the cores, the coupling network and the
       buffers. The buffers' first two stages have only the minimum 1 um2
       of gate area each.
     - Split between the cores and the buffers in 18.
   * - 16
     - The tuning bench gave no figure at slow: points just after a band
       change read wrong frequencies (band 4 at 992 MHz) and an amplitude
       still moving by up to 42% at the end of the 150 ns step.
     - A bit that turns off must charge its MIM and switch junctions to VDD
       through its pull-up. At a common 200 kohm that took about a
       microsecond for bit 3.
     - Pull-ups scaled inversely with the bit width (200, 100, 50 and
       25 kohm), so every bit settles with the same time constant of about
       35 ns. The off bank's loss rises from about 1% to 2% of the tank's at
       band 0.
   * - 17
     - After the pull-ups were fixed, the two halves of a split band sweep
       disagreed by 13 MHz at VTUNE 0.2 V, and the frequency was still
       rising 1 us after EN (typical, tuning bench).
     - The varactor gate nodes (about 6 pF each) were biased through
       200 kohm from a VBV source of 75 kohm, a time constant near 1 us.
       A VTUNE step also kicks the gates through the varactor, so VTUNE
       steps settled over the same time.
     - Gate resistors cut to 20 kohm (1.3% of the tank's loss) and VBV fed
       with 20 uA into 7.5 kohm, for a gate time constant near 300 ns once
       the bias is up. The tank common mode falls as the tails turn on and pulls
       the gates about 0.2 V down through the coupling caps, so the gates
       recover only after VBN and VBC settle (450 ns at slow). The
       quadrature bench runs 1 us, and 1.3 us at slow, so that its 200 ns
       window falls after that recovery (at 1 us, slow band 0 still moved
       by 2.1%). The tuning bench holds VTUNE for a whole transient and runs the
       two ends side by side. The slow pole also sat in the tuning response
       near 130 kHz, inside a likely PLL bandwidth; it is now near 1.3 MHz.
   * - 18
     - Over 20 mismatch samples at typical the LO phase error reached
       7.12 degrees, while the tank quadrature of the same samples stayed
       within 3.45 degrees (tank_phase_error_deg in each run's
       measure.txt).
     - The buffers dominate. The buffer bench over 20 mismatch samples
       gives a delay spread of 4.9 ps (1.5 degrees) a buffer. A 5 mV gate
       offset moves the output edge by 2.8 ps on the first stage's NMOS,
       2.5 ps on the second stage's PMOS and 1.1 ps on the third stage's
       NMOS, all small devices in a slow chain (470 to 530 ps of delay).
     - See attempts in section 3.
   * - 19
     - The tuning bench at typical printed a detector error of 5.04%
       against 5, with 300 ns trim steps, while its own settling check
       passed every read.
     - AMP rises with a time constant of 207 to 275 ns, so each trim read
       was 2.8 to 5.2% below its settled value. The check judged settling
       against the read window's own mean, which a slow tail never leaves.
     - Settling is judged against a value extrapolated from the end of each
       step. The trim reads at 1.9 us after EN and every 600 ns after that,
       and the detector error fell to 2.78% (section 2).
   * - 20
     - AMP rose with a time constant of 207 to 275 ns after EN or a code
       step. The block bench at typical took 263 ns up and 265 ns down to
       2% after a 10% step and 1197 ns after EN (``signoff sim`` run
       h4/base_tt).
     - The one-stage output amplifier drove the 11 pF of pin and tester
       with its own transconductance behind a feedback factor of about 0.3,
       a closed-loop time constant near 180 ns. In a hand run at typical the hold node
       followed a 10% step within 40 ns while AMP took 500 ns, with 2.6 mV
       at the amplifier input, so it was not slew. After EN the gate bias
       divider (about 300 kohm) charged the four coupling networks with a
       time constant near 250 ns.
     - A two-stage amplifier whose output node is the dominant pole: a
       PMOS pair into resistive loads at an output-device Vgs, then a
       push-pull stage. The gate bias comes from a PMOS level shifter.
   * - 21
     - The same circuit missed the accuracy budget at the corners: 10.8%
       at fast, 200 mV, and its supply current ran from 17 uA at slow to
       60 uA at fast (runs h4/base_slow and h4/base_fast).
     - The reference was a resistor from VDD, so every current followed
       (VDD - Vgs)/R, and the replica offset was tuned at typical only.
     - A constant-gm reference on rppd (flat temperature coefficient), the
       detector sink at 0.5 uA, and the replica density and divider ratio
       fitted over all three corners.
   * - 22
     - With the gate bias on a divider from a switched VDD, AMP took 418 ns
       to settle after EN (hand run v1 at typical).
     - The divider's 160 kohm Thevenin resistance charged the I gate
       networks, and the Q dummy's gates through 500 kohm, near 40 ns at a
       time.
     - PMOS source followers give the gate bias (gate at VSS) and the
       replica gate (gate on the divider tap), equal fingers at equal
       current, so the difference is exactly beta times AMP.
   * - 23
     - Parked with EN low, the detector drew 280 to 306 uA (hand runs v2
       and v3 at typical).
     - The followers' sources were parked at VDD with their gates at VSS,
       and the hold nodes were parked low under followers whose gates sat
       at VDD.
     - Series EN switches in the follower drains, the gate bias parked at
       VSS, no park on the hold nodes.
   * - 24
     - Over the three corners the detector's gain ran from 1.13 (slow) to
       0.99 (fast) and the amplifier's own offset from -10 to +3 mV (hand
       level runs M1 and M2).
     - The peak follower conducts only near the peak, so its Vgs rises with
       amplitude as about 0.6 nUT ln(A), 18, 24 and 31 mV over 200 to
       660 mV. The output PMOS at L = 0.13 um and a narrow level-shift
       device unbalanced the push-pull stage as the drain voltage changed.
     - Output devices at L = 0.5 um with the finger width of the
       first-stage loads. The follower's compression is not compensated,
       so the corners leave -4.9 to +4.4% (section 4).
   * - 25
     - At slow, a 10% step settled in 122 ns with a 1.2% overshoot (hand
       run v8).
     - Phase margin near 60 degrees there, with the first-stage load at
       660 kohm of rhigh, 45% above typical.
     - A 20 fF lead across the divider's upper resistor (72 to 75 degrees
       at slow). 40 fF was worse, because the 17 ns closed-loop pole that
       it adds (415 kohm times the lead) slows the tail.
   * - 26
     - After EN, AMP settled in 200 ns at slow (hand run v10).
     - The gate-bias follower at 2 uA (1.2 uA at slow) charged four gate
       networks of 55 fF behind 258 kohm with a time constant near 20 ns.
     - The follower at 4 uA: 155 ns at slow (run h4/r3_slow).
   * - 27
     - With EN low, 222 nA flowed at fast (hand operating point).
     - Drain leakage of the reference's K device and of the level-shift
       device, each with the whole supply across it.
     - A switch opens each of their paths while EN is low: 57 nA.

2 Simulation cost
-----------------

The first runs used Gear integration at reltol 1e-4. One microsecond of the
whole circuit at typical (quadrature bench, 20 ps maximum step) then cost
8.5 to 8.7 CPU minutes with eight runs sharing the eight cores, as in
``signoff run``, and about 5.2 CPU minutes alone. The wall time of a whole
``signoff run`` at those settings was not measured: the run of 2026-12-22
was cut off after about 80 minutes, with the tuning bench still running.

The quadrature deck at typical, band 8, bias 4, was then run alone with
four integration settings on 2026-12-23 (ngspice ``rusage``, three runs at
a time):

.. list-table:: Integration settings, 800 ns of the whole circuit
   :header-rows: 1

   * - Method, reltol
     - Timepoints (rejected)
     - CPU time
     - Frequency
     - Amplitude
   * - Gear, 1e-4
     - 70550 (17167)
     - 250 s
     - 863.65 MHz
     - 353.5 mV
   * - Gear, 1e-3
     - 40044 (3)
     - 141 s
     - 861.71 MHz
     - 351.5 mV
   * - trapezoidal, 1e-4
     - 50717 (7536)
     - 186 s
     - 864.39 MHz
     - 354.2 mV
   * - trapezoidal, 1e-3
     - 40038 (1)
     - 137 s
     - 864.21 MHz
     - 354.2 mV

The trapezoidal rule gives the same frequency within 0.02% at both
tolerances, while Gear moves by 0.2% and damps the tank numerically. The
benches now use the trapezoidal rule at reltol 1e-3, where the 20 ps
maximum step sets almost every timepoint, at 55% of the first cost. The
phase error and LO swing changed by less than 0.01 degree and 0.1%.

The whole of CI, ``.ci/run`` in a clean clone on eight cores, took
52 minutes on 2026-12-23 (run D of the README), against the 30 minutes aimed
at. The tuning bench set the critical path: at one corner it ran a 3.4 us
transient for the bias trim and then the two 3.05 us transients of the band
sweep side by side, 44 minutes of wall time at its longest corner in the
working-tree run of the same day. The 41 quadrature runs (the twenty mismatch
samples and the twelve sense runs among them) carry most of the CPU time.

The tuning bench now ends its trim transient at the first code whose AMP
meets the target and judges every read for settling. Its run at typical
alone (``signoff sim`` of commit 592dbed on 2026-12-23, two runs side by
side) took 10.7 us of whole-circuit transient, 4.9 us for the trim to code 5
and 2.9 us for each end of the band sweep, and 1265 CPU seconds (15.4 minutes
of wall time). The longest settling times that it saw set the timing, each to
its band of the settled value:

.. list-table:: Settling seen by the tuning bench at typical
   :header-rows: 1

   * - Read
     - Quantity, band
     - Settled after
     - Read window opens
   * - trim, bias 0, from EN
     - AMP, 1%
     - 1678 ns
     - 1860 ns
   * - trim, a bias step
     - AMP, 1% (tanks 297 ns)
     - 525 ns
     - 560 ns
   * - bands, band 0, from EN
     - frequency, 0.1% (tanks 503 ns)
     - 605 ns
     - 710 ns
   * - bands, a band step
     - Q tank, 1%
     - 77 ns
     - 100 ns

The 3 us that the architecture's CPU budget (section 9) allows a corner
needs first reads near 400 ns after EN and steps near 50 ns, a 20 ns read and
30 ns of settling, against the 525 ns that AMP and the 77 ns that the tanks
take after a step now.

3 Attempts on the mismatch row
------------------------------

The quadrature row over the mismatch run at typical (at most 4 degrees) is
missed. The attempts so far, each on the buffers because they carry the
larger share (note 18):

.. list-table:: Buffer attempts, buffer bench at typical, 900 MHz, 150 mV
   :header-rows: 1

   * - Change
     - Delay spread
     - Buffer power
   * - first cut (20 samples)
     - 4.9 ps
     - 131 uW
   * - stages 1 to 3 twice as wide (15 samples)
     - 3.3 ps
     - 174 uW
   * - NMOS of stages 1 and 2 at L 0.6 um, stage 3 at 0.26 um (15 samples)
     - 4.0 ps
     - 154 uW
   * - stages 1 and 2 twice as wide with NMOS at 3.36/0.6 um (15 samples)
     - 3.3 ps
     - 207 uW
   * - stages 1 and 2 twice as wide, stage 3 at 3.2/2.0 um, L 0.26 um
       (4 samples, chosen)
     - 2.4 ps
     - 191 uW
   * - as above with stages 1 and 2 three times as wide (4 samples)
     - 1.9 ps
     - 231 uW

The chosen buffer raises the supply power at typical by about 0.24 mW. The
last line would take the supply power close to its 2 mW limit. With the
chosen buffer the whole circuit's worst sample moved only from 7.12 to
6.90 degrees (sample 11, run D of the README), while most other samples
fell. That sample's tank quadrature is within 1.09 degrees, so its LO error
comes from a buffer share that the larger gates did not reach; the next
attempt is a mismatch run of the buffers alone on that sample's draw, device
by device.

4 Amplitude detector
--------------------

The detector follows the peaks of both I tank nodes with two NMOS source
followers into a 0.1 pF hold node. A replica follower is driven from the
tap of the AMP divider through a PMOS level shifter that matches the one
biasing the follower gates. The output amplifier forces the replica's
source onto the hold node, so AMP is the peak over the divider ratio of
0.372. The Q tank carries an identical
copy of the input network, followers and hold node. A constant-gm reference
on rppd biases everything and starts from EN through its own start-up
branch.

The table gives the block figures of commit 86830d3 on the schematic
(estimated wire and plate loads, no mismatch). Each comes from ``signoff sim
signoff/gumtank.toml amp_detect`` or ``amp_detect_loop`` with ``--out`` set to
the run named in the last row.

.. list-table:: Detector figures into 1 Mohm and 10 pF
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Settling to 1% after EN, tanks at 300 mV
     - 153 ns
     - 155 ns
     - 90 ns
   * - Settling to 1% after a 10% step, longest of four
     - 60 ns
     - 98 ns
     - 52 ns
   * - Error against the differential peak, 200 to 660 mV
     - -2.2 to +0.9%
     - +0.5 to +4.4%
     - -4.9 to +3.5%
   * - Supply current at 300 mV
     - 22.9 uA
     - 10.8 uA
     - 38.5 uA
   * - Ripple, peak to peak over two periods
     - 1 uV
     - 46 uV
     - 1 uV
   * - Input load at each I and Q node, 900 MHz
     - 8.9 fF, 272 kohm
     - 9.3 fF, 379 kohm
     - 8.6 fF, 177 kohm
   * - Loop phase margin, AMP at 200 to 660 mV
     - 75 to 77 degrees
     - 72 to 75 degrees
     - 78 to 80 degrees
   * - Loop unity gain
     - 6.1 to 6.9 MHz
     - 4.1 to 4.8 MHz
     - 6.5 to 7.3 MHz
   * - Runs
     - h4/r4_tt, h4/r3_loop_tt
     - h4/r3_slow, h4/r3_loop_slow
     - h4/r3_fast, h4/r3_loop_fast

The first cut loaded each tank node with 10.6, 10.8 and 10.4 fF and 230,
326 and 149 kohm at the same corners (hand operating points of its
netlist). The reference settles within 1% 63 to 67 ns after EN and the gate
bias 46 to 71 ns after it. With EN low the block draws 4 nA at typical and
126 nA at fast. The supply current at typical is 2.9 uA above the 20 uA
budget, because the gate-bias follower runs at 4 uA to bring the slow corner
near 150 ns after EN (note 26).

The loop-gain testbench holds the hold node, which is the loop's input and
outside the loop, at the level that gives each AMP target, and injects at
the 0 V source between the output stage and the pin (Middlebrook's double
injection). The error budget of 5% is met with little margin at fast,
because the follower's compression grows with temperature (note 24). Neither
mismatch nor the whole circuit was run with this detector.
