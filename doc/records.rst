Recorded runs
=============

Runs too long for CI, or made once to check a budget, are recorded here with the
command that made them. The configurations under runs/ simulate leo_frontend,
leo_mirror and leo_sink as extracted from build/gds and the other blocks as
schematics, as signoff/leoslope.toml does, and each record says where a figure
comes from the schematic alone.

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
     - −0.0050 to +0.0087 nA
     - 14.9 to 28.5 nA (sigma 4.7 nA)
   * - CI's run of commit bfc91cf, default tolerances, the same seeds at typical
     - −0.0050 to +0.0087 nA
     - 14.9 to 28.5 nA

No seed's error at 1 nA moved by more than 0.0004 nA, and no residue by more
than 0.01 nA, when the tolerances were tightened ten times. The same 0.0004 nA
is 13 ps of discharge time, the edge timing's numerical floor, which lies far
below the 0.05% bounds of the comparator-term rows (0.16 ns at 10 nA).

Long-setting over-range
-----------------------

``make overrange-long`` converts 150 nA in the long setting at typical. The
conversion ended at the 300-clock time-out with OVR set (``ovr_150na_long = 1``,
count 300), and INT peaked at 2.51 V, with the drawn core extracted.

``make ceiling`` converts 400 nA in the long setting at the slow corner (3.0 V,
0 C, cap_cmim 10% high at the kit's wcs), which drives INT into the mirror's
ceiling.
INT peaked at 2.95 V and the conversion ended at the 300-clock time-out with OVR
set, with the drawn core extracted. Discharging 2.95 V down to VTH at 1 uA takes about 500 clocks on the 55 pF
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

The whole ``.ci/run`` on a clean clone of commit 8f1f261, with CI=true and an
empty HOME (``time bash .ci/run``), took 28 min 17 s of wall time and
146 min 46 s of user CPU time on 8 cores. It runs ``make conversion`` first and
then ``make test``. The channel's rows took 1140 s and its four planted faults
393 s, and the startup bench's two 25 ms power-ups, the noise bench and the
larger front end account for most of the growth. On a 2-core machine that CPU
time would take about 75 minutes, an estimate that was not run.

The whole ``.ci/run`` on a clean clone of commit ed3df72, with CI=true and an
empty HOME, took 15 min 20 s of wall time and 84 min 11 s of user CPU time on
8 cores (``time bash .ci/run``). It runs the three drawn blocks' configurations
(DRC, LVS, extraction and their benches, under half a minute each) and then the
channel on the extracted core, whose rows took 712 s and its three planted
faults 140 s. The model bench takes about 75 s a corner, and the stock flow
about 2 minutes on two cores. The same run of commit c5215a0, whose model
bench reads the pedestal waveform without copies and computes its quadrature
points once, gave the same figures in 14 min 27 s and 78 min 13 s. The same run
of commit bfc91cf, before the
model, the logic and the flow, took 11 min 15 s and 71 min 10 s. On a 2-core
machine the CPU time of the last run would take about 45 minutes, an estimate
that was not run.


CI time of the loop for every electrode
---------------------------------------

``make signoff`` of commit a6181c6, run alone in a worktree after
``make setup cosim layout``, took 28 min 22 s of wall time and 142 min 11 s of
user CPU time on 8 cores. ``.ci/run`` on a clean clone of commit cf5a15d, with
CI=true and an empty HOME, took 49 min 50 s of wall time and 239 min 16 s of
user CPU time on 8 cores, over the 30 minutes that the specification aims at
and over the 3 hours of CPU time that CI allows. Up to four other simulations
ran beside it for most of that run, so both figures are high by an amount that
was not measured, and a run of this commit alone was not made. The table gives
each bench's CPU time from its run folders (``python3 tools/run_times.py
build/signoff/leoslope``). The same benches at the same step limits took
about 1.7 times as long in the second run (low_current 4726 s against
2668 s), which is mostly the load beside it. The new rows cost about 540 s
(loop_ac's five cases and its second operating point, the sample bench and the
start-up's 2 us step).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Bench
     - CPU s, commit a6181c6
     - CPU s, commit cf5a15d
   * - low_current
     - 2668 (30 runs)
     - 4726 (30 runs)
   * - gain_mismatch
     - 2665 (30 runs)
     - 4263 (30 runs)
   * - range
     - 872 (3 runs)
     - 1541 (3 runs)
   * - model
     - 668 (3 runs)
     - 1168 (3 runs)
   * - fault reset_bulk
     - 625 (3 runs)
     - 1103 (3 runs)
   * - conversion
     - 647 (3 runs)
     - 1066 (3 runs)
   * - function_long
     - 375 (1 runs)
     - 598 (1 runs)
   * - loop_ac
     - 111 (3 runs)
     - 549 (3 runs)
   * - function
     - 313 (3 runs)
     - 524 (3 runs)
   * - startup
     - 71 (3 runs)
     - 301 (3 runs)
   * - steering
     - 92 (3 runs)
     - 126 (3 runs)
   * - fault bypass_on
     - 48 (3 runs)
     - 102 (3 runs)
   * - flow
     - 86 (1 runs)
     - 102 (1 runs)
   * - comparator_delay
     - 72 (3 runs)
     - 96 (3 runs)
   * - fault d2_width
     - 35 (3 runs)
     - 77 (3 runs)
   * - power
     - 44 (1 runs)
     - 73 (1 runs)
   * - sample
     - not run
     - 70 (3 runs)
   * - frontend_noise
     - 61 (3 runs)
     - 68 (3 runs)
   * - frontend_dc
     - 41 (3 runs)
     - 55 (3 runs)
   * - integrator_leak
     - 25 (3 runs)
     - 29 (3 runs)
   * - follower_ac
     - 14 (3 runs)
     - 24 (3 runs)
   * - levelup
     - 15 (3 runs)
     - 21 (3 runs)
   * - sink_settle
     - 7 (3 runs)
     - 13 (3 runs)
   * - fault zero_long_pin
     - 5 (1 runs)
     - 8 (1 runs)
   * - logic
     - 5 (1 runs)
     - 6 (1 runs)

CI time of the start-up for every supply ramp
---------------------------------------------

``.ci/run`` on a clean clone with CI=true and an empty HOME, on 8 cores, took
60 min 27 s of wall time and 283 min 50 s of user CPU time for commit 9dc4fd8,
with nothing else running, and 52 min 11 s and 240 min 53 s for commit 3ac2c50,
beside which ten to twenty single operating-point runs of the low_current deck
ran for about 15 minutes. Both are far over the 30 minutes that the
specification aims at and over the 3 hours of CPU time that CI allows, so case
31 stays open, and on a machine with 2 cores CI would not end within its 120 minutes. The
benches cost much more than at commit a6181c6 (142 min of CPU), mostly in the
whole-channel transients (low_current, gain_mismatch, range, the model and its
planted fault), whose step now costs more with the slow OTA's copies, clamps and
series resistor; the detector's own bench costs seconds, and the start-up
bench's 100 ms ramp and 1 us held-logic run about 4 minutes of CPU. A run of
the function bench at typ with a 10 us step limit during the hold took 96 s and
read the same result, with the WE current at the signal's start 0.016 nA
against 0.014 nA; it was not adopted in this run. CPU seconds of each bench
from its run folders (``python3 tools/run_times.py build/signoff/leoslope``):

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Bench
     - CPU s, commit 9dc4fd8
     - CPU s, commit 3ac2c50
   * - low_current
     - 4687 (30 runs)
     - 3890 (30 runs)
   * - gain_mismatch
     - 3864 (30 runs)
     - 3299 (30 runs)
   * - fault reset_bulk
     - 1912 (3 runs)
     - 1789 (3 runs)
   * - range
     - 1692 (3 runs)
     - 1390 (3 runs)
   * - model
     - 1229 (3 runs)
     - 1028 (3 runs)
   * - conversion
     - 979 (3 runs)
     - 884 (3 runs)
   * - loop_ac
     - 606 (3 runs)
     - 522 (3 runs)
   * - function_long
     - 629 (1 runs)
     - 522 (1 runs)
   * - startup
     - 664 (3 runs)
     - 501 (3 runs)
   * - function
     - 492 (3 runs)
     - 430 (3 runs)
   * - fault bypass_on
     - 128 (3 runs)
     - 138 (3 runs)
   * - fault d2_width
     - 105 (3 runs)
     - 110 (3 runs)
   * - steering
     - 96 (3 runs)
     - 87 (3 runs)
   * - frontend_noise
     - 95 (3 runs)
     - 83 (3 runs)
   * - sample
     - 88 (3 runs)
     - 78 (3 runs)
   * - flow
     - 86 (1 runs)
     - 73 (1 runs)
   * - frontend_dc
     - 73 (3 runs)
     - 62 (3 runs)
   * - comparator_delay
     - 74 (3 runs)
     - 62 (3 runs)
   * - power
     - 66 (1 runs)
     - 55 (1 runs)
   * - integrator_leak
     - 38 (3 runs)
     - 30 (3 runs)
   * - fault poweron_well
     - 1 (1 runs)
     - 19 (3 runs)
   * - follower_ac
     - 18 (3 runs)
     - 15 (3 runs)
   * - poweron
     - not run
     - 14 (3 runs)
   * - levelup
     - 17 (3 runs)
     - 13 (3 runs)
   * - sink_settle
     - 8 (3 runs)
     - 6 (3 runs)
   * - fault zero_long_pin
     - 5 (1 runs)
     - 5 (1 runs)
   * - logic
     - 5 (1 runs)
     - 5 (1 runs)

CI time: step limits, side-by-side model runs and two attempts
---------------------------------------------------------------

Where the time goes. A 1 nA conversion of low_current at typical (CI's run
folder of commit 9dc4fd8, sample 8, rerun with ``ngspice -b`` beside three
variants of itself) took
9787 accepted time points and 52 s of analysis, 43 s of it in the transient
and the rest in the operating point. 5477 of the 9787 points lie within 15 ns
after one of the clock's edges: each of CLK's 1 ns edges is a pair of
breakpoints, after which ngspice cuts the step to a tenth of the interval and
regrows it by at most a factor of two a step. About 1.2 ms of each Newton
iteration goes into loading the channel's 280 PSP transistors.

Changes in this run, each measured alone at typical before CI:

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Change
     - Measured
     - Result
   * - low_current and gain_mismatch step at most 50 ns instead of 10 ns, and
       every edge-timed run ends 6 us instead of 8 us after the discharge's
       ideal end (``tools/decks.py``); the conversion bench keeps 10 ns for
       its 0.05% comparator terms
     - ``signoff sim signoff/leoslope.toml low_current --corner typ``: 973 CPU s
       for the ten samples against 1294 s in CI's run of commit 9dc4fd8
     - error_1na from −0.0082 to +0.0087 nA, residue from 17.96 to 25.26 nA;
       sample 1 read −0.00095 nA against −0.00080 nA, its residue unchanged
   * - the model bench runs its eight decks side by side, at most four at once
       and each in its own folder, and its channel conversions step at most
       50 ns
     - ``signoff sim signoff/leoslope.toml model --corner typ``: 1 min 28 s of
       wall time against about 5 minutes in CI's run of commit 9dc4fd8
     - agreement 0.0121% against 0.0118%; INL, noise, capacitance and
       pedestal unchanged to the printed digits
   * - the whole-channel benches hold the detector's and the delay's latches
       in the powered state while the operating point is found, and start every
       other net at its operating point at the corners' supplies (Design
       failures, Channel's operating point depended on the solver's path)
     - 120 operating points of low_current and gain_mismatch: about 1.6 CPU s
       each against 10 s, all on the biased solution;
       ``signoff sim signoff/leoslope.toml low_current --corner slow``: 810 CPU s
     - every slow sample gives a value, samples 4 and 10 included: error_1na
       from −0.0084 to +0.0081 nA, residue from 17.99 to 25.50 nA; the other
       eight samples within 0.0008 nA and 0.02 nA of CI's run of commit 9dc4fd8
   * - function, function_long and range step at most 10 us instead of 1 us
       while CLK is held between the zero and the signal conversion
     - ``signoff sim signoff/leoslope.toml range --corner typ``: 351 CPU s for
       its three conversions against 476 s in CI's run of commit 9dc4fd8
     - OVR and UDR set, the −50 nA conversion read −46.875 nA, as before
   * - CLK ramps for 62.5 ns to 1 mV past the bridge's threshold, with its
       corner on each rising edge, stays there for half a period and falls back
       over 62.5 ns, in place of 1 ns edges; the sequencer sees the same rising
       edges, and its falling edges a few nanoseconds late
     - low_current's two conversions at typical (sample 8, rerun with
       ``ngspice -b``): 4290 time points for the 1 nA conversion against 6704
       and 77 CPU s against about 100 s; ``signoff sim signoff/leoslope.toml
       function_long --corner typ``: 5 min 20 s against 10 min 24 s in CI's
       run of commit cbad4a6
     - the same error at 1 nA (−0.0035 nA) and discharge times within 0.1 ns;
       function at typical read 750 nA with WE's error at the signal's start
       −0.0144 nA against −0.0149 nA, function_long 99.6094 nA as before

``.ci/run`` on a clean clone with CI=true and an empty HOME, on 8 cores with
nothing beside it, took 31 min 48 s of wall time and 183 min 32 s of user CPU
time for commit cbad4a6 (the first four changes of the table, the clock's
1 ns edges kept), and 26 min 26 s
and 160 min 23 s for commit 9ab04cc (all five). A second run, of commit
e59137a, which changed only documents, took 28 min 7 s and 169 min 8 s with the
same figures, and a run of commit db880d9, whose decks are the same byte for
byte, took 30 min 14 s and 187 min 36 s, again with the same figures. The same
work took 17% more CPU time from one run to the next, so the machine's speed
varies by that much, and in the slowest run CI was 14 s over the
specification's 30 minutes and 7.6 minutes over the 3 hours of CPU time that CI
allows. Case 31 therefore stays open. All four ended green: the three
drawn blocks' configurations ``SIGNOFF PASS`` and the channel's ``SIGNOFF
OPEN`` on ota_noise_1khz alone, with its five planted faults caught. In the run
of commit 9ab04cc the channel's rows took 18.4 minutes, function_long's single
run (10.7 to 18.4 minutes) ending last, and the planted faults 4.6 minutes more,
most of it the model bench's three corners with the reset switch's junction
planted. No time is left for the strip-code trim's row in the slowest run. On a 2-core machine the CPU time would take about
80 minutes, an estimate that was not run.

CPU seconds of each bench from its run folders (``python3 tools/run_times.py
build/signoff/leoslope``). The model bench and its planted fault now run their
decks side by side, and on a machine that is already busy each deck's span
counts time spent waiting for a core, so those two figures overstate their CPU
time; the whole run's user time above is the measured total.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Bench
     - CPU s, commit 9dc4fd8
     - CPU s, commit cbad4a6
     - CPU s, commit 9ab04cc
   * - model
     - 1229
     - 2029
     - 2052
   * - low_current
     - 4687
     - 2152
     - 1826
   * - gain_mismatch
     - 3864
     - 2212
     - 1627
   * - fault reset_bulk
     - 1912
     - 1016
     - 978
   * - range
     - 1692
     - 1028
     - 859
   * - startup
     - 664
     - 600
     - 600
   * - loop_ac
     - 606
     - 551
     - 555
   * - conversion
     - 979
     - 626
     - 478
   * - function_long
     - 629
     - 624
     - 463
   * - function
     - 492
     - 554
     - 457
   * - fault bypass_on
     - 128
     - 142
     - 145
   * - flow
     - 86
     - 125
     - 138
   * - frontend_noise
     - 95
     - 87
     - 126
   * - steering
     - 96
     - 110
     - 121
   * - fault d2_width
     - 105
     - 117
     - 112
   * - sample
     - 88
     - 89
     - 100
   * - comparator_delay
     - 74
     - 72
     - 87
   * - frontend_dc
     - 73
     - 64
     - 63
   * - integrator_leak
     - 38
     - 37
     - 50
   * - power
     - 66
     - 47
     - 39
   * - fault poweron_well
     - 1
     - 31
     - 25
   * - follower_ac
     - 18
     - 16
     - 21
   * - levelup
     - 17
     - 15
     - 20
   * - poweron
     - not run
     - 16
     - 19
   * - logic
     - 5
     - 11
     - 11
   * - sink_settle
     - 8
     - 9
     - 8
   * - fault zero_long_pin
     - 5
     - 6
     - 5

Two attempts that were not adopted:

- A digital clock. CLK came from an XSPICE ``d_source`` straight into the
  sequencer's ``d_cosim``, with no analog clock node and so no clock
  breakpoints. With the project's tolerances (reltol=3e-5) every run stopped
  with "timestep too small" at the sequencer's first output edge (RST at
  125.1 ns); with the co-simulation's output delay raised from 100 ps to 10 ns
  it stopped at the start of integration (4.635 us), and at the same place with
  a 5 ns step limit or a 1 ns output ramp. A copy with reltol=1e-3 passed that
  edge, and a deck of the sequencer with RC loads in place of the channel ran
  through, so the events are sound and the channel's switching after a long
  step is what fails at these tolerances. With a zero-valued source whose
  breakpoints fall 1 ns before each rising clock edge, the zero conversion
  ran through with 6096 points against 9789 and the same discharge time within
  0.01 ns, but the 1 nA conversion stopped at the reset edge at 41.375 us.
  Runs with an analog clock keep the step near 0.1 ns whenever the sequencer's
  outputs switch, which these runs did not.
- Smaller iteration limits for the operating point. With itl1=200 and
  itl2=100 instead of 1000 and 500, one operating point at typical took 3.3 s
  against 10.3 s. Over the 120 operating points of low_current and
  gain_mismatch (both currents of every sample in CI's run folders of commit
  9dc4fd8, a 20 ns transient each), 20 ended on a second solution of the
  channel, with INT near 0 V instead of its 0.75 V start and WE near 0.8 V (the
  bias loop off), against 3 with the present limits (slow samples 4 and 10,
  the pending rows error_1na and zero_residue). The channel's operating point
  is not unique, and which solution the solver finds depends on its path.


Schematic of the drawn core
---------------------------

``make schematic`` reruns the channel's benches that the drawn core can move
(frontend_dc, loop_ac, startup, conversion, low_current, steering, sink_settle,
function and model at the three corners, power at typical, gain_mismatch at
typical with 30 seeds) with ``signoff sim --schematic``, so that leo_frontend,
leo_mirror and leo_sink are simulated from their schematics, which carry no
estimated wire loads since the blocks were drawn. Its figures stand beside the
extracted ones in doc/datasheet.rst. It was last run on the quiet front end
(``make schematic SCHEMATIC_JOBS=6``), with frontend_noise added by hand at the
three corners. At the slow corner four of its benches printed no figure, because
the whole channel's operating point on the schematics found no DC solution
there and fell back to a transient one: function (RESULT at the time-out with
WE 2.8 uA from its bias), conversion and low_current (no comparator edge) and
the model bench (its pedestal run). They are kept as listed misses of that run.
On the extracted core the same benches converge at every corner with no
fallback in their logs. The start-up bench stopped at fast with "timestep too
small" in that run, and the bench was then changed (Design failures, Start-up
bench stalled); the datasheet's schematic figures for start-up come from
``signoff sim signoff/leoslope.toml startup --corner typ,slow,fast
--schematic`` after the change. Every other row that the run printed is met
except the model's noise (stretch) and the OTA's density at 1 kHz.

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

Quiet electrode bias
--------------------

The diode reference was taken out of the input loop and filtered, and the loop
was given a current-reuse OTA that senses WE itself. The noise figures below are
estimates from .noise (the frontend_noise bench at 100 nA, integrated over each
window's sinc² as above), on the extracted core, at the three corners. The
shares group each block's devices by kind and nets, as the bench now prints them.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 48

   * - Front end
     - Typical
     - Slow
     - Fast
     - Largest shares, long setting, typical
   * - before, long setting
     - 1.594 nA
     - 1.539 nA
     - 1.698 nA
     - D1 22%, the Id sources of D1 and D2 23%, the bias lines 23%, D2 8%, the
       OTA pair 15%, the OTA's loads 6%, the sink 3%
   * - before, short setting
     - 8.525 nA
     - 8.149 nA
     - 9.178 nA
     - (short setting, typical) the Id sources 28%, D1 24%, the bias lines 20%
   * - after, long setting
     - 0.214 nA
     - 0.203 nA
     - 0.234 nA
     - the OTA's NMOS pair 37%, its PMOS pair 34%, the bias lines 9%, the
       electrode's 2 kohm 6%, the OTA's output mirror 6%, the reference
       electrode's 1 kohm 3%, the copy mirror 3%, the pseudo-resistor 0.6%
   * - after, short setting
     - 1.029 nA
     - 0.960 nA
     - 1.142 nA
     - (short setting, typical) the OTA's pairs 69%, the bias lines 11%, the
       2 kohm 10%, the 1 kohm 5%

The "before" rows are ``make noise`` at typical, slow and fast on a clean
checkout of commit 0be3987, extracted core. The "after" rows are the
frontend_noise runs of ``signoff run signoff/leoslope.toml`` on this version,
extracted core. The model bench adds the sink and the comparator, 0.008 nA and
0.006 nA in the long setting, and gives the noise row 0.203 to 0.234 nA against
the specification's stretch figure of 0.2 nA, so the row is still printed
unmet. The diodes, their Id sources and D2's sink no longer appear: the filter,
a pseudo-resistor of 1.70e11, 2.02e11 and 2.29e11 ohm at slow, typical and fast
(two replica-biased PMOS, measured at 1 mV across them in a DC operating point)
and 40 pF, has its corner below 0.025 Hz, and Rf·Cf is 8.2 s at the fast corner
with its 10% smaller cap_cmim.

The OTA is now the noise. Its input-referred density at 1 kHz, read as WE less
XF in closed loop, is 17.8, 17.0 and 19.1 nV/√Hz at typical, slow and fast,
against the project's row of 14 nV/√Hz. Three sizings were run on the
schematic, with the long-setting noise of the front end and the OTA's density
at 1 kHz:

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - OTA input pairs (a side) and output mirror
     - Long, typical
     - Long, fast
     - Density at 1 kHz, typical
   * - 1. NMOS 8 x 20u/4u, PMOS 10 x 20u/2u (1040 um²), mirror 1u/10u
     - 0.291 nA
     - 0.308 nA
     - 26.0 nV/√Hz
   * - 2. NMOS 8 x 40u/8u, PMOS 10 x 40u/4u (4160 um²), mirror 4u/8u
     - 0.218 nA
     - 0.239 nA
     - 18.2 nV/√Hz
   * - 3. NMOS 16 x 40u/8u, PMOS 20 x 40u/4u (8320 um²), mirror 4u/8u
     - 0.220 nA
     - 0.251 nA
     - 15.8 nV/√Hz

The density in the first two rows is inferred from the OTA devices' share of
the output divided by the electrode's admittance, and in the third the same
way; the bench's own figure (WE less XF) agrees within 0.5 nV/√Hz on the second
sizing. The white floor of the pairs at 8 uA is 13 to 15 nV/√Hz over the
corners, so the 14 nV/√Hz row needs nearly all of the flicker noise at 1 kHz
gone, about four times the input gate area of the second sizing again. The
third sizing halved the flicker power, but the bias lines' share rose from
about 12% to 31% at the fast corner (the path was not isolated), and loop_ac
lost its operating point at slow, so the second sizing was kept. A trial with the bias
lines' diodes four times larger (W and L doubled) gave 0.233 nA at fast but
moved every bias current by the change of length and the electrode bias up by
15 mV, and was not kept. The ota_noise_1khz row stands in the pending list
with these figures.

Start-up, with the startup bench on the extracted core in CI's run of commit
8f1f261: the bypass opens 7.1, 5.8 and 8.7 ms after the supply ramp at typical,
slow and fast, the bias is within 1 mV by 6.1, 7.5 and 5.5 ms, and the
double-layer current 20 ms after the ramp is 0.028, 0.018 and 0.034 nA (limit
0.05 nA), the worse of VDDD up and VDDD held at zero, which differ by at most
6 pA. At the slow corner the bypass opens before the electrode has charged, and
the current at 20 ms is still the smallest of the three.

Power at typical, 3.3 V, 100 nA, idle (an operating point with each block on a
supply of its own, schematics):

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Block
     - VDDA current
     - Note
   * - leo_frontend
     - 8.56 uA
     - OTA 8 uA, follower 0.3 uA, Id sources 0.4 uA
   * - leo_integrator
     - 1.18 uA
     - the follower, which also sources the sink's 1 uA from DUM
   * - leo_comparator
     - 0.98 uA
     -
   * - leo_bias
     - 0.80 uA
     -
   * - leo_mirror
     - 0.60 uA
     - MI's 300 nA and its copy, of which the sensor current is excluded
   * - IREF
     - 1.00 uA
     - the reference current, drawn from VDDA by the bench
   * - total on VDDA
     - 13.12 uA
     - 43.3 uW at 3.3 V

The power bench gives 42.9 uW for the analog part on a conversion at 100 nA,
with the sensor current, its copy and the discharge current taken out, and the
flow bench 11.8 uW for the sequencer, 54.7 uW in all.

Input loop for every electrode
------------------------------

The loop was redesigned so that it keeps its margin with the WE pin open and
with a high-impedance electrode (Design review, case 30). An 8 kohm rppd
(leo_series) sits between MI's source (ws) and the pin, and the OTA senses ws.
The OTA's two branches each feed a diode, and each diode is copied at about
1:42 onto the compensation node oc, 25 pF of pmos gate to VDDA, which puts the
OTA's unity-gain frequency near 25 kHz. Two nmos diodes between oc and ws clamp
the output within a threshold of its working level. Every figure below comes
from ``signoff sim signoff/leoslope.toml BENCH --corner C``, on the schematic
(``--schematic``) where it says so and on the extracted front end otherwise.
The margins are given at 2 kohm and 1 nA, 2 kohm and 750 nA, 20 kohm and
1 nA, 20 kohm and 750 nA, and with the pin open at 20 pF.

.. list-table::
   :header-rows: 1
   :widths: 34 36 30

   * - Step
     - Loop margins at typical, deg
     - Noise and density at typical
   * - 10 kohm, copies 0.3/10 um five in series, one 1u/20u pmos copy pair,
       an ideal 25 pF (schematic)
     - 84.3, 87.6, 88.3, 87.8, 67.9 (open 68.5 at slow, 67.1 at fast)
     - 0.115 nA long, 0.204 nA short; 33.3 nV/√Hz
   * - copies 0.6/20 um, four 2u/20u pmos a side, fourteen 20/20 um pmos
       capacitors (schematic)
     - 82.1, 82.0, 84.5, 78.6, 55.1
     - 0.105 nA long; 31.6 nV/√Hz
   * - four 1u/10u pmos a side (schematic)
     - 83.4, 86.1, 87.3, 85.3, 64.0 (open 63.7 at slow, 64.3 at fast)
     - 0.107 nA long, 0.193 nA short; 31.5 nV/√Hz (31.2 at fast, 0.139 nA)
   * - 8 kohm in place of 10 kohm, for the bias change (schematic)
     - bias change 6.57 mV at slow and 4.42 mV at fast, against 8.48 and
       7.35 mV with 10 kohm at slow and typical
     - long-window noise 0.139 nA at fast
   * - clamps on oc (extracted, with the power-on detector then in the
       channel)
     - 80.7, 85.5, 87.0, 84.9, 63.1
     - model's noise 0.121 nA at typical before the clamps

The OTA's input density at 1 kHz is the fourth recorded design of that row.
The first three were the current-reuse pairs alone at 1040, 4160 and 8320 um²
a side (26.0, 18.2 and 15.8 nV/√Hz, Quiet electrode bias). The divided
transconductance adds the copies' own noise at 42 times their current's share,
about 26 nV/√Hz, so the row is further from its 14 nV/√Hz than before. The
current noise per conversion is what the row was budgeted for, and it halved,
because the series resistor divides every voltage noise at ws before it reaches
the double layer. The row stands in the pending list with its figures.

Before the clamps, the start-up deck of the quiet front end gave a settling
time of 16.4 ms and a double-layer current of 2.49 nA 20 ms after a 10 us ramp
at typical (extracted), because the OTA wound up to its rail while the double
layer charged at MI's ceiling of about 3 uA. With the clamps the same deck gave
7.87 ms and 0.037 nA. The sample bench gave 0.933, 0.146 and 1.330 mV of XF
shift at typical, slow and fast before the clamps, and 0.073, 0.117 and
0.062 mV after them.

The electrode now settles through (2 kohm + 8 kohm) × 100 nF, a time constant
of 1 ms, so the function benches hold the clock for 8 ms between the zero and
the signal conversion (2 ms before). The hold runs with a 1 us step limit,
because the stopped clock leaves nothing to resolve; while the clock runs its
edges bound the step anyway. ``signoff sim signoff/leoslope.toml function
--corner typ`` then took 95 s, against about 104 s a corner before, and read
750 nA (96 counts) with the WE current 0.016 nA from Is at the signal's start.

The model's agreement was 0.284% at fast with the new front end before the
steering term, and 0.012% at typical with it.

Start-up for every supply ramp
------------------------------

The power-on delay now counts from the moment VDDA is usable (Design review,
cases 29, 35 and 37). A level detector (leo_poweron) holds the delay reset while
VDDA is below its upper threshold, and a slope hold in the front end keeps it
reset while VDDA still rises. Every figure below comes from ``signoff sim
signoff/leoslope.toml BENCH --corner C`` on the extracted front end, with
leo_poweron as a schematic. The steps are given in the order they were tried.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Step
     - Result
   * - detector with an nmos comparator against its reference's copy and node
       estimates inside the cell; delay drained from VDDA under a pmos hold
     - poweron bench at every corner, conversion and power at typical passed;
       frontend_dc at slow failed gmin, true gmin and source stepping
   * - the delay charged up from VSS under an nmos hold
     - frontend_dc at slow failed the same way
   * - reference check (xoff) in the detector, estimates taken out of the cell
     - frontend_dc and loop_ac at slow, conversion at typical and sample at
       every corner passed with no operating-point step failing; in CI two of
       the ten mismatch samples of low_current at slow still failed
   * - released estimates back in the detector's cell, made for 3.3 V
     - the low_current runs of CI's run of commit d809b18, which was stopped
       before its end, lost the same two samples
   * - estimates only on por, a, rf, ng, t1 and st
     - CI's run of commit 3ac2c50: sample 4 at slow lost its 1 nA conversion,
       the start-up run at fast and the detector's planted-fault run stopped
       with the time step too small; the estimates were taken out again
   * - no slope hold, delay 0.8 pF charged by a 0.3/4 um copy
     - 10 us ramps: bypass open at 5.0, 5.9 and 6.9 ms at slow, typical and
       fast, 0.164 nA at 20 ms at slow
   * - the same with a 0.3/10 um copy
     - 10 us ramps: open at 13.4, 16.4 and 19.6 ms, 0.042, 0.139 and 4.4 nA;
       100 ms ramp at fast: open 12 ms before the ramp's end, 0.136 nA
   * - slope hold subtracting four times the ramp current of 1.8 pF, 0.3/7 um
       copy
     - 10 us ramps: open at 23.3 ms at slow, not within 25 ms at typical and
       fast
   * - slope hold as a reset, eight times the ramp current of 1.26 pF against
       the full charging current, 0.3/5.5 um copy
     - 10 us ramps: open at 15.1, 16.8 and 19.0 ms; 100 ms ramp: open 13.9 and
       17.9 ms after its end at slow and fast, 0.60 nA at fast
   * - the same with a 0.3/3 um copy (kept)
     - every start-up row met at every corner, table below

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Start-up, kept design
     - Slow
     - Typical
     - Fast
   * - 10 us ramp, VDDD up: bypass open, double-layer current at 20 ms
     - 11.40 ms, 0.031 nA
     - 12.24 ms, 0.040 nA
     - 13.41 ms, 0.038 nA
   * - 10 us ramp, VDDD held at zero
     - 11.40 ms, 0.031 nA
     - 12.24 ms, 0.040 nA
     - 13.41 ms, 0.036 nA
   * - 100 ms ramp: release before the ramp's end, bypass open after it,
       current 20 ms after it
     - 5.1 ms, 10.28 ms, 0.021 nA
     - 20.9 ms, 11.23 ms, 0.029 nA
     - 35.9 ms, 12.34 ms, 0.041 nA
   * - bias within 1 mV of its final value, after the ramp's end
     - 9.15 ms
     - 7.85 ms
     - 7.22 ms

The detector's own bench (poweron, a 15 V/s ramp up and down) gave a release at
2.840, 2.603 and 2.299 V and a rearm at 2.690, 2.450 and 2.139 V at slow,
typical and fast, 150 to 160 mV of hysteresis, and 18.2, 22.7 and 27.8 nA from
VDDA at the corner's supply. With its reference check it first failed its own bench at slow, where por
did not yet hold at 0.9 V, because the reference starts near 0.92 V there; the
bench checks the hold from 1.1 V. The planted fault (the divider's middle diode
with its well on VDDA) moved the release to 3.07 V at typical.

Planted fault for the model
---------------------------

The model's planted fault must move the ``inl`` or ``model_agreement`` row past
its limit. Four slips in blocks that the model reads were tried, each patched
into a copy of the project and run as ``signoff sim signoff/leoslope.toml model
--corner C`` there. The first two ran on a first version of the model whose sink
and leakage were straight lines fitted to the same sweeps.

.. list-table::
   :header-rows: 1
   :widths: 44 12 44

   * - Slip
     - Corner
     - Model's figures
   * - pcas feed in leo_bias drawn ten times wide (xn2, w=10u for w=1u)
     - slow
     - inl 0.0070%, agreement 0.089%
   * - gate of the pcas feed on pbias in place of nbias
     - slow
     - inl 0.0085%, agreement 0.092%
   * - ncas diode in leo_bias drawn ten times wide (xnc, w=3u for w=0.3u)
     - slow, typ, fast
     - inl 0.31%, 0.33% and 0.34%; the sink's current falls by 2.5 to 2.9% per
       volt of INT, and the residue rises to 108 to 112 nA
   * - bulk of the reset switch's pmos on VRST in place of VDDA
     - typ
     - inl 28.7%, agreement 0.090%

The mirror's cascode holds the copy over INT's whole range even with pcas far
off, so the first two move nothing. The third stays inside the row, and it was
not run against the channel's other rows. The fourth is the planted fault
``reset_bulk`` (tests/faults/reset_bulk.patch): the junction on INT conducts from
about 1.35 V, and the long setting's readings flatten above about 55 nA.

Crossings
---------

``make crossings`` was run again on the quiet front end with the folded blocks
(``make crossings CROSSINGS_JOBS=6``). Every row was met at every crossing but
the follower's two margins at tt, 0 C, 3.3 V, where the deck's check on its
operating point (then 10 uV of drift over six nodes) read 16 uV and printed no
figure. With the check at 100 uV, ``signoff sim runs/crossings.toml follower_ac
--corner tt_0c_3v3`` gave 74.3 and 76.2 deg there. Over the nine crossings the
electrode bias lay between 182.4 mV (ff, 0 C, 3.6 V) and 216.3 mV, the bias
change was at most 0.90 mV, the mirror's copy error at most 0.078%, the sink's
error at most 0.051%, the steering gap out of INT 4.5 to 8.2 ns and the sink's
gaps 2.9 to 6.6 ns, INT's conductance at most 0.044 nS, the follower's margins
73.9 to 75.5 deg at zero input and 75.8 to 77.0 deg with the full copy, the
comparator's delay 256 to 295 ns and the level shifter's skew at most 1.35 ns.
The table below is the earlier run, with the front end before the diode
reference was filtered and the blocks in one row each.

``make crossings`` runs runs/crossings.toml: each block's shortest bench at the
crossings that the specification's ranges allow, with the drawn core extracted
from build/gds and the other blocks as schematics. The rows with VDDD in them
run at 1.08 and 1.32 V, and a cell with two figures gives both. Every row was
met at every crossing (``SIGNOFF PASS crossings``, 16 of 16 rows).

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - ss 70 C 3.0 V
     - ss 70 C 3.6 V
     - ff 0 C 3.0 V
     - ff 0 C 3.6 V
     - ff 70 C 3.0 V
     - tt 0 C
     - tt 70 C
     - ss 0 C 3.0 V bcs
     - ff 70 C 3.6 V wcs
   * - electrode bias, mV (150 to 250)
     - 219.1
     - 219.5
     - 186.7
     - 187.2
     - 212.2
     - 190.2
     - 215.9
     - 193.1
     - 212.6
   * - bias change, mV (at most 10)
     - 0.034
     - 0.033
     - 0.030
     - 0.028
     - 0.035
     - 0.028
     - 0.034
     - 0.029
     - 0.034
   * - mirror copy error, % (at most 0.25)
     - 0.031
     - 0.046
     - 0.053
     - 0.078
     - 0.034
     - 0.063
     - 0.040
     - 0.047
     - 0.049
   * - steering overlap into INT, ns (at least 0)
     - 2.35, 2.44
     - 1.97, 2.10
     - 1.56, 1.58
     - 1.31, 1.35
     - 1.90, 1.93
     - 1.57, 1.63
     - 1.90, 1.96
     - 1.95, 2.04
     - 1.59, 1.64
   * - steering gap out of INT, ns (0 to 10)
     - 8.57, 8.69
     - 6.94, 7.10
     - 5.68, 5.72
     - 4.70, 4.75
     - 7.31, 7.36
     - 5.52, 5.59
     - 7.11, 7.19
     - 6.72, 6.83
     - 6.10, 6.16
   * - sink current against IREF, % (at most 0.25)
     - 0.046
     - 0.046
     - 0.044
     - 0.043
     - 0.051
     - 0.041
     - 0.048
     - 0.040
     - 0.050
   * - sink gap into INT, ns (0 to 10)
     - 8.55
     - 6.50
     - 5.72
     - 4.47, 4.50
     - 7.25
     - 5.52
     - 6.83
     - 6.93
     - 5.68
   * - sink gap out of INT, ns (0 to 10)
     - 7.42, 7.47
     - 6.04, 6.16
     - 4.40, 4.44
     - 3.39, 3.50
     - 5.83, 5.88
     - 4.43, 4.51
     - 5.89, 5.98
     - 5.73, 5.79
     - 4.60, 4.72
   * - sink settling from 0.5 us, % (at most 0.1)
     - 0.0080
     - 0.0082
     - 0.0098
     - 0.0100
     - 0.0065
     - 0.0104
     - 0.0073
     - 0.0113
     - 0.0066
   * - conductance on INT, nS (at most 0.2)
     - 0.027
     - 0.028
     - 0.033
     - 0.038
     - 0.032
     - 0.032
     - 0.028
     - 0.031
     - 0.044
   * - follower phase margin, zero input, deg (at least 45)
     - 76.2
     - 75.9
     - 74.9
     - 74.6
     - 75.6
     - 75.0
     - 75.7
     - 75.5
     - 75.3
   * - follower phase margin, full copy, deg (at least 45)
     - 78.1
     - 77.8
     - 77.3
     - 76.9
     - 77.7
     - 77.3
     - 77.8
     - 77.7
     - 77.4
   * - comparator edges (exactly 5)
     - 5
     - 5
     - 5
     - 5
     - 5
     - 5
     - 5
     - 5
     - 5
   * - comparator delay from the zero-input level, ns (at most 2000)
     - 293.4
     - 295.2
     - 255.7
     - 256.9
     - 272.5
     - 265.7
     - 284.3
     - 273.5
     - 274.0
   * - level shifter skew, ns (at most 2)
     - 1.30, 1.35
     - 1.06, 1.16
     - 0.87, 0.88
     - 0.72, 0.74
     - 1.08, 1.10
     - 0.85, 0.89
     - 1.06, 1.10
     - 1.05, 1.11
     - 0.89, 0.92

The comparator's delay from full scale lies within 0.2 ns of its delay from the
zero-input level at every crossing. In this run the follower's first operating
point at ss, 0 C, 3.0 V with bcs passives converged only through ngspice's
transient fallback, and the ac analyses then found their own operating point
directly. follower_ac now starts from node estimates on DUM, the bias lines, the
mirror's input and output, the sink's drain and the follower's own nodes, and it
prints no figure unless its operating point holds still through 10 us of
transient. Run again at the nine crossings on the drawn blocks' schematics
(``signoff sim runs/crossings.toml follower_ac --corner NAME --schematic``), its
operating point converged without the fallback at every one, with phase margins
of 72.8 to 74.4 deg at zero input and 73.1 to 74.5 deg with the full copy. On
the extracted core (``signoff sim runs/crossings.toml follower_ac --corner
ss_0c_3v0_bcs``) it converged without the fallback as well and gave the table's
75.5 and 77.7 deg. The other crossings were not run again on the extracted core.

The first run of the crossings was made on the schematic, before the drawn
core's extraction and the fixes below, and failed in three benches. None of the
failures was a block that stopped working:

- integrator_leak read 2519 and 2701 nS at tt, 0 C and ff, 0 C, 3.6 V, because
  its operating point fell back to a transient one. The bench now starts from
  frontend_dc's node estimates and prints no figure unless exactly the sensor
  current flows through the electrode's 2 kohm.
- follower_ac found no operating point at ss, 0 C, 3.0 V with bcs passives, after
  altering its sources between its two cases. Both cases are now separate copies
  of the fixture in one deck, with node estimates.
- sink_settle stopped with "timestep too small" at tt, 0 C and ff, 0 C, 3.6 V
  with VDDD at 1.08 V, with the drivers' slow devices at l=40u and l=12u. With
  the present l=30u and l=10u the bench runs at both.

A later run on the extracted core printed no figure from mirror_dc and sink_dc
at tt and 0 C, where their operating point was no DC solution. Both benches now
start from the same node estimates as frontend_dc.

Extracted core in the channel's runs
------------------------------------

The cells.spice of a run folder of signoff/leoslope.toml
(build/signoff/leoslope/spec/power/typ/cells.spice, CI's run) was read. It
holds leo_frontend, leo_mirror and leo_sink marked "extracted by Magic", as
flat sg13_hv devices with 103, 110 and 87 wiring capacitors, and leo_bias,
leo_integrator, leo_comparator and leo_levelup as their schematics.
leoslope_analog is not in it, because the deck includes its schematic, which
instantiates those cells. signoff's row lines read "met on the schematic" in
this configuration also for rows whose benches simulate the extracted core.
