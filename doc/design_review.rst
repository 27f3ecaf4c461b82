.. ============================================================================
.. design_review.rst  Review findings and the runs that cover them
.. ============================================================================

Gumtank design review
=====================

1 Findings
----------

Reviewers who had no part in the plan read the specification and the plan and
worked concrete cases through it by hand. The first review (R1 to R8) changed
the architecture before any circuit was drawn. A second review (S1 to S4) read
the revised plan. Every case is listed below with its fix and the test or run
that covers it, and whether that run exists yet.

.. list-table:: Review findings
   :header-rows: 1
   :widths: 4 30 8 30 22 6

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
     - Run exists
   * - R1
     - At ss, 1.08 V, -40 C, MN gates DC-coupled to the tank leave 0.4 V of
       gate drive, so the tail sinks fall into triode and BIAS stops setting
       the current.
     - blocker
     - MN and MC gates AC-coupled, biased at VBN and VBC from replicas in the
       bias block. Every stack device must keep 50 mV above vdsat at the
       trough of the swing, at 1.08 V, -40 and 105 C, bias codes 0 and 7.
     - stack table of ``design/size.py``; ``headroom`` bench rows at slow;
       ``startup_time`` at slow
     - yes
   * - R2
     - The two quadrature modes have equal gain from polarity alone, so a
       kick or a mismatch sample can settle Q leading.
     - blocker
     - RC lag in every MC gate path (1 kohm with the MC gate and 40 fF).
       The leading mode still has gain above one (S2), so the selection is
       proved by the forced sense runs.
     - ``loopgain`` bench; ``sense_band0``, ``sense_band15`` and the
       quadrature rows
     - yes
   * - R3
     - The band was sized on LC resonance and misses 840 MHz at fast and
       has 17 fF of margin at slow.
     - blocker
     - Oscillation frequency budgeted at 785 to 1005 MHz at typical, LSB
       67 fF differential, fine range at least 2 LSB.
     - ``tuning_cover``; ``model_agreement`` once the model exists
     - tuning only
   * - R4
     - Amplitude spread across the band of 1.54 to 1.69 and 17% trim steps
       put band 0 over 600 mV, and no pin showed the amplitude.
     - major
     - BAND[3:2] tail slices, switch Q of 60 or more, trim steps of 10% or
       less (a base of ten units), trim target 310 mV, AMP pin.
     - ``tank_amplitude`` from the tuning bench
     - yes
   * - R5
     - A target on a band edge keeps no margin against a 1% model error.
     - major
     - Fine range of at least 2 LSB, and the procedure measures the
       neighbouring band too.
     - ``trim_target`` and ``trim_confirmed``
     - no, the model and trim are not built
   * - R6
     - A dead or wrong-mode oscillator could pass: a decaying kick gives a
       short t90, Q leading spaces edges 90 degrees the wrong way.
     - major
     - No figure without edges, below 100 mV or still moving by 2% over the
       last 200 ns. Q leading reads 180 degrees.
     - ``tests/test_measure.py``
     - yes
   * - R7
     - Buffer power was below the load's own CV2f, and self-biased inverters
       rest at their trip points with EN low.
     - major
     - Load defined as two 10/0.13 mixer gates and 15 fF, 0.16 mW a buffer,
       long first inverter, buffers parked with EN low.
     - ``supply_power``; ``idle_ua`` of the startup bench
     - yes
   * - R8
     - With 1.2 degree sigma the worst of 20 samples exceeds 4 degrees for
       3.7% of seed sets.
     - major
     - First two buffer inverters with at least 1 um2 of gate area. The
       first mismatch run showed the buffers' share to be the larger, so
       the first three stages were enlarged (2.0, 2.0 and 1.3 um2).
     - ``quadrature_mismatch`` and its stretch row; tank_phase_error_deg
       in each mismatch run's measure.txt
     - yes, unmet
   * - S1
     - A signed phase error with a lone maximum lets Q early by 10 degrees
       read -10 and pass, and Q leading read -180.
     - major
     - phase_error_deg is the largest magnitude of the three spacing
       errors, never negative.
     - ``tests/test_measure.py`` (Q early, Q late, Q leading)
     - yes
   * - S2
     - The MP pair alone gives a loop gain of 1.2 in either sense, so the Q
       leading mode stays above one, and a kick at the EN edge has died
       before the cores have gain.
     - major
     - Confirmed by the ``loopgain`` bench. The sense runs now force the Q
       leading sense from EN to 400 ns, when the bias has settled, and then
       release it. The lagging sense must come back at every corner.
     - ``sense_band0``, ``sense_band15``
     - yes, unmet at fast, band 0, bias 7
   * - S3
     - The headroom budget leaves out the half of the swing that appears on
       S while that MN conducts, so MC, MN and the sink share 0.32 V at slow.
     - major
     - Confirmed by the stack table of ``design/size.py``. The planned fix is
       AC-coupled MP gates with a common-mode loop that raises the output
       common mode by about 0.15 V. Not built yet.
     - ``headroom`` bench rows at slow, listed as pending
     - yes, unmet
   * - S4
     - The varactor tunes down, while the trim procedure assumed that
       frequency rises with VTUNE.
     - major
     - Frequency falls as VTUNE rises, monotonically from 0.2 to 1.0 V with
       VBV at 0.15 V. The trim reads AMP at band 15 and VTUNE 1.0 V, the
       lowest frequency.
     - ``varactor`` block bench; ``tuning_sign`` row of the ``tuning``
       bench at every corner
     - yes, no figure at slow yet
