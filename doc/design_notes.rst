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

   * - 28
     - With EN low the second cut drew 230 uA (startup bench, slow).
     - VBP was parked at ground to hold the tanks at VDD, which turned on
       the common-mode loop's VBP diode from VDD. VBC and VBN, parked at
       VDD, drove their replica stacks into the replica resistors.
     - Each loop's diodes sit behind a PMOS switch that EN opens, and each
       replica stack behind an NMOS switch. The idle current is 2.5 uA at
       slow, 105 C and 26 uA at fast, 105 C, where the four tail sinks alone
       hold the stack off.
   * - 29
     - The tank common mode at typical fell from VDD to 0.89 V in 600 ns
       and never reached the 0.825 V reference.
     - The VBP diode was drawn at the MP pair's density, but the swing on
       the AC-coupled MP gates raises their mean current above the DC one.
       Even with no current in the diode, MP carried the whole tail.
     - The diode carries the balanced current at a third of MP's density,
       and a cross-coupled pair at half the diodes' width doubles the
       loop's gain.
   * - 30
     - The Q tank common mode settled about 500 ns after the I tank's, and
       the tank quadrature moved by 3 to 5 degrees across the window.
     - One loop on the mean of all four tank nodes leaves the difference
       between the cores to the MP gate networks alone, which settle
       slowly.
     - A common-mode loop for each core. The MP gate feeds were also cut
       from 40 to 20 kohm, 1.6% of the tank's loss.
   * - 31
     - The tank quadrature still moved by 2 degrees between 300 and 500 ns
       at typical, with every amplitude settled.
     - The falling tank common mode drags the varactor gates down after the
       hold is released. The I and Q gates recovered through 20 kohm on
       different paths and differed by 7 mV at 300 ns.
     - Varactor gate feeds of 10 kohm (2.6% of the tank's loss). The tank
       quadrature settles to 0.29 degree within 500 ns.
   * - 32
     - The loopgain bench read the loop gain near 1.02 at every corner.
     - Its passive reference was a run with EN low, where the parked MP
       pair is a switch of about 25 ohm across the tank.
     - The reference run keeps EN high and scales the twelve core devices
       to nothing, so only the tanks and their loads remain.
   * - 33
     - At fast, band 0, bias 7, the forced Q-leading sense still stayed
       after release (note 14), 180.0 degrees for both kicks.
     - The leading mode keeps a loop gain near 1.8 there, and with 300 fF
       of MC coupling the cores' own gain outweighs the coupling.
     - Attempts in section 5. With 1.2 pF of MC coupling and a 2 kohm
       second lag section the forced sense collapses about 100 ns after
       release, and both sense rows are met at the three corners.
   * - 34
     - The Q-lagging loop gain at ss, 1.08 V, 105 C, band 15, bias 0 was
       1.23 at VTUNE 0.6 V against the 1.3 aimed at, and the amplitude
       spread across the band was 1.475 against 1.23 (tuning bench, tt).
     - The tank's parallel resistance grows with frequency squared for a
       fixed series loss, and the band slices added only three units at
       band 15.
     - Band slices of 2 (BAND[2]) and 5 units (BAND[3]) and 11.5 uA a
       unit. The loop gain there is 1.30 at VTUNE 1.0 V.
   * - 35
     - At slow the amplitude still moved by 2.8% over the last 200 ns of a
       600 ns run once the MC coupling was 1.2 pF.
     - VBC, a 20 uA replica, could not recharge the larger MC gate
       networks during the hold, and crept up by 60 mV for 300 ns after it.
     - Nine more replicas fed with 180 uA hold VBC and VBN during the hold
       only, and the MC gate feeds are 25 kohm.
   * - 36
     - The common-mode reference sat 0.43 V below VDD at typical instead of
       0.375 V.
     - The rppd resistor reads higher than its nominal sheet resistance
       gives at 0.5 um width.
     - Length set from simulation (63.4 um).
   * - 37
     - The planted coupling fault was not caught in the landing CI of
       2026-12-23: quadrature_typical still read 0.47 degrees with the
       fault in place.
     - The patch inverted the coupling in the schematic of qvco_core only,
       but every bench simulates the extraction of the drawn core, whose
       links across the centre line were untouched.
     - The patch now makes the same slip in the drawn links as well (LVS
       of the patched copy matches), and the fault rebuilds the layout
       before its runs. The patched copy reads 180.45 degrees at typical.
   * - 38
     - The power bench stopped on its first run with a mean supply current
       of -0.00 uA.
     - The band banks draw no DC current from their VDD pin, and the
       supply power measurement rejects a mean that is not positive as a
       swapped sign.
     - Block currents are read as plain means of either sign; only the
       total goes through the sign check.
   * - 39
     - The trimmed tank amplitude fell to 292 mV at tt (band 0, VTUNE
       1.0 V), and the spread across the band was 1.266 at fast.
     - The band slices (5.625 units on a base of ten) overcompensated the
       falling tank resistance at tt and fast, so band 15, where the trim
       reads, was the strongest band there.
     - Half a unit moved from the slices into the base, band 15, bias 0
       unchanged (section 9).
   * - 40
     - The band step from code 7 to 8 was 8.1% above the mean LSB at slow
       (8.5% at tt, 9.0% at fast), and the fine range was smallest at
       band 8 (2.176 LSB at slow, run E).
     - The middle-node wire estimate and the body capacitance of the
       pull-up do not scale with the bit, so an off bit 0 keeps more of its
       unit than bit 3. With equal units bit 0 stepped 55.8 fF a unit and
       bit 3 58.1 fF at slow.
     - Units of bits 0, 1 and 2 enlarged by 3.8, 1.1 and 0.3% of area, from
       the off-state load of each bit (section 11). The largest step error
       is now 0.5% at slow.
   * - 41
     - With equal steps the fine range was still 2.30 LSB at slow.
     - The varactor range is a MOS capacitance and nearly the same at the
       three corners (148, 145 and 140 fF), while the LSB is a MIM
       capacitance and 10% larger at slow.
     - Varactor at 20 in place of 16 units a side with its coupling caps,
       fixed tank cap cut from 0.33 to 0.22 pF, so band 15 keeps its
       loop gain.
   * - 42
     - With back-to-back inverters tying the first-stage outputs of the
       buffer pair, at half and at a quarter of stage 1, the outputs stopped
       toggling (runs v2 and v3, the delay read 6 to 13 ns).
     - The first-stage output is the self-biased, high-gain node. At
       900 MHz its conductance is only the channel conductance of two
       0.3 um devices, which even the quarter-size tie exceeds, so the two
       nodes latch and the 150 mV input cannot flip them.
     - No tie on a self-biased node. A tie can only sit where both nodes
       already swing from rail to rail.
   * - 43
     - Ties at the second-stage, third-stage or output nodes, from half to
       the full strength of the stage tied, left the spread of the I+ to I-
       spacing at 1.05 to 1.22 degree of sigma and cost 55 to 115 uW a pair
       (section 3).
     - With a tie each I- edge is the complement of an I+ edge, so the
       rising-edge spacing cancels the chains' delay mismatch but keeps
       their trip offsets, which carry most of the spread. A tie strong
       enough to move the edges adds hysteresis, which turns strength
       mismatch into more offset: a stage-3 NMOS 20% wider in one chain gave
       1.22 degree of spacing without a tie and 4.16 degree with a tie at
       the third stage as strong as that stage (runs k1 and k3).
     - The offsets are removed where they arise: stage 2 is AC-coupled and
       self-biased, and the pair carries no tie. The offset of stages 3 and 4
       is still open (section 3).
   * - 44
     - Self-biasing stage 3 as well raised the spacing spread from 1.27 to
       1.95 degree rms (run a7).
     - The coupling divider and the footer slowed the chain to 624 ps, and
       the delay part of the spacing doubled.
     - Not taken.
   * - 45
     - With the larger varactor of note 41 the quadrature run at tt, band 0,
       bias 4 gave no figure: the Q+ spacing of the tanks moved by 1.10
       degree across the window, and 16 of 20 mismatch samples failed the
       same way (2026-12-23, runs qc and k20).
     - The varactor gate nodes settle through their 10 kohm bias resistors
       with the 4.4 pF coupling caps, 57 ns, after the hold releases them,
       so the tank quadrature still moved 300 ns after EN.
     - Bias resistors halved to 5 kohm (28 ns). The loss this adds took the
       loop gain at slow, 105 C, band 15, bias 0 to 1.284, so the tail base
       went from 10.5 to 11 units (1.311).
   * - 46
     - The band bank and varactor benches read every large-signal
       capacitance 0.025% high, and the band bank's shift from small signal
       0.025 points high (0.066% for 0.040% at code 0, tt). Run bm1 is
       ``signoff sim`` of the five block benches at tt, slow and fast on
       commit ca20764 (2026-12-24).
     - The decks took the mean over every sample of the linearized record,
       4445 points 2 ps apart, which span 7.999 cycles rather than eight.
     - The decks write the pin waveforms, and ``gumtank.blocks`` projects
       them over the whole cycles that end the record.
   * - 47
     - The buffer pair's ``spacing_deg`` read 0.0162 degree at all three
       corners, where its edges give -0.0016 degree at tt and 0.0004 degree
       at slow and fast (run bm1).
     - ``.meas`` keeps seven significant digits of each edge time, 0.1 ps at
       150 ns, so the spacing moved in steps of 0.03 degree and the duty in
       steps of 0.01%.
     - The edges are taken from the written waveforms in ``gumtank.blocks``.
   * - 48
     - The varactor capacitance at 600 mV and VTUNE 0.6 V moves by 0.7% over
       the eight cycles that the bench reads, from 423.05 fF in cycle 5 to
       425.99 fF in cycle 12 at tt. The bench prints 424.86 fF (run bm1).
     - The varactors take charge from VTUNE as the drive starts, through the
       bench's 10 kohm feed. In a scratch run of 120 ns at tt VTUNE read
       0.582 V in cycle 6, 0.599 V in cycle 40 and 0.5999 V in cycle 100,
       where the capacitance read 430.57 fF.
     - 100 pF on VTUNE and VBV hold them at AC ground, as the shared lines
       are in the whole circuit. The read now moves by at most 0.042, 0.040
       and 0.031% over its seven cycles at tt, slow and fast, against 0.65,
       0.79 and 0.55% before, and reads 434.21 fF at 600 mV, VTUNE 0.6 V at
       tt (run su1). Row varactor_read_settled holds it.
   * - 49
     - After a band step the tank amplitude first rose and then nearly
       collapsed about 40 ns later, from 353 to 55 mV at the 7 to 8 step at
       slow, VTUNE 0.2 V, bias 1, and it settled within 1% only 61 to 95 ns
       after a step (scratch bench stepping bands 0 to 8, 2026-12-24).
     - An off bit's middle nodes sit at VDD. When the bit turns on they are
       discharged through the 35 ns pull-ups alone, so the switch's source
       and drain pass slowly through the range where its resistance matches
       the bit's reactance and its loss is largest.
     - Shunt NMOS from each middle node to ground, gated by the bit, ground
       the nodes within a nanosecond (smallest envelope 302 mV). The band
       slices of the bias then set the settling through the 20 and 60 ns
       sink gate filters, which were cut to 7 and 20 ns. Bit 0 steps now
       settle in 32 to 38 ns at slow (section 2).
   * - 50
     - Quadrature runs of 400 ns gave no figure at tt, band 0, bias 4: the Q
       tank amplitude moved by 2.6% over the last 200 ns (run k1, ``signoff
       sim`` of the quadrature rows at three corners, 2026-12-24).
     - At band 0 the tanks overshoot after start-up and fall to 470 mV at
       180 ns, then return to 481 mV by about 350 ns, so the settled window
       from 200 ns still holds the return.
     - Runs of 450 ns at tt and fast (500 ns at slow), with the quadrature
       figures read over the last 100 ns and the amplitude still judged over
       the last 200 ns.
   * - 51
     - The start-up run of 500 ns gave no figure at slow, 105 C: the Q tank
       amplitude moved by 5.4% over the last 200 ns (run k2).
     - At slow and 105 C the tanks start last, at about 250 ns, and
       overshoot to 293 mV before settling at 281 mV near 400 ns.
     - The slow corner's start-up run is 600 ns, the others 500 ns.
   * - 52
     - With the bands read downwards after the trim, band 1 at VTUNE 1.0 V
       gave no figure at slow: the I tank read 2.6% off a settling fit with
       a 306 ns time constant (run k6, ``signoff sim`` of the tuning bench in
       one transient, 2026-12-24).
     - Reading downwards, each step raises the frequency and lowers the tail
       slices, and at slow the amplitude kept creeping up by about 0.7% over
       70 ns after the steps into odd bands. No run isolated the slow path.
       Read upwards (run k4) no step at any corner showed it.
     - The sweep reads the bands upwards at both VTUNE ends, with a jump from
       band 15 to band 0 before each run of steps (run k7).
   * - 53
     - The tank common mode settled within 1% of its operating point only
       490.6 ns after EN at slow, -40 C, bias 0 (454.9 ns at bias 7), against
       the 350 ns that the start-up budget leaves the bias (run su1, bench
       cm_startup, oscillation stopped). At the same point the loop held the
       common mode 57 mV under VREF.
     - The VBP diodes balanced the common-mode amplifier at a third of MP's
       density, as in oscillation. With the tanks damped MP needs its whole
       DC density from VBP, about three times that, so the other side's
       diode turned off at slow, -40 C, its node (oai) crept from 0.58 to
       0.88 V over about 1 us, and the loop kept about 10 dB of gain. A run
       with VBC held at its final value by a source from EN gave the same
       common mode, and moving the boost replicas' hold switches to the drain
       side gave 481.5 ns (attempt 1), so neither VBC nor the hold sets it.
     - Not fixed, listed in signoff/pending. Diodes of 6 um with a cross
       pair of 4.5 um, three quarters of the diodes (attempt 3), balance the
       amplifier between the damped and the oscillating state. In scratch
       runs they settled in 204.4 and 197.1 ns at slow, -40 C, bias 0 and 7,
       with 28.8 to 31.2 dB of loop gain and 80.2 degrees of phase margin at
       least, but in CI run L1 the tuning bench's step from band 15 into
       band 0 at slow then left the Q tank settling with a 387 ns time
       constant (2.44% off its settled value 588 ns before it came within
       1%). The change was taken out again. Diodes of 6 um with
       a 3 um cross pair (attempt 2) settled in 220.7 ns but left the common
       mode 10 mV further above VREF in oscillation and the t90 at slow,
       105 C 2.7 ns longer; the tuning bench was not run on it.
   * - 54
     - With 10 uA DC reaching IREF, as the pin table gives it, the supply
       power at tt, 1.2 V, 27 C, bias 4 was 1.917, 2.010 and 2.107 mW at
       bands 0, 8 and 15 against 2.0 mW (run r1, ``signoff sim`` of the
       quadrature bench, 2026-12-25).
     - Every bench fed IREF from 10 uA with the 1 Mohm source resistance as
       a shunt to ground, so the pin took 9.43 uA at tt and 9.26 uA at slow,
       -40 C, and the bias was sized at that current. The power row was
       judged at band 8 only, while every band bit adds a tail slice, so
       band 15 was over the limit even at 9.43 uA (2.019 mW, run r0, the
       same bench with the old feed).
     - The benches put the 1 Mohm in series with 1 uF, so 10 uA reaches the
       pin and 1 Mohm and 1 pF stay its AC impedance. The trim steps were
       cut from 1 to 0.375 unit, so bias 4 adds 1.5 units to the base in
       place of 4, and the reference diode and its cascode were widened to
       10.2 um, so each copy takes 9.8 uA. Run r3 (``signoff sim`` of the
       quadrature, loopgain and tuning_reach benches) gave 1.732, 1.826 and
       1.922 mW, a loop gain of 1.346 at slow, 105 C, band 15, bias 0, and
       363.2 mV of trim reach. Steps of 0.625 unit with a 10.6 um diode
       (attempt 1, run r2) gave 1.903 mW at band 15 but a loop gain of
       1.285, because a 10.6 um diode left its copies about 2% below the
       9.43 uA of the old benches. The loop gain was 1.377, 1.346, 1.315
       and 1.285 with diodes of 10.0, 10.2, 10.4 and 10.6 um, and band 15
       took 1.992 (10.0 um, 0.5 unit), 1.980 (10.2 um, 0.625 unit), 1.951
       (10.2 um, 0.5 unit) and 1.961 mW (10.0 um, 0.375 unit) in scratch
       runs r2a to r2d.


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

Two changes came before run E. The sparse solver was replaced by KLU, which
gave the same frequency and phase error to the last printed digit on the
quadrature run at typical, band 8, bias 4 (866.464 MHz, 0.465 degree) and
12% less CPU time (125 against 142 s of wall time for 0.5 us alone). The first
band read of the tuning bench moved from 600 to 480 ns after EN, 110 ns after
the tanks settle at slow, and gave the same figures at the three corners.

Run E, ``.ci/run`` in a clean clone of commit 6375084 on eight cores, took
2242 s of wall time and 247 CPU minutes (14754 s user and 63 s system) for
48.7 us of whole-circuit transient, about 5 CPU minutes a microsecond. The
first cut's whole circuit cost 2.9 CPU minutes a microsecond alone. The
extracted core holds 128 transistor fingers where the schematic has 32
devices, and the bias block grew to 87 transistors; device evaluation takes
80% of the analysis time (27 of 34 s in a 150 ns run). The tuning bench takes
17.8 us of the 48.7. A band step moves the tail current through the band
slices and the 60 ns filters of the sink gates, so the tanks need about
95 ns to settle within 1% and a read of 40 ns follows. Bringing the band
step near 60 ns needs a faster path for the slice current, which would halve
the tuning bench.

Two more attempts on the budget were made on 2026-12-23 after run E, each
with the tuning bench (``signoff sim`` at one corner, two runs side by side)
on the run E design. Neither is kept.

.. list-table:: Attempts on the tuning bench's band step
   :header-rows: 1

   * - Change
     - Settling after a band step, within 1%
     - Result
   * - Sink gate filters cut to a third (3.3 and 10 kohm, 7 and 20 ns)
     - tt: 35 to 39 ns for a step of bit 0, 84 to 87 ns into band 8, as
       before; slow: up to 142 ns (band 10, VTUNE 1.0 V, a 77 ns tail)
     - The tanks settle 30 to 80 ns sooner after EN at tt, but a band step
       does not, and slow is slower. Reverted.
   * - Step length set by the highest band bit that the step changes
       (100, 110, 130 and 150 ns), 140 ns kept at slow
     - tt: every read settled (38, 58, 74 and 92 ns for bits 0 to 3);
       fast: bands 1 and 3 at VTUNE 0.2 V missed by 2 and 19 ns, on a
       111 ns tail left from EN
     - 0.45 us less a band run at tt and fast, 1.8 us in CI, before the
       longer first read that fast needs. Reverted.

The sink current itself follows a band step within 1% in 24 to 30 ns
(bias block alone, sinks held at 0.2 V), so the tail current path does not
set the band step. The band bank's pull-ups recharge the middle nodes of
every bit that turns off with a 35 ns time constant, which fits the 85 to
92 ns after the carry into band 8, where three bits turn off; no run isolated
them. At slow the tanks also follow the tank common-mode loop, which has only
10 dB of gain there (section 10). The plan's 50 ns steps need both near 10 ns:
pull-ups of a third of their resistance, which triples their loss at the
low band codes, and a common-mode loop of more gain at slow, which is inside
the drawn core's bias network. The budget is therefore still missed, with
48.7 us of whole-circuit transient and 247 to 300 CPU minutes (runs E and
E2), and three attempts recorded here.

The quadrature runs cannot be shortened either. After start-up the tank
quadrature at tt, band 8, bias 4 still settles with a time constant of about
50 ns. In the quadrature run at that point (run E design, 2026-12-23) the Q+
edge spacing read -0.02 degree over 300 to 350 ns, -0.29 over 350 to 400 ns
and -0.40 over 425 to 475 ns. The row's window, 300 to 500 ns, reads 0.462
degree where the settled error is near 0.6 degree, and a 150 ns window ending
at 450 ns read 0.414 degree. The shorter run would read a less settled value,
so it was not taken.
The slow settling was later traced to the varactor gate feeds and cut to
28 ns (note 45); the row then reads 0.624 degree at tt, band 8, bias 4.

Run F, ``.ci/run`` in a clean clone of commit 5ac2232 on eight cores (buffer
pairs, the fine-range varactor and note 45 since run E), took 2359 s of wall
time and 261 CPU minutes (15590 s user and 62 s system) for 48.5 us of
whole-circuit transient. The tuning benches' own ngspice time was 96 minutes.

Five more attempts on the budget were made on 2026-12-24, the first four
in scratch copies of commit 2276431. The band bank change of the fourth is
kept for its own sake (note 49), and the budget stays missed.

The time step was tried first. With the 20 ps maximum step every timepoint
is set by the step limit, so a longer limit would cut the cost in
proportion. The quadrature run at tt, band 8, bias 4 (``signoff sim``, one
run each) gave the figures below. The trapezoidal rule's phase error per
step grows with the square of the step, so the frequency falls by 0.125% at
30 ps, more than the 0.05% allowed, and at 40 ps the phase error moves by
0.23 degree.

.. list-table:: Maximum time step, quadrature at tt, band 8, bias 4
   :header-rows: 1

   * - Maximum step
     - Frequency
     - Phase error
     - Result
   * - 20 ps (as built)
     - 871.96 MHz
     - 0.624 degree
     - reference
   * - 30 ps
     - 870.87 MHz (-0.125%)
     - 0.622 degree
     - frequency outside 0.05%
   * - 40 ps
     - 869.76 MHz (-0.252%)
     - 0.397 degree
     - both outside

The device count was measured next, with 200 ns of the same run started by
hand on the netlist that signoff extracted (four runs at a time). The run
took 47.1 s as extracted, 39.3 s with the 128 core fingers merged into
their 40 parallel groups, and 47.2 s with the varactors out of RF mode. The
extracted core's fingers therefore cost about 17%. Merging them in the
drawing needs fingers of 20 um or more, which raise the gate resistance of
MP to about 50 ohm against its 100 ohm of 1/gm and add its noise to the
phase noise, so the layout was left as drawn. Eight copies of the run
started together took 52.8 to 60.6 s each, 12 to 29% more than four, so
part of the CPU time of ``signoff run`` on eight cores is memory
contention between the runs.

Shorter quadrature runs were ruled out by the same run read over shorter
windows. Over 100 ns windows ending at 400, 450 and 500 ns the phase error
reads 0.549, 0.667 and 0.700 degree and the frequency 871.79, 872.01 and
872.13 MHz, because the tank amplitude still rises by 0.9% between 300 and
475 ns with a time constant near 60 ns. A run ending at 400 ns would read
a less settled value than the present one, which itself reads a moving
tail.

The band step of the tuning bench was then traced to its causes with a
scratch bench that steps bands 0 to 8 at VTUNE 0.2 V and slow, bias 1, as
the tuning bench does, and records the tank envelope after each step:

.. list-table:: Band steps at slow, VTUNE 0.2 V, bias 1
   :header-rows: 1

   * - Circuit
     - I settles, bit 0 steps
     - I settles, into band 4 and band 8
     - Smallest envelope after a step
   * - as built
     - 61 to 65 ns
     - 95 and 83 ns
     - 55 mV into band 8 (353 mV settled)
   * - shunt pull-downs on the band switches
     - 46 to 48 ns
     - 89 and 115 ns
     - 302 mV
   * - as built, band slices of the bias held on
     - 59 to 68 ns
     - 71 and 81 ns
     - 87 mV
   * - shunt pull-downs, band slices held on
     - 8 to 10 ns
     - 68 and 103 ns
     - 387 mV
   * - shunt pull-downs, off slices steered to ground
     - 56 to 59 ns
     - 93 and 116 ns
     - 299 mV
   * - shunt pull-downs, off slices steered into a replica of the master
       diode held near VGM
     - 51 to 53 ns
     - 91 and 115 ns
     - 302 mV
   * - shunt pull-downs, sink gate filters cut to 7 and 20 ns (kept)
     - 32 to 38 ns
     - 75 and 107 ns
     - 304 mV

Two causes were found. Through the pull-ups alone a bit turns on late and
slowly, and its loss on the way nearly stops the oscillator (note 49).
With that removed by the shunts, each band slice of the bias block
changes the tail current as designed, and the tanks follow it through the
sink gate filters. With the slices held, bit 0 and bit 1 steps settled in
8 to 10 ns. Steering the off slices elsewhere did not help, so the slices'
own current change sets the step, and the filters were cut to a third
(3.3 and 10 kohm). Steps into band 4 and band 8 stay near 75 and 105 ns,
because an off bit's middle nodes swing between ground and VDD and the
charge this moves through the bit capacitors kicks the tank common mode.

With the shunts and the faster filters in place, the tuning bench was given
a schedule to match. It read the bands in Gray order, so that every step
switches one bit, with steps of 130, 100, 120 and 140 ns for bits 0 to 3
and a 20 ns read, 2.3 us a band run against 2.58 us. Run H, ``.ci/run`` in
a clean clone of commit ba3a426 (2026-12-24, eight cores), took 2485 s of
wall time and 278 CPU minutes (16590 s user and 67 s system). The tuning
bench read every point at slow and tt, the longest settling after a step
being 82 and 85 ns, and gave cover margins of 13.57 and 13.97 MHz, fine
ranges of 2.826 and 3.069 LSB and spreads of 1.188 and 1.126. At fast,
band 2 at VTUNE 0.2 V gave no figure: the step from band 3 switches bit 0 off, a
change of only 0.4% in the Q tank, and it fell on the 1% tail that the
tanks still carry from EN at fast, so the settling fit read a 384 ns time
constant and a value 1.58% off. The bench went back to the binary order
with 140 ns steps and a 40 ns read, with the shunts and filters kept. Run I,
the same in a clean clone of commit f48c6e5, then gave no figure at slow:
with every bit changing, the step into band 8 settles in 107 ns, and the
read opened at 100 ns. Fast and tt read every point there (69 and 93 ns at
most). The band step is therefore 160 ns, with the read opening 120 ns
after it (run J).
Run J, ``.ci/run`` in a clean clone of commit bb778b2, read every point
(113 ns at most after a step, at slow) and took 2997 s of wall time and
341 CPU minutes (20409 s user and 83 s system) for 50.3 us of
whole-circuit transient, the tuning bench 19.4 us and 128 minutes of its
own ngspice time. The last run of run I, its planted fault, shared the
eight cores with the first ten minutes of run J.

The budget was met in run K by shortening every run to its measured
settling, a longer time step and a tuning bench of one transient a corner.
The runs named below are ``signoff sim`` runs of 2026-12-24 on the tree
between commits 617a6ea and ffe3103, several at a time on eight cores.

The nominal run at tt, band 8, bias 4 settles its amplitude by 300 ns and
its edge spacing by 340 ns after EN (run k0 on the tree of run J: Q- spacing
-0.626 degree over 300 to 320 ns and -0.66 degree from 340 ns on). The
quadrature figures are therefore read over the last 100 ns of a run, while
the 2% amplitude gate still spans the last 200 ns. Runs of 400 ns passed
everywhere but tt, band 0 (note 50), so the quadrature runs are 450 ns
(500 ns at slow). The forced sense is released at 180 ns (250 ns at slow),
once the tanks have grown in the leading sense (548 of 570 mV at tt, band 0,
bias 7 before release), and its runs end 400 ns after the release. The
start-up runs are 500 ns (600 ns at slow, note 51) and the headroom runs
450 ns.

The maximum time step was then raised from 20 to 23 ps. The trapezoidal
rule's frequency error grows with the square of the step, and the 30 ps
run above puts 23 ps at about 0.03% against the 0.05% allowed. Run S23 made
the same four quadrature runs at both steps:

.. list-table:: Maximum time step, quadrature runs of 450 ns (run S23)
   :header-rows: 1

   * - Corner, band, bias 4
     - Frequency, 20 ps and 23 ps
     - Phase error, 20 ps and 23 ps
   * - tt, band 8
     - 871.82 and 871.54 MHz (-0.032%)
     - 0.660 and 0.662 degree
   * - tt, band 0
     - 992.46 and 992.04 MHz (-0.042%)
     - 1.057 and 1.058 degree
   * - fast, band 8
     - 892.59 and 892.29 MHz (-0.034%)
     - 0.550 and 0.555 degree
   * - fast, band 0
     - 1006.4 and 1006.0 MHz (-0.040%)
     - 0.882 and 0.883 degree

The model's block runs, the trim confirmation and the phase-noise estimate
then needed about 40 CPU minutes more than run K2 left, so the step was
raised again, to 26 ps. Run S26 repeated the four runs of run S23 at 26 ps
on scratch clones of commit 2959a40, the tree of run K2, whose own runs at
23 ps give the reference. Two runs at 28 ps show where the step stops: the
frequency at tt, band 8 read 870.98 MHz (-0.064%) and the phase error
0.552 degree, 0.11 degree below the 23 ps run.

.. list-table:: Maximum time step, quadrature runs of 450 ns (run S26)
   :header-rows: 1

   * - Corner, band, bias 4
     - Frequency, 23 ps (run K2) and 26 ps
     - Phase error, 23 ps (run K2) and 26 ps
   * - tt, band 8
     - 871.54 and 871.22 MHz (-0.036%)
     - 0.662 and 0.656 degree
   * - tt, band 0
     - 992.04 and 991.57 MHz (-0.048%)
     - 1.058 and 1.060 degree
   * - fast, band 8
     - 892.29 and 891.95 MHz (-0.038%)
     - 0.555 and 0.553 degree
   * - fast, band 0
     - 1005.96 and 1005.5 MHz (-0.045%)
     - 0.883 and 0.880 degree

Every whole-circuit bench, the model's core-pair run and the phase-noise
bench now use 26 ps; the phase-noise estimate at tt moved from -123.89 to
-123.95 dBc/Hz with it (run pn1). The core bench of the drawn core pair
alone keeps 20 ps.

Runs L1, L2 and L3 are clean-clone runs of ``.ci/run`` on 2026-12-24 at
commits 8d2daba, 8588f4d and d48b03f. Run L1 printed 202.6 CPU minutes,
but three of its model runs failed early (section 12), and counted in full
it would have taken about 222, so the forced-sense runs were cut next. Run L1's
twelve forced-sense waveforms were cut short and read again by the post
script (run L1t). Ending 290 ns after the release, the fast corner at band
15 gave no figure (the amplitude still moved by 18.4 and 16.9% over the
gated 200 ns), and from 300 ns on every run gave its figure, the phase
error at 330 ns within 0.013 degree of the full run. Run L1 had the
common-mode amplifier change of note 53 in it, though. With that change
taken out, CI run L2 ended the forced-sense runs 340 ns after the release,
and at fast, band 0, bias 7 the tanks were still moving over the gated
200 ns, the Q tank by 3.0% with kick +1 and the I and Q tanks by 16.1 and
9.4% with kick -1, so the runs end 400 ns after the release again.

Run L2 took 238.7 CPU minutes (14239 s user, 83 s system, 2169 s of wall
time), run L3 223.5 (13332 s user, 79 s system, 2035 s of wall time), run Q1
226.3 (13501 s user, 76 s system, 2047 s of wall time) and run T1, the same
circuit as run Q1, 195.0 (11636 s user, 66 s system, 1767 s of wall time). The
same benches cost more in CI than while designing, where fewer jobs ran beside
them: the phase-noise bench at tt took 152 CPU seconds in run L2 against 119
in run pn1, and the trim bench at tt 130 against 90 in run m2. Run K's
quadrature decks added up to 98.4 CPU minutes at 23 ps and run L2's to 101.4
at 26 ps, so the step's saving is smaller than the run-to-run spread of CI.
The budget stays open (ci_cpu_budget in signoff/pending). The model's block
runs cost 1.5 to 2 CPU minutes a bench and corner, eleven times a CI run
(tuning, trim and the model fault's trim runs at three corners, trim_confirm
at two). The larger levers left are fewer core fingers and cheaper LO buffers,
whose rail-to-rail edges cost 40% of a core-pair run (section 12).

The tuning bench went through three schedules. Its runs at tt (run k0) gave
the settling of every band step in binary order: within 1 to 3 ns for the
frequency except into band 8 (36 ns), and 29 to 40 ns for the tank
amplitude where only a bit turns on, 48 to 59 ns where one bit turns off,
68 to 75 ns where two do and 93 to 95 ns into band 8. The amplitude first
dips (2% into band 1, 14% into band 8) and then recovers with a time
constant near 22 ns. With the sink gate filters cut to a third once more
(about 1.1 and 3.3 kohm, run bs on a scratch copy of the bias block), the
recovery after the steps into bands 1 and 8 was the same within 0.4% of
amplitude at every 10 ns, so the filters do not set it. The dip grows with the bank capacitance that turns
off, whose switches are lossy until the pull-ups raise their middle nodes,
and the recovery follows the tail slices through the mirror; neither was
changed here. The bench now gives each step the settling that it needs,
65 ns and 11 ns for each unit of capacitance that turns off, and reads
20 ns where it read 40. With two band runs a corner this read every point at
three corners (run k4, least slack 16 ns at slow). The trim and both sweeps
were then put in one transient a corner: at the read that meets the trim
target, ngspice's control script gives the band, VTUNE and bias sources the
sweep that follows, so no band run waits for EN again. Read downwards, band
1 at VTUNE 1.0 V gave no figure at slow (run k6, note 52). Read upwards with
a jump from band 15 to band 0 before each VTUNE end, every point read at
three corners with a least slack of 18 ns (run k7), in 3.94 us a corner at
tt and fast and 4.14 us at slow, against 6.4 to 6.6 us in run J.

Run K, ``.ci/run`` in a clean clone of commit ffe3103 (2026-12-24, eight
cores, with a copy of the shared folder beside it), exited 0 in 1800 s of
wall time and 190.7 CPU minutes (11386 s user and 55 s system) for 38.4 us
of whole-circuit transient. The core configuration ends SIGNOFF PASS, and
gumtank SIGNOFF OPEN with only rows of the pending list failing; the
coupling fault and the layout fault are caught. The plan's later table
(33.3 us) adds the trim_confirm and phase_noise benches, which are not
built yet, so this margin of 9 CPU minutes does not hold them.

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

The buffer pair of the design review places the two chains of one tank in
one cell, so the I+ to I- spacing is set by the difference between two
chains drawn alike. Its bench (``buffer_pair``) drives both inputs in
anti-phase at 900 MHz, 150 mV per node, from 400 ohm each, loads each output
with one mixer gate load, and prints the spacing error of the I- rising edge
after the I+ rising edge against half a period (``spacing_deg``), the delay,
power, swing, duty and input capacitance over a 100 ns window from 150 ns.
Every line of the table below is a ``signoff sim signoff/gumtank.toml
buffer_pair --corner tt --samples 10`` run of 2026-12-23 on a scratch copy of
the tree with that variant (helper runs named in the first column). The
spread is given as the root mean square over the samples, which counts a
common shift as well, and as the standard deviation. The first line is two
first-cut chains side by side, which gives 1.07 degree of standard deviation,
close to the 1.15 degree of the earlier tied attempt. That attempt therefore
gained nothing from its tie.

.. list-table:: Buffer pair attempts, pair bench at typical, 900 MHz, 150 mV
   :header-rows: 1
   :widths: 8 52 20 20

   * - Run
     - Change
     - Spacing, rms and sigma
     - Pair power
   * - v0
     - two first-cut chains, no tie
     - 1.71 and 1.07 deg
     - 384 uW
   * - v1
     - tie at the third-stage outputs, half of stage 3 (1.6 and 1.0 um, L 0.26 um)
     - 1.73 and 1.05 deg
     - 439 uW
   * - v2, v3
     - tie at the first-stage outputs, half and a quarter of stage 1
     - no figure, the outputs stop toggling (note 42)
     - 
   * - c1
     - tie at the second-stage outputs (1.5 and 0.5 um, L 0.13 um)
     - 1.77 and 1.22 deg
     - 439 uW
   * - c1x
     - as c1 with mm_ok=0 on the tie
     - 1.69 and 1.11 deg
     - 439 uW
   * - a1
     - stage 2 AC-coupled (54 fF) and self-biased (300 kohm), no tie
     - 1.13 and 1.10 deg
     - 403 uW
   * - a3
     - a1 with a tie at the third-stage outputs as strong as stage 3
     - 1.08 and 1.05 deg
     - 519 uW
   * - a5
     - a1 with stage 2 at 0.75 of its width (chosen)
     - 1.19 and 1.15 deg
     - 385 uW
   * - a6
     - a1 with stage 2 at half its width
     - 1.27 and 1.25 deg
     - 368 uW
   * - a7
     - a6 with stage 3 AC-coupled and self-biased as well
     - 1.95 and 1.49 deg
     - 386 uW
   * - a8
     - a7 with a tie at the outputs, half of the output stage
     - 1.28 and 1.10 deg
     - 445 uW
   * - f1
     - a5 with stage 3 at 4.5 and 2.8 um, L 0.36 um
     - 1.07 and 1.06 deg
     - 414 uW
   * - f2
     - f1 with a tie at the third-stage outputs (1.6 and 1.0 um, L 0.36 um)
     - 1.11 and 1.08 deg
     - 474 uW

The spacing splits into two parts. A delay mismatch moves the rising and the
falling edge of a chain together, and a trip offset moves them apart, which
shows in its duty. With the chain offsets o taken as half the duty error in
time, the offset part of the spacing is (duty_p - duty_n)/2 in degrees of a
period, and the delay part is the rest. The parts below were computed from
the printed spacing_deg, duty_p_pct and duty_n_pct of the same runs, outside
the project's code. The
lines m1 to m3 are a1 with mismatch on in one group only (mm_ok=0 on every
other device of the pair).

.. list-table:: Offset and delay parts of the spacing, rms over 10 samples
   :header-rows: 1

   * - Run
     - Offset part
     - Delay part
   * - v0, no tie
     - 1.40 deg
     - 1.43 deg
   * - v1, tie at the third stage
     - 1.38 deg
     - 0.89 deg
   * - a1, stage 2 self-biased
     - 0.63 deg
     - 0.99 deg
   * - a3, a1 with a strong tie
     - 0.85 deg
     - 0.53 deg
   * - m1, a1 with stage 1 and its input network only
     - 0.06 deg
     - 0.70 deg
   * - m2, a1 with stage 2 and its coupling only
     - 0.36 deg
     - 0.62 deg
   * - m3, a1 with stages 3 and 4 only
     - 0.82 deg
     - 0.51 deg

Every tie lowered the delay part and none lowered the offset part, so the
total did not move (note 43). Self-biasing stage 2 removed the offset
between the first two stages and with it a common shift of about -1.3
degree that every one of the first ten samples of v0 carried. The first stage's own offset is
cancelled by its self-bias (m1). What remains is the offset of stages 3 and
4 against the self-biased second-stage output and the delay mismatch of the
first two stages.

The pair a5 is placed for both tanks in the top level. On the pair bench it
gives a delay of 557.9 ps, 385.1 uW for the pair, 102.8% swing, 55.6% duty on
both outputs and 22.2 fF of input capacitance at typical (run final_nom), and
2.7 nA with EN low (operating point, scratch copy of the bench with EN held
low). Over 20 samples of the committed pair (helper run pair20, the same
command with ``--samples 20``) the spacing has 1.54 degree rms and 1.53
degree of sigma, from -2.84 to 4.07 degree, with 0.93 degree rms in the
offset part and 1.29 in the delay part, and the delay has 3.8 ps of sigma.
Its first ten samples repeat a5 within 0.13 degree, so the ten-sample lines
above understate the spread. Two first-cut chains over the same 20 samples
(helper run v0_20) give 1.82 degree rms and 1.74 degree of sigma, with 1.48
degree rms in the offset part and 1.25 in the delay part. The self-biased
second stage thus removes a third of the offset part and leaves the delay
part, and the pair misses the 0.6 degree aimed at by more than a factor of
two. The common shift that v0 showed over its first ten samples is mostly
absent over twenty.

With the pair a5 in the top level for both tanks, the whole circuit was run
at typical, band 8, bias 4 (helper run mm, ``signoff sim
signoff/gumtank.toml quadrature --corner tt --at band=8 --at bias=4 --at
kick=0 --samples 20 -j 2`` of 2026-12-23, extracted core). The table gives
it next to run E, the four single-ended buffers. The sigma is the one that
``signoff sim`` prints over the 20 samples, and the spacing lines come from
each run's measure.txt.

.. list-table:: Whole circuit with the buffer pairs, tt, band 8, bias 4
   :header-rows: 1

   * - Figure
     - Run E, four single-ended buffers
     - Run mm, two buffer pairs
   * - phase_error_deg, worst of 20 samples
     - 7.20 deg (sample 7)
     - 9.50 deg (sample 7), 6 samples above 4
   * - phase_error_deg, sigma
     - 1.63 deg
     - 2.03 deg
   * - spacing_lo_in_deg, mean and sigma
     - not read
     - 0.14 and 1.17 deg
   * - tank_phase_error_deg, rms and worst
     - not read
     - 3.38 and 7.54 deg (sample 7), 5 samples above 4
   * - phase_error_deg, no mismatch
     - 0.46 deg
     - 0.52 deg
   * - freq_mhz, no mismatch
     - 866.5 MHz
     - 866.43 MHz
   * - power_mw, no mismatch
     - 1.894 mW
     - 1.897 mW
   * - lo_swing_pct, no mismatch
     - 102.0% smallest of three corners
     - 103.01%

The row is missed by more than before. The buffers are not the cause of the
largest samples: the tank quadrature, which no buffer sets, reaches 7.54
degree in sample 7 and passes 4 degree in five samples, against 1.27
degree rms on the core bench (section 8). That bench leaves out the band
banks, varactors, detector and buffer inputs, whose mismatch only the whole
circuit carries, so the next step is the sensitivity table of section 8
extended to those groups on the whole circuit. The I+ to I- spacing, which
only the pair sets, has 1.17 degree of sigma in the whole circuit, close to
the pair bench. The supply power rose by 3 uW against run E and stays
within the 2.0 mW limit. Interpolating between a5 and a6, stage 2 at 0.7 of
its width would save about 3 uW a pair, which was not run.

The whole-circuit groups were then compared on the merged tree of
2026-12-23 (the buffer pairs, and the varactor of section 11 with 20 units a
side as one instance of m=20). Each line is a ``signoff sim`` quadrature run
at tt, band 8, bias 4, over 20 samples, in a scratch copy with the change
named. The first three runs were ended once 5 to 11 samples had given a
figure; the rms is over those samples.

.. list-table:: Whole-circuit mismatch by group, tt, band 8, bias 4
   :header-rows: 1

   * - Run
     - Mismatch on
     - Tank quadrature, rms and worst
     - Phase error, worst
   * - s_base
     - every device
     - 5.30 and 9.57 deg (8 samples)
     - 11.53 deg (6 samples)
   * - s_novar
     - every device but the varactors (mm_ok=0)
     - 0.76 and 1.25 deg (11 samples)
     - 3.55 deg (8 samples)
   * - s_split
     - every device, each varactor as four instances of m=5
     - 2.74 and 4.19 deg (5 samples)
     - 5.24 deg (5 samples)
   * - k20
     - every device, each varactor as 20 instances of one unit
     - 1.44 and 2.66 deg (9 samples)
     - 3.43 deg (7 samples)

The varactors set most of the tank quadrature error. The kit draws its 2 nm
length offset once for each instance, whatever its m, so one instance of
m=20 gives all 200 fingers one length, 1% of the varactor's capacitance, and
the two tanks detune against each other by several femtofarads. Four
instances halved the error and twenty cut it by four, as one over the root
of the count predicts. The drawn core is extracted finger by finger, so each
of its fingers draws its own offset; a drawn varactor would do the same.
Twenty instances cost 62% more CPU time in a whole-circuit run (4 min 3 s
against 2 min 30 s for the nominal quadrature run at tt, one run alone), and
CI is over its CPU budget already, so the varactor stays one instance of
m=20 and the row is judged on that single draw.

The runs also showed that most samples of k20 (16 of 20) and of s_base give
no phase error at all: the tank quadrature still moves by more than the
1 degree that the edge spacing may drift across the 300 to 500 ns window.
The varactor gate nodes settle through their 10 kohm bias resistors with
the 4.4 pF coupling caps of section 11, a 57 ns time constant, after the
hold releases them while the tank common mode is still moving. In the
nominal run of k20 the tank quadrature moved from 1.46 degree over 250 to
300 ns to -0.21 degree over 425 to 475 ns. With the bias resistors halved
(run tm_vr, scratch copy) it settled by 400 ns, at -0.31 degree, and the
row read 0.636 degree against 0.337 degree with the moving tail, but the
loop gain at slow, 105 C, band 15, bias 0 fell from 1.305 to 1.284, below
the 1.3 of ``loop_gain_weak``. The halved resistors are kept, with half a
unit more in the tail base (note 45).

4 Layout of the core pair
-------------------------

The drawn cell qvco_core is 317.7 by 298.3 um (94,758 um2). It is drawn by
``layout/qvco_core.py`` (``make layout``) from the kit's SG13_dev PCells,
each made by its own KLayout run, with the wiring as explicit rectangles and
cut arrays. The cell has two halves, mirrored about its vertical centre line.
The I half holds the I core and the MC coupling network of the I core's
gates, and the Q half holds their copies with the nets renamed (ip to qp, qp
to in, in to qn and qn to ip).

The tank and S nodes of a core run on a spine of four TopMetal2 lanes (ip,
isp, isn, in), 4.8 um wide and 2.5 um apart. The CA and CB units of the core
(16.34 um) stand in two columns of six either side of the spine, with a ring
of 20 dummies. Both columns hold two CA units of each side and one CB unit of
each side, so every CA and CB has its centroid at the array centre, and no CA
unit of one side touches a CA unit of the other. Each unit reaches its lanes
with a TopMetal1 tab from its top plate and a Metal5 tab from its bottom
plate, in one of four bands across the unit. The CB units of a column share
their bottom plates, so the current of CB returns locally. The MN, MC and MP
rows sit on the spine above the array, as ABBA finger groups whose drain and
source bars (Metal2 and Metal3) climb to their lanes through via farms where
they cross them. CP, CC and the MC coupling caps stand beside the spine above
the MP row, under the ip and in lanes, which reach their top plates through
TopVia2 arrays. The bottom plate of CP drops beside the MP row onto the MP
gate bar, and that of CC through the gap between the stacks onto the MN gate
bar. The sense resistors stand in that gap.

Every other net reaches a bay of 0.6 um Metal4 lanes next to the centre
line, where the nets of the two sides of a core are grouped apart. A column
beside the bay holds the hold switches, the bias resistors and the MC
network's resistors and small caps, and CS is drawn as four parallel units
beside the array. The MC coupling caps of a half sit on its own tank lanes
and feed the first MC resistors of the other half through links across the
centre line. The picture ``doc/layout.png`` is generated by ``make plot``
(``layout/plot.py``) from the drawn cell.

The table gives the capacitance that extraction adds on the nodes of the
core, from ``build/extracted/qvco_core.spice`` of ``signoff extract
signoff/core.toml qvco_core`` (run M, commit 275b3ca, 2026-12-23). The
figures of the Q core equal those of the I core. The schematic's estimated
wire loads were 40 fF on each tank node, 60 fF on each S node and 15 fF on
each MC gate node.

.. list-table:: Extracted wiring capacitance, run M
   :header-rows: 1

   * - Node
     - Total
     - To vss
     - Largest couplings
   * - ip and in (qp and qn)
     - 118.3 and 120.0 fF
     - 38.5 and 40.1 fF
     - 31.0 fF to the own S node, 22.6 and 21.3 fF to vdd, 6.7 fF between them
   * - S nodes
     - 113.4 and 113.1 fF
     - 42.5 and 43.1 fF
     - 31.0 fF to the own tank node, 20.7 fF between them
   * - MC gates (gip, gin)
     - 37.4 and 38.3 fF
     - 16.1 and 14.9 fF
     - 6.0 and 6.3 fF to vbc
   * - MP gates (gpp, gpn)
     - 49.5 and 53.2 fF
     - 14.3 and 14.1 fF
     - 12.0 and 11.7 fF to vbpi, 9.9 and 9.1 fF to vdd

The wiring capacitance of the whole cell (qvco_core.wiring_fF) is 1658 fF,
against 2626 fF on the first drawing. About 50 fF of a tank node's load is
drawn by the devices themselves and was left out of the estimate, as Magic
gives it on each PCell alone: the drain strips of MP and MC face their
sources (14.3 and 7.1 fF), the plate edges of the four CA units add 5.3 fF
to the S node and 9.4 fF to vss, and the plates of CP, CC and the coupling
cap add 14.4 fF. The rest is wiring, mostly the 254 um tank lane and its
farms. The two sides of a core differ by 1.7 fF,
from the ABBA groups of MP (the A side has the end groups) and from the
exits that leave the rows towards the bay.

On the extracted cell the core bench (run N, ``signoff run
signoff/core.toml -j 2`` on commit 275b3ca) gives 860.6 MHz, 0.163 degrees
of tank quadrature error and 394.9 mV at tt, and 900.2 MHz and 0.127 degrees
at fast. The schematic with the estimated wire loads of the parent commit
(run O, ``signoff sim signoff/core.toml core``) gave 872.3 MHz and 0.063
degrees at tt and 915.3 MHz and 0.009 degrees at fast, so the drawn load
costs 11.7 MHz at tt. At slow neither gives a figure, because the tank
amplitudes still move over the last 200 ns of the window, by 8.9 and 10.1%
on the extracted cell and by 8.3% for the Q tank on the schematic.

The extraction is of capacitance only, so wire resistance is estimated from
the drawn widths, lengths and cut counts with the typical sheet and cut
resistances of the kit's Magic extraction deck (Metal1 110 mohm, Metal2 to
Metal5 88 mohm, TopMetal1 18 mohm and TopMetal2 11 mohm per square, 9 ohm
per Via1 to Via4 cut, 2.2 ohm per TopVia1, 1.1 ohm per TopVia2 and 17 ohm per
contact). The table lists the estimate for each net, I core, by path.

.. list-table:: Estimated series resistance of the core's wiring
   :header-rows: 1
   :widths: 16 44 40

   * - Net
     - Path, as drawn
     - Estimate
   * - ip, in
     - tank lane, TopMetal2 4.8 by 254 um, end to end
     - 0.58 ohm
   * - ip, in
     - lane from the MC farm to the centre of the array, 100 um
     - 0.23 ohm
   * - ip, in
     - CA top plates, four TopMetal1 tabs 2.6 um wide (4.2 and 26.1 um to the lane) with 2 TopVia2 each, in parallel
     - 0.16 ohm
   * - ip, in
     - CP, CC and coupling cap top plates, 24, 14 and 28 TopVia2 from the lane
     - 0.05, 0.08 and 0.04 ohm
   * - isp, isn
     - S lane, TopMetal2 4.8 by 145 um, end to end
     - 0.33 ohm
   * - isp, isn
     - CA bottom plates, four Metal5 tabs 2.6 um wide (10.9 and 18.2 um) with 10 TopVia1 and 2 TopVia2 each, in parallel
     - 0.31 ohm
   * - isp, isn
     - CB top plates, two TopMetal1 tabs 2.6 um wide (11.5 and 18.8 um) with 2 TopVia2 each, in parallel
     - 0.33 ohm
   * - vss
     - CB bottom plates, one shared Metal5 plate a column
     - below 0.05 ohm
   * - loop
     - tank lane, CA, S lane in the array and CB, in series
     - about 1.1 ohm
   * - ip, in
     - MC and MP drains to the lane: Via1 columns, Metal2 and Metal3 bar, farm of 40 to 50 Via3 and Via4, 20 TopVia1 and 4 TopVia2
     - 1.7 and 1.4 ohm
   * - isp, isn
     - MC source and MN drain to the lane, the same way
     - 1.3 and 1.6 ohm
   * - gpp, gpn
     - CP bottom plate to the MP gate straps: 24 Via4, Metal4 3 by 20 um, 21 Via3 and 21 Via2, gate bar 0.6 um, 14 contacts
     - 5.4 ohm
   * - gnp, gnn
     - CC bottom plate to the MN gate straps: Metal4 1 by 86 um through the gap between the stacks, 7 contacts
     - 16 ohm

A drain or source path feeds a transistor terminal and costs little. The loop
through CA and CB adds a loss of about 0.1 MOhm across the tank, and the CP
path, in series with CP and the MP gate, about 0.1 MOhm. The first drawing
had about 60 ohm on its 0.6 um Metal4 lanes, 20 ohm in its array tracks and
single cuts of 9 ohm at every level.

Rows 1 to 4 of the table were met on the first drawing, whose tank and S
nodes ran on Metal4 lanes, and the others on the present one.

.. list-table:: Layout failures, causes and fixes
   :header-rows: 1
   :widths: 5 25 35 35

   * - #
     - Failure
     - Cause
     - Fix
   * - 1
     - The first extraction gave 170 fF on each tank node, 51 fF of it
       between ip and in, and 18 to 21 fF from one core's tank and S nodes
       to the other core's.
     - Tank and S node tracks of both cores ran side by side in the array
       channels and in the bay.
     - vss shields between every tank or S node track and lane, and the
       two cores' tracks kept apart.
   * - 2
     - The four tank nodes differed by up to 14 fF (ip 178, qp 192 fF).
     - The CA and CB pattern was point-symmetric but not mirror-symmetric
       between the cores, and the two sides of a core had lanes with
       different neighbours.
     - Mirror-symmetric array pattern with mirrored track order, matched
       lengths for the wires of each group, and shielded lanes. The tank
       nodes then agreed within 0.2 fF.
   * - 3
     - DRC: Cnt.c and M1.c1 on the tap strips (14 each).
     - The contact count of a strip was rounded up, so the last contact sat
       0.04 um from the end of the Activ.
     - The count now keeps every contact at least 0.14 um inside the end
       of the strip.
   * - 4
     - DRC: M4.c1 at the array's lowest vss tracks (64 vias).
     - The shield lanes did not reach the vss tracks that tie them, so those
       Via3 cuts had no Metal4.
     - Each shield lane reaches every vss track that it is tied to.
   * - 5
     - The tank nodes carried 251 fF and about 80 ohm in series.
     - Metal4 lanes of 400 um between the array and the device column,
       shields beside every lane, and single cuts at every level.
     - The present floorplan: per-core arrays beside a TopMetal2 spine, the
       MOS rows on the spine and cut arrays at every level.
   * - 6
     - DRC: V2.b1, V3.b1 and V4.b1 on 6,750 cuts.
     - Cut arrays of more than three by three need 0.29 um between cuts in
       one direction, and were drawn at 0.22 um.
     - Such arrays are spaced 0.29 um along x.
   * - 7
     - DRC: TV2.c on 16 TopVia2 of the stack caps.
     - The PCell draws the top plate of a large cap inside the MIM (0.3 um
       at 25.8 um, 0.14 um at 28 um), and the cuts assumed its outline.
     - The cut box is taken from the PCell's own TopMetal1 plate.
   * - 8
     - DRC: V1.c1 on the Via1 of the MP source bar, V2.a, V2.b and M3.c1 on
       the Via2 of the drop landings, M2.c1 on 2 gate vias.
     - The Via1 columns of a 1.5 um bar kept the 0.01 um side enclosure at
       their ends too, gate-bar cuts overlapped the landing blocks' cuts, and
       a two-contact strap reached past the start of its gate bar.
     - Separate enclosures along and across a strip, gate-bar cuts kept
       0.3 um from a landing, and gate bars started 0.4 um before the first
       strap.
   * - 9
     - 11.5 fF between ip and in, 7.1 fF of it in the array.
     - The first pattern set CA units of opposite sides next to each other
       in both columns.
     - Pattern with the CB units between the two sides' CA units; 6.7 fF.
   * - 10
     - About 30 ohm between CP and the MP gate fingers, worth about 20 kOhm
       across the tank.
     - Single cuts on the drop and the landing, a 0.3 um gate bar and one
       contact a finger group.
     - CP next to the MP row with its drop on cut arrays, a 0.6 um gate
       bar, and a contact for every 0.34 um of gate strap; 5.4 ohm.
   * - 11
     - 9 fF between the two MP gates and 4.8 fF between the two MC gates.
     - In the hold rows the exits of both gates ran side by side across the
       bay.
     - The source bar runs between the two gate bars of a hold row.

5 Attempts on the forced sense at fast
--------------------------------------

The sense_band0 row forces the Q-leading sense until 270 ns and then
releases it. At fast (ff, 1.32 V, 105 C), band 0, bias 7, the first cut and
the early second cut kept the leading sense. The attempts below were run in
scratch copies of the second cut on 2026-12-23, each as the loopgain bench at
that point and, where marked, the quadrature bench with kick +1.

.. list-table:: Sense attempts at fast, band 0, bias 7
   :header-rows: 1

   * - Change
     - Loop gain, lagging and leading
     - Forced sense after release
   * - 300 fF MC coupling, two 1 kohm lag sections
     - 2.27 and 1.83
     - stays leading
   * - second section 3 or 4 kohm
     - 2.15 and 1.78, 2.13 and 1.81
     - not run
   * - MP gate coupling 0.5 pF
     - 1.96 and 1.54 (1.10 at slow, 105 C, band 15, bias 0)
     - stays leading
   * - MP gate coupling 0.25 pF
     - 1.64 and 1.22 (0.93 at slow, 105 C: no start-up)
     - not run
   * - MC coupling 600 fF
     - 2.16 and 1.68
     - stays leading
   * - MC coupling 1.2 pF
     - 2.14 and 1.63
     - lagging after about 210 ns
   * - MC coupling 1.6 pF
     - not run
     - lagging after about 330 ns
   * - MC coupling 1.2 pF, second section 2 kohm (chosen)
     - 1.86 and 1.48
     - lagging after about 100 ns

The ratio of the two gains moved little. What removed the second stable mode
was the share of the coupling in the cores' gain: with more MC coupling the
leading mode decays once the forcing stops, and more lag speeds that decay.
Weakening the MP pair did the same but cost the start-up margin.

6 Attempts on the stack headroom
--------------------------------

The headroom rows hold MP, MC, MN and the tail sink 50 mV above the model's
vdsat at the extreme of the swing, at slow (ss, 1.08 V), -40 and 105 C, bias
0 and 7, band 0. The margins below are the worst of each device over the last
100 ns of the headroom bench, at slow.

.. list-table:: Headroom attempts, margin in mV (MP, MC, MN, sink)
   :header-rows: 1

   * - Attempt
     - bias 0, -40 C
     - bias 0, 105 C
     - bias 7, -40 C
     - bias 7, 105 C
   * - first cut, DC cross-coupled MP gates (run D)
     - not recorded
     - not recorded
     - up to 231, 19, -15, 119
     - -83.6, -59.5, -107.1, 42.3
   * - common-mode loop at VDD - 0.43 V, CA 2 CB (2026-12-23)
     - 139, 132, -60, 110
     - 187, 3, -83, 70
     - -19, 73, -135, 84
     - -18, -37, -162, 35
   * - loop at VDD - 0.375 V, tail 0.17 V, MN drain 0.45 V (2026-12-23)
     - 90, 150, 5, 89
     - 118, 35, -10, 47
     - -69, 87, -89, 65
     - -80, -18, -114, 15
   * - trim steps of 0.375 unit, 10 uA into IREF (run Q1)
     - 36, 104, -35, 87
     - 52, 0, -47, 40
     - -36, 74, -77, 76
     - -36, -23, -93, 27

The tank amplitude in those runs was 249 and 218 mV at bias 0 and 466 and
477 mV at bias 7, and in run Q1, whose bias 7 adds 2.6 units where it added
7, 340 and 318 mV at bias 0 and 439 and 432 mV at bias 7. At ss and 105 C
the model's vdsat reads 0.141 to 0.161 V for MN, 0.141 to 0.159 V for MC
and 0.152 V for the sink, even at 1.2 uA/um, near four thermal voltages. Three NMOS devices then need about 0.6 V with their
margins, and MP another 0.2 V, so the trough of a 218 mV swing already leaves
about 30 mV too little at 105 C, and bias 7 at band 0, with 477 mV, about 0.25
V too little. The budget of the plan assumed about 0.11 V of vdsat. The rows
stay listed as unmet with these figures. Note that the untrimmed run at band
0, bias 7 is itself above the plan's amplitude window of 450 mV.

7 Amplitude detector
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

8 Mismatch sensitivity of the core pair
---------------------------------------

The table gives the share of each device group in the tank quadrature error
of the core pair. Each line is a run of the core bench (core pair with lumped
tanks at band 8, bias 4, and the bias block, schematic with estimated wire
loads) over 10 fixed-seed mismatch samples at typical, in a scratch copy of
the netlists where every kit device outside the group carries mm_ok=0; the
bench's own lumped tank parts carry mm_ok=0 in every line. The runs were
made on 2026-12-23 with the core as committed at "Boosted replicas hold VBC
and VBN during the gate hold", before the band slices moved to every band bit.
The figure is the root mean square of phase_error_deg over the samples, which
stands for one sigma of a zero-mean error. Ten samples give each figure to
about 25%.

.. list-table:: Tank quadrature error by device group (core bench, tt)
   :header-rows: 1

   * - Group, mismatch on
     - RMS over 10 samples
     - Worst sample
   * - every device
     - 1.27 deg
     - 1.98 deg
   * - MP pairs
     - 0.80 deg
     - 1.24 deg
   * - bias block but the sinks (replicas, mirrors, common-mode loops, hold)
     - 0.19 deg
     - 0.42 deg
   * - MC coupling networks with their holds
     - 0.16 deg
     - 0.34 deg
   * - MN pairs
     - 0.16 deg
     - 0.23 deg
   * - CA, CB and CS
     - 0.09 deg
     - 0.14 deg
   * - MC pairs
     - 0.08 deg
     - 0.11 deg
   * - MP gate coupling and holds
     - 0.06 deg
     - 0.11 deg
   * - tail sinks and their gate filters
     - 0.02 deg
     - 0.06 deg
   * - MN gate coupling and holds
     - 0.02 deg
     - 0.05 deg
   * - common-mode sense resistors
     - 0.01 deg
     - 0.01 deg

The MP pairs carry the largest share, about 0.8 degree against the 0.6
degree budgeted for the whole core pair. The kit draws 2 nm of gate length
for each MP instance, 1.5% of 0.13 um, and the MP gate capacitance couples
onto the tank through the 1 pF gate coupling, so each MP detunes its tank
by roughly 3 fF. The groups do not add in quadrature to the first line
(0.85 against 1.27 degrees), which ten samples cannot resolve. The band bank,
varactor and buffer groups need the whole circuit and were not run. Narrower
MP devices or a smaller MP gate coupling are the next step; both cost loop
gain at the weak corner, which now sits at its 1.3 limit.

9 Amplitude across the band
---------------------------

The trim reads AMP at band 15, VTUNE 1.0 V, on the assumption that this is
the weakest point of the band. The tuning bench (working-tree runs W of
2026-12-23, extracted core) shows that it holds only at slow. With the
trimmed code, the I tank amplitude at the two ends of the band was as
follows.

.. list-table:: Trimmed I tank amplitude at the band ends
   :header-rows: 1

   * - Corner, code
     - Band 0, 0.2 V
     - Band 0, 1.0 V
     - Band 15, 0.2 V
     - Band 15, 1.0 V
   * - tt, 0
     - 324.7 mV
     - 292.2 mV
     - 347.3 mV
     - 322.7 mV
   * - slow, 2
     - 374.2 mV
     - 341.1 mV
     - 352.5 mV
     - 330.5 mV
   * - fast, 0
     - 336.5 mV
     - 303.9 mV
     - 384.7 mV
     - 358.7 mV

VTUNE alone moves the amplitude by about 10% at every corner. The band
slices added 5.625 units to a base of ten at band 15, which overcompensated the
falling tank resistance at tt and fast and undercompensated it at slow. So
tank_amplitude failed at tt (band 0 under 300 mV while band 15 already met the
trim target at code 0) and amp_spread failed at fast.

The loop_gain_weak row holds band 15, bias 0 at its 1.3 limit, so the current
there must stay at 15.625 units. Half a unit was moved from the slices into
the base (10.5 units of base and 5.125 of slices, in the same binary ratio).
With the amplitude taken as proportional to the tail current this gives a
smallest amplitude near 307 mV at tt and spreads near 1.13 (tt), 1.18 (slow)
and 1.21 (fast). The tuning bench on a scratch copy with this change (run W2,
2026-12-23, extracted core) gave the following, with unchanged trim codes
and the loop gain at the weak point at 1.3025.

.. list-table:: Tuning with 10.5 units of base
   :header-rows: 1

   * - Corner, code
     - Smallest amplitude
     - Largest amplitude
     - Spread
   * - tt, 0
     - 311.5 mV (band 0, 1.0 V)
     - 348.5 mV
     - 1.119
   * - slow, 2
     - 330.5 mV (band 15, 1.0 V)
     - 390.3 mV
     - 1.181
   * - fast, 0
     - 326.1 mV (band 0, 1.0 V)
     - 385.0 mV
     - 1.180

Both rows are now met at the three corners. The band trend still reverses
between slow and the other corners, so the margin is set by band 0 at tt
and fast and by band 15 at slow. A trim read at the weaker of band 0 and
band 15 would remove the band trend from the budget, and belongs to the trim
procedure of the next issue.

10 Common-mode loop stability
-----------------------------

Each core holds its tank common mode at the reference, 0.386 V below VDD at
typical (``cm_loop`` bench, run V1), with its own loop. The OTA in the bias
block compares the common-mode sense node with the reference and drives the MP
gates through their 20 kohm feeds. The loop gain is found by Middlebrook's
double injection at the 0 V source between the OTA output and the core's VBP
port (``cm_loop`` bench, core pair with its bias block and lumped tanks at
band 8). AC analysis linearises the loop at the DC operating point with EN
high and the gate hold released, where the core pair does not oscillate. In
oscillation the large signal on the MP gates sets the tank common mode, so the
figures describe the loop about that point and not the settled oscillator.

The table gives the loop with the smaller phase margin of the two cores
(the I and Q loops differ by under 0.2 degree). The figures come from
helper run H6, 2026-12-23 (``signoff sim signoff/gumtank.toml cm_loop
--corner tt,slow,fast --at band=8 --at bias=0,4,7``, extracted core pair,
schematic bias block).

.. list-table:: Common-mode loop, band 8
   :header-rows: 1

   * - Corner
     - Bias code
     - Loop gain
     - Unity gain
     - Phase margin
     - Tank common mode below the reference
   * - tt
     - 0, 4, 7
     - 20.1, 19.5, 19.1 dB
     - 2.40, 2.43, 2.43 MHz
     - 90.5, 91.0, 91.3 deg
     - 36, 39, 41 mV
   * - slow
     - 0, 4, 7
     - 10.1, 10.0, 9.9 dB
     - 0.56, 0.60, 0.61 MHz
     - 106.3, 106.3, 106.4 deg
     - 56, 60, 62 mV
   * - fast
     - 0, 4, 7
     - 22.1, 21.5, 21.2 dB
     - 4.01, 4.16, 4.22 MHz
     - 88.8, 89.2, 89.4 deg
     - 33, 36, 38 mV

The loop has one dominant pole, so the ``cm_loop_pm`` row holds with about 44
degrees to spare. At typical, bias 4, the phase reaches -180 degrees near 100
MHz, where the gain is about -41 dB. The low-frequency gain is small, only 10
dB at slow, and leaves a static error of 33 to 62 mV between the tank common
mode and the reference at this operating point. If the same error held in
oscillation, it would take as much from the headroom of the NMOS stack
(section 6). At typical, bias 4, the double injection was compared with a
plain voltage injection at the OTA's input gate, where the driving impedance
is 50 kohm, in a scratch deck. The two agree within 0.1 dB up to 1 MHz, and
give 2.44 against 2.35 MHz and 91 against 95 degrees at unity gain. The
extraction of gain, unity gain and margin is tested on two ideal two-pole
loops in ``tests/test_cm_loop.py``. The run took 15 s of wall time and 26 s of
CPU time for nine points on two cores.

11 Attempts on the fine range
-----------------------------

The fine range of every band (VTUNE 0.2 to 1.0 V) must cover at least 2.6 of
the larger band steps next to it, at the same VTUNE end, at every corner. Run
E read 2.176 LSB at slow, 2.356 at tt and 2.519 at fast. A repeat of the
tuning bench at slow on commit cbc8893 (helper run hB0, 2026-12-23) gave the
same 2.176, worst at band 8. Its band table shows the cause. The step from
band 7 to 8 was 14.49 MHz at VTUNE 0.2 V against 12.21 MHz from 8 to 9, and
the other carries (1 to 2, 3 to 4, 11 to 12) were high as well (note 40).

The attempts are listed in the table below. A figure marked estimate comes
from a fit of 1/ω² against the bank and varactor capacitances of the block
benches, made on the 32 frequencies of run hB0 (18.14 nH, and 1022 fF beside
the bank and varactor). The fit gives that run's fine range within 0.003 LSB
and was made in a scratch folder, so it is no part of the project. At tt and
fast its fixed capacitance was set to give the run E figures. The block
benches (band_bank, varactor) ran on both commits at three corners. The VBV
and 19-unit rows are varactor bench runs with that change made in a scratch
copy.

.. list-table:: Fine range attempts
   :header-rows: 1

   * - Change
     - Bench
     - Corner
     - Figure
   * - none (run hB0, commit cbc8893)
     - tuning
     - slow
     - 2.176 LSB at band 8, cover margin 9.30 MHz
   * - units of bits 0, 1, 2 at 9.14, 9.02, 8.985 um
     - band_bank
     - slow, tt, fast
     - largest step error 0.5, 0.1, 0.3% of the LSB, from 8.1, 8.5, 9.0%
   * - the same
     - estimate
     - slow, tt, fast
     - 2.30, 2.50, 2.69 LSB, worst at band 1
   * - VBV 0.05 and 0.10 V in place of 0.15 V
     - varactor
     - slow
     - range 148.6 and 148.3 fF against 147.6 fF, since both ends of the
       C-V curve are already flat
   * - varactor at 19 units, coupling caps scaled, bank as above
     - varactor, estimate
     - slow
     - range 175.4 fF, 2.69 LSB
   * - varactor at 20 units, fixed tank cap at 12 um, bank as above
       (run hB1, commit 4d3bc94)
     - varactor, estimate
     - slow, tt, fast
     - range 184.7, 181.4, 175.2 fF; 2.81, 3.06, 3.29 LSB
   * - the same
     - loopgain, 105 C, band 15, bias 0, VTUNE 1.0 V
     - slow
     - 1.3053 at 758.2 MHz, from 1.3025 at 756.1 MHz
   * - the same
     - tuning
     - slow
     - 2.822 LSB at band 1, cover margin 13.63 MHz
   * - the same
     - tuning
     - tt
     - 3.064 LSB at band 1, cover margin 13.96 MHz
   * - the same
     - tuning
     - fast
     - 3.294 LSB at band 2, cover margin 13.56 MHz

The unit sides come from ``design/size.py``. A side of a bit steps the tank
by Cm²/(2(Cm + Cx)), where Cm is its MIM and Cx the off-state load of its
middle node. Cx is read back from each bit's step with equal units, and each
small bit's MIM is raised until its step per unit equals that of bit 3. The
mean area of the three corners is used. The varactor was scaled by the fine
range needed at slow, 2.8 LSB, over run E's figure, with the largest step
brought down to the mean. The coupling caps stay four times the varactor
maximum. The fixed tank cap was cut by what the larger varactor adds at band
15, VTUNE 1.0 V, slow, 105 C (103 fF), by the capacitance whose removal pays
for the varactor's added loss there in tank resistance (13 fF at a varactor Q
of 64), and by the 4 fF that the bank units add. The fixed cap had been kept
for tank wiring before the core was extracted.

The other rows of run hB1 are listed below. The band-8 frequency and power
come from the quadrature bench at tt, band 8, bias 4, VTUNE 0.6 V.

.. list-table:: Other rows, run hB1 against run E
   :header-rows: 1

   * - Figure
     - slow
     - tt
     - fast
   * - Fine range
     - 2.822 LSB (2.176)
     - 3.064 LSB (2.356)
     - 3.294 LSB (2.519)
   * - Tuning cover margin
     - 13.63 MHz (9.30)
     - 13.96 MHz
     - 13.56 MHz
   * - Amplitude spread
     - 1.212 (1.181)
     - 1.142 (1.119)
     - 1.206 (1.180)
   * - Tank amplitude after trim
     - 331.2 to 404.9 mV, code 2
     - 311.0 to 358.1 mV, code 0
     - 323.2 to 392.2 mV, code 0
   * - Loop gain, Q lagging
     - 1.3053 at 105 C, band 15, bias 0 (1.3025)
     - 1.8705 at band 8, bias 4 (1.863)
     - 2.0016 at band 0, bias 7 (2.006)
   * - Band 8, bias 4, VTUNE 0.6 V
     -
     - 871.49 MHz (866.5), 0.278 deg, 1.898 mW
     -

The band steps now differ by less than the fine range compresses with
frequency, so the worst band is among the smallest tanks (band 1 at slow and
tt, band 2 at fast). The amplitude spread rose because band 0 at VTUNE 0.2 V
moved up in frequency (1004.1 against 985.3 MHz at slow), where the tank
resistance is highest. The startup, headroom, tuning_reach and mismatch
benches were not run on this change.

The varactor feeds were then halved and the tail base raised to 11 units
(note 45). The tuning bench on that tree (commit 5ac2232, ``signoff sim``
at one corner each, 2026-12-23) gave a fine range of 2.822, 3.061 and
3.292 LSB, a cover margin of 13.63, 13.96 and 13.57 MHz and an amplitude
spread of 1.185, 1.127 and 1.189 at slow, tt and fast, with trimmed codes 1,
0 and 0.

12 Model, trim and phase-noise estimate
---------------------------------------

The tank model (gumtank/model.py) takes every parameter from block runs that
the bench using it makes at its own corner, through the sign-off netlist. No
run is cached and none of them is a whole-circuit run that the model is
compared with.

.. list-table:: Block runs of the model, one set a bench and corner
   :header-rows: 1

   * - Run
     - What it gives
   * - Band bank, AC at 900 MHz, all 16 codes
     - Capacitance and loss between the pins with all bits off and each
       bit's step to on; the other codes only check that the bits add
       (0.001 to 0.004 fF misfit)
   * - Varactor, AC at 900 MHz, VTUNE 0.2 to 1.0 V in 50 mV steps
     - Small-signal capacitance and loss, first at a guessed VBV
   * - Detector and buffer pairs, a transient at 900 MHz
     - The capacitance and loss that they and their own loads put on a
       tank, as the fundamental of a 450 mV sine drive around VREF, and their
       capacitance to ground
   * - Core pair with ideal tank loads, one transient
     - The top level with the banks, varactors, detector and buffer pairs
       replaced by fixed capacitors and resistors, first at the band 0,
       VTUNE 0.2 V load,
       then at the band 15, VTUNE 1.0 V load, each read over 50 ns once
       settled; gives the frequency, tank amplitude, VBV, tail node and
       common-mode sense voltage at both loads
   * - Varactor again, at the read VBV
     - Small-signal and large-signal capacitance at the mean tank
       amplitude, the latter as the fundamental of a sine drive
   * - Bias block alone, operating points
     - Tail current of a core for each BIAS bit and each band slice, with
       its tail and sense pins held where the core-pair run found them
       (all bits on is 0.07 to 0.64% off the sum)

The two core-pair loads fix the two unknowns of the frequency, the
capacitance that stays on a tank without bank and varactor, and the
coupling m of the quadrature offset f0·m/2Q. The amplitude is the tail
current times the parallel resistance times one gain fitted to the same two
points.

The core-pair loads were first two transients of 600 ns, and a calibration
took 358 CPU seconds at tt. The second load now follows the first in the
same run through ngspice's alter at a stop, with its band code on the pins,
and is read 200 ns later; the tank settles within 100 ns of the change at
tt and slow (0.3% of amplitude). At fast it creeps on with a time constant
near 35 ns, and a read 150 ns after the change moved by 0.42% and 0.52%
over its window in runs m1 and L1 against the 0.5% allowed, so the read
was moved to 200 ns. One large-signal varactor amplitude replaces two, since the
capacitance moves by about 0.1% between the two tank amplitudes. A
calibration then took 108, 132 and 110 CPU seconds at tt, slow and fast
(trim bench, run m1). The detector and buffer pairs cost 40% of the
core-pair run (96 against 58 CPU seconds for the same run with and without
them, 470 ns at tt), because their rail-to-rail edges take extra Newton
iterations, so their load on the tanks now comes from a block run of their
own and the core-pair run holds the core pair and the bias alone. Their
load is 15.8 fF and 55.8 kohm differential at tt, and the core pair then
read 1029.01 and 781.79 MHz against 1029.13 and 781.76 MHz with them in
place (tuning bench, run m1). A calibration then takes 90, 104 and 92 CPU
seconds at tt, slow and
fast (run m2, ``signoff sim`` of the trim bench on the working tree over
commit 8d2daba). On the model the trim procedure keeps band 9, bias 0
at tt, band 6, bias 1 at slow and band 11, bias 0 at fast, with 15.53,
15.17 and 18.58 MHz of margin, in eight frequency measurements each.

Run m1 is the ``signoff sim`` runs of the trim, trim_confirm and tuning
benches made on the working tree over commit 2959a40 on 2026-12-24. At tt the
model reads 0.079 to 0.162% high against the tuning bench's 32 transistor
points at the trimmed code (model_error_pct 0.162), inside the 0.3% that
the fine range was sized on. Its amplitude reads 7 to 8% high (383.2 against
355.3 mV at band 0, VTUNE 0.2 V), so the model's bias trim may stop one code
lower than a part would. At slow the model trimmed bias 1 and band 6 with
15.19 MHz of margin, and the same codes on transistors gave 896.47 and
852.41 MHz at the two VTUNE ends against 896.85 and 852.81 MHz from the
model, a margin of 15.59 MHz.

Run L3 repeats these at every corner: the model reads 0.160, 0.116 and
0.143% high at most against the tuning bench at tt, slow and fast, the
trim keeps band 9, bias 0 (15.52 MHz), band 6, bias 1 (15.16 MHz) and band
11, bias 0 (18.55 MHz) in eight frequency measurements, and the trimmed
codes on transistors give 15.59 MHz of margin at slow and 19.17 MHz at
fast, the model 0.04 to 0.07% above them.

The model also estimates the quadrature error that a detuning between the
two tanks causes, about 2Q/m times the relative detuning of the
resonances (Gumtank QVCO architecture, section 4). With its fitted Q and
m it gives 51.5 degrees for 1% more capacitance on the Q tank at tt, band
8 (41.7 at fast, 55.3 at slow, run L3). The varactor's 1% length draw moves
a tank's capacitance by about 0.18% at band 8, so the two tanks differ by
about 0.26% (one sigma), which the estimate turns into some 13 degrees,
three times the 4.35 degrees rms of tank quadrature that run K's mismatch
samples gave. The rule therefore overstates the sensitivity of this
circuit, whose coupling phase shift the m of the frequency fit does not
carry; the detuning bench of the mismatch work will measure it.

The planted model fault declares the band bank's bit pins MSB first. The
bank's block run carries the slip into the model, whose frequency then jumps
back and forth with the band code. The trim procedure's binary search still
kept a band holding 868 MHz at tt (2.58 MHz of margin, run m1 on a patched
copy), but not at slow or fast, where a model rebuilt from run m1's block
runs with the bits reversed gave -26.3 and -22.0 MHz. The fault is judged on
trim_target, which fails where one corner does, and runs L2 and L3 caught
it.

The phase-noise estimate (gumtank/phase_noise.py) combines the short-circuit
noise current across each tank from .noise at the operating point with an
impulse-sensitivity function read from charge injections into the I tank of
the core bench's circuit. The noise deck sets the sparse solver, because
.noise aborts under KLU, and a separate deck checks that rppd and rhigh make
4kTR. At tt the estimate is -123.89 dBc/Hz at 1 MHz with a 20 ps step and
-123.95 dBc/Hz with 26 ps (ISF rms 0.3537 and 0.3517, run pn1), against
-123.92 and -123.93 dBc/Hz from Leeson's formula on the same run's swing,
tank Q (8.17) and noise factor (3.95). The noise at the carrier comes mostly
from the MP pair (47.5%) and the coil loss (21.5%). The ISF is close to
0.5·cos x with a DC value of -0.0015, so flicker noise adds almost nothing
through it. Tail and common-mode flicker up-conversion, cyclostationary
noise and the Q tank's own ISF (taken as the I tank's image) are outside
the estimate. Run pn1 is ``signoff sim`` of the phase_noise bench at tt on
the working tree over commit 2959a40, 2026-12-24. The bench runs at band 8,
bias 4, so the carrier is 860.5 MHz at tt, 826.1 MHz at slow and
899.6 MHz at fast (run L3), not the 900 MHz that the row names, and the
figure is not scaled to it. Scaled as the square of the carrier, the tt
and slow figures would read 0.4 and 0.7 dB higher at 900 MHz, still more
than 13 dB inside the row. In run L3 the estimate reads -123.95, -124.80
and -122.34 dBc/Hz at tt, slow and fast, and Leeson's formula -123.93,
-124.66 and -122.39 dBc/Hz.

Run su1 is the ``signoff sim`` runs of the cm_startup, amp_detect_startup,
buffer_startup and varactor benches at tt, slow and fast on the same tree.
Each start-up bench solves the operating point with EN high, then starts a
transient with EN low and every node parked, and reads the time until every
watched node stays within 1% of that operating point. In a scratch copy with
the detector reference's start-up leg removed the operating point still
gave 0.60 to 1.50 uA, while the transient from EN stayed at zero at four of
the six corner and temperature points, so the transient and not .op shows
the start-up.

.. list-table:: Self-biased start-up from EN, worst of bias codes, ns (run su1)
   :header-rows: 1

   * - Bench
     - tt
     - slow, -40 and 105 C
     - fast
   * - cm_startup, bias 0 and 7
     - 139 to 162
     - 491 and 455 at -40 C, 244 to 275 at 105 C
     - 77 to 120
   * - amp_detect_startup
     - 195 and 168
     - 235 and 170
     - 148 and 137
   * - buffer_startup
     - 48 and 37
     - 80 and 58
     - 33 and 26
