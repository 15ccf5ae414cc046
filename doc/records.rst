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
   * - CI's ``signoff run``, default tolerances, the same seeds at typical
     - −0.0059 to +0.0084 nA
     - 12.8 to 23.2 nA

No seed's error at 1 nA moved by more than 0.0004 nA when the tolerances were
tightened ten times.

Long-setting over-range
-----------------------

``make overrange-long`` converts 150 nA in the long setting at typical. The
conversion ended at the 300-clock time-out with OVR set (``ovr_150na_long = 1``,
count 300), and INT peaked at 2.51 V.

``make ceiling`` converts 400 nA in the long setting at the slow corner (3.0 V,
0 C, cap_cmim 10% high at the kit's wcs), which drives INT into the mirror's
ceiling.
INT peaked at 2.95 V and the conversion ended at the 300-clock time-out with OVR
set. Discharging 2.95 V down to VTH at 1 uA takes about 500 clocks on the 55 pF
of that corner and about 400 on 45 pF, so an over-range input always reaches
the time-out. An earlier version of this record gave the slow corner's cap_cmim
as 10% low, which is the kit's bcs. The case that drives INT highest within the
range (ss, 3.0 V, cap_cmim 10% low) is one of the crossings below.

Simulation time
---------------

One short-setting conversion at 100 nA (the power bench, one thread, operating
point included) took 35 s of wall time at typical, measured with
``time signoff sim signoff/leoslope.toml power --corner typ``. The edge-timed
benches step at most 10 ns. ``time signoff sim signoff/leoslope.toml conversion
--corner typ`` took 130 s for its four conversions (zero, 10, 100 and 750 nA),
about 32 s a conversion, within the 40 s that the CI budget assumes.

The whole ``.ci/run`` on a clean clone took 15 min 21 s of wall time on 8 cores
(97 min of CPU), of which ``signoff run`` took 14 min 51 s.

Front-end noise
---------------

``make noise`` runs the frontend_noise bench at typical: the front end, mirror,
bias and reference diode at 100 nA, with the electrode as load and INT held at
1.0 V. The current noise density into INT from .noise is weighted by the
window's sinc² from 10 mHz to 100 MHz and integrated, which gives the rms
current error of one conversion. Transient benches are noiseless, so no row
sees this. The figures are estimates from .noise, not from a clocked
simulation.

.. list-table::
   :header-rows: 1

   * - Sizes
     - Long setting (2048 clocks)
     - Short setting (128 clocks)
     - Largest contributors, long setting
   * - before (D1 0.85u/8u, D2 10u/2u, input pair 10u/4u)
     - 3.21 nA rms
     - 10.72 nA rms
     - D1 53%, D2 14%, input pair 15%, mostly flicker noise
   * - after (D1 5.1u/48u, D2 40u/8u, input pair 30u/12u, OTA load 6u/16u,
       D1's Id source 4u/16u units)
     - 1.59 nA rms
     - 8.53 nA rms
     - D1 22%, D2 8%, input pair 15%, D1's Id source 13%

Both rows come from the schematic with the same bench and integration; the
first from the sizes before the change, the second from the present ones. The
extracted core gives the same totals (1.594 and 8.525 nA from ``make noise`` on
build/gds). At the slow and fast corners the present sizes give 1.54 and
1.70 nA long, 8.15 and 9.18 nA short (schematic). W/L and current of every
resized device are unchanged, so gm/ID and the electrode bias stay where they
were, and the power at typical is 17.9 uW.

The long figure is half of what it was. The short figure falls by only a fifth,
because after the flicker noise is gone the short window is about 78% channel
thermal noise, mostly of D1 and its Id source, which the loop passes up to its
crossover of 140 to 340 kHz. At a fixed current and gm/ID no sizing lowers it,
so the short setting misses the aim of half its earlier figure (5.4 nA).
Narrowing the loop would need a compensation capacitor, which the input loop
has not by design, and holding nR on a capacitor during the window, which
freezes D1's noise, is a change of the architecture. The specification's
stretch row (0.2 nA rms, long setting) is not met by either figure.
