Recorded runs
=============

Runs too long for CI, or made once to check a budget, are recorded here with the
command that made them. Every figure comes from the schematic.

Tolerances ten times tighter
----------------------------

``make tolerance`` runs low_current at typical with reltol=3e-6, abstol=1e-15
and vntol=1e-8 (ten times tighter than signoff/leoslope.toml), over the same ten
mismatch seeds as the row error_1na.

.. list-table::
   :header-rows: 1

   * - Run
     - error_1na_na over 10 seeds
     - residue_na over 10 seeds
   * - ``make tolerance``
     - −0.0059 to +0.0083 nA
     - 12.8 to 23.2 nA (sigma 2.97 nA)
   * - CI's ``signoff run``, default tolerances
     - TOLERANCE_CI

Long-setting over-range
-----------------------

``make overrange-long`` converts 150 nA in the long setting at typical. The
conversion ended at the 300-clock time-out with OVR set (``ovr_150na_long = 1``,
count 300), and INT peaked at 2.51 V.

``make ceiling`` converts 400 nA in the long setting at the slow corner (3.0 V,
0 C, cap_cmim 10% low), which drives INT into the mirror's ceiling.
CEILING_RESULT

Simulation time
---------------

SIM_TIME
