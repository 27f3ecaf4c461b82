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
the revised plan. A third reading (R9 to R13) followed the first whole-circuit
run, and a review of the first cut's netlists and waveforms (F1 to F7) came
with it. Every case is listed below with its fix and the test or run that
covers it, and whether that run exists yet. F8 was found later, in the
reference current that the testbenches fed. Runs E, F, H, I, J, K, L3, Q1
and T1 are clean-clone runs of ``.ci/run``; the README gives run Q1.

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
     - ``tuning_cover`` and ``model_agreement``
     - yes (run Q1): cover margin 13.37 MHz smallest, model within 0.110%
   * - R4
     - Amplitude spread across the band of 1.54 to 1.69 and 17% trim steps
       put band 0 over 600 mV, and no pin showed the amplitude.
     - major
     - Tail slices on every band bit, switch Q of 60 or more, trim steps
       under 10% (0.375 unit on a base of 11), trim target 310 mV, AMP pin.
     - ``tank_amplitude`` from the tuning bench
     - yes
   * - R5
     - A target on a band edge keeps no margin against a 1% model error.
     - major
     - Fine range of at least 2 LSB, and the procedure measures the
       neighbouring band too.
     - ``trim_target`` and ``trim_confirmed``; the band-edge case of the
       trim procedure's tests, where the neighbour band must be kept
     - yes (run Q1): trim_target 15.24 MHz smallest on the model,
       trim_confirmed 15.55 MHz smallest on transistors; the band-edge case
       in the procedure's tests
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
     - yes, met at every corner since the 1.2 pF MC coupling (runs E, F and K)
   * - S3
     - The headroom budget leaves out the half of the swing that appears on
       S while that MN conducts, so MC, MN and the sink share 0.32 V at slow.
     - major
     - Confirmed by the stack table of ``design/size.py``. AC-coupled MP
       gates with a common-mode loop that raises the output common mode
       are built (R13); the rows stay out of reach (F5).
     - ``headroom`` bench rows at slow, listed as pending
     - yes (runs E to K), unmet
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
   * - R9
     - The buffers' share of the quadrature budget needs about 350 uW a
       single-ended buffer, and the I+ to I- spacing carries two independent
       buffers' mismatch.
     - blocker
     - Buffer pair, the two chains of a tank in one cell (``buffer_pair``),
       placed for both tanks. Ties of back-to-back inverters were tried at
       every stage and are not built: on the self-biased first stage they
       latch the chains, and elsewhere they cancel the delay part of the
       spacing but not the trip offsets, which carry most of it (design
       notes, section 3, notes 42 to 44). The second stage is AC-coupled and
       self-biased instead, which removes a third of the offset part at the
       same power.
     - ``buffer_pair`` bench over 20 samples; ``quadrature_mismatch``
     - yes (helper run pair20): 1.53 degree of sigma of the I+ to I-
       spacing against 1.74 for two first-cut chains; the 0.6 degree aimed
       at is not reached
   * - R10
     - The varactor gates recover from the common-mode step at EN with about
       300 ns, so a 100 ns bias is impossible without holding them.
     - major
     - Gate hold switches on the MP, MC, MN and varactor gate nodes,
       released about 90 ns after EN, boosted replicas and a source-follower
       VBV while holding, a fast master for the sink gates, and 5 kohm
       varactor feeds, so the tank quadrature settles within the run
       (design notes, note 45).
     - ``startup_time``; every quadrature and tuning run settled in its
       window; CPU table of the README
     - yes (runs E, F and K)
   * - R11
     - The trim had no guard band for its own detector, and code 7 at ss,
       1.08 V, 105 C reached only about 289 mV.
     - major
     - Detector error printed at every trim read (``detector_error`` row),
       amplitude spread row (``amp_spread``), and the reach row
       (``trim_reach``) at slow, 105 C.
     - tuning and tuning_reach benches
     - yes (runs E, F and K), all three rows met
   * - R12
     - Half an LSB of margin is less than the 1% model error.
     - major
     - Fine range of at least 2.6 LSB at every corner and band code,
       printed by the tuning bench (``fine_range_lsb`` row).
     - tuning bench at three corners
     - yes (helper run hB1, runs F, K, L3 and Q1), met at three corners,
       2.845 LSB smallest in run Q1, where the model reads 0.110% high at most
       (design notes, sections 11 and 12)
   * - R13
     - With DC cross-coupled MP gates the tank common mode is 0.53 V at ss,
       1.08 V, -40 C, and the stack cannot fit.
     - blocker
     - AC-coupled MP gates under one common-mode loop per core, holding
       the tank 0.386 V below VDD at typical (run V1). The loop's gain is
       that of the core's own plant. Its phase margin by double injection
       is 89 to 106 degrees at three corners (``cm_loop_pm``, design
       notes, section 10).
     - ``headroom`` rows at slow, both temperature ends, bias 0 and 7
     - yes (runs E, F and K), unmet: analysis and three attempts in the design
       notes, section 6
   * - F1
     - The tanks showed no growth until 380 ns after EN at typical, and the
       core did not start at ss, 1.08 V, 105 C, band 15, bias 0.
     - major
     - As R10, with 18 nH tanks, band slices on every band bit and 13 uA a
       unit. t90 is under 350 ns at typical and under 600 ns at every
       corner; the loop gain at the weak point is a project row.
     - ``startup_time``; ``loop_gain_weak`` and ``loop_gain_strong``
     - yes (runs E, F and K)
   * - F2
     - The tank was not used as the lever for power and start-up.
     - major
     - L raised from 14 to 18 nH (Rp up by 29%), CA 1.6 pF and CB 0.8 pF,
       band bank and varactor scaled by 14/18, then the varactor raised to
       20 units a side for the fine range and the fixed tank cap cut to
       0.22 pF. Supply power at typical, bias 4, is in the README's table by
       block.
     - ``supply_power``; ``power`` bench (make power)
     - yes (run F, and run P2 for the table by block); 1.927 mW, the
       1.6 mW aim not reached with the buffer pairs
   * - F3
     - Quadrature over mismatch was about twice its budget from both halves.
     - major
     - Sensitivity table of the core pair (design notes, section 8), where
       the MP pairs dominate, and whole-circuit runs by group (section 3):
       the varactors set most of the tank quadrature error, because the kit
       draws one length offset for the 200 fingers of an m=20 instance.
       Twenty repeated instances cut the tank error by four but cost 62%
       more CPU time, so the single instance is kept. The buffer pair of R9
       is in the whole circuit.
     - ``quadrature_mismatch``
     - yes (runs F, J and K), unmet
   * - F4
     - At fast, band 0, bias 7, the forced Q-leading sense stayed.
     - major
     - 1.2 pF MC coupling and a 2 kohm second lag section; the attempts are
       in the design notes, section 5. Loop gains of both modes are in the
       README.
     - ``sense_band0``, ``sense_band15``
     - yes (runs E, F and K)
   * - F5
     - The stack does not fit at 1.08 V.
     - blocker
     - As R13; bias points reallocated. The model's vdsat of about 0.15 V
       at 105 C for each NMOS of the stack leaves the rows out of reach
       (design notes, section 6).
     - ``headroom`` rows
     - yes (runs E, F and K), unmet
   * - F6
     - The tuning rows had no figure at slow, and a band step that stopped
       the oscillator or flipped the sense could still give one.
     - major
     - Faster bias (R10); the tuning bench reads both tanks and their sense
       at every point and prints the fine range in LSB. A band switch now
       turns on through shunt pull-downs, because through its pull-ups alone
       it nearly stopped the oscillator at the 7 to 8 step (design notes,
       note 49).
     - tuning bench at three corners
     - yes (runs E, F, J and K)
   * - F7
     - CI took about 430 CPU minutes, too long for a two-core machine.
     - major
     - Runs as long as their measured settling, with the quadrature
       figures read over the last 100 ns; the forced sense released once
       the tanks have grown in it; a 23 ps maximum step, shown by run S23
       to move the frequency by 0.04% at most and the phase error by
       0.005 degree; the tuning bench's trim and both band sweeps in one
       transient a corner, each band step as long as the capacitance it
       turns off needs. ``.ci/run`` prints the CPU time of ``make test``.
       Earlier attempts are in the design notes, section 2.
     - CPU table of the README
     - yes (run K): 190.7 CPU minutes and 38.4 us against 200 and 45
   * - F8
     - The benches fed IREF 9.43 uA. At 10 uA, bias 4 drew 2.107 mW at
       band 15.
     - major
     - 10 uA DC into the pin, trim steps of 0.375 unit, 9.8 uA copies.
     - ``supply_power``, bands 0, 8 and 15
     - yes (run Q1)
