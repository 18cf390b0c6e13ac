MEGRA datasheet
===============

MEGRA is a fully differential (1+1)-bit residue stage on IHP SG13G2, built as the
second stage of a 12-bit 40 MS/s pipelined ADC. It samples a differential input
anywhere in ±1.5 Vref (±0.6 V with Vref = 0.4 V), resolves it into one of five
codes, D from −2 to 2, and drives the residue 2Vin − D·Vref onto the next stage's
400 fF per side. A 1.5-bit stage loses its redundancy once the first stage's
sub-ADC codes are dithered for calibration, because its input can then leave
±0.75 Vref and its residue leaves ±Vref. The two outer comparators of MEGRA at
±0.75 Vref keep the residue inside ±Vref over the whole ±1.5 Vref range ("A new
structure of substage in pipelined analog-to-digital converters", sections 2
and 3).

Every figure below names the run that made it and says whether it came from the
model, the schematic or the extracted layout. "Extracted" means the drawn OTA
core (OTA, CMFB and bias, capacitance only, each device's fingers merged into one
instance) with the comparators, ladder, release cell and MDAC as schematic.

How it works
------------

One conversion takes one 25 ns period of the two non-overlapping 40 MHz clocks.
While PHI1 is high the input is sampled on the bottom plates of Cs (two 200 fF
halves per side), the summing nodes sit on VCMI, Cf (200 fF) is reset and the OTA
outputs are shorted. The top-plate switches open when PHI1 falls, and the
bottom-plate switches 150 ps later on PHI1D, when the four StrongARM comparators
also latch against the taps of an rppd ladder at ±0.25 and ±0.75 Vref.

The release cell fires when all four comparators are done, or when a fifth
comparator with a fixed overdrive fires, whichever comes first, so a comparator
balanced on its trip point can only delay the DAC. One register captures the
bubble-corrected code on that edge, and both the DAC selects and D[2:0] come from
it. In PHI2 each half of Cs is switched to VREFP, VREFN or VCM, Cf closes the loop
of the two-stage Miller OTA, and the residue settles onto Cf and the next stage.
The switched-capacitor CMFB holds the output common mode, and the bias generator,
enabled by EN, sets every current and VCMI.

.. list-table:: Conversion table
   :header-rows: 1

   * - Vin (V, differential)
     - D
     - D[2:0]
     - half A
     - half B
     - residue
   * - below −0.3
     - −2
     - 000
     - −Vref
     - −Vref
     - 2Vin + 0.8 V
   * - −0.3 to −0.1
     - −1
     - 001
     - 0
     - −Vref
     - 2Vin + 0.4 V
   * - −0.1 to 0.1
     - 0
     - 010
     - 0
     - 0
     - 2Vin
   * - 0.1 to 0.3
     - 1
     - 011
     - +Vref
     - 0
     - 2Vin − 0.4 V
   * - 0.3 and above
     - 2
     - 100
     - +Vref
     - +Vref
     - 2Vin − 0.8 V

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - VDDA
     - supply
     - 1.08 to 1.32 V
     - OTA, CMFB, bias
   * - VDDD
     - supply
     - 1.08 to 1.32 V
     - comparators, latches, switch drivers, logic
   * - VSS
     - ground
     - 0
     - one ground, tied to the substrate
   * - VINP, VINN
     - in
     - VCM ± 0.3 V
     - stage input, ±0.6 V differential
   * - VOUTP, VOUTN
     - out
     - VCM ± 0.21 V
     - residue
   * - VREFP, VREFN
     - in
     - 0.8 V, 0.4 V
     - reference, Vref = 0.4 V differential
   * - VCM
     - in
     - 0.6 V
     - input and output common mode, DAC zero level
   * - PHI1, PHI2
     - in
     - 0 / VDDD
     - 40 MHz non-overlapping clocks, 11.9 ns high, 0.6 ns gaps
   * - EN
     - in
     - 0 / VDDD
     - high to operate
   * - D[2:0]
     - out
     - 0 / VDDD
     - D + 2, registered on the release, with the DAC selects

Operating conditions
--------------------

The stage runs from 1.08 to 1.32 V on both supplies over −40 to 85 C, with
sg13_lv devices, cap_cmim and rppd only. The sign-off corners are typical
(tt, 1.2 V, 27 C), slow at 1.08 V and 85 C, slow at 1.08 V and −40 C (both with
worst-case passives) and fast at 1.32 V and −40 C (best-case passives). The
benches drive the input through 100 Ω per side, the clocks through 50 Ω with
100 ps edges, the references through 5 Ω, and load each output with the next
stage's sampling network (400 fF, its own switches and its DAC levels).

To place MEGRA in a schematic, use ``cells/megra.sym``. It brings in
``spice/megra.sp``, the hand-written levels above the cells. A netlist of a user
schematic also needs the leaf cells (``make netlists`` writes them to
``build/netlist/``), ``.param vddd``, and the logic's Icarus image
(``make rtl``), whose path ``spice/logic.sp`` takes from ``$ROOT``.

Performance
-----------

The table below comes from the clean-clone sign-off run of commit 06b384e
(``.ci/run``, ``signoff run signoff/megra.toml``, which ended ``SIGNOFF OPEN``,
failing only on the four rows of ``signoff/pending``),
printed by ``make results-rst`` from the run's ``spec/values.csv``. Each figure
is the worst of its corner, and supply_tone the worst of five mismatch samples.
The view column is signoff's: every whole-stage bench reads "schematic" because
the comparators, ladder, release cell and MDAC are schematic cells, while the OTA
core in those runs is the extracted one. "configured" rows (ota_ac, startup)
simulate the extracted core alone. The model and pipeline rows compare the model
with the transistors of the same corner, and the pipeline rows are model figures.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - unit
     - view
     - typ_1p20V_27C
     - slow_1p08V_85C
     - slow_1p08V_m40C
     - fast_1p32V_m40C
   * - function_typical
     - ≤ 0
     - conversions
     - schematic
     - 0
     -
     -
     -
   * - function
     - ≤ 0
     - conversions
     - schematic
     - 0
     - 0
     - 0
     - 0
   * - residue_error
     - ≤ 2
     - mV
     - schematic
     - 0.49
     - 0.47
     - 1.656
     - 0.468
   * - overrange_codes
     - ≤ 0
     - conversions
     - schematic
     - 0
     - 0
     - 0
     - 0
   * - overrange_residue
     - ≤ 1.05
     - Vref
     - schematic
     - 0.9999
     - 0.9997
     - 0.9996
     - 0.9998
   * - ota_gain
     - ≥ 62
     - dB
     - configured
     - 71.78
     - 69.59
     - 73.84
     - 73.54
   * - ota_phase_margin
     - ≥ 55
     - deg
     - configured
     - 64.63
     - 67.47
     - 66.83
     - 61.34
   * - cm_phase_margin
     - ≥ 55
     - deg
     - configured
     - 77.32
     - 76.69
     - 73.29
     - 77.01
   * - supply_tone
     - ≤ 0.5
     - mV
     - schematic
     - 0.1248 (worst of 5)
     -
     -
     -
   * - cm_settle
     - ≤ 200
     - ns
     - schematic
     - 161.8
     - 211.8
     - 236.8
     - 161.8
   * - startup
     - ≥ 95 and ≤ 105
     - %
     - configured
     - 100
     - 100
     - 100
     - 100
   * - noise
     - ≤ 250
     - uV rms
     - schematic
     - 266.1
     - 276.7
     - 229.8
     - 255
   * - power
     - ≤ 5
     - mW
     - schematic
     - 4.061
     -
     -
     -
   * - model_agreement
     - ≤ 0.5
     - mV
     - schematic
     - 0.2345
     - 0.2876
     - 1.641
     - 0.2026
   * - logic_bench
     - ≤ 0
     - checks
     - configured
     - 0
     -
     -
     -
   * - logic_reset
     - ≤ 0
     - outputs
     - configured
     - 0
     -
     -
     -
   * - flow_slack
     - ≥ 0
     - ns
     - configured
     - -0.4996
     -
     -
     -
   * - flow_violations
     - ≤ 0
     - violations
     - configured
     - 0
     -
     -
     -
   * - pipeline_dnl
     - ≤ 0.5
     - LSB
     - schematic
     - 0.1875
     - 0.25
     - 0.1875
     - 0.1875
   * - pipeline_sndr
     - ≥ 62
     - dB
     - schematic
     - 72.67
     - 72.57
     - 72.89
     - 72.76

The ota_phase_margin row is the loop at the row's feedback factor of 1/3. At the
circuit's own feedback factor of 0.26 to 0.28 the same bench reads 147.6 to
246.6 MHz of crossing and 66.8 to 70.8 deg of margin (``doc/recorded.rst``,
clean-clone sign-off of the present revision). The run before it, of commit
cb8f5b7, ended ``SIGNOFF FAIL`` on 30-minute time-outs of the supply_tone and
model benches, which commit 06b384e doubled; the run of commit 2264d4e failed on
two faults mended in commit 17e12e4. ``doc/recorded.rst`` gives both.

Four rows miss. The noise estimate misses 250 uV at three corners (276.7 uV at
slow_1p08V_85C, clean-clone run of commit 06b384e): there the sampled term alone
is about 206 uV and the amplify phase about 185 uV, and four recorded attempts,
the last with another first stage, did not bring it down. The model misses the
transistors by 1.64 mV at slow_1p08V_m40C (0.20 to 0.29 mV at the other corners,
clean-clone run of commit 06b384e), at the ±0.6 V inputs, where a full-scale
step turns the OTA's cascodes off and leaves over 1 mV unsettled at the end of
PHI2; the model's slewing and two-pole settling do not describe that recovery.
The routed logic misses its timing budget by 0.500 ns at the kit's slow library
(1.08 V, 125 C). cm_settle misses 200 ns at both slow corners, 211.85 ns at
slow_1p08V_85C and 236.85 ns at slow_1p08V_m40C (clean-clone run of commit
06b384e), and it fails at fast transistors, 1.32 V and 85 C, a crossing of the
stated supply and temperature ranges where the row binds; ``make crossings``
does not run that corner, so no run of the project's gives a figure there. Each
stands on ``signoff/pending`` with its analysis.

More figures of the earlier clean-clone run of commit 4ad2df1, before the CMFB,
fast start, release tree and loop bench changed, printed by the benches:

.. list-table::
   :header-rows: 1

   * - Figure
     - typ_1p20V_27C
     - slow_1p08V_85C
     - slow_1p08V_m40C
     - fast_1p32V_m40C
   * - loop crossing and margin at the stage's own feedback factor (noise deck:
       voltage injection at the OTA output, which reads the margin high)
     - 155 MHz, 70.6 deg
     - 126 MHz, 72.0 deg
     - 124 MHz, 68.3 deg
     - 191 MHz, 68.7 deg
   * - feedback factor in PHI2, measured
     - 0.262
     - 0.268
     - 0.268
     - 0.253
   * - Cs / Cf / Cp per side, measured (fF)
     - 400 / 200 / 168
     - 439 / 220 / 165
     - 439 / 220 / 166
     - 360 / 180 / 175
   * - sampled and amplify-phase noise, input-referred (uV rms)
     - 200, 172
     - 206, 182
     - 166, 158
     - 188, 168
   * - comparator decision at an input on a level (ns)
     - 0.45
     - 0.78
     - 0.87
     - 0.29
   * - latest DAC select after PHI2 rises (ns)
     - 1.12
     - 1.57
     - 1.65
     - 0.88
   * - output CM at the end of PHI2 under full-scale residues, largest error and drift (mV)
     - 21.2, 20.1
     - 33.9, 35.3
     - 23.8, 33.1
     - 12.2, 18.0
   * - charge taken by one load in PHI2, largest (fC)
     - 184
     - 206
     - 183
     - 162
   * - v(VREFP) − v(VREFN) at the end of PHI2, lowest (mV)
     - 399.94
     - 399.95
     - 399.95
     - 399.94

Power by supply
~~~~~~~~~~~~~~~

At typical, converting at 40 MS/s (power bench, run of commit 4ad2df1): 3.54 mW
from VDDA, 0.51 mW from VDDD and 1.6 uW from the reference pins, 4.05 mW in all
against the 5 mW of the specification.

Plots
~~~~~

The plots below, up to the supply tone, are made from the clean-clone run of
commit 06b384e (extracted OTA core, the other cells schematic): the ramp by ``make
plots``, the others by ``make datasheet-plots``, which names the run folder and
the view of each cell at the foot of each plot.

.. figure:: residue_error.png

   Residue error against the input at each corner (residue bench). Its worst
   point, 1.656 mV at slow_1p08V_m40C, is the +0.6 V input, which follows -0.6 V.

.. figure:: ramp.png

   Output code and residue against the input (ramp bench at typ_1p20V_27C).

.. figure:: loop_gain.png

   The OTA's differential loop gain and phase in PHI2 with the 400 fF load
   (ota_ac bench), with the crossing and the margin of each corner, at the rows'
   feedback factor of 1/3.

.. figure:: noise_budget.png

   Noise budget by group (noise bench). The extraction renames the OTA's
   devices, so its whole share reads as one group.

.. figure:: common_mode.png

   Output common mode at the end of each phase after EN (cm_settle bench, with
   alternating ±0.6 V inputs), with the 30 mV band and the 200 ns line. It misses
   200 ns at both slow corners (Known limits).

.. figure:: supply_tone.png

   The sampled residue, less its mean without the tone, before and during the
   20 mV, 3.125 MHz tone on VDDA (supply_tone bench, five mismatch samples).

.. figure:: ota_core.png

   The drawn OTA core (``make layout-png``). Every part of each MOS active lies
   within 18.70 um of a tie of its well or substrate, against the 20 um of the
   kit's LU.a and LU.b (``layout/latchup.py`` on the drawn GDS, ``make layout``).

The stage model and the pipeline
--------------------------------

``rtl/megra_model.sv`` models one conversion with the equations of the stage: the
sampled kT/C noise 2kT(Cs + Cf + Cp)/Cs², four thresholds with their offsets, the
product logic for bubble correction and the DAC selects, the charge balance of Cs,
Cf and Cp with the OTA's gain (falling towards full swing), the offset, each DAC
level's error and the remainder of the next stage's kick, and settling from the
moment the DAC closes (slewing, then a two-pole loop from the crossing and margin
that the noise deck measures with a voltage injection at the OTA output, which
reads the margin high). The model bench measures every parameter at its corner
from block runs and compares the model with the transistor stage on the residue
bench's 33 inputs (``doc/recorded.rst``, stage model). In the run of commit
4ad2df1 the largest difference was 0.26, 0.24, 1.14 and 0.16 mV (typical, slow
hot, slow cold, fast), and in the run of commit 06b384e 0.235, 0.288, 1.641 and
0.203 mV.

The same bench runs a 12-bit pipeline model around the stage model: a 3.5-bit
first stage whose decision levels are dithered by ±Vref/8, MEGRA, six ideal
1.5-bit stages and a 2-bit flash. With a 262,144-sample ramp and a 65,536-point
sine it gave a largest \|DNL\| of 0.19, 0.25, 0.19 and 0.19 LSB and an SNDR of
72.7, 72.6, 72.9 and 72.8 dB (model figures, run of commit 06b384e). ``make pipeline`` with the typical
parameters of the run of commit 4ad2df1 gave 0.19 LSB and 72.7 dB, and 16.7 LSB
and 38.1 dB with MEGRA's outer comparators taken out under the same dither:
without them the residue leaves ±Vref for about 28 % of the samples.

.. figure:: pipeline_dnl.png

   DNL of the pipeline model (``make pipeline`` with the typical parameters of
   the run of commit 4ad2df1).

.. figure:: pipeline_spectrum.png

   Spectrum of the pipeline model's coherent sine, same run.

Crossings and mismatch
----------------------

These runs are outside CI and were made on commit 02a7944, before this
revision's logic and bridge delays (``doc/recorded.rst``). At the crossings the
residue error was 1.35 mV (fast transistors, 1.08 V, 85 C), 1.07 mV and 0.43 mV,
every other row was met except the noise at the two hot crossings with
best-case capacitors (314.9 and 309.5 uV), and there the settled CM of PHI2 ended
31.3 and 30.5 mV above VCM. With every device's mismatch, 30 samples at
typ_1p20V_27C gave a residue offset sigma of 5.40 mV and a largest residue of
1.0255 Vref at ±0.6 V (5.27 mV and 1.0250 Vref at slow_1p08V_85C), within the
6 mV and 1.05 Vref targets, but the transistors' mismatch alone gave 7.74 mV and
1.0445 Vref. The noise and cm_settle crossings were run again on commit 2264d4e,
and ``signoff/pending`` (crossings) gives their figures.

Planted faults
--------------

Each fault is a patch applied to a copy of the project. In the clean-clone runs
of commits 4ad2df1 and 06b384e signoff caught ``miller_halved`` (ota_phase_margin),
``startup_on_wrong_node`` (startup), ``majority_wrong_neighbour`` (the logic
bench) and, in the drawn core's configuration, ``well_tie_on_vss`` (LVS).
``top_plate_late`` (the MDAC's top-plate switches on the delayed sample clock)
runs only with ``--release``, because it reruns the model bench at every corner;
in a recorded run at typ_1p20V_27C it moved the model's difference from 0.35 to
0.70 mV, past the 0.5 mV limit.

Known limits
------------

Every item below stands on ``signoff/pending`` with its figures:

- noise above 250 uV at typical, slow_1p08V_85C and fast_1p32V_m40C;
- model agreement at slow_1p08V_m40C (1.64 mV);
- the logic's timing at the kit's slow library (−0.500 ns), and a DAC that
  closes up to 1.86 ns into PHI2 against a 1.0 ns budget;
- cm_settle at both slow corners (211.85 and 236.85 ns against 200 ns), and at
  fast transistors, 1.32 V and 85 C, where it fails and no run of the project's
  gives a figure;
- a comparator resolving inside the code register's setup window, which only the
  bound can cause, could leave D and the DAC disagreeing for that conversion;
- the residue offset from the transistors' mismatch alone (7.74 mV sigma against
  6 mV), measured on the schematic only;
- the comparator's decision at 0.1 mV of overdrive (about 1 ns at the slow
  corners against 0.5 ns), the loop's crossing at slow_1p08V_m40C (147.6 MHz
  against 150 MHz), the bias start-up time, and the output CM's error and drift
  under full-scale residues (up to 29.1 mV of error and 43.2 mV of drift at
  slow_1p08V_m40C);
- the OTA's cascodes, which nearly turn off on every ±0.6 V conversion;
- the noise and cm_settle misses at the crossings.
