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
