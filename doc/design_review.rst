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
     - Not built yet (``make mismatch`` comes with the corner work).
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
     - Not built yet: the mismatch run is listed on ``signoff/pending``.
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
       until all four are done.
     - residue bench (full-scale jumps, and -0.6 V then +0.3 V) prints
       ``select_after_done_min_ns``; ``tests/logic``.
