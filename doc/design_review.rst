Design review
=============

The architecture was reviewed before any circuit was drawn, by working concrete cases
through it at the worst corner. Each fault below comes with the case that shows
it, its severity, what changed, and the test or run that covers it in this
repository. Where a cover is not built yet, the table says so, and the part is
on ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Every transient bench in the amplify phase. A load whose far plate floats in
       PHI2 shows the OTA about 0.2 pF instead of 0.6 pF, with no kick from the next
       stage's DAC level.
     - blocks residue_error
     - The bench load is the next stage's sampling network (``benches/lib/nextload.sp``):
       near plate on the output in PHI2 and on a DAC level in PHI1, far plate held
       until PHI2 falls.
     - residue bench prints ``load_charge_max_fc``; the residue order puts +0.6 V
       right after -0.6 V.
   * - R2
     - Overrange at any corner. One source on a shared tap moves only the ladder's
       common mode, because every tap is REFP of one comparator and REFN of another.
     - blocks overrange rows
     - Eight bench sources, one per comparator reference input, +30 mV on REFP and
       -30 mV on REFN, then reversed.
     - overrange bench, inputs 10 mV either side of each moved level.
   * - R3
     - slow_1p08V_m40C, outer comparators. A reference gate at 0.45 V is near
       cut-off, so the level follows the common-mode difference twice over.
     - blocks overrange rows at the cold corner
     - Both comparator pairs must conduct from 0.45 to 0.75 V, and a 30 mV
       common-mode difference may move a level by less than 5 mV.
     - ``make comparator-cm`` (recorded, outside CI); overrange bench at both
       cold corners.
   * - R4
     - Noise at 85 C. Cf and Cp sit on the summing node when the top plate opens, so
       the sampled term is 2kT(Cs + Cf + Cp)/Cs^2, not 2kT/Cs.
     - blocks noise
     - The noise script uses Cs, Cf and Cp. The amplify phase gets at most 140 uV.
     - noise bench prints both terms; ``tests/test_post.py`` checks 193 uV for
       400, 200 and 0 fF at 358.15 K, and that 2kT/Cs is not what it gives.
   * - R5
     - Vin = +-0.6 V at fast_1p32V_m40C. A 20 kOhm ladder draws 22 uA through the
       5 Ohm reference source, which costs 0.45 mV of residue.
     - blocks residue_error
     - The ladder is 8 units of 8.6 kOhm, over 60 kOhm at every corner.
     - residue bench prints ``vref_min_mv`` and the error of each code.
   * - R6
     - ota_ac and noise at every corner. Summing nodes and CMFB sense capacitors
       have no DC path, so the operating point is set by leakage.
     - blocks ota_gain, phase margins, noise
     - Every such node gets a noiseless 1 TOhm resistor to its settled voltage, and
       the benches print the output common mode.
     - ota_ac and noise print ``out_cm_mv`` and give no other figure beyond 30 mV.
   * - R7
     - cm_settle after a long EN low with clocks running. The refresh reference comes
       from a bias that is off, so the sense capacitors start 0.5 V wrong.
     - blocks cm_settle
     - Fast start: the CMFB sense capacitors are charged directly while EN is low
       and for two clocks after it rises (``FAST`` from the logic), refresh
       capacitors at least half the sense capacitance.
     - cm_settle bench, 1 us of EN low, CM error at every PHI2.
   * - R8
     - Vin = +-0.3 V, two of the 33 residue inputs. The input sits exactly on a level
       and the comparator regenerates from a fraction of a millivolt.
     - blocks model_agreement, eats settling time
     - Inputs stay. Comparators decide within 0.5 ns at 0.1 mV of overdrive.
     - residue bench prints ``decision_level_ns``; ``make comparator-cm`` prints the
       decision time at 0.1 mV. The model comparison is not built yet.
   * - R9
     - Logic at slow_1p08V_85C takes about 0.55 ns, and 50 ps bridges would let the
       benches close the DAC earlier than silicon.
     - hides lost settling margin
     - PHI2 gating in the MDAC's transistor drivers. Bridges carry 0.8 ns in all
       (0.3 ns in, 0.4 ns logic, 0.1 ns edge out).
     - residue bench prints ``dac_delay_max_ns``. Flow slack is not built yet.
   * - R10
     - Residue at slow_1p08V_85C, Vin = +-0.6 V. Worst-case passives cut beta times
       GBW, and two-pole settling at 60 degrees needs 8 time constants.
     - blocks residue_error below about 59 degrees
     - OTA sized for beta times GBW of at least 150 MHz at the slow hot corner, PM
       65 to 70 degrees.
     - ota_ac prints ``ugf_mhz`` at every corner. The stretched-PHI2 run is not
       built yet.
   * - R11
     - Residue error under mismatch. The OTA offset reaches the residue as Vos/beta
       and the capacitor ratio adds 0.3 mV sigma at full scale.
     - margin outside CI
     - The row stays nominal. The spreads are recorded by a 30-sample run.
     - ``make mismatch`` at typ_1p20V_27C on the schematic of commit 02a7944: 5.40 mV
       offset sigma and 1.0255 Vref at +-0.6 V over 30 samples, and 5.27 mV and 1.0250
       Vref at slow_1p08V_85C (``doc/recorded.rst``, mismatch).
   * - R12
     - Whole sign-off run. About 1,100 conversions at 10 CPU seconds each.
     - CI time
     - Short no-tone reference, 32-conversion ramp, faults on short benches.
     - Every deck prints its ngspice analysis time; ``make ci-time`` sums them and
       projects the CI time.
   * - R13
     - Every late decision. The SR latch and the logic still hold the previous code
       when PHI2 rises, so the old code's DAC switch closes first.
     - blocks residue_error at slow corners and at +-0.3 V
     - Selects are cleared until every comparator reports a decision (see S4).
     - residue bench prints ``select_after_done_min_ns``; ``tests/logic`` checks that
       no select is high before all four comparators are done.

Second review
-------------

These cases were found by reading the architecture and the specification.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Vin = +0.6 V, D = 2, ideal residue exactly +Vref. An OTA offset reaches the
       residue times 1/beta, and past 20 mV there (2 sigma of the 10 mV first budgeted) the
       residue leaves 1.05 Vref where no redundancy is left.
     - corrupts later stages on about 1 part in 22
     - Target an OTA offset of at most 6 mV sigma at the residue (about 1.8 mV at the
       input), and hold +-0.6 V inputs to 1.05 Vref in the mismatch run.
     - ``make mismatch`` at commit 02a7944: 5.40 mV over 30 samples with every device,
       but 7.74 mV over 30 samples with the transistors alone, so the target is taken
       as missed. Listed on ``signoff/pending`` (``mismatch``).
   * - S2
     - Residue -0.4 V followed by +0.4 V. Shorting only the OTA outputs in PHI1
       leaves the previous residue on the Miller capacitors, and rising inputs hide
       it because the residue then changes by 75 mV at a time.
     - hides slow settling
     - The OTA also shorts its first-stage outputs while PHI1 is high. The residue
       inputs alternate between the two ends of the range.
     - residue bench order.
   * - S3
     - The far plate of the bench load floats in PHI1, so the load keeps the old
       residue instead of the DAC level and the kick of R1 never comes.
     - hides the load kick
     - The far-plate switch closes again in PHI1, once the near plate has left the
       output, and opens when PHI2 falls.
     - residue bench prints ``load_charge_max_fc``.
   * - S4
     - Vin from +0.6 V to -0.6 V. The SR latches hold 1111 when PHI1D falls, and the
       new decision comes later, so clearing the selects only while PHI1D is high
       lets the old code reach the DAC.
     - blocks residue_error
     - Every comparator has a DONE output, and the logic keeps the selects cleared
       until the release, which comes with all four DONE outputs or with the bound
       of L3, whichever is first.
     - residue bench (full-scale jumps, and -0.6 V then +0.3 V) prints
       ``select_after_done_min_ns``; ``tests/logic``.

Review of the first transistor stage
------------------------------------

The first whole stage was read as netlists and waveforms on the schematic. Its noise
and its common-mode start were taken apart device by device, and the residue bench
was run again with saved waveforms. L1 to L6 are what that showed, and L7 to L9 were
found in the fixes when they were read once more.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Noise at every corner. The script added a fixed 70 fF to the summing node and
       fixed Cs and Cf, while the 180/0.3 um input pair alone put about 450 fF there
       in PHI1. The honest estimate was 316 to 345 uV, and beta in PHI2 was 0.20 to
       0.22 rather than 1/3.
     - blocks noise
     - The noise deck measures Cs, Cf and Cp at its own corner, Cp with antiphase
       currents into both summing nodes, and beta in PHI2 with a loop-break source.
       The input pair went to 60/0.25 um, the cascodes to 368/0.25 um so that the
       folding sources leave triode, Cc to 1.06 pF, and the MDAC's PHI2 switches were
       widened. The row is still missed, on the extracted core at three corners
       since the sinks were widened for slewing (L4), and stands on
       ``signoff/pending`` with its attempts in ``doc/recorded.rst``.
     - noise bench prints ``cs_ff``, ``cf_ff``, ``cp_ff``, ``beta`` and the share of
       each device group; ``tests/test_noise.py`` checks the arithmetic with a given
       Cp and that the figure moves with Cp.
   * - L2
     - cm_settle at every corner, 224 to 399 ns. The start-up device stayed on until
       VBN was charged, so the core overshot to 5 to 7 times its current and the bias
       lines recovered with a 60 ns time constant while the OTA sat saturated. The
       settled CM stood 27 mV off at slow_1p08V_m40C, and drifted under full-scale
       inputs.
     - blocks cm_settle
     - A weak start-up device (0.3/2 um) releases before the core overshoots
       (16 % at most), copies of each bias line's feed and diode charge the lines
       for the first 85 to about 110 ns after EN, and a CM error amplifier in the CMFB
       raises the refresh level by about 2 mV per mV of output CM error. It is two
       pairs, each with its own tail, because one shared tail read a full-scale
       swing as CM error (``doc/failures.rst``). The
       cm_settle record starts after 50 ns of EN low, which leaves the CMFB in the
       same state as 1 us did (within 2.2 mV, checked once at slow_1p08V_m40C).
     - cm_settle at every corner prints ``settle_ns`` and the settled CM error;
       the residue bench prints ``cm_drift_mv`` under its full-scale inputs, which
       still drift (``cm_drift`` on ``signoff/pending``); startup at every corner.
   * - L3
     - An input balanced on a comparator's real trip point. The selects waited for
       all four DONE outputs with no bound, so the bottom plates could float through
       PHI2 and leave the residue near 0 instead of +-0.2 V.
     - corrupts the conversion
     - A fifth comparator of the same cell, fed about 23 mV of overdrive from an
       rppd divider and followed by five loaded inverters, makes the bound. The
       release cell fires REL on all four DONE outputs or the bound, whichever
       comes first, and the logic's one code register captures the corrected code
       on REL.
     - ``tests/logic`` with a DONE that never rises; ``make trip`` bisects the input
       onto a trip point at both slow corners.
   * - L4
     - Residue at slow_1p08V_85C. The next stage's kick took the output 0.25 V the
       wrong way before the DAC closed 1.4 ns into PHI2, and the static error was
       reached only about 10 ns into the 11.9 ns phase.
     - degrades margin
     - The comparator's digital path was shortened and its inner nodes are
       equalized during reset. The DAC still closes 1.4 to 1.5 ns into PHI2 at the
       slow corners, against the plan's 1.0 ns, and the decision target of 0.5 ns at
       0.1 mV is missed at the slow corners (``comparator_decision`` on
       ``signoff/pending``). On the extracted core a full-scale step cut a folding
       cascode off at slow_1p08V_m40C, so the sinks and lower cascodes now carry
       0.35 of the tail's current instead of 0.23, at a cost of about 6 uV of noise
       (L1).
     - ``make stretched`` runs the residue bench at slow_1p08V_85C with PHI2 10 ns
       longer (R10).
   * - L5
     - Every run at 85 C. The kit's rppd model printed 'voltage is greater than
       specified by vmax' for resistors in the comparators and the ladder.
     - unknown until read
     - None needed. rppd is the kit's r3_cmc Verilog-A model, which warns when
       an end node sits more than vmax from the body. The model card leaves vmax at
       its default of 9.9 GV, so only unconverged Newton iterates of an operating
       point reach it. With vmax at 1e20 the warning goes and the operating point is
       the same.
     - A note here. Every warning seen came before the initial transient
       solution, and none at an accepted time point.
   * - L6
     - The whole sign-off took 27 of its 30 minutes before the drawn core, the faults
       and the model bench.
     - CI time
     - cm_settle holds EN low for 50 ns instead of 1 us, whole-stage benches warm
       up for 200 ns instead of 225 ns, and the power bench averages two rounds of
       the five codes instead of four. Both planted circuit faults rerun only
       ota_ac or startup.
     - Every deck prints ``cpu_s``; ``make ci-time`` sums them.
   * - L7
     - Noise at 85 C with best-case capacitors (a crossing). Cs and Cf fall by 10 %,
       so with Cp = 130 fF the sampled term alone is about 227 uV and leaves about
       105 uV for the amplify phase. The terms outside the OTA's first stage were
       already about 130 uV.
     - blocks noise at that crossing
     - Each amplify-phase group has its own line in the noise bench, with its own
       lever. The row misses at 85 C with best-case capacitors, and that
       figure is recorded.
     - ``make crossings`` runs the noise bench at slow_1p08V_85C_bcs.
   * - L8
     - A comparator that decides after the bound. With the selects frozen at the
       bound and D registered on the last DONE, D and the DAC would disagree, and a
       bound earlier than the slowest ordinary decision would convert with the SR
       latches' stale bits.
     - corrupts the conversion
     - One register, clocked by the release, holds the corrected code for both the
       selects and D. The bound sits 0.16 to 0.31 ns after the slowest
       ordinary decision at 0.1 mV, and ARM, two inverters after REL, enables the
       selects once the register has settled.
     - ``tests/logic`` with a DONE that rises after the bound with Q opposite to
       its held bit; ``make trip``; the overrange bench.
   * - L9
     - Settled output CM at slow_1p08V_m40C. With the refresh capacitors charged to
       VCM and VCTRL, the settled error is exactly CMC - VCTRL, which the SC loop
       cannot divide.
     - blocks cm_settle
     - The CM error amplifier closes a slow loop around the refresh level, so
       the end-of-PHI1 error no longer depends on how well a replica predicts CMC.
     - cm_settle prints the settled CM error and CMC - VCTRL at every corner;
       ota_ac prints CMC and VCTRL at its operating point.

Timing of the routed logic
--------------------------

The logic was taken through the kit's OpenROAD flow at its slow and fast
libraries, and the routed timing was read path by path against the timing budget.
Two cases came out, and both changed the logic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Every conversion at the slow library. ARM reached the selects in 0.73 ns
       after the release, and the code register's new value in 1.22 ns, so the
       previous conversion's select was up for about 0.4 ns and a DAC switch
       closed on the old code. d_cosim drops a pulse shorter than its delay, so no
       co-simulation showed it.
     - corrupts the conversion
     - The code is decoded ahead of one register that captures the six selects
       and D + 2 on the release. PHI1 clears the select half, so a select can only
       rise from 0 to the code of this release. ARM is no longer used.
     - ``make flow`` (release to select is one timed path); the logic bench's
       checks that no select is up before the release.
   * - T2
     - Release to select at the slow library: 1.22 ns against the 0.75 ns that
       the 0.8 ns logic budget leaves after the release. The clock tree,
       clock-to-Q and the decode all sat after the release.
     - degrades settling; blocks flow_slack
     - Decode ahead of the register (T1), and a clock tree of delay gates, so the
       decode has settled when the release reaches the register: 1.01 ns. The
       routed timing later showed the register's D pins 0.06 ns short of setup at
       the slow library, so the tree now uses the longer delay gates, 1.18 ns (1.21 ns with the longer fast-start counter)
       (D3). At the slow library decode, setup and clock-to-Q of any edge
       register on the release exceed the budget, so flow_slack stays open.
     - flow_slack; the residue bench at both slow corners with the flow's bridge
       delays.
   * - T3
     - A comparator that resolves inside the register's setup and hold window,
       which only a decision at the bound can cause. The selects and D + 2 sit in
       separate flip-flops, so for that conversion they could disagree, where the
       earlier logic derived both from four flip-flops.
     - degrades a rare conversion
     - None yet. Listed as ``select_window`` on ``signoff/pending``.
     - no run has shown it

Review of the drawn core
------------------------

The stage with its OTA core drawn and extracted was read as netlists and
waveforms: a clean clone's sign-off run, the noise bench split by device group,
the loop bench at the specification's feedback factor, and the residue bench at
slow_1p08V_m40C with the OTA's inner nodes saved. D1 to D7 came out of that
reading, and D8 to D10 from reading the fixes once more.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - ota_gain and both phase margins at every corner. The loop bench closed the
       loop with the circuit's 400 fF of Cs, so it ran at beta 0.25 to 0.27, not
       the 1/3 of the rows. With the bench's Cs cut to about 232 fF the phase
       margin read 60.4 deg at fast_1p32V_m40C against the 65.7 deg printed.
     - misstates the margin of a locked row
     - The deck measures Cf and the summing-node capacitance at its corner, sets
       an ideal bench Cs for beta = 1/3, and checks beta on the loop's own
       transfer. Beyond 2 % from 1/3 it prints no loop figures. The circuit's own
       beta, crossing and margin print beside them (``real_beta``,
       ``real_ugf_mhz``, ``real_phase_margin_deg``).
     - ota_ac at every corner, in both configurations: ``loop_beta`` 0.3322 to
       0.3329, phase margin 60.6 to 68.1 deg on the extracted core.
   * - D2
     - cm_settle and the residue in operation. The cm_settle bench held +0.2 V at
       the input, so the outputs never swung. Under the residue bench's
       alternating full-scale inputs the output CM at the end of PHI2 sat up to
       33.9 mV from VCM at slow_1p08V_85C and 49.5 mV at a crossing.
     - blocks cm_settle in operation
     - Measured first: the CM error amplifier's gain halved at about 60 mV of
       swing a side, so it read the CM only in PHI1, where the outputs are
       reset; the refresh level came from a replica 30 mV off; the second
       stage's square law moved the needed CMC by 0.016 mV only. The CMFB now
       averages the outputs through two 100 kOhm rppd resistors onto CMS for the
       error amplifier, and the refresh capacitors sample VCM - VCTRL at the end
       of PHI2. The fast start lasts four clocks with the
       amplifier off. Once settled, every end of PHI2 stays within 30 mV at the
       four corners, but the start still misses 200 ns at both slow corners,
       where the bias lines come up late; listed on ``signoff/pending``.
     - cm_settle at every corner with alternating ±0.6 V inputs from EN; the
       residue bench's ``cm_error_max_mv`` and ``cm_drift_mv``
   * - D3
     - The first full-scale conversion of the residue bench at slow_1p08V_m40C.
       The Cs bottom plates float until the DAC closes 1.5 ns into PHI2, while
       the next stage's kick takes the output 0.19 V the wrong way. The OTA then
       slews 90 mV past its target and creeps back, still 1.6 mV off at 11 ns.
       The summing nodes leave virtual ground by 155 mV.
     - degrades margin; the noise repair depends on it
     - The path from PHI1D to the selects was timed piece by piece at
       slow_1p08V_m40C: PHI1D 0.25 ns after PHI1 falls, the comparator 0.46 ns,
       the release cell 0.09 ns, then the logic. No decode or register cell
       shortened the logic (``doc/failures.rst``), and the routed timing showed
       that the code register's D pins missed setup by 0.06 ns at the slow
       library, so the release tree now uses the longer delay gates and release
       to select is 1.21 ns instead of 1.01 ns. A trial with 0.76 ns gave
       0.38 mV less residue error at slow_1p08V_m40C, which a register of the raw
       comparator bits with a monotone decode behind it could reach (not built).
       The first stage's part is D8.
     - residue bench ``dac_delay_max_ns`` at every corner; ``make stretched`` at
       both slow corners for the settling share; ``dac_timing`` and
       ``flow_slack`` on ``signoff/pending``
   * - D4
     - Noise on the extracted core. The extraction renumbers every device, so the
       noise bench's groups read 92 to 97 % "ota_other" on the signed-off view.
     - hides the noise budget
     - Groups come from each device's terminal nets in the deck that ran, a table
       of rules in ``benches/post/noise.py``. A device of the OTA that fits no
       rule stops the script.
     - noise bench at every corner; ``tests/test_noise.py`` and
       ``tests/test_netlist.py`` with an extracted and a schematic case.
   * - D5
     - Noise at three of four corners after three attempts (274.4 uV at
       slow_1p08V_85C, 263.5 at typical, 252.4 at fast_1p32V_m40C). The first
       stage's current sources made 2.5 times the input pair's noise, because the
       top sources carry the pair's current plus the cascode current in the 0.43
       to 0.49 V between VDDA and the second stage's gate.
     - blocks noise
     - A fourth attempt changed the first stage. An NMOS pair with its CM control
       in a share of the tail read 282.5 uV at slow_1p08V_85C on the schematic,
       and a PMOS pair folding into NMOS sinks 321.0 uV, against 275.3 uV for the
       drawn stage. Neither was taken, and the row stays on ``signoff/pending``
       with its best figures.
     - noise bench at every corner with each group's share; the fourth attempt in
       ``doc/recorded.rst``
   * - D6
     - Residue offset under mismatch. With the transistors' mismatch alone the
       offset sigma was 7.74 mV (30 samples at typical, schematic) against 6 mV,
       and the 60/0.25 um pair accounts for about 5.3 mV of it.
     - degrades yield at the range ends
     - The target stands. The kit's threshold figures give 5.57 mV at the residue
       for the drawn stage and 4.14 mV for the PMOS pair that lost on noise. No
       mismatch run used the extracted core, because 30 samples of the residue
       bench take about 15,000 CPU seconds.
     - ``make mismatch`` (schematic); the ``mismatch`` row of ``signoff/pending``
   * - D7
     - Every whole-stage bench shunts each node by 1 GOhm, because the operating
       point with the extracted core does not converge at slow_1p08V_m40C without
       it. Its effect on the CMFB's capacitors and the bias start was not known.
     - unknown until measured
     - Measured once at typ_1p20V_27C: no residue moved by more than 5 uV and no
       CM reading of cm_settle by more than 2.1 mV, so the shunt stays.
     - a recorded run, ``doc/recorded.rst``
   * - D8
     - A full-scale residue at the slow corners. The DAC step moves the summing
       nodes by about 0.15 V, and the pair steers most of its half current into
       one folding node. The residue bench now shows the cascodes at 0.87 uA of
       209 uA at slow_1p08V_m40C and 60.7 of 375 uA at slow_1p08V_85C.
     - degrades settling and the CM in operation
     - A resizing with a smaller tail and sinks at 1.4 to 1.5 times the tail's
       half held the cascodes at 35 % or more of their current, but cost 9.4 uV
       of noise and 0.5 mV of residue error at slow_1p08V_m40C on the extracted
       core. The drawn sizes stay, and the item is listed.
     - residue bench ``cascode_min_ua`` at every corner; ``cascode`` on
       ``signoff/pending``
   * - D9
     - cm_settle's reading under full-scale inputs. Read on the continuous
       waveform the CM never stays inside 30 mV, because every PHI2 carries an
       in-phase bump of up to 70 mV (slow_1p08V_m40C), while the next stage
       samples at the end of PHI2. A planted fault on a 15-conversion bench would
       rerun it at every corner.
     - blocks cm_settle by its reading; CI time
     - The bench keeps the sampled reading: the first end of a phase after which
       every later end of a phase is within 30 mV, with EN rising with PHI1 at
       the start of the third conversion. It prints the worst end of PHI2 after
       that (``cm_error_phase2_worst_mv``) and the largest excursion inside PHI2
       (``cm_excursion_phase2_mv``). No planted fault runs on it.
     - cm_settle at every corner; ``tests/test_cm_settle.py``
   * - D10
     - Noise at slow transistors, 1.08 V and 85 C with best-case passives (a
       crossing). The sampled term is about 232 uV there, which leaves 93 uV for
       the amplify phase, while the terms outside the first stage (second stage,
       Rz, PHI2 switches) make about 95 uV and the input pair alone about 94 uV.
     - blocks noise at that crossing for any first stage
     - None within 5 mW. The crossing stays listed with this arithmetic. The
       fourth attempt aimed at slow_1p08V_85C with Cp at or below 165 fF.
     - ``make crossings``; the ``crossings`` row of ``signoff/pending``
   * - D11
     - README and datasheet tables from commit 4ad2df1 read better than this
       revision, cm_settle was left out of the misses, and the noise deck's
       voltage-only loop reads high.
     - misleads readers
     - Present figures added, loop row qualified.
     - the documents
