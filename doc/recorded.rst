Recorded runs
=============

These runs stay outside CI because they take long or only serve one block. Each
is a ``make`` target, and the figures below come from the schematic netlists of
this revision. Runs that missed a target are listed with the miss.

Comparator at the slow cold corner
----------------------------------

``make comparator-cm`` runs ``benches/comparator.sp`` on one comparator and the
real ladder at slow_1p08V_m40C. It finds the trip point of the +0.3 V level,
measures the decision time at 0.1 mV of overdrive, and finds the trip point again
with the input common mode at 0.57 V and 0.63 V while the taps stay put (R3).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Target
     - Status
   * - trip point minus 300 mV (``level_mv``)
     - 0.018 mV
     -
     -
   * - level shift over +-30 mV of common mode (``level_shift_mv``)
     - 3.28 mV
     - below 5 mV
     - met
   * - decision time, PHI1D falling to DONE rising (``decision_ns``)
     - 1.18 ns
     - 0.5 ns
     - missed, listed as ``comparator_decision``
   * - DONE after Q (``done_margin_ns``)
     - 0.085 ns
     - above 0
     - met
   * - kickback on INP (``kickback_mv``)
     - 2.04 mV
     -
     -
   * - power of one comparator (``power_uw``)
     - 31.0 uW
     -
     -

Both pairs stay in conduction at the outer levels because each comparator has a
static preamplifier whose pairs (INP with REFP, REFN with INN) each have their own
long, degenerated current-source tail, with no clock device in series. The offset
estimate from the pair areas is 4.1 mV sigma.

MDAC sampling
-------------

``make mdac-sample`` runs ``benches/mdac_sample.sp`` on the MDAC cell alone at
every corner, with the summing nodes and outputs held by the bench.

MDAC_TABLE
