.. ============================================================================
.. datasheet.rst  Gumtank quadrature VCO datasheet
.. ============================================================================

Gumtank datasheet
=================

1 Description
-------------

Gumtank is a hard-macro quadrature VCO on IHP SG13G2 for the sub-GHz radio of
a battery-powered sensor node. It delivers I and Q local-oscillator edges from
840 to 940 MHz at 1.73 to 1.92 mW at typical (run Q1), LO buffers included. Two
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
run on it or the phase-noise estimate. Run Q1 is the clean-clone run of the
project's CI (``.ci/run``) at commit cc0b9f9 on 2026-12-25, on eight cores.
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
     - Tail-current trim code, steps of 3.4% of the base or less, 4 is nominal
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
     - 10 uA DC into the pin in the testbenches, with 1 Mohm and 1 pF as
       the source's AC impedance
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
     - 854.99 (slow)
     - 871.10
     - 891.24 (fast)
     - MHz
     - 840 to 940 at tt
     - extracted, Q1
   * - Lowest frequency
     - band 15, VTUNE 1.0 V, trimmed
     - 755.72 (slow)
     - 781.42
     - 810.58 (fast)
     - MHz
     -
     - extracted, Q1
   * - Highest frequency
     - band 0, VTUNE 0.2 V, trimmed
     - 1002.90 (slow)
     - 1028.41
     - 1056.14 (fast)
     - MHz
     -
     - extracted, Q1
   * - Cover margin, 840 to 940 MHz
     - every band, VTUNE 0.2 to 1.0 V, trimmed
     - 13.37 (fast)
     - 13.93
     - 13.93 (tt)
     - MHz
     - at least 0
     - extracted, Q1
   * - Fine-tune fall, smallest band
     - VTUNE 0.2 to 1.0 V, trimmed
     - 30.39 (slow)
     - 32.94
     - 35.08 (fast)
     - MHz
     - at least 0
     - extracted, Q1
   * - Fine range
     - every band, over the larger neighbouring band step
     - 2.845 (slow)
     - 3.064
     - 3.281 (fast)
     - LSB
     - at least 2.6
     - extracted, Q1
   * - Phase error
     - bands 0, 8 and 15, bias 4
     - 0.368 (slow, band 15)
     - 0.707 (band 8)
     - 1.160 (tt, band 0)
     - deg
     - at most 2
     - extracted, Q1
   * - Phase error after an opposing start-up kick
     - band 0, bias 7, both kicks
     - 0.576 (slow)
     - 1.097 (tt)
     - 1.097 (tt)
     - deg
     - at most 2
     - extracted, Q1
   * - Phase error after an opposing start-up kick
     - band 15, bias 0, both kicks
     - 0.363 (slow)
     - 0.510 (tt)
     - 0.510 (tt)
     - deg
     - at most 2
     - extracted, Q1
   * - Phase error, mismatch run
     - 20 samples, tt, band 8, bias 4, untrimmed
     - 1.659
     - 4.62 mean, 2.45 sigma
     - 9.664 (sample 1)
     - deg
     - at most 4 (stretch 2)
     - extracted, Q1, unmet
   * - Tank quadrature, core pair alone
     - band 8
     - 0.156 (fast)
     - 0.185
     - 0.186 (slow)
     - deg
     - at most 2
     - extracted, Q1 (core)
   * - LO swing
     - bands 0, 8 and 15, bias 4
     - 101.52 (fast)
     - 102.86 (band 8)
     - 104.24 (slow)
     - %
     - at least 90
     - extracted, Q1
   * - Supply power
     - bands 0, 8 and 15, bias 4, 10 uA into IREF
     - 1.210 (slow, band 0)
     - 1.732, 1.826, 1.922
     - 2.637 (fast, band 15)
     - mW
     - at most 2.0 at tt
     - extracted, Q1
   * - Supply current, EN low
     - band 15, bias 0
     -
     -
     - 28.7 (fast, 105 C)
     - uA
     -
     - extracted, Q1
   * - Start-up time to 90% amplitude
     - band 15, bias 0, -40 and 105 C
     - 118.7 (fast, -40 C)
     - 167.3 (-40 C), 181.9 (105 C)
     - 246.1 (slow, 105 C)
     - ns
     - at most 1000
     - extracted, Q1
   * - Common-mode start-up, settled within 1%
     - from EN, bias block and core pair with damped tanks, band 8, bias 0
       and 7, -40 and 105 C
     - 77.8 (fast, -40 C)
     - 138.0 to 162.1
     - 492.3 (slow, -40 C, bias 0)
     - ns
     - at most 350
     - extracted, Q1, unmet
   * - Detector start-up, settled within 1%
     - from EN, tester load, -40 and 105 C
     - 137.1 (fast, 105 C)
     - 168.1 to 195.1
     - 235.0 (slow, -40 C)
     - ns
     - at most 350
     - schematic, Q1
   * - Buffer start-up, settled within 1%
     - from EN, buffer pair and single buffer, mixer loads, -40 and 105 C
     - 25.9 (fast, 105 C)
     - 36.9 to 48.2
     - 80.1 (slow, -40 C)
     - ns
     - at most 350
     - schematic, Q1
   * - Trimmed bias code
     - band 15, VTUNE 1.0 V
     - 0
     - 0
     - 0
     -
     -
     - extracted, Q1
   * - Tank amplitude after trim
     - every band, VTUNE 0.2 and 1.0 V, trimmed at the corner's supply and
       temperature
     - 309.5 (slow)
     - 332.9 to 376.6
     - 392.7 (fast)
     - mV
     - 300 to 600
     - extracted, Q1
   * - Amplitude spread
     - every band, VTUNE 0.2 and 1.0 V
     - 1.122 (tt)
     - 1.122
     - 1.182 (fast)
     -
     - at most 1.23
     - extracted, Q1
   * - AMP error against the tank peak
     - every trim read
     - 0.95 (slow)
     - 1.92
     - 4.52 (fast)
     - %
     - at most 5
     - extracted, Q1
   * - AMP at bias 7
     - slow, 105 C, band 15, VTUNE 1.0 V
     - 363.2
     -
     -
     - mV
     - at least 315
     - extracted, Q1
   * - Loop gain, Q-lagging mode
     - weakest (slow, 105 C, band 15, bias 0, VTUNE 1.0 V); tt, band 8,
       bias 4; fast, band 0, bias 7
     - 1.346 (slow)
     - 1.731
     - 1.670 (fast)
     -
     - at least 1.3 (1 at tt)
     - extracted, Q1
   * - Detector loop phase margin
     - AMP at 200, 310 and 660 mV, tester load
     - 72.5 (slow)
     - 75.1
     - 80.2 (fast)
     - deg
     - at least 45
     - schematic, Q1
   * - Common-mode loop phase margin
     - band 8, bias 0, 4 and 7
     - 89.0 (fast)
     - 90.8
     - 106.3 (slow)
     - deg
     - at least 45
     - extracted, Q1
   * - Varactor capacitance drift, cycle by cycle
     - every VTUNE point, 300 and 600 mV drive
     - 0.031 (fast)
     - 0.042
     - 0.042 (tt)
     - %
     - at most 0.1
     - schematic, Q1
   * - Model frequency against transistors
     - every band, VTUNE 0.2 and 1.0 V, trimmed
     - 0.100 (fast)
     - 0.110
     - 0.110 (tt)
     - %
     - at most 1
     - model and extracted, Q1
   * - Trim frequency measurements
     - every corner
     - 8
     - 8
     - 8
     -
     - at most 8
     - model, Q1
   * - Trimmed band code
     - every corner
     - 6 (slow)
     - 9
     - 11 (fast)
     -
     -
     - model, Q1
   * - Trim margin, 868 MHz inside the trimmed band
     - every corner
     - 15.235 (slow)
     - 15.300
     - 18.833 (fast)
     - MHz
     - at least 0
     - model, Q1
   * - Trim confirmed on transistors
     - the model's codes, slow and fast
     - 15.554 (slow)
     -
     - 19.079 (fast)
     - MHz
     - at least 0
     - extracted, Q1
   * - Phase noise at 1 MHz offset
     - band 8, bias 4, ISF and .noise
     - -124.09 (slow)
     - -123.06
     - -121.17 (fast)
     - dBc/Hz
     - at most -108 (stretch -115)
     - model estimate, Q1
   * - Phase noise at 1 MHz offset, Leeson
     - same runs, Leeson's formula
     - -123.98 (slow)
     - -123.07
     - -121.26 (fast)
     - dBc/Hz
     -
     - model estimate, Q1

Supply power is limited at typical only, where band 15 draws the most
because every band bit adds a tail slice. At fast (1.32 V, 105 C) it reaches
2.637 mW. The core pair's own tank quadrature row is judged in the drawn
core's configuration, in the same run Q1. The common-mode start-up, the
mismatch run and the stack margins at slow are listed with the other unmet
rows in section 7.

The model's frequency lies within -0.044 and +0.110% of the transistors' at
every band code and both VTUNE ends over the three corners. The tuning bench
trims the same bias code on transistors as the model does at every corner,
and the model's codes give 15.554 and 19.079 MHz of margin on transistors at
slow and fast, where the model gives 15.235 and 18.833 MHz.

The phase-noise estimate combines the short-circuit noise current across
each tank from .noise with an impulse-sensitivity function read by charge
injection into the core pair with lumped tanks. It is made at the core
pair's own frequency at band 8, bias 4 (860.0 MHz at tt, 825.9 MHz at slow
and 899.1 MHz at fast) and is not scaled to 900 MHz. Leeson's formula on the
same runs' swing, tank Q and noise factor agrees within 0.2 dB. Tail
flicker up-conversion and cyclostationary noise are outside the estimate
(Gumtank design notes, section 12).

5 Trim procedure
----------------

Every part is trimmed by the tester through the BIAS, BAND and VTUNE pins,
reading AMP and the LO frequency. The bias code is trimmed at the supply and
temperature at which the part runs. A slow part trimmed at 1.2 V and 27 C
falls below 300 mV of tank amplitude at 1.08 V and 105 C. The procedure below
is run on the model at every corner, and the codes that it returns are
confirmed on transistors at slow and fast (section 4).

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
from the run folder of run Q1.

.. figure:: tuning.png
   :width: 600

   Figure 1. Frequency against VTUNE for every band at the trimmed bias code,
   tt, slow and fast, run Q1. The points are the extracted core's
   frequencies at both VTUNE ends and the lines are the model's curves. The
   lines at 840 and 940 MHz mark the band and the dashed line the 868 MHz
   trim target.

.. figure:: startup.png
   :width: 600

   Figure 2. Start-up envelope, the differential I tank peak of each cycle
   against time from the EN edge, band 15, bias 0, three corners at -40 and
   105 C, extracted core, run Q1.

.. figure:: mismatch.png
   :width: 600

   Figure 3. Phase error of each of the 20 mismatch samples at tt, band 8,
   bias 4, untrimmed, extracted core, run Q1, against the 4 degree limit. Ten
   samples are outside it (section 7).

.. figure:: phase_noise.png
   :width: 600

   Figure 4. Phase noise against offset from the carrier at band 8, bias 4,
   model estimate at the three corners, run Q1, with the -108 dBc/Hz limit
   and the -115 dBc/Hz stretch row marked at 1 MHz.

.. figure:: layout.png
   :width: 600

   Figure 5. The drawn core pair qvco_core, plotted by ``make plot`` from the
   layout of commit 8588f4d, which commit cc0b9f9 leaves unchanged. It is
   the layout that run Q1 extracts.

7 Unmet rows
------------

The rows below are missed by the design as built. Each stays in the pending
list that CI prints, with the figure given here.

.. list-table:: Unmet rows, run Q1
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
     - 9.664 deg worst (sample 1), 10 of 20 samples outside 4 deg and 17
       outside 2 deg, 2.45 deg sigma
     - The kit draws one length offset for each varactor instance whatever
       its m, so the 200 fingers of a varactor share one draw, and twenty
       repeated instances, which cut the tank error by four, cost 62% more
       CPU time (Gumtank design notes, section 3).
   * - Common-mode start-up
     - slow, -40 and 105 C, band 8, bias 0 and 7
     - at most 350 ns
     - 492.3 ns (-40 C, bias 0), 476.7 ns at -40 C, bias 7
     - The VBP diodes balance the common-mode amplifier for the oscillating
       tank, so with the tanks damped one side's diode turns off at slow,
       -40 C and the loop keeps only about 10 dB of gain (Gumtank design
       notes, section 1, note 53).
   * - MP margin above vdsat
     - slow, -40 and 105 C, bias 0 and 7
     - at least 50 mV
     - -36.24 mV (-40 C, bias 7), -36.03 mV at 105 C, bias 7 and 35.98 mV
       at -40 C, bias 0
     - The three NMOS devices of the stack take about 0.6 V and MP another
       0.2 V, so the 1.08 V supply leaves MP too little at the extreme of
       the swing, most at bias 7 (Gumtank design notes, section 6).
   * - MC margin above vdsat
     - slow, -40 and 105 C, bias 0 and 7
     - at least 50 mV
     - -23.14 mV (105 C, bias 7), -0.46 mV at 105 C, bias 0
     - The model's vdsat of MC at ss and 105 C is about 0.15 V, where the
       headroom budget assumed about 0.11 V (Gumtank design notes, section 6).
   * - MN margin above vdsat
     - slow, -40 and 105 C, bias 0 and 7
     - at least 50 mV
     - -93.31 mV (105 C, bias 7), -34.65 to -47.42 mV at bias 0
     - The three NMOS devices of the stack need about 0.6 V with their
       margins at a vdsat near 0.15 V each, and the trough of the swing at
       bias 7 leaves about 0.14 V too little (Gumtank design notes, section 6).
   * - Tail sink margin above vdsat
     - slow, -40 and 105 C, bias 0 and 7
     - at least 50 mV
     - 26.50 mV (105 C, bias 7), 40.34 mV at 105 C, bias 0
     - The sink's vdsat at ss and 105 C is about 0.15 V, which the stack
       above it leaves no room for at the trough of the swing (Gumtank design
       notes, section 6).

The attempts and the analysis behind each row are recorded in the sections
cited.
