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
     - Open. The next step is a mismatch run of the buffers alone on the
       same seeds, to split the core and buffer shares.
   * - 16
     - The tuning bench gave no figure at slow: points just after a band
       change read wrong frequencies (band 4 at 992 MHz) and an amplitude
       still moving by up to 42% at the end of the 150 ns step.
     - A bit that turns off must charge its switch's middle nodes to VDD
       through the 200 kohm pull-ups, which takes several hundred ns for the
       upper bits.
     - Open. Each band's first point needs a longer step, or the pull-ups a
       faster path while a bit changes.

2 Simulation cost
-----------------

One microsecond of the whole circuit at typical (quadrature bench, 20 ps
maximum step) costs 8.5 to 8.7 CPU minutes when eight runs share the eight
cores, as in ``signoff run``, and 4.9 CPU minutes when three run together
(10 ps maximum step). These are the file times of the runs of
``signoff run signoff/gumtank.toml`` on 2026-12-22. The plan assumed one CPU
minute. The device models dominate, about 150 PSP transistors evaluated at
every step, so the cost does not fall with looser tolerances (reltol 1e-3 and
the trapezoidal method gave the same time on the core pair).

The tuning bench is the longest single run: one transient of 3.4 us for the
bias trim and one of 5.35 us for the 32 band points, run one after the other
at each corner. In the ``signoff run`` of 2026-12-22 the trim took 23 to 33 minutes and the band sweep 47
minutes at slow, so one corner of the tuning bench alone is about 75 minutes
of the wall time of CI, which is well past the 30 minutes aimed at. The
twenty mismatch samples and the twelve sense runs come next. The tuning bench
will be cut by splitting the band sweep into four transients that run side by
side (at the cost of three more start-ups), and by a detector that settles
faster, so that the trim steps can shrink from 300 ns.
