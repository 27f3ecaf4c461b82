.. ============================================================================
.. datasheet.rst  Gumtank quadrature VCO datasheet
.. ============================================================================

Gumtank datasheet
=================

1 Description
-------------

Gumtank is a hard-macro quadrature VCO on IHP SG13G2 for the sub-GHz radio of
a battery-powered sensor node. It delivers I and Q local-oscillator edges from
840 to 940 MHz at 1.93 mW at typical (run L3), LO buffers included. Two
current-switching, gm-enhanced differential Colpitts cores run in anti-phase
injection lock. The NMOS switching pair under each core takes its gates from
the core's own tank, which raises the loop gain by (CA+CB)/CA, and the
Colpitts devices of each core are driven from the other core through an RC
lag, so that they also couple the cores and only the sense with Q lagging I
settles.

A 4-bit band bank and MOS varactors tune the tanks, and a 3-bit trim of the
tail current sets the amplitude. The AMP pin reports the tank amplitude to the
tester. Every trim bit is a pin and there is no on-chip logic. The tank
inductors are lumped models (18 nH differential, Q of 10) outside the drawn
core.

Every figure below names its source and its run. Extracted means that the
bench simulates the C-only extraction of the drawn core pair, with the other
blocks as schematics carrying estimated wire loads. Schematic means a block
bench of a schematic block, and model means the tank model, the trim procedure
run on it or the phase-noise estimate. Run L3 is the clean-clone run of the
project's CI (``.ci/run``) at commit d48b03f on 2026-12-24, on eight cores.
Its sign-off table prints every row as judged on the schematic, so the source
given here is the netlist that each bench simulates. The limits are the
specification's.

2 Pins
------

The top-level cell gumtank has the pins below. Note that the frequency falls
as VTUNE rises.

.. list-table:: Pins
   :header-rows: 1
   :widths: 18 10 22 50

   * - Name
     - Direction
     - Level
     - Function
   * - VDD
     - supply
     - 1.08 to 1.32 V
     - Supply of every block
   * - VSS
     - supply
     - 0 V
     - Ground
   * - EN
     - input
     - CMOS
     - High runs the oscillator, low parks every block (leakage only)
   * - IREF
     - input
     - 10 uA into the pin
     - Reference current from the system's bias generator
   * - VTUNE
     - input
     - 0.2 to 1.0 V
     - Fine tune from the PLL loop filter
   * - BAND[3:0]
     - input
     - CMOS, static
     - Band code, 0 is the highest frequency
   * - BIAS[2:0]
     - input
     - CMOS, static
     - Tail-current trim code, steps of 10% or less, 4 is nominal
   * - AMP
     - output
     - DC, 0 to 0.6 V
     - Differential tank amplitude (peak), read by the tester during trim
   * - LO_IP, LO_IN, LO_QP, LO_QN
     - output
     - rail to rail
     - LO edges, each into one mixer gate load

3 Operating conditions
----------------------

The part is specified over the conditions below.

.. list-table:: Operating conditions
   :header-rows: 1
   :widths: 30 14 14 14 28

   * - Parameter
     - Min
     - Typ
     - Max
     - Note
   * - Supply voltage VDD
     - 1.08 V
     - 1.2 V
     - 1.32 V
     -
   * - Temperature
     - -40 C
     - 27 C
     - 105 C
     -
   * - Reference current IREF
     -
     - 10 uA
     -
     - fed through 1 Mohm and 1 pF in the testbenches
   * - Fine tune VTUNE
     - 0.2 V
     - 0.6 V
     - 1.0 V
     - fed through 10 kohm in the testbenches
   * - LO load, each output
     -
     -
     -
     - two sg13_lv_nmos gates of 10 um by 0.13 um and 15 fF of wire
   * - AMP load
     -
     -
     -
     - tester input, 1 Mohm and 10 pF

The characteristics are given at the three corners below. A row that names a
temperature is run at that temperature with the corner's process and
supply.

.. list-table:: Corners
   :header-rows: 1
   :widths: 15 15 15 20 35

   * - Corner
     - Process
     - VDD
     - Temperature
     - Resistors, capacitors, HBT
   * - tt
     - tt
     - 1.2 V
     - 27 C
     - typical
   * - slow
     - ss
     - 1.08 V
     - -40 C
     - worst case (wcs)
   * - fast
     - ff
     - 1.32 V
     - 105 C
     - best case (bcs)

4 Electrical characteristics
----------------------------

The table gives the smallest figure over the corners (and the mismatch run,
where one is named), the figure at tt and the largest. Bias is trimmed where
the condition says so and set to the code given otherwise.

.. list-table:: Electrical characteristics
   :header-rows: 1
   :widths: 17 21 9 9 9 6 11 18

   * - Parameter
     - Condition
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Source, run
   * - Frequency
     - band 8, bias 4, VTUNE 0.6 V
     - 854.13 (slow)
     - 871.22
     - 891.95 (fast)
     - MHz
     - 840 to 940 at tt
     - extracted, L3
   * - Lowest frequency
     - band 15, VTUNE 1.0 V, trimmed
     - 755.69 (slow)
     - 781.23
     - 810.49 (fast)
     - MHz
     -
     - extracted, L3
   * - Highest frequency
     - band 0, VTUNE 0.2 V, trimmed
     - 1002.99 (slow)
     - 1028.10
     - 1056.04 (fast)
     - MHz
     -
     - extracted, L3
   * - Cover margin, 840 to 940 MHz
     - every band, VTUNE 0.2 to 1.0 V, trimmed
     - 13.38 (fast)
     - 13.94
     - 13.94 (tt)
     - MHz
     - at least 0
     - extracted, L3
   * - Fine-tune fall, smallest band
     - VTUNE 0.2 to 1.0 V, trimmed
     - 30.39 (slow)
     - 32.96
     - 35.09 (fast)
     - MHz
     - at least 0
     - extracted, L3
   * - Fine range
     - every band, over the larger neighbouring band step
     - 2.851 (slow)
     - 3.069
     - 3.281 (fast)
     - LSB
     - at least 2.6
     - extracted, L3
   * - Phase error
     - bands 0, 8 and 15, bias 4
     - 0.389 (slow, band 15)
     - 0.656 (band 8)
     - 1.060 (tt, band 0)
     - deg
     - at most 2
     - extracted, L3
   * - Phase error after an opposing start-up kick
     - band 0, bias 7, both kicks
     - 0.208 (slow)
     - 0.623 (tt)
     - 0.647 (fast)
     - deg
     - at most 2
     - extracted, L3
   * - Phase error after an opposing start-up kick
     - band 15, bias 0, both kicks
     - 0.375 (slow)
     - 0.512 (tt)
     - 0.512 (tt)
     - deg
     - at most 2
     - extracted, L3
   * - Phase error, mismatch run
     - 20 samples, tt, band 8, bias 4, untrimmed
     - 1.692
     - 4.59 mean, 2.45 sigma
     - 9.633 (sample 1)
     - deg
     - at most 4 (stretch 2)
     - extracted, L3, unmet
   * - Tank quadrature, core pair alone
     - band 8
     - 0.140
     -
     - 0.159
     - deg
     - at most 2
     - extracted, L3 (core)
   * - LO swing
     - bands 0, 8 and 15, bias 4
     - 101.57 (fast)
     - 102.92 (band 8)
     - 104.36 (slow)
     - %
     - at least 90
     - extracted, L3
   * - Supply power
     - band 8, bias 4
     - 1.399 (slow)
     - 1.930
     - 2.653 (fast)
     - mW
     - at most 2.0 at tt
     - extracted, L3
   * - Supply current, EN low
     - band 15, bias 0
     -
     -
     - 28.7 (fast, 105 C)
     - uA
     -
     - extracted, L3
   * - Start-up time to 90% amplitude
     - band 15, bias 0, -40 and 105 C
     - 120.2 (fast, -40 C)
     - 171.1 (-40 C), 188.2 (105 C)
     - 260.5 (slow, 105 C)
     - ns
     - at most 1000
     - extracted, L3
   * - Common-mode start-up, settled within 1%
     - from EN, bias block and core pair with damped tanks, band 8, bias 0
       and 7, -40 and 105 C
     - 77.5 (fast, -40 C)
     - 139.4 to 162.3
     - 490.6 (slow, -40 C, bias 0)
     - ns
     - at most 350
     - extracted, L3, unmet
   * - Detector start-up, settled within 1%
     - from EN, tester load, -40 and 105 C
     - 137.1 (fast, 105 C)
     - 168.1 to 195.1
     - 235.0 (slow, -40 C)
     - ns
     - at most 350
     - schematic, L3
   * - Buffer start-up, settled within 1%
     - from EN, buffer pair and single buffer, mixer loads, -40 and 105 C
     - 25.9 (fast, 105 C)
     - 36.9 to 48.2
     - 80.1 (slow, -40 C)
     - ns
     - at most 350
     - schematic, L3
   * - Trimmed bias code
     - band 15, VTUNE 1.0 V
     - 0
     - 0
     - 1 (slow)
     -
     -
     - extracted, L3
   * - Tank amplitude after trim
     - every band, VTUNE 0.2 and 1.0 V
     - 312.3 (slow)
     - 316.5 to 359.3
     - 384.0 (fast)
     - mV
     - 300 to 600
     - extracted, L3
   * - Amplitude spread
     - every band, VTUNE 0.2 and 1.0 V
     - 1.126 (tt)
     - 1.126
     - 1.187 (slow)
     -
     - at most 1.23
     - extracted, L3
   * - AMP error against the tank peak
     - every trim read
     - 1.24 (slow)
     - 1.94
     - 4.44 (fast)
     - %
     - at most 5
     - extracted, L3
   * - AMP at bias 7
     - slow, 105 C, band 15, VTUNE 1.0 V
     - 446.8
     -
     -
     - mV
     - at least 315
     - extracted, L3
   * - Loop gain, Q-lagging mode
     - weakest (slow, 105 C, band 15, bias 0, VTUNE 1.0 V); tt, band 8,
       bias 4; fast, band 0, bias 7
     - 1.311 (slow)
     - 1.861
     - 1.958 (fast)
     -
     - at least 1.3 (1 at tt)
     - extracted, L3
   * - Detector loop phase margin
     - AMP at 200, 310 and 660 mV, tester load
     - 72.5 (slow)
     - 75.1
     - 80.2 (fast)
     - deg
     - at least 45
     - schematic, L3
   * - Common-mode loop phase margin
     - band 8, bias 0, 4 and 7
     - 88.9 (fast)
     - 90.8
     - 106.7 (slow)
     - deg
     - at least 45
     - extracted, L3
   * - Varactor capacitance drift, cycle by cycle
     - every VTUNE point, 300 and 600 mV drive
     - 0.031 (fast)
     - 0.042
     - 0.042 (tt)
     - %
     - at most 0.1
     - schematic, L3
   * - Model frequency against transistors
     - every band, VTUNE 0.2 and 1.0 V, trimmed
     - 0.116 (slow)
     - 0.160
     - 0.160 (tt)
     - %
     - at most 1
     - model and extracted, L3
   * - Trim frequency measurements
     - every corner
     - 8
     - 8
     - 8
     -
     - at most 8
     - model, L3
   * - Trimmed band code
     - every corner
     - 6 (slow)
     - 9
     - 11 (fast)
     -
     -
     - model, L3
   * - Trim margin, 868 MHz inside the trimmed band
     - every corner
     - 15.155 (slow)
     - 15.518
     - 18.552 (fast)
     - MHz
     - at least 0
     - model, L3
   * - Trim confirmed on transistors
     - the model's codes, slow and fast
     - 15.594 (slow)
     -
     - 19.172 (fast)
     - MHz
     - at least 0
     - extracted, L3
   * - Phase noise at 1 MHz offset
     - band 8, bias 4, ISF and .noise
     - -124.80 (slow)
     - -123.95
     - -122.34 (fast)
     - dBc/Hz
     - at most -108 (stretch -115)
     - model estimate, L3
   * - Phase noise at 1 MHz offset, Leeson
     - same runs, Leeson's formula
     - -124.66 (slow)
     - -123.93
     - -122.39 (fast)
     - dBc/Hz
     -
     - model estimate, L3

Supply power is limited at typical only. At fast (1.32 V, 105 C) it reaches
2.653 mW. The core pair's own tank quadrature row is judged in the drawn
core's configuration, in the same run L3. The common-mode start-up, the
mismatch run and the
stack margins at slow are listed with the other unmet rows in section 7.

The model's frequency lies within -0.053 and +0.160% of the transistors' at
every band code and both VTUNE ends over the three corners. The tuning bench
trims the same bias code on transistors as the model does at every corner,
and the model's codes give 15.594 and 19.172 MHz of margin on transistors at
slow and fast, where the model gives 15.155 and 18.552 MHz.

The phase-noise estimate combines the short-circuit noise current across
each tank from .noise with an impulse-sensitivity function read by charge
injection into the core pair with lumped tanks. It is made at the core
pair's own frequency at band 8, bias 4 (860.5 MHz at tt, 826.1 MHz at slow
and 899.6 MHz at fast) and is not scaled to 900 MHz. Leeson's formula on the
same runs' swing, tank Q and noise factor agrees within 0.2 dB. Tail
flicker up-conversion and cyclostationary noise are outside the estimate
(Gumtank design notes, section 12).

5 Trim procedure
----------------

Every part is trimmed by the tester through the BIAS, BAND and VTUNE pins,
reading AMP and the LO frequency. The procedure below is run on the model at
every corner, and the codes that it returns are confirmed on transistors at
slow and fast (section 4).

1. Set band 15 and VTUNE to 1.0 V, the lowest frequency and so the weakest
   tank. Step the bias code up from 0, reading AMP at each code, and keep the
   first code at which AMP reads at least 310 mV.
2. If AMP is still short of 310 mV at bias code 7, reject the part.
3. At the kept bias code, set band 0 and VTUNE to 0.2 V, the strongest tank,
   and read AMP. If it reads 600 mV or more, reject the part.
4. Set VTUNE to 0.6 V and search the band code bit by bit, most significant
   bit first, starting from band 0. Set the bit under trial and measure the
   frequency. Keep the bit if the frequency is at or above 868 MHz. The four
   measurements end on the lowest band in frequency that still runs at or
   above 868 MHz.
5. Measure the found band at VTUNE 0.2 V and 1.0 V. Its margin is the
   distance from 868 MHz to the nearer of the two frequencies, negative when
   868 MHz lies outside them.
6. Measure the neighbouring band on the short side at the same two VTUNE
   points. The short side is the one whose end lies nearer 868 MHz, and a tie
   goes to the band below in frequency. A neighbour outside codes 0 to 15 is
   not measured. Keep the neighbour only if its margin is strictly larger.
7. Write the kept bias and band codes. The procedure takes at most eight
   frequency measurements (four in the search and two for each band measured
   at both ends). A negative margin on the kept band means that 868 MHz is
   outside its fine range.

A reading that fails, or that gives no finite number (or a frequency that is
not positive), stops the procedure at that step. No codes are written, and
the part is reported as a failed measurement, not as rejected, together with
every reading taken up to then.

6 Curves
--------

The curves below are drawn by ``doc/plots.py`` (``make datasheet-plots``)
from the run folder of run L3.

.. figure:: tuning.png
   :width: 600

   Figure 1. Frequency against VTUNE for every band at the trimmed bias code,
   tt, slow and fast, run L3. The points are the extracted core's
   frequencies at both VTUNE ends and the lines are the model's curves. The
   lines at 840 and 940 MHz mark the band and the dashed line the 868 MHz
   trim target.

.. figure:: startup.png
   :width: 600

   Figure 2. Start-up envelope, the differential I tank peak of each cycle
   against time from the EN edge, band 15, bias 0, three corners at -40 and
   105 C, extracted core, run L3.

.. figure:: mismatch.png
   :width: 600

   Figure 3. Phase error of each of the 20 mismatch samples at tt, band 8,
   bias 4, untrimmed, extracted core, run L3, against the 4 degree limit. Ten
   samples are outside it (section 7).

.. figure:: phase_noise.png
   :width: 600

   Figure 4. Phase noise against offset from the carrier at band 8, bias 4,
   model estimate at the three corners, run L3, with the -108 dBc/Hz limit
   and the -115 dBc/Hz stretch row marked at 1 MHz.

.. figure:: layout.png
   :width: 600

   Figure 5. The drawn core pair qvco_core, plotted by ``make plot`` from the
   layout of commit 8588f4d, which commit d48b03f leaves unchanged. It is
   the layout that run L3 extracts.

7 Unmet rows
------------

The rows below are missed by the design as built. Each stays in the pending
list that CI prints, with the figure given here.

.. list-table:: Unmet rows, run L3
   :header-rows: 1
   :widths: 16 20 10 26 28

   * - Row
     - Condition
     - Limit
     - Figure
     - Cause
   * - Phase error, mismatch run
     - 20 samples, tt, band 8, bias 4, untrimmed
     - at most 4 deg (stretch 2 deg)
     - 9.633 deg worst (sample 1), 10 of 20 samples outside 4 deg and 17
       outside 2 deg, 2.45 deg sigma
     - The kit draws one length offset for each varactor instance whatever
       its m, so the 200 fingers of a varactor share one draw, and twenty
       repeated instances, which cut the tank error by four, cost 62% more
       CPU time (Gumtank design notes, section 3).
   * - Common-mode start-up
     - slow, -40 and 105 C, band 8, bias 0 and 7
     - at most 350 ns
     - 490.6 ns (-40 C, bias 0), 454.9 ns at -40 C, bias 7
     - The VBP diodes balance the common-mode amplifier for the oscillating
       tank, so with the tanks damped one side's diode turns off at slow,
       -40 C and the loop keeps only about 10 dB of gain (Gumtank design
       notes, section 1, note 53).
   * - MP margin above vdsat
     - slow, -40 and 105 C, bias 0 and 7
     - at least 50 mV
     - -135.29 mV (105 C, bias 7), -121.86 mV at -40 C, bias 7 and 38.12 mV
       at -40 C, bias 0
     - The three NMOS devices of the stack take about 0.6 V and MP another
       0.2 V, so the 1.08 V supply leaves MP too little at the extreme of
       the swing, most at bias 7 (Gumtank design notes, section 6).
   * - MC margin above vdsat
     - slow, -40 and 105 C, bias 0 and 7
     - at least 50 mV
     - -36.35 mV (105 C, bias 7), 22.01 mV at 105 C, bias 0
     - The model's vdsat of MC at ss and 105 C is about 0.15 V, where the
       headroom budget assumed about 0.11 V (Gumtank design notes, section 6).
   * - MN margin above vdsat
     - slow, -40 and 105 C, bias 0 and 7
     - at least 50 mV
     - -138.79 mV (105 C, bias 7), -25.14 to -41.32 mV at bias 0
     - The three NMOS devices of the stack need about 0.6 V with their
       margins at a vdsat near 0.15 V each, and the trough of the swing at
       bias 7 leaves about 0.25 V too little (Gumtank design notes, section 6).
   * - Tail sink margin above vdsat
     - slow, -40 and 105 C, bias 0 and 7
     - at least 50 mV
     - 1.92 mV (105 C, bias 7), 35.54 mV at 105 C, bias 0
     - The sink's vdsat at ss and 105 C is about 0.15 V, which the stack
       above it leaves no room for at the trough of the swing (Gumtank design
       notes, section 6).

The attempts and the analysis behind each row are recorded in the sections
cited.
