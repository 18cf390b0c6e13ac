Recorded runs
=============

These runs stay outside CI because they take long or only serve one block. Each
is a ``make`` target, and the figures below come from the schematic netlists of
this revision. Runs that missed a target are listed with the miss.

Comparator
----------

``make comparator-cm`` runs ``benches/comparator.sp`` on one comparator, the
real ladder and the bound replica with its release cell at slow_1p08V_m40C. It
finds the trip point of the +0.3 V level, measures the decision time at 0.1 mV of
overdrive and the bound, and finds the trip point again with the input common mode
at 0.57 V and 0.63 V while the taps stay put (R3). The memory figure is the shift
of the trip point when the previous decision went the other way. The typical
column comes from the same bench with ``--corner typ_1p20V_27C``.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_1p08V_m40C
     - typ_1p20V_27C
     - Target
   * - decision time, PHI1D falling to DONE rising (``decision_ns``)
     - 1.014 ns
     - 0.523 ns
     - 0.5 ns, missed, listed as ``comparator_decision``
   * - bound after PHI1D falls (``bound_ns``)
     - 1.176 ns
     - 0.756 ns
     - after the decision
   * - level shift over +-30 mV of common mode (``level_shift_mv``)
     - 3.19 mV
     - 1.34 mV
     - below 5 mV, met
   * - memory of the previous decision (``memory_uv``)
     - 2 uV
     - 7 uV
     -
   * - DONE after Q (``done_margin_ns``)
     - 0.063 ns
     - 0.039 ns
     - above 0, met
   * - kickback on INP (``kickback_mv``)
     - 2.55 mV
     - 4.31 mV
     -
   * - power of one comparator (``power_uw``)
     - 30.2 uW
     - 45.0 uW
     -
   * - replica and release cell (``bound_power_uw``)
     - 39.7 uW
     - 57.5 uW
     -

Both pairs stay in conduction at the outer levels because each comparator has a
static preamplifier whose pairs (INP with REFP, REFN with INN) each have their own
long, degenerated current-source tail, with no clock device in series. The offset
estimate from the pair areas is 4.3 mV sigma. The latch regenerates near 0.5 V,
where both of its devices sit at threshold at the slow corners, and every variant
of its sizes stayed between 1.01 and 1.21 ns there (``doc/failures.rst``).

The bench takes about 1,370 CPU seconds a corner, so it was run at these two
corners only. The decision time at slow_1p08V_85C (0.899 ns) and
fast_1p32V_m40C (0.338 ns) comes from a plain ngspice deck outside the repository
with ideal 0.75 and 0.45 V references, and is not a recorded run.

MDAC sampling
-------------

``make mdac-sample`` runs ``benches/mdac_sample.sp`` on the MDAC cell alone at
every corner, with the summing nodes and outputs held by the bench.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ_1p20V_27C
     - slow_1p08V_85C
     - slow_1p08V_m40C
     - fast_1p32V_m40C
     - Target
   * - sampling time constant, worst plate (``sample_tau_ns``)
     - 0.25 ns
     - 0.37 ns
     - 0.52 ns
     - 0.22 ns
     - 1 ns at 1.08 V, met
   * - PHI1D after PHI1, later edge (``phi1d_delay_ps``)
     - 164 ps
     - 244 ps
     - 244 ps
     - 117 ps
     - 120 to 200 ps at typical, 80 ps at least when fast, met
   * - DAC plate from 0.3 V to VREFP within 0.1 mV (``dac_settle_ns``)
     - 1.35 ns
     - 1.72 ns
     - 1.86 ns
     - 1.05 ns
     - about 3 ns, met
   * - summing node at the end of PHI1 (``sum_node_error_uv``)
     - 0.01 uV
     - 0.02 uV
     - 0.005 uV
     - 0.01 uV
     - settled, met
   * - drivers and delay chain at 40 MHz (``power_uw``)
     - 200 uW
     - 155 uW
     - 156 uW
     - 255 uW
     - 400 uW at typical, met

The MDAC's share of the residue error (charge injection and feedthrough) is not
measured on its own here. The residue bench measures the whole stage, where the
largest error at any corner is 0.40 mV.

Noise attempts
--------------

The noise row misses 250 uV at two corners on the schematic. Each attempt below was
measured with the noise bench (``signoff sim signoff/megra.toml noise``) at the
named corners, with the capacitances that the deck measures at its own corner.
The figures are input-referred, in uV rms, and the first stage with the old
180/0.3 um pair read 317.5 uV at slow_1p08V_85C on the same bench.

.. list-table::
   :header-rows: 1

   * - Attempt
     - slow_1p08V_85C
     - typ_1p20V_27C
     - slow_1p08V_m40C
     - fast_1p32V_m40C
     - Outcome
   * - Input pair 60/0.25 um (from 180/0.3), tail 220/1 um
     - 296.2
     - 280.6
     - 263.7
     - 266.9
     - adopted. Pairs from 48/0.3 to 90/0.15 um gave 293 to 297 uV at
       slow_1p08V_85C, and 120/0.2 um gave 286.7 uV with 290 fF of Cp.
   * - Cascode branches at 150 uA, M4 221/0.25 um, Cc 0.98 pF, 0.1 pF across the
       outputs, wider PHI2 switches in the MDAC
     - 265.3
     - 255.4
     - 223.2
     - 244.5
     - dropped: residue error 1.83 mV at slow_1p08V_m40C from slewing
   * - Cascodes M4 368/0.25 um so that M3 leaves triode, Cc 1.06 pF, DAC zero-level
       switches 160 um and Cf switches 240 um with their drivers, summing-node
       PMOS switch halved
     - 270.2
     - 259.1
     - 227.4
     - 247.1
     - adopted
   * - As above with a 1.3 mA tail, 300 uA cascodes, the CM path scaled by 1.3 and
       Cc 1.27 pF
     - 266.5
     - 255.9
     - 224.3
     - 245.3
     - dropped: 3.7 uV less for about 0.5 mW more, residue error 1.06 mV at
       slow_1p08V_m40C

At slow_1p08V_85C the sampled term alone is about 206 uV (Cs 439 fF, Cf 220 fF
and Cp 168 fF at that corner), so the amplify phase would have to come down to
about 142 uV, a further 35 % cut in its variance. The first stage carries about
70 % of what is left. Its noise falls as 1/Cc, while Cc is held by the loop's
crossing of at least 150 MHz at slow_1p08V_m40C, and slewing at that corner sets a
floor on the branch currents. More tail current raises the gm of the current
sources with the pair's, and the second stage with Rz (about 22 %) integrates to
about kT over the output load, so more gm2 barely moves it.

Fourth attempt: another first stage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The fourth attempt changed the first stage rather than its sizes, and two
candidates were compared with the drawn stage at slow_1p08V_85C. Each ran with
``signoff sim`` on a configuration of the schematic netlists, with the candidate's
``ota.sch`` and ``bias.sch`` on top of commit 64f3b0d. Neither candidate was kept
in the repository.

- Candidate A keeps the NMOS pair. CM control moves into a share of the tail
  (a tail device on its own gate, set from CMC), the top sources M3 run on a local
  bias at 0.32 V of overdrive, and the cascodes carry 1.3 times the pair's half
  current, so that the pair can never turn one off.
- Candidate B is a 120/0.25 um PMOS pair folding into NMOS sinks, which puts the
  large folding current below the second stage's gate.

.. list-table:: First stages at slow_1p08V_85C, schematic
   :header-rows: 1

   * - Figure
     - Drawn stage
     - A, NMOS pair, CM in the tail
     - B, PMOS pair
   * - noise total, sampled, amplify phase (uV)
     - 275.3, 205.1, 183.6
     - 282.5, 204.7, 194.6
     - 321.0, 223.5, 230.5
   * - Cp, beta
     - 162.0 fF, 0.269
     - 159.0 fF, 0.269
     - 315.8 fF, 0.224
   * - largest shares of the amplify phase
     - top sources 27.1 %, pair 20.8 %, second stage 14.5 %, sinks 11.7 %, CM
       sources 9.2 %
     - top sources 33.2 %, pair 19.0 %, second stage 18.0 %, sinks 15.3 %
     - pair 32.4 %, sinks 24.2 %, top sources 24.0 %, second stage 9.9 %
   * - gm1, pair half current, cascode current
     - 5.86 mS, 529 uA, 384 uA
     - 5.81 mS, 518 uA, 660 uA
     - 4.68 mS, 491 uA, 531 uA
   * - ota_ac gain, margin, crossing (beta of the circuit)
     - 69.9 dB, 74.9 deg, 155 MHz
     - 70.1 dB, 75.3 deg, 159 MHz
     - 67.8 dB, 73.5 deg, 113 MHz
   * - offset sigma at the residue, from the kit's threshold figures
     - 5.57 mV
     - 5.61 mV
     - 4.14 mV
   * - power at typ_1p20V_27C
     - 4.05 mW (power bench)
     - about 4.75 mW (supply current of the noise deck's operating point)
     - about 4.35 mW (the same)

The offset column adds each device's threshold sigma (3.9 mV um/sqrt(WL) for
sg13_lv_nmos, 2.2 for sg13_lv_pmos) referred to the input by its gm over gm1,
root-sum-square, times sqrt(2) for the two sides and divided by beta. For A the
pair gives 1.007 mV a side, M3 0.137 mV and the sinks 0.325 mV, so 1.067 mV a
side, 1.51 mV at the input and 5.61 mV at the residue.

B loses on noise. Its pair puts twice the gate capacitance on the summing node,
which raises the sampled term and lowers beta, and in this kit the PMOS drain
noise measured 1.5 to 1.9 times its gm against 0.8 to 0.9 for the NMOS. A with
its CM control in the tail and M3 still on VBP read 275.4 uV, no gain, because the
CM sources' current moved into M3. Raising the cascode current to the 1.3 times
the pair's half current that a full-scale step needs then cost about 7 uV, so A
ends above the drawn stage.

A was brought to the four corners on the schematic. It converted at three, with
0.33 to 0.62 mV of residue error, but its local M3 bias has no start-up boost:
at slow_1p08V_m40C the first conversion after EN was 8.38 mV off and cm_settle
gave no figure, and at slow_1p08V_85C cm_settle read 211.85 ns against 200. Its
noise was 271.3, 282.5, 234.2 and 260.3 uV (typical, slow hot, slow cold, fast).
The drawn first stage stays. The noise row stands on ``signoff/pending`` with
its best figures, those of the drawn stage, after four attempts.

The noise deck's own loop, with the real MDAC, crossed about 20 % below ota_ac
at the circuit's feedback factor in these runs (130 against 155 MHz for the drawn
stage at slow_1p08V_85C).

Cascode current for full-scale steps
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The residue bench prints the smallest cascode current in PHI2
(``cascode_min_ua``) and its settled value (``cascode_end_min_ua``). On the drawn
core the cascodes M4P and M4N nearly turn off at every ±0.6 V conversion: 0.87 uA
of a settled 209 uA at slow_1p08V_m40C, 60.7 of 375 uA at slow_1p08V_85C and
24.8 of 381 uA at typ_1p20V_27C (``signoff sim signoff/megra.toml residue`` on the
benches of commit 0ec3a87). The sinks carry only 0.67 to 0.73 of the tail's half
current, and the 0.15 V DAC step steers nearly all of that half into one folding
node.

One resizing kept the topology and every name: the tail 180/1 um instead of 220/1
(0.90 mA at typical), the sinks M6 133.33/1 um and cascodes M5 245.33/1 um (672 uA
a side at typical, 1.4 to 1.5 times the tail's half), M4 626.6/0.25 um so that FP
stays where it was, M3 with 90 fingers for the CM centring, and Cc 1.15 pF. It ran
on the schematic with ``signoff sim`` and a configuration of the schematic
netlists, on commit 0ec3a87 with that ``ota.sch``.

.. list-table:: Drawn sizes, then the resized stage, schematic
   :header-rows: 1

   * - Figure
     - typ_1p20V_27C
     - slow_1p08V_85C
     - slow_1p08V_m40C
     - fast_1p32V_m40C
   * - smallest cascode current in PHI2, of its settled value (uA)
     - not run, 312 of 670
     - 70 of 381, 346 of 653
     - 1.2 of 216, 131 of 374
     - not run, 263 of 657
   * - residue error (mV)
     - not run, 0.42
     - 0.375, 0.468
     - 0.318, 0.391
     - not run, 0.436
   * - ota_ac gain at beta = 1/3 (dB)
     - 72.0, 69.3
     - 69.8, 66.9
     - 74.1, 71.3
     - 73.8, 71.2
   * - noise (uV)
     - 264.2, 273.1
     - 275.3, 284.7
     - 229.6, 236.6
     - 253.5, 260.7

Power at typical rose from 4.12 to 4.56 mW, and the loop at the circuit's own
feedback factor crossed at 130.4 and 133.8 MHz at the slow corners (150.1 and
155.1 MHz before). On the extracted core the residue error at slow_1p08V_m40C
rose from 1.23 to 1.785 mV (1.923 mV with Cc left at 1.06 pF), with the cascode
at 124 of 365 uA. With the longer release tree of commit 848eee0, which closes
the DAC 0.17 ns later, the drawn core already reads 1.654 mV there, so the
resized stage would leave the main row about 0.1 mV from its 2 mV limit. The
drawn sizes stay, and the cascodes still turn off at full scale (``cascode`` on
``signoff/pending``).

Crossings
---------

``make -j4 crossings`` runs each block's shortest bench and the whole stage's
residue bench once at the three crossings that the locked corners leave out
(``benches/crossings.toml``, which adds these corners to the locked ones). Every
figure is from the schematic. These runs, and the trip and stretched runs below,
were made one commit before the SR latches got their ``.ic`` and the AC and noise
decks their 1 GOhm shunt (they had 10 GOhm), so the ota_ac and noise figures here
can differ from a rerun by the amounts given in ``doc/failures.rst``. Rows marked missed
were mended in the bias cell and the CMFB as described below, except the noise.

.. list-table::
   :header-rows: 1

   * - Figure
     - fast_1p08V_85C (bcs passives)
     - slow_1p08V_85C_bcs
     - fast_1p32V_m40C_wcs
   * - residue error (``residue.error_max_mv``, at most 2)
     - 1.904 mV
     - 0.376 mV
     - 0.233 mV
   * - OTA gain (``ota_ac.dc_gain_db``, at least 62)
     - 60.9 dB, missed
     - 71.8 dB
     - 79.8 dB
   * - phase margin (``ota_ac.phase_margin_deg``, at least 55)
     - 70.4 deg
     - 69.3 deg
     - 76.1 deg
   * - CM phase margin (``ota_ac.cm_phase_margin_deg``, at least 55)
     - 20.6 deg, missed
     - 56.3 deg
     - 75.4 deg
   * - loop unity-gain frequency (``ota_ac.ugf_mhz``)
     - 211 MHz
     - 209 MHz
     - 205 MHz
   * - CM settling (``cm_settle.settle_ns``, at most 200)
     - 286.9 ns, missed
     - 161.9 ns
     - 224.4 ns, missed
   * - noise (``noise.input_uv``, at most 250)
     - 306.1 uV, missed
     - 304.5 uV, missed
     - 216.3 uV
   * - sampled term, Cs and Cp (``noise``)
     - 235.2 uV, 360 and 186 fF
     - 233.1 uV, 360 and 173 fF
     - 167.0 uV, 439 and 184 fF
   * - start-up current (``startup.current_pct``, 95 to 105)
     - 100 %
     - 100 %
     - 100 %
   * - comparator decision at 0.1 mV (``comparator.decision_ns``)
     - 0.538 ns
     - 0.886 ns
     - 0.338 ns
   * - bound after PHI1D (``comparator.bound_ns``)
     - 0.781 ns
     - 1.197 ns
     - 0.508 ns
   * - sampling time constant (``mdac_sample.sample_tau_ns``, 1 ns at most)
     - 0.24 ns
     - 0.35 ns
     - 0.31 ns

Fast transistors at 1.08 V and 85 C are the weak crossing. The OTA loses gain
there, the CM loop has little margin left, and the residue error comes to within
0.1 mV of its limit. The noise misses at both hot crossings with best-case
capacitors, where the sampled term alone is about 235 uV.

The fast and hot crossing
~~~~~~~~~~~~~~~~~~~~~~~~~

Rerun on commit 28d6157 (``signoff sim benches/crossings.toml ota_ac --corner
fast_1p08V_85C``), the OTA gain at fast_1p08V_85C was 61.0 dB and the CM phase
margin 3.9 deg (20.6 deg in the table above, whose deck had a 10 GOhm shunt).
The same rerun at slow_1p08V_85C_bcs gave a CM margin of 52.4 deg, which had read
56.3 deg in the table above, so that crossing missed cm_phase_margin too.
``signoff sim benches/crossings.toml cm_settle --corner fast_1p08V_85C`` on the same
commit gave 286.9 ns, with the output CM ringing by 40 to 80 mV from one PHI2 to the
next.

The cause is in two replicas of the bias cell, read from the operating point of the
ota_ac deck that ``signoff sim`` wrote for each corner (``run.sp`` with the device
parameters printed after ``op``). The table gives the figures of commit 28d6157 at
typ_1p20V_27C and fast_1p08V_85C, and those of commit 19f5cc2 at fast_1p08V_85C.

.. list-table::
   :header-rows: 1

   * - Operating point (schematic)
     - typ, 28d6157
     - fast_1p08V_85C, 28d6157
     - fast_1p08V_85C, 19f5cc2
   * - tail current
     - 1.04 mA
     - 1.26 mA
     - 1.47 mA
   * - VCASP
     - 0.466 V
     - 0.316 V
     - 0.398 V
   * - M7 source-gate voltage, which M3 and M4 share
     - 0.493 V
     - 0.433 V
     - 0.434 V
   * - M3 drain-source and saturation voltage
     - 0.265 and 0.217 V
     - 0.337 and 0.266 V
     - 0.274 and 0.266 V
   * - M4 drain-source and saturation voltage, gm/gds
     - 0.228 and 0.131 V, 33
     - 0.096 and 0.162 V, 3.7
     - 0.160 and 0.159 V, 15
   * - VCMI
     - 0.651 V
     - 0.527 V
     - 0.657 V
   * - tail drain-source and saturation voltage, gm/gds
     - 0.203 and 0.186 V, 15
     - 0.146 and 0.239 V, 2.0
     - 0.244 and 0.239 V, 12
   * - MC1 current as a share of MO2's
     - 0.165
     - 0.177
     - 0.211

At 1.08 V, fast and hot, the folding sources M3 and the cascodes M4 must share the
0.43 V between VDDA and M7's gate, while their saturation voltages add up to the same
0.43 V. The VCASP stack gave M3 0.34 V of it, so M4 sat in triode and the first
stage lost its output resistance. The 1/1 um MC1 that feeds the stack is narrow
enough to run at 0.13 of MO2's current at slow_1p08V_m40C and at 0.18 at
fast_1p08V_85C, so VCASP moved against the folding sources. VCMI comes from MR1 and
the diode MRT, which ran at a sixth of the tail's current density. Its drop followed
the threshold, while the tail's saturation voltage grows when hot, so the tail went
into triode. The input pair's common-mode transconductance then rises, and its
positive CM path through Cf takes the CM loop's margin.

Three attempts were made, each measured with ``signoff sim`` on the schematic.
Attempts 1 and 2 were the schematic of commit 28d6157 with the changes listed, and
attempt 3 is commit 19f5cc2. Every boost copy was scaled with the device it copies.

.. list-table::
   :header-rows: 1

   * - Attempt
     - fast_1p08V_85C
     - fast_1p32V_m40C_wcs
     - Outcome
   * - 1: MPA 1.0 um wide (from 0.75), MRT 5/1 um (from 20/1 um)
     - 65.3 dB, CM margin 67.1 deg, cm_settle 161.9 ns with the CM 24.7 mV high
       at the end of PHI2
     - cm_settle 224.4 ns
     - dropped: the output CM in ota_ac sat 7 to 11 mV above VCM at every corner
   * - 2: as 1, and MFR in the CMFB 1.7 um wide (from 1.3)
     - 65.3 dB, 67.5 deg, cm_settle 124.4 ns
     - cm_settle 199.4 ns
     - dropped: the loop crossed at 141.0 MHz at slow_1p08V_m40C (147.9 MHz before)
   * - 3: as 2, with MC1 2/2 um (from 1/1 um) and MPA 1.5 um wide
     - 67.1 dB, 68.1 deg, cm_settle 99.4 ns
     - cm_settle 199.4 ns
     - adopted

In attempt 3 the VCASP branch keeps 0.21 to 0.22 of MO2's current at the three
corners that were read (typ_1p20V_27C, fast_1p08V_85C, slow_1p08V_m40C), so VCASP
at slow_1p08V_m40C stays where it was (0.414 V against 0.416 V) and M3 keeps its
0.16 V there, while VCASP at fast_1p08V_85C rises by 82 mV.

The crossings on commit 19f5cc2, each from ``signoff sim benches/crossings.toml
BENCH --corner CORNER`` on the schematic. The comparator and mdac_sample benches
were not rerun, because neither contains the bias cell or the CMFB.

.. list-table::
   :header-rows: 1

   * - Figure
     - fast_1p08V_85C
     - slow_1p08V_85C_bcs
     - fast_1p32V_m40C_wcs
   * - OTA gain (at least 62)
     - 67.1 dB
     - 71.1 dB
     - 78.2 dB
   * - phase margin (at least 55)
     - 70.8 deg
     - 69.4 deg
     - 76.3 deg
   * - CM phase margin (at least 55)
     - 68.1 deg
     - 64.1 deg
     - 76.7 deg
   * - loop unity-gain frequency
     - 222.1 MHz
     - 206.6 MHz
     - 201.0 MHz
   * - CM settling (at most 200)
     - 99.4 ns
     - 161.9 ns
     - 199.4 ns
   * - settled CM error, end of PHI1 and PHI2
     - 3.0 and 14.5 mV
     - -1.9 and 19.5 mV
     - 16.9 and -3.2 mV
   * - noise (at most 250), missed
     - 310.2 uV (306.3 uV on 28d6157)
     - 304.5 uV (304.7 uV)
     - 215.9 uV (216.4 uV)
   * - start-up current (95 to 105)
     - 100 %
     - 100 %
     - 100 %
   * - residue error (at most 2)
     - 0.787 mV (1.904 mV on 28d6157)
     - 0.395 mV
     - 0.240 mV

The noise at fast_1p08V_85C rose by 3.9 uV, all of it in the amplify phase (196.3 uV
before, 202.7 uV after), while the sampled term stayed at 235 uV.

The CM settling at fast_1p32V_m40C_wcs is met with little to spare. The CM is inside
the band from 161.85 ns after EN, until the last two boost copies of each bias line
are released about 163 ns after EN (read from a waveform of the same deck), because
the wcs passives stretch their RC delay. The
channel charge of those copies kicks the CM up by about 35 mV at the end of the next
PHI1, on top of the 17 mV by which the CM sits above VCM at the end of every PHI1 at
that corner. The kicked samples are 35.7 mV (186.85 ns) and 29.5 mV (211.85 ns) from
VCM, so the band is entered at 199.4 ns with 0.5 mV to spare at the next sample.

The change moves every row that the bias cell and the CMFB touch at the locked
corners, so each was run on both commits with ``signoff sim signoff/megra.toml
BENCH --corner CORNER`` (schematic). Each cell gives 28d6157, then 19f5cc2. The
residue figures of 28d6157 at slow_1p08V_85C are from the clean-clone sign-off run
whose results the README gives.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ_1p20V_27C
     - slow_1p08V_85C
     - slow_1p08V_m40C
     - fast_1p32V_m40C
   * - OTA gain (dB)
     - 77.3, 75.9
     - 74.8, 73.7
     - 78.2, 78.1
     - 79.3, 77.7
   * - phase margin (deg)
     - 72.4, 72.5
     - 74.6, 74.5
     - 74.0, 73.9
     - 70.3, 70.4
   * - CM phase margin (deg)
     - 68.7, 71.7
     - 60.4, 67.5
     - 63.9, 64.5
     - 71.5, 73.4
   * - loop unity-gain frequency (MHz)
     - 200.2, 197.5
     - 156.8, 155.6
     - 147.9, 149.8
     - 254.6, 250.7
   * - CM settling (ns)
     - 149.4, 149.4
     - 124.4, 124.4
     - 124.4, 124.4
     - 174.4, 136.9
   * - settled CM error, end of PHI1 and PHI2 (mV)
     - 2.3 and -3.6, 1.5 and -0.2
     - -3.0 and 6.4, -2.2 and 9.5
     - -1.0 and 5.3, -5.4 and 0.7
     - 10.4 and -19.4, 9.4 and -15.5
   * - start-up current (%)
     - 100, 100
     - 100, 100
     - 100, 100
     - 100, 100
   * - bias and CMFB power (``startup.bias_cmfb_uw``, uW)
     - 183.3, 186.7
     - 157.7, 160.5
     - 97.3, 99.7
     - 205.3, 209.2
   * - residue error (mV)
     - not run
     - 0.262 (README run), 0.286
     - 0.666, 0.837
     - 0.274, 0.281
   * - output CM drift and largest CM error in the residue run (mV)
     - not run
     - 19.5 and 13.4 (README run), 13.6 and 9.6
     - 45.0 and 40.9, 43.8 and 44.0
     - 3.3 and 21.1, 3.1 and 17.4
   * - noise (uV), a known miss
     - 258.9, 258.6
     - 270.2, 269.9
     - 225.3, 226.0
     - 245.7, 245.4

The power bench at typ_1p20V_27C gives 3.668 mW on 28d6157 and 3.757 mW on 19f5cc2,
where the tail, now out of triode, draws 5 % more. At slow_1p08V_m40C the residue
error rises only in the run's first two conversions (-0.6 V, then +0.6 V), from 0.473
to 0.555 mV and from -0.666 to -0.837 mV, where the output CM is still 16 and 44 mV
below VCM (14 and 41 mV before). Every later conversion moved by 0.022 mV at most.

The crossings on the extracted core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``benches/crossings.toml`` now simulates the drawn core's extracted netlists, as
``signoff/megra.toml`` does. The benches that involve the core were rerun at commit
02a7944 with ``make -k -j2 crossings CROSSING_BENCHES="ota_ac noise startup
cm_settle residue"`` (``-k`` lets the other runs go on past a missed row). The
comparator and the MDAC have not changed since commit 19f5cc2, so their crossing
figures above still stand.

.. list-table::
   :header-rows: 1

   * - Figure
     - fast_1p08V_85C (bcs passives)
     - slow_1p08V_85C_bcs
     - fast_1p32V_m40C_wcs
   * - residue error (mV, at most 2)
     - 1.352
     - 1.072
     - 0.432
   * - output CM drift and largest CM error in the residue run (mV)
     - 22.0 and 43.2
     - 28.1 and 49.5
     - 16.8 and 16.2
   * - OTA gain (dB, at least 62)
     - 64.4
     - 67.6
     - 74.3
   * - phase margin (deg, at least 55)
     - 67.4
     - 65.6
     - 72.1
   * - CM phase margin (deg, at least 55)
     - 71.9
     - 67.2
     - 78.5
   * - loop and CM loop unity-gain frequency (MHz)
     - 211.9 and 55.2
     - 196.9 and 50.6
     - 195.7 and 71.3
   * - CM settling (ns, at most 200)
     - not measured, missed: at the end of the record the CM sits 31.3 mV above VCM
       at the end of PHI2 (13.7 mV at the end of PHI1)
     - not measured, missed: 30.5 mV at the end of PHI2 (9.7 mV at the end of PHI1)
     - 174.4
   * - noise (uV, at most 250)
     - 314.9, missed
     - 309.5, missed
     - 222.3
   * - sampled term, Cs and Cp (``noise``)
     - 233.6 uV, 360 and 176 fF
     - 232.7 uV, 360 and 170 fF
     - 166.6 uV, 439 and 172 fF
   * - start-up current (%, 95 to 105)
     - 100
     - 100
     - 100

At both hot crossings the settled CM error of PHI2 ends just outside the 30 mV band,
so the cm_settle post refuses the record. The finger count of the folding sources M3
sets where CMC must sit against the CM replica. One attempt with 76 fingers instead
of 72 (``signoff sim`` of cm_settle on a copy) brought the PHI2 error at the two hot
crossings to 9.1 and 7.3 mV and settled them in 124.4 and 199.4 ns, but the locked
corners then gave 111.85, 199.4, 224.4 and 124.4 ns, a miss at slow_1p08V_m40C:
the CM there undershoots to -32 mV near 210 ns on its way in. The 72 fingers stay,
with the hot crossings listed (``crossings`` on ``signoff/pending``).

Drawn OTA core
--------------

``make layout`` draws the ota, cmfb and bias cells with ``layout/ota_core.tcl`` in
Magic, adds EXTBlock over the rppd resistors (``layout/extblock.py``) and measures
the latch-up reach of every cell (``layout/latchup.py``, below). Each cell
is a stack of device rows. A channel of Metal2 tracks below a row takes the sources
and drains, one above it takes the gates, and a net that is seen in more than one
channel runs on a Metal3 trunk at the right edge. Every drawn unit keeps the
schematic's finger width. The input pair is an ABBA array with a dummy at each
end, the matched current sources are interleaved ABBA (M3 over two rows in the
opposite order), and RZ, CC are placed in mirror order. Ties to VSS and VDDA sit
in every row after at most 12 um of units, and also before any unit that would
otherwise leave the middle between two ties more than 19 um from both. Clock and
enable tracks lie next to their own row behind a supply track, and their trunks
come first in the spine. ``make layout-png`` draws ``doc/ota_core.png`` from the
GDS.

The kit's rules LU.a and LU.b put every part of a MOS active within 20 um of a tie
of its well or substrate. The kit's KLayout deck, which signoff's drc check runs,
flags an active only when no part of it comes within 20 um of a tie, so a long
active with ties near both ends passes there even when its middle is out of reach.
``layout/latchup.py`` measures the farthest part of every active from its nearest
tie, and ``make layout`` removes the GDS when a reach passes 20 um. Its figures on
the drawn GDS of the present revision (``make layout``, ``build/gds/latchup.txt``):

.. list-table::
   :header-rows: 1

   * - Cell
     - LU.a, PMOS to a VDDA tie (um)
     - LU.b, NMOS to a VSS tie (um)
   * - ota
     - 14.573
     - 12.568
   * - cmfb
     - 6.955
     - 7.452
   * - bias
     - 14.031
     - 18.696

The bias cell's 18.696 um is the middle of MNAB, 15 fingers of 0.4/2 um in one
unit 36 um long, with a tie on each side.

Magic extracts every finger as its own transistor. The kit's model wants one
instance with ng fingers and the summed junction areas, and single-finger
instances of the schematic alone lose 10 degrees of CM phase margin at
slow_1p08V_85C (61.0 to 50.6, a diagnostic run of the ota_ac deck with the
schematic's devices split). ``make layout`` therefore takes signoff's extraction
(``signoff extract layout/extract.toml``) and merges the parallel fingers of each
device with ``tools/merge_fingers.py``. Every wiring capacitance is kept, and the
configurations point ``extracted`` at the merged netlists. The OTA goes from 503 to
34 instances, which also cuts the CPU time of ota_ac from about 90 s to 26 s.

The steps below are ``signoff sim signoff/megra.toml ota_ac`` and ``cm_settle`` at
slow_1p08V_85C on the extracted core (commits 8f6eecb to the one that adds this
section). A diagnostic run is the deck that ``signoff sim`` wrote, run again by
ngspice with its netlist edited as the row says. No diagnostic figure stands for the
design.

.. list-table:: Extracted core at slow_1p08V_85C (the schematic gives 61.0 degrees and 124.4 ns)
   :header-rows: 1

   * - Step
     - CM phase margin (deg)
     - cm_settle (ns)
   * - first drawing, every finger an instance, units at twice the schematic's finger width
     - 45.2
     - not run
   * - diagnostic: every wire capacitance of the ota removed
     - 51.2
     - not run
   * - rows at most 125 um wide, the schematic's finger width, cmfb and bias drawn
     - 47.0
     - not run
   * - diagnostic: VBN held in AC, or MT's gate on a filtered copy of VBN
     - 58.8, 58.3
     - not run
   * - MCM 7/0.25 um, MCD 20/0.25 um, 4.5 pF on VBN
     - 56.7
     - not run
   * - fingers merged into one instance per device
     - 63.8
     - misses: the CM alternates by 90 mV between phases
   * - tracks from their first terminal instead of the cell's left edge, clock tracks shielded
     - 70.2
     - 211.85
   * - MCM, MCD and the VBN capacitor back to their schematic sizes
     - 68.0
     - 211.85
   * - start-up devices of the bias next to the spine, the late boost released earlier (RL 220 um)
     - 68.0
     - 161.85

The alternating CM came from the wiring. A slip in the script started every track
at the cell's left edge, and PHI1B ran beside VBPC (19 fF) and PHI1 beside CMC
(8 fF), so each clock edge kicked the CM control. Once the tracks were mended the
OTA changes were no longer needed and were taken back. The bias start was slower
than on the schematic because STU, which the weak start-up device charges, carried
95 fF of wiring (45 fF next to the spine), and the second boost release at about
170 ns kicked the CM just before 200 ns.

The residue bench on the extracted core missed 2 mV at slow_1p08V_m40C (``signoff
sim signoff/megra.toml residue --corner slow_1p08V_m40C`` at commit ea2b954, 5.81 mV).
Only the first two full-scale conversions after the 200 ns warm-up missed, at 1.53 mV
(-0.6 V) and 5.81 mV (+0.6 V), with the output CM 30 mV and then 70 mV below VCM.
Five attempts, each the same command at slow_1p08V_m40C; the first three were made on
a copy and taken back:

.. list-table:: Attempts on the residue error at slow_1p08V_m40C, extracted core
   :header-rows: 1

   * - Attempt
     - Residue error (mV)
     - Output CM drift (mV)
   * - late boost released at about 110 ns (RL 220 um), commit ea2b954
     - 5.81
     - 68.4
   * - late boost at about 170 ns (RL 340 um), as before
     - 7.01
     - 70.1
   * - output sinks M8 108/1 um with MB2 6/1 um, for more headroom at the same current
     - 18.18
     - 95.5
   * - refresh capacitors CRP and CRN 5.8 x 5.8 um, for a faster CM refresh
     - not measured: the ota_ac operating point failed at slow_1p08V_85C
     - not measured
   * - adopted: the CMFB's CM error amplifier as two pairs with their own tails, commit 6998fde
     - 2.74
     - 27.6
   * - adopted: sinks M6 and cascodes M5 at 0.35 of the tail instead of 0.23, folding
       sources M3 358.8/1 um, commit 02a7944
     - 1.02
     - 32.1

The first cause was in the CMFB. Its CM error amplifier had one tail for the devices on
OUTP, OUTN and VCM, all in weak inversion, so a full-scale swing gave the whole tail to
the higher output, the amplifier read the swing as CM error and VCTRL rose from about
0.50 V to 0.58 V. The deck that ``signoff sim`` wrote, rerun by ngspice for twelve
conversions with the bias lines, CMC and the OTA's inner nodes saved, showed it. With
two pairs, each saturating on its own output, a swing leaves both sides of the
amplifier equal.

The second cause was slewing. At 0.23 of the tail the sinks could not take the
current that the input pair pulled from one folding node in a full-scale step, so that
node fell from 0.92 V to 0.60 V, its cascode cut off for about 3 ns, and the output
overshot by 150 mV. In the same diagnostic deck the error of the first +0.6 V
conversion was still moving by 1.5 mV every 0.4 ns at the end of PHI2. Three
diagnostic variants of that deck gave:

.. list-table:: Diagnostic variants at slow_1p08V_m40C, first -0.6 V and +0.6 V conversions
   :header-rows: 1

   * - Variant (on the CMFB of commit 6998fde)
     - Error at -0.6 V and +0.6 V (mV)
     - Lowest folding node (V)
   * - as drawn
     - 1.3, -2.9
     - 0.60
   * - VCASP and VCASN branches at three times their current
     - 1.9, -3.5
     - 0.60
   * - sinks at 0.35 of the tail (adopted)
     - 0.7, -1.0
     - 0.81
   * - sinks at 0.45 of the tail
     - 0.6, -0.8
     - 0.88

At 0.45 of the tail the output CM at the operating point of the noise deck sat 35 mV
from VCM, outside the 30 mV that the AC decks accept. The adopted sizes cost noise:
``signoff sim signoff/megra.toml noise`` at slow_1p08V_85C gives 274.4 uV against
268.4 uV with the old sinks (CMFB of commit 6998fde). The second figure came before the
noise deck lost its AC drive on VCM, which moved the adopted sizes' figure by 0.4 uV in
a diagnostic rerun. The row now also misses at fast_1p32V_m40C (252.4 uV).

The residue bench at commit 02a7944 on the extracted core (``signoff sim`` at each
corner):

.. list-table::
   :header-rows: 1

   * - Figure
     - typ_1p20V_27C
     - slow_1p08V_85C
     - slow_1p08V_m40C
     - fast_1p32V_m40C
   * - residue error, largest (mV)
     - 0.517
     - 0.61
     - 1.02
     - 0.466
   * - output CM drift at the end of PHI2 (mV)
     - 19.9
     - 35.3
     - 32.1
     - 17.6
   * - output CM from VCM at the end of PHI2, largest (mV)
     - 21.4
     - 33.9
     - 22.8
     - 11.7
   * - first select after PHI2 rises, latest (ns)
     - 0.93
     - 1.43
     - 1.53
     - 0.67

The output CM still moves with the residue (``cm_drift`` on ``signoff/pending``), but
the residue error meets its row at every corner.

The noise bench used to group devices by instance name, which the extraction
renumbers, so on the extracted core 92 to 97 % fell into one ``ota_other`` group.
It now finds each device's group from its terminal nets in the deck that ran
(``GROUPS`` in ``benches/post/noise.py``), which both views keep. At
slow_1p08V_85C on the extracted core (``signoff sim signoff/megra.toml noise`` on
the benches of commit 0ec3a87) the amplify phase splits into the folding sources
M3 28.0 %, the input pair 21.6 %, the second stage 13.7 %, the first stage's
sinks 12.8 %, the CM control sources 9.6 %, Rz 4.6 %, the feedback switches
3.6 %, the DAC switches 3.4 % and the cascodes 2.1 %, close to the schematic's
split. The total was 274.4 uV, as before. At typ_1p20V_27C the schematic and the
extracted core read 264.2 and 263.5 uV with nearly the same split.

Sign-off of the drawn-core review
---------------------------------

The clean-clone ``.ci/run`` of commit 2264d4e (empty HOME, no shared folder
beside it) took 60.5 minutes and exited 1: ``signoff run signoff/megra.toml``
ended ``SIGNOFF FAIL`` and ``signoff/ota_core.toml`` ``SIGNOFF PASS``. Other runs
shared the machine during it (two stretched residue runs and the noise and
cm_settle crossings). Its figures, extracted OTA core:

.. list-table::
   :header-rows: 1

   * - Figure
     - typ_1p20V_27C
     - slow_1p08V_85C
     - slow_1p08V_m40C
     - fast_1p32V_m40C
   * - residue error (mV)
     - 0.490
     - 0.471
     - 1.642
     - no value
   * - ota_ac at beta = 1/3: loop_beta, gain, margin, CM margin
     - 0.3331, 71.78 dB, 64.63 deg, 77.32 deg
     - 0.3332, 69.59 dB, 67.47 deg, 76.69 deg
     - 0.3333, 73.84 dB, 66.83 deg, 73.29 deg
     - 0.3330, 73.54 dB, 61.34 deg, 77.01 deg
   * - ota_ac at the circuit's beta: beta, crossing, margin
     - 0.271, 194.0 MHz, 68.9 deg
     - 0.276, 152.4 MHz, 70.8 deg
     - 0.277, 147.6 MHz, 70.2 deg
     - 0.263, 246.6 MHz, 66.8 deg
   * - cm_settle (ns), worst end of PHI2 after settling (mV)
     - 161.85, -27.1
     - 211.85, -15.4
     - 236.85, -29.1
     - no value
   * - noise (uV rms)
     - 266.1
     - 276.7
     - 229.8
     - 255.0
   * - model against transistors (mV)
     - no value
     - 0.288
     - 1.636
     - no value
   * - smallest cascode current in PHI2, of its settled value (uA)
     - 24.7 of 382
     - 68.4 of 374
     - 1.38 of 208
     - no value

Power was 4.061 mW, flow_slack -0.4996 ns, the logic bench and the reset test
clean, and every overrange and function row met. It failed on three things.

- The PHI1 bridge of ``spice/logic.sp`` carried the routed path from PHI1 to
  FAST (1.72 ns less the output's 0.46 ns), which grew with the four-clock
  counter and the PHI1 tree of longer delay gates. The select register's clear
  then ended after REL at fast_1p32V_m40C, no DAC select rose, and the residue,
  cm_settle and model benches gave no value there. The bridge now carries the
  path to the register's reset pins, 0.81 ns. ``signoff sim`` afterwards gave
  0.468 mV of residue error, 161.85 ns of cm_settle, 0.9998 Vref of overrange
  residue and no wrong code on the ramp at fast_1p32V_m40C, and 1.656 mV of
  residue error at slow_1p08V_m40C.
- The model's two clip conversions asked for 1.2 V, which the OTA reaches at
  1.2 V of supply, so the model bench stopped at typ_1p20V_27C. They now ask for
  2 V with the DAC on the wrong side. ``signoff sim`` afterwards gave 0.235 mV
  at typ_1p20V_27C, with a measured swing of 1.18 V.
- Three of the five supply_tone samples passed the 30-minute time-out, where the
  last passing run took about 21 minutes a sample. Two samples run afterwards
  with ``signoff sim --samples 2`` on commit 17e12e4, with four other runs on the
  machine, took 986 and 1000 CPU seconds and read 0.098 and 0.101 mV against
  0.5. The five-sample row was not run again.

Clean-clone sign-off of the present revision
--------------------------------------------

The clean-clone ``.ci/run`` of commit d5bcba3 (empty HOME, no shared folder
beside it) exited 0 in 46 min. ``signoff run signoff/megra.toml`` ended
``SIGNOFF OPEN``, failing only on the four rows of ``signoff/pending``, and caught
all three planted faults; ``signoff/ota_core.toml`` ended ``SIGNOFF PASS``. Its
bias cell has one VSS tie more than that of commit 06b384e (drawn OTA core,
above), and its ota_ac deck seeds the amp's operating point. Figures, extracted
OTA core and the other cells schematic, for typ_1p20V_27C, slow_1p08V_85C,
slow_1p08V_m40C and fast_1p32V_m40C: residue error 0.490, 0.470, 1.661 and
0.468 mV; ota_phase_margin 64.63, 67.47, 66.83 and 61.34 deg; cm_settle 161.85,
211.85, 236.85 and 161.85 ns; noise 266.1, 276.7, 229.8 and 255.0 uV; model
against transistors 0.234, 0.288, 1.640 and 0.202 mV; supply_tone 0.096 to
0.126 mV over five samples; power 4.061 mW. The benches took 15,954 CPU seconds
(``make ci-time``, 40 runs). The clean-clone run of commit 364db1f, with the
tie but not the seed, ended ``SIGNOFF FAIL`` on ``miller_halved``
(``doc/failures.rst``).

Clean-clone sign-off of commit 06b384e
--------------------------------------

The clean-clone ``.ci/run`` of commit 06b384e (empty HOME, no shared folder
beside it, nothing else on the machine) exited 0 in 96 min 24 s:
``signoff run signoff/megra.toml`` ended ``SIGNOFF OPEN``, with only the four
rows of ``signoff/pending`` failing, and ``signoff/ota_core.toml`` ended
``SIGNOFF PASS``. The three planted faults that CI runs were caught. Its
circuits and benches are those of commit 17e12e4. Figures, extracted OTA core
and the other cells schematic:

.. list-table::
   :header-rows: 1

   * - Figure
     - typ_1p20V_27C
     - slow_1p08V_85C
     - slow_1p08V_m40C
     - fast_1p32V_m40C
   * - residue error (mV)
     - 0.490
     - 0.470
     - 1.656
     - 0.468
   * - ota_ac at beta = 1/3: loop_beta, gain, margin, CM margin
     - 0.3331, 71.78 dB, 64.63 deg, 77.32 deg
     - 0.3332, 69.59 dB, 67.47 deg, 76.69 deg
     - 0.3333, 73.84 dB, 66.83 deg, 73.29 deg
     - 0.3330, 73.54 dB, 61.34 deg, 77.01 deg
   * - ota_ac at the circuit's beta: beta, crossing, margin
     - 0.271, 194.0 MHz, 68.9 deg
     - 0.276, 152.4 MHz, 70.8 deg
     - 0.277, 147.6 MHz, 70.2 deg
     - 0.263, 246.6 MHz, 66.8 deg
   * - cm_settle (ns), worst end of PHI2 after settling (mV)
     - 161.85, -27.0
     - 211.85, -12.9
     - 236.85, -29.0
     - 161.85, +18.8
   * - CM drift and largest CM error at the end of PHI2, residue bench (mV)
     - 32.6, 19.7
     - 33.5, 17.5
     - 43.3, 36.4
     - 39.0, 25.9
   * - noise (uV rms)
     - 266.1
     - 276.7
     - 229.8
     - 255.0
   * - model against transistors (mV)
     - 0.235
     - 0.288
     - 1.641
     - 0.203
   * - smallest cascode current in PHI2, of its settled value (uA)
     - 24.8 of 382
     - 68.4 of 374
     - 1.38 of 208
     - 1.08 of 373
   * - overrange residue (Vref)
     - 0.99993
     - 0.99970
     - 0.99956
     - 0.99976

Every function, overrange-code and startup row was met, power was 4.061 mW,
supply_tone 0.098, 0.101, 0.125, 0.102 and 0.110 mV over its five samples,
flow_slack -0.4996 ns, the logic bench and the reset test clean, and the
pipeline model 0.19 to 0.25 LSB of DNL and 72.57 to 72.89 dB of SNDR.

The benches took 33,664 CPU seconds (``make ci-time``, 40 runs), about twice the
16,536 of the run of commit 4ad2df1 for nearly the same runs: each of the eight
runs at a time took about twice the CPU seconds on this machine (residue 937 to
1095 s against 465 to 543 s). The five supply_tone samples took 2,288 to 2,403
CPU seconds each and the model bench 1,802 to 1,931. The run before it, of
commit cb8f5b7 on the same machine, ended ``SIGNOFF FAIL``: the five supply_tone
samples and the model bench at slow_1p08V_m40C had not finished after the
30-minute time-out, and the model bench at fast_1p32V_m40C gave no value either,
with an empty log (that run's folder was not kept). Commit 06b384e doubles every
time-out (``patience = 2`` in ``signoff/megra.toml``) and changes nothing else.

Common mode under full-scale residues
-------------------------------------

cm_settle used to hold +0.2 V at the input, so the residue was zero and the
outputs never swung. It now drives alternating ±0.6 V inputs from the conversion
that EN starts, with EN rising with PHI1 at the start of the third conversion,
and reads the CM at the end of each phase. The CMFB of commit 0ec3a87 never
settled on that bench at slow_1p08V_85C (PHI2 ends at +18.2 and +34.2 mV) and
took 174.4 ns at slow_1p08V_m40C, with a bump of 119 mV inside PHI2.

Three causes were measured on that CMFB (``signoff sim`` with the extracted core,
and DC decks of the error amplifier and the OTA).

- The error amplifier had a pair on each output against VCM. Its gain fell from
  1.86 (slow_1p08V_85C) to 0.095 at ±0.2 V a side, halving at about ±60 mV, so
  it read the CM only in PHI1, where the outputs are reset.
- The refresh level came from a replica whose zero-error level was 0.563 V
  against the 0.594 V that the OTA needs at slow_1p08V_85C, and the step from
  PHI1 to PHI2 followed the residue's sign (−1 or +25 mV).
- The second stage's square law moved the CMC that the OTA needs by only
  −0.016 mV at ±0.4 V differential.

The CMFB now averages the outputs through two 100 kOhm rppd resistors onto CMS,
which the error amplifier compares with VCM, and its refresh capacitors sample
VCM − VCTRL at the end of PHI2, as the next stage samples. The fast start lasts
four PHI1 rises with the amplifier's tails off. Each row below is
``signoff sim signoff/megra.toml cm_settle`` on the extracted core.

.. list-table:: cm_settle with alternating ±0.6 V inputs (ns, and the PHI2 ends once settled)
   :header-rows: 1

   * - CMFB
     - typ_1p20V_27C
     - slow_1p08V_85C
     - slow_1p08V_m40C
     - fast_1p32V_m40C
   * - commit 0ec3a87
     - not run
     - never settles, +18.2 / +34.2 mV
     - 174.4, −18.3 / −3.3 mV
     - not run
   * - resistive sense, refresh at the end of PHI2 (commit fa60d4d)
     - 136.85, +14.7 / −4.5 mV
     - 211.85, −21.1 mV worst
     - 261.85, −14.7 / −27.7 mV
     - 136.85, −19.2 mV worst
   * - and the fast start of four clocks with the amplifier off (commit a766fef)
     - 161.85, +14.8 / −5.1 mV
     - 211.85, +11.4 / −2.2 mV
     - 236.85, −15.5 / −28.9 mV
     - 161.85, +18.9 / −9.0 mV

The steady ends of PHI2 now stay within 30 mV at every corner, but the start
misses 200 ns at both slow corners, where the bias lines come up 100 to 110 ns
after EN and the cascode lines, kicked by the outputs at the rail, take about
100 ns more (``doc/failures.rst``). The CM loop's margin on ota_ac stays at 73 to
77 deg.

The 1 GOhm shunt
----------------

Every whole-stage bench puts 1 GOhm from each node to ground
(``benches/lib/stage.sp``), because the operating point with the extracted core
does not converge without it at slow_1p08V_m40C. Its effect was measured once, at
typ_1p20V_27C with the benches of commit 0ec3a87 and the drawn core of 64f3b0d
(``signoff sim``, and the same deck without the ``rshunt`` line). Both runs
converged.

.. list-table::
   :header-rows: 1

   * - Figure
     - With the shunt
     - Without
   * - residue error, largest
     - 0.516 mV
     - 0.516 mV
   * - residue offset
     - -0.1595 mV
     - -0.1605 mV
   * - output CM drift, and largest CM error at the end of PHI2
     - 20.10 mV, 21.16 mV
     - 20.09 mV, 21.22 mV
   * - smallest cascode current in PHI2
     - 24.85 uA
     - 24.81 uA
   * - cm_settle, and the CM error at the end of PHI1 and PHI2
     - 124.4 ns, 8.42 mV, 11.21 mV
     - 124.4 ns, 8.32 mV, 11.26 mV
   * - CMC less VCTRL (cm_settle)
     - 3.53 mV
     - 3.86 mV
   * - reference current peak and time to stay within 5 %
     - 109.7 %, 92 ns
     - 109.3 %, 92 ns

No residue of the two runs differs by more than 5 uV, and no cm_settle reading of a
phase by more than 2.1 mV, so the shunt stays in every whole-stage bench.

Trip point and the bound
------------------------

``make trip`` runs ``benches/trip.sp`` on the whole stage at both slow corners.
After nine warm-up conversions it makes twelve trials, each right after a
conversion at -0.6 V, and bisects the input onto the real trip point of the +0.3 V
comparator, from a first step of 1 mV down to 0.49 uV. Every trial checks that D
agrees with the DAC level and that the residue stays within 1.05 Vref. Figures are
from the schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_1p08V_m40C
     - slow_1p08V_85C
   * - trip point found, from +0.3 V (``trip_offset_uv``)
     - -598 uV
     - -715 uV
   * - longest decision reached (``decision_max_ns``)
     - 1.516 ns
     - 1.216 ns
   * - bound after PHI1D (``bound_min_ns`` to ``bound_max_ns``)
     - 1.158 to 1.178 ns
     - 1.194 to 1.211 ns
   * - trials released by the bound (``bound_releases``)
     - 6 of 12
     - 1 of 12
   * - decisions after the release against the held bit
     - 2
     - 0
   * - D disagreeing with the DAC (``dac_code_mismatches``)
     - 0
     - 0
   * - largest residue (``residue_max_vref``)
     - 0.999 Vref
     - 1.000 Vref
   * - residue error, largest (``error_max_mv``)
     - 0.623 mV
     - 0.252 mV
   * - first select after PHI2 rises, latest (``dac_delay_max_ns``)
     - 1.78 ns
     - 1.80 ns
   * - cost of the late DAC, bound-released minus DONE-released (``late_dac_cost_mv``)
     - -0.012 mV
     - -0.112 mV

A conversion released by the bound costs no measurable residue error at either
corner, although its DAC closes up to 1.8 ns into PHI2.

Overrange trip point and the bound
----------------------------------

``make overrange-trip`` runs ``benches/overrange_trip.sp`` on the whole stage at
both slow corners. Every decision level is moved as in the overrange bench, by a
source of half the shift on each comparator's REFP and another on its REFN, first
by +60 mV for 16 trials and then by -60 mV for 16 more. In each half the input is
bisected onto the real trip point of the moved +0.3 V level (0.36 V, then 0.24 V),
each trial right after a conversion at -0.6 V, from a first step of 2 mV down to
0.12 uV. The second half starts from where the first ended.

In the release cell NK falls when all four DONE outputs are high and BLN falls at
the bound. We count a trial as released by the bound only when REL rose while NK
was still high, because the four DONE outputs cannot have made that edge. A trial
where BLN fell first but NK fell before REL rose is counted as bound first, since
both edges may have shaped the release. D is checked against the DAC level read
back from the residue, and every -0.6 V conversion against the code that the moved
levels give.

The figures are from the schematic, from
``signoff sim benches/recorded.toml overrange_trip --corner CORNER`` at commit
520e68a, with the records in ``build/overrange/run_520e68a_CORNER``.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_1p08V_m40C
     - slow_1p08V_85C
   * - trip point found, from the level moved by +60 mV (``trip_offset_raised_uv``)
     - -655 uV
     - -748 uV
   * - trip point found, from the level moved by -60 mV (``trip_offset_lowered_uv``)
     - -570 uV
     - -663 uV
   * - trials with the bound ahead of all four DONE, +60 / -60 mV (``bound_first_*``)
     - 11 / 10 of 16
     - 3 / 5 of 16
   * - trials released by the bound, +60 / -60 mV (``bound_releases_*``)
     - 8 / 9 of 16
     - 1 / 3 of 16
   * - REL after BLN in those trials (``bound_to_release_min_ps`` to ``_max_ps``)
     - 83 to 85 ps
     - 83 to 87 ps
   * - REL ahead of all four DONE in those trials, least (``all_done_after_release_min_ps``)
     - 46 ps
     - 3 ps
   * - REL after all four DONE where they came first, least (``all_done_to_release_min_ps``)
     - 52 ps
     - 52 ps
   * - decisions after the release against the held bit
     - 3
     - 1
   * - D disagreeing with the DAC (``dac_code_mismatches``)
     - 0
     - 0
   * - codes off the moved levels (``code_errors``)
     - 0
     - 0
   * - largest residue, every conversion (``residue_max_vref``)
     - 0.999 Vref
     - 1.000 Vref
   * - largest residue of a trial released by the bound (``bound_residue_max_vref``)
     - 0.802 Vref
     - 0.203 Vref
   * - residue error, largest (``error_max_mv``)
     - 0.660 mV
     - 0.307 mV
   * - longest decision reached (``decision_max_ns``)
     - 1.886 ns
     - 1.309 ns
   * - bound after PHI1D (``bound_min_ns`` to ``bound_max_ns``)
     - 1.158 to 1.177 ns
     - 1.191 to 1.211 ns
   * - first select after PHI2 rises, latest (``dac_delay_max_ns``)
     - 1.78 ns
     - 1.82 ns
   * - cost of the late DAC, bound-released minus DONE-released (``late_dac_cost_mv``)
     - -0.017 mV
     - -0.072 mV
   * - CPU time (``cpu_s``)
     - 860 s
     - 844 s

With the levels moved either way the bound releases the code at both corners,
and in every such trial REL comes 83 to 87 ps after BLN, the delay of a release by
the bound alone. A release by the four DONE outputs comes at least 52 ps after
NK falls, so even the closest case at 85 C, where NK fell 3 ps after REL, cannot
have been released by DONE. In four trials the comparator decided after the
release against the bit that the register held. D followed the held bit there and
the DAC agreed with it, so the residue stayed on 2Vin - D Vref.

Fewer trials reach the bound at 85 C. There the last eight trials of each half
decided in 1.00 to 1.31 ns, against a bound at 1.19 to 1.21 ns. Every bound
release at 85 C gave the code whose residue is about 0.2 Vref, so the 0.8 Vref
residue after a bound release (D = 1 at the raised level, or D = 2 at the lowered
one) was reached only at slow_1p08V_m40C, where it stayed within the
specification's 1.05 Vref.

Stretched amplify phase
-----------------------

``make stretched`` runs the residue bench at both slow corners with PHI2 and the
period 10 ns longer (``benches/residue_stretched.sp``, R10), on the extracted OTA
core. The error left at the end of a PHI2 that long is static (the OTA's finite
gain and the charge errors), so the difference from the residue bench's figure at
the same corner is the settling share.

.. list-table::
   :header-rows: 1

   * - Run
     - slow_1p08V_85C
     - slow_1p08V_m40C
   * - drawn core of commit 64f3b0d, stretched
     - 0.643 mV
     - 0.405 mV
   * - the same, residue bench (clean-clone sign-off run of commit 4ad2df1)
     - 0.616 mV
     - 1.228 mV
   * - commit 2264d4e (resistive CM sense, longer release tree), stretched
     - 0.553 mV
     - 0.372 mV
   * - the same, residue bench
     - 0.471 mV (``signoff sim`` on commit de704ba, before the fast start of four clocks)
     - 1.642 mV (clean-clone run of commit 2264d4e)

At slow_1p08V_85C the error is static. At slow_1p08V_m40C about two thirds of it
is unsettled at the end of the normal PHI2: the large-signal recovery of the OTA's
first stage after a full-scale step (design review D3 and D8), which the later
DAC of the longer release tree lengthens. In the stretched runs the DAC closed
1.85 ns into PHI2 at slow_1p08V_m40C, and the cascodes still fell to 1.4 uA of
215 uA at the -0.6 V input.

Mismatch
--------

``make mismatch`` runs the residue bench on mismatch samples through
``benches/mismatch.toml``, which now simulates the extracted OTA core as the
sign-off does (the partial runs mark the extracted devices with ``mm_ok=0`` as
well). Every figure below is from the schematic of commit 02a7944. No run on the
extracted core has been made, because 30 samples of the residue bench take about
15,000 CPU seconds for each of the three runs; a two-sample run of
``make mismatch-mos`` checked only that the extracted netlists carry the marks. Its two rows hold the residue at +-0.6 V within 1.05 Vref
in every sample and the sigma of the residue offset within 6 mV, the target that S1
of the design review sets for the OTA offset at the residue. The residue offset is
the residue at zero input less its ideal value (``offset_mv``), and its sigma is the
sample standard deviation about the mean, as signoff computes it. Sample n is drawn
with seed n from the ``_mismatch`` sections of the kit's corner libraries, which vary
the threshold, mobility, width and length of every MOS device, the area of every MIM
capacitor and the sheet resistance and size of every rppd resistor.

``mismatch-caps`` and ``mismatch-mos`` run the same bench on copies of the netlists
in which the other kinds of device carry ``mm_ok=0``, and the resistors are off in
both. The kit's ``sg13_lv_nmos``, ``sg13_lv_pmos``, ``cap_cmim`` and ``rppd``
subcircuits take a draw only where ``mm_ok`` is 1. We checked this on single devices
in plain ngspice with two seeds, where every device with ``mm_ok=0`` stayed exactly at
its nominal value. The next stage's load in the bench (``benches/lib/nextload.sp``)
keeps its mismatch in both partial runs. Note that a device with ``mm_ok=0`` takes no
random number, so sample n of a partial run is a different draw from sample n of the
full run, and only the sigmas of the runs can be compared.

The figures below are from the schematic netlists. The full run was made at commit
bc4ca4a with ``make mismatch-all MISMATCH_JOBS=3``, that is ``signoff sim
benches/mismatch.toml residue --corner typ_1p20V_27C --samples 30 -j 3 --out
build/mismatch/all``, and ``make mismatch-table`` printed the tables from the run
folders. The same command
also runs the bench once without mismatch, which gives a residue offset of 0.00001 mV
and 0.9997 Vref at the range ends. The 31 runs took 13481 CPU seconds.

.. list-table::
   :header-rows: 1

   * - sample
     - largest residue error (mV)
     - residue at +-0.6 V (Vref)
     - residue offset (mV)
   * - 1
     - 4.515
     - 1.0094
     - -4.10
   * - 2
     - 8.616
     - 1.0203
     - +8.35
   * - 3
     - 8.608
     - 1.0213
     - +8.43
   * - 4
     - 1.877
     - 1.0043
     - +1.69
   * - 5
     - 7.624
     - 1.0165
     - +7.05
   * - 6
     - 6.008
     - 1.0137
     - +5.69
   * - 7
     - 1.099
     - 1.0010
     - -0.72
   * - 8
     - 2.406
     - 1.0050
     - -2.09
   * - 9
     - 3.200
     - 1.0070
     - +2.95
   * - 10
     - 4.197
     - 1.0098
     - +3.97
   * - 11
     - 11.335
     - 1.0274
     - -10.84
   * - 12
     - 2.956
     - 1.0070
     - +2.77
   * - 13
     - 6.930
     - 1.0156
     - -6.55
   * - 14
     - 5.676
     - 1.0137
     - -5.47
   * - 15
     - 0.646
     - 1.0013
     - -0.46
   * - 16
     - 5.676
     - 1.0128
     - -5.33
   * - 17
     - 3.049
     - 1.0053
     - -2.57
   * - 18
     - 2.898
     - 1.0047
     - -2.38
   * - 19
     - 0.672
     - 1.0014
     - +0.48
   * - 20
     - 1.705
     - 1.0025
     - -1.17
   * - 21
     - 2.054
     - 1.0038
     - +1.72
   * - 22
     - 1.686
     - 1.0030
     - +1.43
   * - 23
     - 12.553
     - 1.0294
     - -12.15
   * - 24
     - 1.658
     - 1.0023
     - +1.27
   * - 25
     - 8.019
     - 1.0155
     - +7.05
   * - 26
     - 3.045
     - 1.0076
     - +2.74
   * - 27
     - 1.158
     - 1.0026
     - +0.97
   * - 28
     - 6.480
     - 1.0131
     - +5.88
   * - 29
     - 1.058
     - 1.0027
     - -0.81
   * - 30
     - 6.265
     - 1.0138
     - +5.87

The partial runs were made at commit 72cb359, which adds only the table script, with
``make mismatch-mos MISMATCH_SAMPLES=18 MISMATCH_JOBS=2`` (19 runs, 8035 CPU seconds)
and ``make mismatch-caps MISMATCH_SAMPLES=8 MISMATCH_JOBS=1`` (9 runs, 3912 CPU
seconds), both at typ_1p20V_27C. Every row of the table below is from
``make mismatch-table``.

.. list-table::
   :header-rows: 1

   * - run
     - corner
     - samples
     - offset sigma (mV)
     - offset mean (mV)
     - largest offset (mV)
     - largest residue at +-0.6 V (Vref)
     - largest residue error (mV)
   * - all
     - typ_1p20V_27C
     - 30
     - 5.214
     - +0.456
     - -12.155
     - 1.0294
     - 12.553
   * - caps
     - typ_1p20V_27C
     - 8
     - 0.015
     - +0.005
     - +0.023
     - 1.0009
     - 0.765
   * - mos
     - typ_1p20V_27C
     - 18
     - 7.412
     - +0.158
     - +15.535
     - 1.0385
     - 15.824

At typ_1p20V_27C the offset sigma is 5.21 mV against the 6 mV target, and the largest
residue at +-0.6 V is 1.029 Vref (sample 23) against 1.05, so both rows are met at
this corner. Thirty samples fix the sigma only to about 4.3 to 6.7 mV (90 %
confidence), so the margin to the target is small.

A sample's residue at +-0.6 V lies above Vref by about its offset (sample 23 has
-12.15 mV of offset and 1.0294 Vref, 11.8 mV above Vref), so the 1.05 Vref bound
leaves room for 20 mV of offset, 3.8 times the sigma found. Its largest residue error
exceeds its offset by at most 1 mV. The 2 mV row on the residue error applies to the
run without mismatch (0.286 mV here), because the redundancy absorbs an offset
everywhere but at the ends of the range.

The transistors carry the offset. With the capacitors' mismatch alone its sigma is
0.015 mV, and with the transistors' alone it is 7.41 mV over 18 samples, which misses
the 6 mV target and has 1.0385 Vref as its largest residue at +-0.6 V (sample 13).
The two transistor-driven runs are independent draws of nearly the same spread, and
they do not agree well. Pooled, their 48 samples give about 6.1 mV, so the target is
not met with any confidence and the OTA estimate from device areas (6.2 to 6.6 mV)
still stands. Which transistors dominate was not split further.

signoff left the offset row of the capacitor-only run unjudged. Its sigma lies so far
below the 6 mV limit that the unit check took it for a figure printed without its
prefix. ``benches/mismatch.toml`` now lists ``offset_mv`` as printed, which takes
effect from the next run. The figure above is read from the run's own records.

Rerun after the CMFB and the OTA's sinks changed
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Both runs were made again on the schematic netlists of commit 02a7944, with ``make
mismatch-all MISMATCH_JOBS=6`` (31 runs, 9535 CPU seconds) and ``make mismatch-mos
MISMATCH_JOBS=6`` (31 runs, 9531 CPU seconds), both 30 samples at typ_1p20V_27C, and
``make mismatch-table`` printed the tables. The run without mismatch gives a residue
offset of 0.00002 mV and 0.9992 Vref at the range ends. Samples of the full run:

.. list-table::
   :header-rows: 1

   * - sample
     - largest residue error (mV)
     - residue at +-0.6 V (Vref)
     - residue offset (mV)
   * - 1
     - 5.180
     - 1.0104
     - -4.68
   * - 2
     - 9.721
     - 1.0224
     - +9.34
   * - 3
     - 7.866
     - 1.0188
     - +7.62
   * - 4
     - 0.730
     - 1.0008
     - +0.51
   * - 5
     - 6.469
     - 1.0129
     - +5.83
   * - 6
     - 5.647
     - 1.0120
     - +5.26
   * - 7
     - 0.976
     - 0.9998
     - -0.46
   * - 8
     - 3.788
     - 1.0080
     - -3.41
   * - 9
     - 0.879
     - 1.0007
     - +0.55
   * - 10
     - 6.732
     - 1.0156
     - +6.44
   * - 11
     - 10.784
     - 1.0255
     - -10.23
   * - 12
     - 3.419
     - 1.0077
     - +3.20
   * - 13
     - 8.329
     - 1.0182
     - -7.80
   * - 14
     - 8.000
     - 1.0189
     - -7.72
   * - 15
     - 2.565
     - 1.0055
     - -2.35
   * - 16
     - 3.928
     - 1.0076
     - -3.49
   * - 17
     - 5.179
     - 1.0098
     - -4.54
   * - 18
     - 4.761
     - 1.0086
     - -4.10
   * - 19
     - 0.756
     - 1.0010
     - +0.51
   * - 20
     - 1.704
     - 1.0018
     - -1.10
   * - 21
     - 0.931
     - 1.0003
     - +0.54
   * - 22
     - 1.311
     - 1.0010
     - -0.75
   * - 23
     - 9.520
     - 1.0208
     - -8.92
   * - 24
     - 2.186
     - 1.0029
     - -1.64
   * - 25
     - 10.214
     - 1.0202
     - +9.16
   * - 26
     - 4.407
     - 1.0109
     - +4.18
   * - 27
     - 3.655
     - 1.0084
     - +3.42
   * - 28
     - 6.519
     - 1.0123
     - +5.75
   * - 29
     - 0.631
     - 1.0012
     - +0.46
   * - 30
     - 7.249
     - 1.0155
     - +6.71

The two runs:

.. list-table::
   :header-rows: 1

   * - run
     - corner
     - samples
     - offset sigma (mV)
     - offset mean (mV)
     - largest offset (mV)
     - largest residue at +-0.6 V (Vref)
     - largest residue error (mV)
   * - all
     - typ_1p20V_27C
     - 30
     - 5.404
     - +0.276
     - -10.227
     - 1.0255
     - 10.784
   * - mos
     - typ_1p20V_27C
     - 30
     - 7.741
     - +0.909
     - +18.168
     - 1.0445
     - 18.524

With every device's mismatch the offset sigma is 5.40 mV and the largest residue at
+-0.6 V is 1.0255 Vref, so both rows hold in that run. With the transistors' mismatch
alone the sigma is 7.74 mV, a miss, and the largest residue is 1.0445 Vref, within
1.05 by a small margin. As in the first pair of runs, the transistor-only run gives the
larger spread, though the full run contains the same transistor draws' distribution
plus the capacitors' and resistors'. The ratio of the two variances, 2.05 on 29 and
29 degrees of freedom, is larger than chance gives in about 3 % of cases, and it came
out the same way in both pairs of runs. The cause is not found. Pooled, the two runs
give about 6.7 mV, so the offset target is taken as missed (``mismatch`` on
``signoff/pending``).

At slow_1p08V_85C
~~~~~~~~~~~~~~~~~

The full run was also made at slow_1p08V_85C on the schematic netlists of commit
778f48f, whose cells are those of 02a7944, with ``make mismatch-all
MISMATCH_CORNER=slow_1p08V_85C MISMATCH_JOBS=8`` (31 runs, 10107 CPU seconds), and
``python3 tools/mismatch_table.py build/mismatch/all`` printed the tables. The run
without mismatch gives a residue offset of -0.069 mV, 0.9993 Vref at the range ends and
a largest residue error of 0.379 mV. Samples:

.. list-table::
   :header-rows: 1

   * - sample
     - largest residue error (mV)
     - residue at +-0.6 V (Vref)
     - residue offset (mV)
   * - 1
     - 4.677
     - 1.0094
     - -4.27
   * - 2
     - 9.288
     - 1.0214
     - +8.81
   * - 3
     - 7.681
     - 1.0184
     - +7.34
   * - 4
     - 0.574
     - 1.0005
     - +0.23
   * - 5
     - 6.522
     - 1.0131
     - +5.81
   * - 6
     - 5.868
     - 1.0126
     - +5.39
   * - 7
     - 0.990
     - 1.0001
     - -0.57
   * - 8
     - 3.479
     - 1.0072
     - -3.16
   * - 9
     - 0.672
     - 1.0002
     - +0.26
   * - 10
     - 6.611
     - 1.0154
     - +6.22
   * - 11
     - 10.634
     - 1.0250
     - -10.12
   * - 12
     - 2.661
     - 1.0058
     - +2.33
   * - 13
     - 8.039
     - 1.0175
     - -7.61
   * - 14
     - 8.468
     - 1.0200
     - -8.22
   * - 15
     - 2.954
     - 1.0063
     - -2.75
   * - 16
     - 4.412
     - 1.0090
     - -4.04
   * - 17
     - 4.800
     - 1.0093
     - -4.32
   * - 18
     - 4.325
     - 1.0078
     - -3.80
   * - 19
     - 1.069
     - 1.0018
     - +0.73
   * - 20
     - 1.588
     - 1.0016
     - -1.02
   * - 21
     - 1.611
     - 1.0021
     - +1.11
   * - 22
     - 0.566
     - 0.9997
     - +0.11
   * - 23
     - 8.716
     - 1.0189
     - -8.22
   * - 24
     - 2.200
     - 1.0030
     - -1.72
   * - 25
     - 10.294
     - 1.0205
     - +9.17
   * - 26
     - 4.686
     - 1.0113
     - +4.26
   * - 27
     - 3.513
     - 1.0082
     - +3.16
   * - 28
     - 6.113
     - 1.0113
     - +5.25
   * - 29
     - 0.254
     - 1.0003
     - -0.01
   * - 30
     - 7.031
     - 1.0150
     - +6.42

.. list-table::
   :header-rows: 1

   * - run
     - corner
     - samples
     - offset sigma (mV)
     - offset mean (mV)
     - largest offset (mV)
     - largest residue at +-0.6 V (Vref)
     - largest residue error (mV)
   * - all
     - slow_1p08V_85C
     - 30
     - 5.267
     - +0.226
     - -10.122
     - 1.0250
     - 10.634

Both rows hold at this corner in this run: an offset sigma of 5.27 mV and 1.0250 Vref
at most. No transistor-only run was made at this corner, so the doubt that the typical
runs raise (above) applies here too.

Not run:

- The transistor-only and capacitor-only runs at slow_1p08V_85C.
- In the first pair of runs (commit 72cb359) the partial runs have 18 (transistors) and
  8 (capacitors) samples instead of 30, for lack of time. The rerun at commit 02a7944
  has 30 transistor-only samples and no capacitor-only run.
- No run has the resistors' mismatch alone. Only the full run includes it, for the
  rppd resistors of the ladder, the comparators, the release cell, the bias cell and
  the OTA.

Stage model
-----------

The model bench (``benches/model/run.py``, a command bench of
``signoff/megra.toml``) measures the stage model's parameters at its corner from
four block runs, then runs the transistor stage and the model on the residue
bench's 33 inputs and compares the residues. The block runs are:

- the noise deck (``benches/noise.sp``) for Cs, Cf and the summing node's
  capacitance, the feedback factor, and the loop at the circuit's own feedback
  factor (the OTA's DC gain, the crossing and the phase margin);
- ``benches/model/trip.sp``, the four comparators on the ladder, each trip point
  bisected to 25 uV;
- ``benches/model/path.sp``, the sub-ADC, logic and MDAC without the amplifier,
  for the DAC's closing time, the decision times and the bound;
- ``benches/model/amplify.sp``, the MDAC and amplifier with the next stage's
  load and the DAC selects driven at the measured time: four full-scale steps
  with PHI2 stretched by 20 ns, and zero residues at every code with both levels
  of the next stage, for the offset, each DAC level's error, the gain at full
  swing, the kick, its remainder at the end of PHI2, and the slew rate. Its last
  two conversions ask for 2 V of residue with the DAC on the wrong side, beyond
  either rail, and the smaller of the two ends of PHI2 is the output swing, where
  the model clips.

The swing used to be taken as 0.15 V from either rail on each side, 0.66 V
differential at 1.08 V. Measured, it is 0.95 V at slow_1p08V_m40C
(``signoff sim signoff/megra.toml model`` on commit c134fff, extracted OTA core),
and model_agreement read 1.14 mV there, as before, because no residue of the
comparison reaches either figure.

The transistor run and the model compare where both pick the same code. At
±0.3 V, where the input sits on a level, the model takes the transistors' D
(two points at every corner). ``model.residue_delta_mv`` is the largest
\|Vres(model) − Vres(transistors)\| over the 33 points.

The runs below are ``signoff sim signoff/megra.toml model --corner CORNER`` on
commit d85bb85 (extracted OTA core, the other cells schematic, and the model
of that commit, whose slow-tail term fitted to zero at every corner and was then
taken out).

.. list-table::
   :header-rows: 1

   * - Figure
     - typ_1p20V_27C
     - slow_1p08V_85C
     - slow_1p08V_m40C
     - fast_1p32V_m40C
   * - model against transistors (``residue_delta_mv``, at most 0.5)
     - 0.347 mV
     - 0.240 mV
     - 1.846 mV, missed
     - 0.263 mV
   * - pipeline DNL (``pipeline_dnl_lsb``, stretch 0.5)
     - 0.19 LSB
     - 0.27 LSB
     - 0.20 LSB
     - 0.17 LSB
   * - pipeline SNDR (``pipeline_sndr_db``, stretch 62)
     - 72.7 dB
     - 72.6 dB
     - 72.9 dB
     - 72.8 dB
   * - OTA DC gain, at full swing
     - 4024, 3344
     - 3128, 2375
     - 5107, 4078
     - 4920, 4321
   * - feedback factor, crossing, margin
     - 0.262, 155 MHz, 70.6 deg
     - 0.268, 126 MHz, 72.0 deg
     - 0.268, 124 MHz, 68.3 deg
     - 0.253, 191 MHz, 68.7 deg
   * - DAC closes after PHI2 rises
     - 1.26 ns
     - 1.62 ns
     - 1.61 ns
     - 1.05 ns
   * - offset, remainder of the kick
     - −0.168 mV, −0.002 mV
     - −0.175 mV, −0.079 mV
     - −0.112 mV, −0.131 mV
     - −0.130 mV, −0.003 mV
   * - CPU time of the bench
     - about 700 s
     - about 650 s
     - about 700 s
     - about 720 s

At slow_1p08V_m40C the model misses at the two ±0.6 V inputs that follow a zero
residue (−1.65 and +1.85 mV), and every other point is within 0.30 mV. The
amplify block's stretched steps show the cause: a full-scale step overshoots by
about 107 mV differential 7 ns into PHI2 and still carries 1.3 to 2.2 mV 11.85 ns
into it, while a ±0.325 V residue settles to within 0.05 mV. The OTA's first
stage leaves its linear range there, which the model's slewing and two-pole
settling do not describe. The DAC of these runs closes 1.6 ns into PHI2, with the
bridge delays that the logic flow gives at the kit's slow library. The first cut
of the bench, with records from 200 ns after EN and without the kick's
remainder, missed by 1.38 mV there (0.35 mV at typical).

With the logic of commit fb2230f, whose DAC closes about 0.35 ns earlier at the
slow corners, the clean-clone sign-off runs of commits fb2230f and 4ad2df1 gave
0.26, 0.24, 1.14 and 0.16 mV (typical, slow hot, slow cold, fast), still missed
at slow_1p08V_m40C at the ±0.6 V inputs.

Planted model fault
~~~~~~~~~~~~~~~~~~~

``tests/cases/faults/top_plate_late.patch`` drives the MDAC's top-plate switches
from the delayed sample clock, so the stage loses bottom-plate sampling. It was
applied to a copy of commit d85bb85 and the model bench run there at
typ_1p20V_27C: ``model.residue_delta_mv`` read 0.697 mV against 0.347 mV on the
clean stage, so model_agreement fails (0.5 mV at most). Its ``[[fault]]`` entry
runs with ``--release`` only, because it reruns the model bench at every corner.
The other corners were not run with the fault.

Pipeline model
--------------

We run the stage's real-number model (``rtl/megra_model.sv``) inside a 12-bit
pipelined ADC model, ``rtl/megra_pipeline.sv``, with ``rtl/pipeline_bench.sv``
as its testbench. The input spans +-Vref differential, and one reference (the
``vref`` of the parameter file) serves every stage. Only MEGRA is a model of
the circuit. The first stage, the back end and the flash are ideal.

.. list-table::
   :header-rows: 1

   * - Stage
     - Levels
     - Code
     - Gain
     - Weight in the output code
   * - first stage, 3.5 bits effective
     - 14, at odd sixteenths of Vref, dithered
     - -7 to 7
     - 8
     - 256
   * - MEGRA model
     - 4, from the parameter file
     - -2 to 2
     - 2
     - 128
   * - six ideal 1.5-bit stages
     - +-Vref/4
     - -1 to 1
     - 2
     - 64, 32, 16, 8, 4, 2
   * - 2-bit flash
     - -Vref/2, 0, +Vref/2
     - 0 to 3
     -
     - 1

The output code is the weighted sum plus 2046, clipped to 0 to 4095, so an
ideal chain gives floor(2048 (Vin/Vref + 1)). The first stage's 14 levels move
together by a pseudo-random dither, uniform over +-Vref/8 (one level spacing)
and drawn anew for every sample from its own seed. Its residue 8Vin - D Vref
then covers +-1.5 Vref instead of +-0.5 Vref, which is exactly the range that
MEGRA accepts. The output code stays right, because the first stage's DAC
follows its own code. The MEGRA model runs with its sampled noise on, and its
kick comes from the first 1.5-bit stage's code of the previous sample.

``make pipeline`` runs two variants with the same dither and noise seeds, in
``build/pipeline/megra`` and ``build/pipeline/outer_off`` (``make -j2 pipeline``
runs them side by side). The second takes MEGRA's two outer comparators out
(``outer_off``), which makes it a 1.5-bit stage whose residue leaves +-Vref
for ``|Vin|`` > 0.3 V. Each variant records two runs:

- DNL from the code density of a full-scale ramp of 262,144 samples (64 per
  code), placed so that an ideal converter puts exactly 64 into every code. The
  two end codes are left out.
- SNDR from a coherent sine of 65,536 samples, 8191 cycles (5.00 MHz at
  40 MS/s) at -0.5 dBFS, with no window.

``make pipeline-plots`` draws ``doc/pipeline_dnl.png`` and
``doc/pipeline_spectrum.png`` from the files of the (1+1) run (``dnl.txt``,
``spectrum.txt``, ``figures.txt``).

Results
~~~~~~~

One run of ``make -j2 pipeline`` with the parameters that the model bench
measured at slow_1p08V_85C on commit d85bb85 (``signoff sim signoff/megra.toml
model --corner slow_1p08V_85C``, extracted OTA core, the other cells schematic).
These are model figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - (1+1) stage
     - Outer comparators out
     - Specification (stretch)
   * - largest \|DNL\| (``pipeline_dnl_lsb``)
     - 0.27 LSB
     - 16.7 LSB
     - 0.5 LSB
   * - SNDR (``pipeline_sndr_db``)
     - 72.6 dB
     - 38.1 dB
     - 62 dB
   * - CPU time
     - 34 s
     - 34 s
     -

With the outer comparators out, MEGRA's residue leaves ±Vref for about 28 % of
a ramp's samples (the share of first-stage residues beyond 0.75 Vref under this
dither), the back end runs into its end codes, and the converter loses some
35 dB. That is the range that the (1+1) structure buys back.

With the (1+1) stage the SNDR is what the noise predicts. An ideal 12-bit
converter gives 73.5 dB at -0.5 dBFS. MEGRA's sampled noise of about 200 uV rms
appears as 25 uV at the converter's input behind the gain of 8, beside 56 uV of
quantization noise, which costs about 0.8 dB. The DNL is set by the record, not
by the stage: the noise spreads each code's count, so the DNL of single codes
has a sigma of about 0.05 LSB at 64 hits a code, and the figure is the largest
of 4094 such draws.

The same records (262,144 ramp samples and a 65,536-point sine) run in the model
bench at every corner of the sign-off, in about 17 s of CPU each. An earlier run
with ``tests/cases/model/plain.params`` (an OTA gain of 4000, β = 0.26, exact
thresholds, no offset) gave 0.19 LSB and 72.7 dB, and 16.6 LSB and 38.1 dB with
the outer comparators out.
