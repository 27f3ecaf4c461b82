.. ============================================================================
.. datasheet.rst  Gumtank quadrature VCO datasheet
.. ============================================================================

Gumtank datasheet
=================

1 Description
-------------

Gumtank is a hard-macro quadrature VCO on IHP SG13G2 for the sub-GHz radio of
a battery-powered sensor node. It delivers I and Q local-oscillator edges from
840 to 940 MHz at 1.93 mW at typical, LO buffers included. Two current-switching,
gm-enhanced differential Colpitts cores run in anti-phase injection lock. The
NMOS switching pair under each core takes its gates from the core's own tank,
which raises the loop gain by (CA+CB)/CA, and the Colpitts devices of each core
are driven from the other core through an RC lag, so that they also couple the
cores and only the sense with Q lagging I settles.

A 4-bit band bank and MOS varactors tune the tanks, and a 3-bit trim of the
tail current sets the amplitude. The AMP pin reports the tank amplitude to the
tester. Every trim bit is a pin and there is no on-chip logic. The tank
inductors are lumped models (18 nH differential, Q of 10) outside the drawn
core.

Every figure below names its source and its run. Extracted means that the
bench simulates the C-only extraction of the drawn core pair, with the other
blocks as schematics carrying estimated wire loads. Runs K (commit ffe3103) and
K2 (commit 3ac6d9b) are clean-clone runs of the project's CI, and K2 printed
the same figures as K. The limits are the specification's.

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
the condition says so and set to the code given otherwise. The last five rows
are carried by the model, the trim procedure and the phase-noise estimate,
which run K did not have.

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
     - 854.27 (slow)
     - 871.54
     - 892.29 (fast)
     - MHz
     - 840 to 940 at tt
     - extracted, K (typ), K2
   * - Lowest frequency
     - band 15, VTUNE 1.0 V, trimmed
     - 755.90 (slow)
     - 781.46
     - 810.75 (fast)
     - MHz
     -
     - extracted, K2
   * - Highest frequency
     - band 0, VTUNE 0.2 V, trimmed
     - 1002.99 (slow)
     - 1028.61
     - 1056.61 (fast)
     - MHz
     -
     - extracted, K2
   * - Cover margin, 840 to 940 MHz
     - every band, VTUNE 0.2 to 1.0 V, trimmed
     - 13.39 (fast)
     - 13.95
     - 13.95
     - MHz
     - at least 0
     - extracted, K (min), K2
   * - Fine-tune fall, smallest band
     - VTUNE 0.2 to 1.0 V, trimmed
     - 30.41 (slow)
     - 32.99
     - 35.12 (fast)
     - MHz
     - at least 0
     - extracted, K2
   * - Fine range
     - every band, over the larger neighbouring band step
     - 2.828 (slow)
     - 3.070
     - 3.281 (fast)
     - LSB
     - at least 2.6
     - extracted, K
   * - Phase error
     - bands 0, 8 and 15, bias 4
     - 0.393 (slow, band 15)
     - 0.662 (band 8)
     - 1.058 (tt, band 0)
     - deg
     - at most 2
     - extracted, K
   * - Phase error after an opposing start-up kick
     - band 0, bias 7 and band 15, bias 0, both kicks
     - 0.202 (slow)
     - 0.509 to 0.659
     - 0.659 (tt)
     - deg
     - at most 2
     - extracted, K, K2 (typ)
   * - Phase error, mismatch run
     - 20 samples, tt, band 8, bias 4, untrimmed
     - 1.703
     - 2.45 sigma
     - 9.643 (sample 1)
     - deg
     - at most 4 (stretch 2)
     - extracted, K, unmet
   * - Tank quadrature, core pair alone
     - band 8
     -
     -
     - 0.16
     - deg
     - at most 2
     - extracted, K (core)
   * - LO swing
     - bands 0, 8 and 15, bias 4
     - 101.61 (fast)
     - 102.95 (band 8)
     - 104.41 (slow)
     - %
     - at least 90
     - extracted, K (min), K2
   * - Supply power
     - band 8, bias 4
     - 1.399 (slow)
     - 1.930
     - 2.652 (fast)
     - mW
     - at most 2.0 at tt
     - extracted, K (typ), K2
   * - Supply current, EN low
     - band 15, bias 0
     -
     -
     - 28.7 (fast, 105 C)
     - uA
     -
     - extracted, K
   * - Start-up time to 90% amplitude
     - band 15, bias 0, -40 and 105 C
     - 120.2 (fast, -40 C)
     - 171.1 (-40 C), 188.2 (105 C)
     - 260.5 (slow, 105 C)
     - ns
     - at most 1000
     - extracted, K
   * - Trimmed bias code
     - band 15, VTUNE 1.0 V
     - 0
     - 0
     - 1 (slow)
     -
     -
     - extracted, K2
   * - Tank amplitude after trim
     - every band, VTUNE 0.2 and 1.0 V
     - 312.3 (slow)
     - 316.5 to 359.3
     - 383.9 (fast)
     - mV
     - 300 to 600
     - extracted, K (min, max), K2
   * - Amplitude spread
     - every band, VTUNE 0.2 and 1.0 V
     - 1.126 (tt)
     - 1.126
     - 1.187 (slow)
     -
     - at most 1.23
     - extracted, K
   * - AMP error against the tank peak
     - every trim read
     - 1.24 (slow)
     - 1.94
     - 4.44 (fast)
     - %
     - at most 5
     - extracted, K (max), K2
   * - AMP at bias 7
     - slow, 105 C, band 15, VTUNE 1.0 V
     - 446.8
     -
     -
     - mV
     - at least 315
     - extracted, K
   * - Loop gain, Q-lagging mode
     - weakest (slow, 105 C, band 15, bias 0, VTUNE 1.0 V); tt, band 8, bias 4; fast, band 0, bias 7
     - 1.311 (slow)
     - 1.861
     - 1.958 (fast)
     -
     - at least 1.3 (1 at tt)
     - extracted, K
   * - Detector loop phase margin
     - AMP at 200, 310 and 660 mV, tester load
     - 72.5 (slow)
     - 75.1
     - 80.2 (fast)
     - deg
     - at least 45
     - schematic, K (min), K2
   * - Common-mode loop phase margin
     - band 8, bias 0, 4 and 7
     - 88.9 (fast)
     - 90.8
     - 106.7 (slow)
     - deg
     - at least 45
     - extracted, K (min), K2
   * - Model frequency against transistors
     - every band code
     -
     - to be measured in the clean-clone run of this release
     -
     - %
     - at most 1
     - model and extracted
   * - Trim frequency measurements
     - every corner
     -
     - to be measured in the clean-clone run of this release
     -
     -
     - at most 8
     - model
   * - Trim margin, 868 MHz inside the trimmed band
     - every corner
     -
     - to be measured in the clean-clone run of this release
     -
     - MHz
     - at least 0
     - model
   * - Trim confirmed on transistors
     - trimmed codes, slow and fast
     -
     - to be measured in the clean-clone run of this release
     -
     - MHz
     - at least 0
     - extracted
   * - Phase noise at 1 MHz from 900 MHz
     - every corner
     -
     - to be measured in the clean-clone run of this release
     -
     - dBc/Hz
     - at most -108 (stretch -115)
     - model estimate

Supply power is limited at typical only. At fast (1.32 V, 105 C) it reaches
2.652 mW. The stack margins at slow are listed with the other unmet rows in
section 7.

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

The curves below are drawn by ``make datasheet-plots`` from the run folder of
run K2 (commit 3ac6d9b). The phase-noise estimate and the model's tuning curves
are not in that run.

.. figure:: tuning.png
   :width: 600

   Figure 1. Frequency against VTUNE for every band at the trimmed bias code,
   tt, slow and fast, extracted core, run K2. The lines at 840 and 940 MHz mark
   the band and the dashed line the 868 MHz trim target. Run K2 has no model
   curve, so each band's two transistor points are joined.

.. figure:: startup.png
   :width: 600

   Figure 2. Start-up envelope, the differential I tank peak of each cycle
   against time from the EN edge, band 15, bias 0, three corners at -40 and
   105 C, extracted core, run K2.

.. figure:: mismatch.png
   :width: 600

   Figure 3. Phase error of each of the 20 mismatch samples at tt, band 8,
   bias 4, untrimmed, extracted core, run K2, against the 4 degree limit. Ten
   samples are outside it (section 7).

.. figure:: phase_noise.png
   :width: 600

   Figure 4. Phase noise against offset from the carrier, model estimate, with
   the -108 dBc/Hz row and the -115 dBc/Hz stretch row at 1 MHz. Run K2 has no
   phase-noise bench, so the figure holds only the two marks until the
   clean-clone run of this release.

.. figure:: layout.png
   :width: 600

   Figure 5. The drawn core pair qvco_core, plotted by ``make plot`` at commit
   275b3ca. The MC gate feed resistors were halved in length afterwards
   (commit 656c2cd, 25 kohm) and the plot was not redrawn. Runs K and K2
   extract the later layout.

7 Unmet rows
------------

The rows below are missed by the design as built. Each stays in the pending
list that CI prints, with the figure given here.

.. list-table:: Unmet rows, run K
   :header-rows: 1
   :widths: 24 30 12 34

   * - Row
     - Condition
     - Limit
     - Figure
   * - Phase error, mismatch run
     - 20 samples, tt, band 8, bias 4, untrimmed
     - at most 4 deg
     - 9.643 deg worst (sample 1), 10 of 20 samples outside, 2.45 deg sigma
   * - MP margin above vdsat
     - slow, -40 and 105 C, bias 0 and 7
     - at least 50 mV
     - -135.3 mV (105 C, bias 7), 38.1 mV at -40 C, bias 0
   * - MC margin above vdsat
     - slow, -40 and 105 C, bias 0 and 7
     - at least 50 mV
     - -36.4 mV (105 C, bias 7), 22.2 mV at 105 C, bias 0
   * - MN margin above vdsat
     - slow, -40 and 105 C, bias 0 and 7
     - at least 50 mV
     - -138.7 mV (105 C, bias 7), -25.2 to -41.0 mV at bias 0
   * - Tail sink margin above vdsat
     - slow, -40 and 105 C, bias 0 and 7
     - at least 50 mV
     - 1.9 mV (105 C, bias 7), 35.5 mV at 105 C, bias 0

The mismatch error is set by the varactors. The PDK draws one 2 nm length
offset for each instance whatever its m, so the 200 fingers of a varactor
share one length, and the tank quadrature alone reaches 8.13 deg (4.35 deg
rms) in run K. Twenty repeated unit instances cut that by four in a scratch
run but cost 62% more CPU time (Gumtank design notes, section 3). The stretch row of 2 deg is
missed too.

The stack margins are set by the model's vdsat at ss and 105 C, about 0.15 V
for each of MC, MN and the sink, where the headroom budget assumed about
0.11 V. The
three NMOS devices then need about 0.6 V with their margins, and the trough of
the swing at bias 7 leaves about 0.25 V too little. Three attempts are
recorded (Gumtank design notes, section 6).
