Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it
and were given only the requirements and the plan. Each found fault came with a
failing case, and the plan was fixed before the first circuit. A second reading
of the fixed plan added cases 10 to 12. No limit was eased for any of them.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 24 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - D2's standing current enters WE while MI can only source into it, so MI
       would carry Is − Id. Below 200 nA it cuts off, the OTA rails and WE runs
       up near 2.2 V.
     - serious
     - a 2·Id sink on WE ratioed with the Id sources, so MI carries Is + Id down
       to Is = −Id
     - frontend_dc prints ``mi_current_0na_na``, MI's current at zero input
   * - 2
     - The function benches keep the stored zero, so zero and signal share one
       transient. WE follows a current step with a time constant near 250 us,
       and a 750 nA conversion started at once reads about 60 nA.
     - serious
     - Is is stepped while the sequencer idles with CLK held for 2 ms
     - function_short and function_long rows, and ``we_error_start_na`` from the
       function benches (WE current error at the start of the signal conversion)
   * - 3
     - A 512-clock time-out needs INT 2.56 V above VTH, past the mirror's
       ceiling, so large inputs read near 170 nA with OVR low. A negative input
       leaves CMP low at discharge start and could be stored as a zero.
     - serious
     - time-outs of 160 (short) and 280 (long) clocks, the long one later
       raised to 300 (case 10), UDR when CMP is low at discharge start, a flagged
       count is never stored as zero
     - range bench: 1.2 uA short sets OVR, −50 nA short reads near −50 nA, −150 nA
       short sets UDR (rows ``overrange_short``, ``negative_50na``,
       ``underrange_short``); ``make overrange-long`` at 150 nA long; the logic
       bench's cases over_range, under_range and flagged_zero (row
       ``logic_bench``)
   * - 4
     - One stored zero served both settings, so a zero from the other setting
       shifted RESULT by several nA, and after reset RESULT held the whole count
       with no flag.
     - serious
     - one zero register per setting, LONG latched at START, ZVALID output
     - the logic bench's cases zero_per_setting, setting_change and reset (row
       ``logic_bench``), and the planted fault ``zero_long_pin``
   * - 5
     - A conductance g on INT costs g·Tint/(2C). An uncascoded cancel sink
       (4.9 nS) costs 2.5% at 512 us.
     - serious
     - all devices on INT together at most 0.2 nS, cascoded cancel sink
     - integrator_leak bench, row ``int_conductance`` (0.2 nS); the model's
       block run of the current out of INT, which feeds the ``inl`` row, and the
       planted fault ``reset_bulk``
   * - 6
     - A cancel sink 3% high leaves a zero-input residue one sigma from
       negative. PMOS-only steering cannot pass a negative current, so 1 nA would
       read as zero.
     - serious
     - cancel sink of 0.9·Id (20 nA residue), transmission-gate steering
     - error_1na row, and low_current prints ``residue_na`` held positive by row
       ``zero_residue``
   * - 7
     - Make-before-break at the end of integration would join INT to DUM. At
       10 nA INT is 6.4 mV above DUM, so each nanosecond of overlap costs 0.1%.
     - minor
     - make-before-break into INT, break-before-make out of it, gap at most 10 ns
     - steering bench, rows ``steer_overlap`` and ``steer_gap``
   * - 8
     - The front end's noise, about 130 nV/√Hz at WE, gives near 0.9 nA rms
       against the 0.2 nA stretch goal, and buying it with current passes 65 uW.
     - minor (stretch)
     - none within the power limit; the stretch row prints unmet with its
       estimate
     - the model's stretch row ``noise``, which prints its estimate
   * - 9
     - Default ngspice tolerances let INT move 0.75 mV between iterations, more
       than the 0.64 mV that 1 nA leaves in the short setting.
     - serious for error_1na
     - reltol 3e-5, and the 1 nA figure must hold with tolerances ten times
       tighter
     - ``make tolerance`` reruns low_current at typical with tolerances ten times
       tighter
   * - 10
     - In the long setting at 100 nA the plan's count of 266 leaves 14 clocks
       (6.8 nA) below a 280-clock time-out, while the zero-input residue is a
       small difference of large currents with several nA of mismatch. Some good
       parts would flag OVR inside the specified range, and zero subtraction cannot
       help a count that was cut off.
     - serious
     - long time-out raised to 300 clocks. The mirror's output reaches 2.95 V at
       the slow corner (3.0 V, 0 C) with 400 nA in the long setting, so an
       over-range input still needs about 400 clocks to discharge at 45 pF and
       always reaches the time-out. The sinks that set the residue copy the bias
       diodes' composites exactly.
     - row ``long_timeout_margin``: the long count at 100 nA, predicted from each
       of 30 seeds' zero conversion and residue, three sigma below 300;
       ``make overrange-long``
   * - 11
     - The electrode-bias rows are required on the extracted core, but the only
       configuration is of kind models and judges the schematic. A drawn D2 that
       loses fingers, or routing that shifts the bias, would pass.
     - serious
     - a configuration of kind analog for the drawn core, with electrode_bias and
       bias_change at every corner on the extracted netlist, DRC and LVS
     - signoff/leo_frontend.toml: DRC, LVS, and the rows ``electrode_bias`` and
       ``bias_change`` at every corner on the extracted front end; the channel's
       rows in signoff/leoslope.toml simulate the extracted core too
   * - 12
     - The bias was judged at 1 nA only. A corner with 155 mV at 1 nA and an 8 mV
       change reaches 147 mV at 750 nA, outside 200 ± 50 mV, while both rows pass.
     - serious
     - frontend_dc reports as ``electrode_bias_mv`` whichever of the 1 nA and
       750 nA values lies further from 200 mV
     - frontend_dc row electrode_bias; the pick is tested in both orders in
       tests/test_timing.py

Review of the first circuit and of the drawn-core plan
------------------------------------------------------

The first circuit, with every block as transistors and every row met on the
schematic at typ, slow and fast, was read by a reviewer with no part in it, who
reran its benches and added decks of its own. The plan for the drawn core was
read the same way. Cases 13 to 17 concern the circuit and cases 18 to 20 the
drawn core.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 24 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 13
     - The sink was switched on by charging its cascode gate from the shared
       ncas line. ncas dropped from 1.05 to 0.67 V and iref rose 23 mV, the sink
       ran 3.6% high for about 1 us, and the comparator, whose local line hangs
       on nbias, slowed by up to 15 ns depending on when its edge fell. At typ
       the comparator term was +0.41% at 10 nA against a crossing term of
       −0.29%, so the gain rows passed only because two errors partly cancelled.
     - serious
     - the sink runs all the time and its drain is steered between INT and DUM
       by transmission gates with break-before-make drivers, so no bias line
       sees the switch
     - conversion prints ``crossing_term_*`` and ``comparator_term_*``; rows
       ``comparator_term_10na``, ``comparator_term_100na``,
       ``comparator_term_750na`` (0.05%), ``sink_settling`` (0.1% from 0.5 us
       after the switch), ``sink_gap_into_int`` and ``sink_gap_out_of_int``
       (sink_settle bench)
   * - 14
     - The residue was taken from INT's discharge slope from 0.5 us after the
       sink's switch-on, inside its transient, so it read about 11% low and
       long_timeout_margin 4 to 5 clocks low.
     - serious
     - the residue comes from integrate slopes alone, I·s0/(s1 − s0), with I
       the known current of the second conversion (10 nA in gain_mismatch, 1 nA
       in low_current)
     - tests/test_timing.py: slopes of known answer with a transient at
       discharge start, and swapped runs; rows ``zero_residue`` and
       ``long_timeout_margin``
   * - 15
     - The ceiling record took the slow corner's cap_cmim as 10% low, while the
       kit's wcs sets it 10% high, so the case that drives INT highest (ss,
       3.0 V, cap 10% low) was never run, and integrator_leak stopped at 2.0 V.
     - minor
     - the record is corrected; integrator_leak sweeps INT from 0.8 to 2.3 V;
       ss with bcs passives is among the crossings
     - row ``int_conductance``; ``make crossings``
   * - 16
     - loop_ac found no operating point at tt and 0 C and printed no figure.
     - minor
     - loop_ac starts from frontend_dc's node estimates
     - ``make crossings`` (tt at 0 C and 70 C)
   * - 17
     - A .noise run of the front end and mirror at 100 nA gave 3.2 nA rms per long
       conversion and 10.7 nA per short one at typ, 85% of it flicker noise of
       D1, D2 and the OTA pair passed to the output by the 100 nF double layer.
     - serious for the stretch row and the datasheet
     - D1, D2, the OTA pair and their sources are sized against flicker noise
       before the front end is drawn
     - ``make noise`` (frontend_noise bench), recorded before and after in
       doc/records.rst; the model's stretch row ``noise`` at every corner
   * - 18
     - The whole-channel decks instantiate leoslope_analog, which was a listed
       cell, and a listed parent brings in its children's schematics, so the
       whole-channel rows would have simulated the core's schematic while the
       documents called them extracted.
     - serious
     - leoslope_analog leaves the listed cells and the decks include its
       schematic; the three core blocks are listed with their layouts
     - a run folder's cells.spice, read once and recorded in doc/records.rst
   * - 19
     - Fast and hot at low supply (ff, 70 C, 3.0 V), which the specification
       names, was covered by no corner and no planned crossing. It is the
       leakiest case with the least gate drive on INT's off switches.
     - moderate
     - added to the crossings, with VDDD at both ends
     - ``make crossings``
   * - 20
     - A planted fault that edits a drawn block's schematic no longer reaches the
       simulation, which reads the netlist extracted from the unpatched GDS.
     - moderate
     - the layout script takes every size from the schematic, and a fault on a
       drawn block's schematic redraws the GDS in its build step; the model's
       fault is a connection slip in a block that stays schematic
     - the ``d2_width`` fault entry, whose build step redraws leo_frontend, and
       the ``reset_bulk`` entry in leo_integrator, caught by the ``inl`` row

Review of the plan for the quiet electrode bias
-----------------------------------------------

The plan to take the diode reference out of the input loop, filter it and give
the loop a low-noise OTA that senses WE itself was read by one reviewer with no
part in it, who also checked the noise transfer of the double layer numerically
(0.0094 nA rms per nV/√Hz of white noise at WE in the long window, 0.060 nA in
the short one).

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 24 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 21
     - A bypass that opens a fixed count of clocks after RST_N rises puts the
       charge of each opening on XF, and the double layer multiplies it by
       100 nF over the filter capacitor. 25 uV on XF is 2.5 pC into the
       electrode, about 4 nA in the next long window, and a zero stored after a
       reset would carry it into every result.
     - serious
     - the bypass never follows RST_N, START or a clock; it is closed from
       power-up and opened once by an analog delay (0.5 pF lifted with VDDA and
       drained by about 25 pA), and a half-size dummy on XF takes back the
       switch's channel charge; the datasheet asks the meter to wait 20 ms
       after power-up before the first zero
     - row ``we_error_20ms`` (double-layer current 20 ms after the supply ramp,
       at most 0.05 nA) from the startup bench; the function rows
   * - 22
     - A bypass driven by the sequencer leaves XF unsettled when VDDA comes up
       with the logic running and RST_N high, or before VDDD, when the level
       shifters power up in a random state. From RE, a pseudo-resistor needs
       4.6·Rf·Cf to settle within 1 mV, seconds to hours.
     - serious
     - the delay and the bypass run on VDDA alone and count no clocks; once
       drained, the delay node stays low while VDDA is up, so the bypass stays
       open until VDDA falls
     - the startup bench ramps VDDA from zero with VDDD already up and with
       VDDD held at zero, and the worse of the two sets rows ``startup`` and
       ``we_error_20ms``
   * - 23
     - The noise budget summed to 0.196 nA at 27 C and left out the reference
       electrode's 1 kohm, which reaches WE because XF follows RE through the
       filter capacitor. At 70 C the fast corner came to 0.20 to 0.22 nA, and a
       simple OTA pair gives about 19 nV/√Hz with its loads, not 17.
     - serious
     - budget at 70 C with the 1 kohm included; a current-reuse OTA (NMOS and
       PMOS pairs on the same gates, 8 uA from pbias); a pseudo-resistor of two
       pmos at zero VDS whose gates follow replicas (about 2e11 ohm at every
       corner) with 40 pF, so Rf·Cf is about 8 s at the fast corner
     - ``frontend_noise`` at every corner prints each device's share of both
       windows; rows ``ota_noise_1khz`` and ``frontend_noise_long``; the
       model's ``noise`` row (records, quiet electrode bias)
   * - 24
     - The OTA grows from a 0.6 uA tail to 8 uA, so the analog part reaches
       about 42 uW and, with the sequencer's 27.8 uW at 4 MHz, the channel
       draws about 70 uW against the 65 uW that the specification states for
       it. The locked row reads the analog supply alone and would still pass.
     - serious
     - the sequencer's idle registers are clock-gated with the kit's
       integrated clock gate (11.8 uW from a VCD of back-to-back long
       conversions); the analog part is held to 45 uW
     - rows ``logic_power`` (at most 15 uW, flow bench) and ``analog_power``
       (at most 45 uW, power bench) beside the locked ``power`` row; the
       datasheet's total

Review of the drawn core and the model
--------------------------------------

The landed channel, with the core drawn and extracted, the model, the
sequencer's bench and flow and the datasheet, was read from a clean CI run by a
reviewer with no part in it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 24 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 25
     - follower_ac's operating point at the slow corner converged only through
       ngspice's transient fallback, so the follower's phase margins could be
       read at a point that is no DC solution.
     - moderate
     - node estimates on DUM, the bias lines, the mirror's input and output, the
       sink's drain and the follower's own nodes, the pmos side's relative to
       the supply; no figure unless the operating point holds still (at most
       100 uV over six nodes, the solver's tolerance) through 10 us of
       transient started from it
     - rows ``follower_pm_zero`` and ``follower_pm_full`` with no fallback and
       no failed gmin stepping in the run logs: 75.4, 75.5 and 75.3 deg at zero
       input and 77.5, 77.7 and 77.4 deg with the full copy at typ, slow and
       fast on the extracted core (``signoff sim signoff/leoslope.toml
       follower_ac --corner C``), and at the nine crossings on the schematics
       (records, crossings)
   * - 26
     - The datasheet and README put nearly all the noise on the front end's
       flicker noise, while the .noise shares are spread over D1, its Id
       source, the bias lines, the OTA pair and D2, and the short window is
       mostly white.
     - minor
     - the noise section states the shares as the bench prints them at each
       corner, before and after the quiet front end
     - the datasheet's noise section and records (quiet electrode bias), both
       naming ``make noise`` and the channel's ``frontend_noise`` runs
   * - 27
     - The front end was drawn as one row 417 um long with the OTA's input pair
       side by side. Its offset goes straight into the electrode bias, and the
       low-noise OTA's large pairs carry gradients across tens of microns.
     - moderate
     - the layout script folds every block into rows of at most three times
       its height (leo_frontend 247.6 x 154.4 um), draws each input pair ABBA
       with dummies at the row ends, and gives every pmos bulk net its own
       NWell
     - leo_frontend's configuration: DRC, LVS and the locked
       ``electrode_bias`` and ``bias_change`` rows on the extracted block
   * - 28
     - The gain error was a flat +0.12 to +0.13% from 3 to 30 nA, falling to
       +0.057% at 750 nA, nearly all in the crossing term at every corner, and
       its mechanism was not named.
     - minor
     - DUM's level follows the copy that it takes. While the follower sources
       the sink's 1 uA its pmos pair is nearly all on one side, so DUM falls
       0.24 mV for each nA of copy that leaves it at the window's start (0.14 mV
       at 750 nA). The pair's common source falls with it and pulls pbias down
       through the tail device's gate (about 5 uV at 100 nA, recovering over
       5 us). pbias sets D1's and D2's Id sources, so WE rises by about 2 uV and
       the double layer draws the difference through 2 kohm from MI. The copy
       runs high by up to 1.1% of Is, peaking 2 to 4 us into the window and
       settled by 12 us (0.75% at 750 nA, where the pair saturates). This is
       +0.167%, +0.145% and +0.095% of the signal charge at 10, 100 and 750 nA.
       The switch-over into INT adds +0.069%, +0.060% and +0.039% by the same
       cause, because the mirror's output node (about 90 fF) was at DUM's level.
       The break out of INT takes about 0.04%, and the copy's steady ratio to
       the sink 0.03% up to 100 nA. The sink's turn-on (at most 0.02%), INT's conductance
       (0.03 nS, 0.001%), the pedestal (the same 49.8 mV in every conversion)
       and the mirror's copy error (at most +0.05%, at 750 nA) are smaller. A
       front end whose Id sources no longer set WE within the window should
       remove the main term, and the follower, the mirror and the steering then
       leave +0.02 to +0.03%. With the quiet front end, whose Id sources only
       set XR behind the filter, the crossing terms are +0.013%, +0.005% and
       +0.014% at 10, 100 and 750 nA at typ, extracted core, and the gain error
       at most 0.022% at any corner.
     - conversion bench at typ on the drawn blocks' schematics with the front
       end of commit 5d56a5f (crossing terms +0.161%, +0.132% and +0.098%),
       split by INT's slope over the window; the same deck with 1 nF from pbias
       to VDDA (+0.017% at 100 nA) and with 1 nF on nbias (+0.131%);
       follower_ac's fixture swept in DC for DUM's step; the model bench, whose
       model has no such transient (agreement 0.106% at 100 nA); integrator_leak,
       mirror_dc, sink_settle and steering at typ on the schematics; the
       conversion bench of the channel's signoff run on the quiet front end.
       The split was not made at the slow and fast corners.


Review of the quiet bias
------------------------

The landed quiet front end was read from a clean CI run by one reviewer with no
part in it, who worked each case on the landed netlists at typ.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 24 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 29
     - The power-on delay was a 0.5 pF capacitor lifted by VDDA's slope and
       drained by about 25 pA, so it held the bypass closed only while VDDA
       rose faster than about 50 V/s. On a 100 ms ramp the bypass opened at
       45 ms with VDDA near 1.5 V, XF was left 206 mV below XR, the bias read
       −7.7 mV and the double layer drew 24.8 nA 25 ms after the ramp.
     - serious
     - A VDDA level detector with hysteresis (leo_poweron, a self-biased
       reference against a third of VDDA) holds the delay reset while VDDA is
       low, and a slope hold keeps it reset while VDDA still rises faster than
       about 10 V/s, so after a slow ramp the delay counts from the ramp's end.
       The delay charges upward from VSS, and the detector holds its comparator
       on the released side until its reference runs, so that the solver's
       operating points never pass through a closed bypass.
     - the startup bench over a 10 us ramp with VDDD up and held at zero and
       over a 100 ms ramp, every corner (``we_error_20ms``, ``startup``)
   * - 30
     - The input loop was stable only with a low-impedance electrode: −9.6 deg
       with the WE pin open at 10 pF, 22.5 deg at 750 nA with a 20 kohm
       electrode.
     - serious
     - an 8 kohm rppd (leo_series) between MI's source and the pin, with the
       OTA sensing MI's source, and an OTA whose branches are copied at about
       1:42 onto a 25 pF pole, a unity-gain frequency near 25 kHz
     - rows ``loop_pm_open`` (20 pF), ``loop_pm_20k_1na`` and
       ``loop_pm_20k_750na`` beside the locked loop rows; the datasheet's plot
       of the margin against the electrode's series resistance
   * - 31
     - CI took 28 to 32 minutes on 8 cores, at the 30 minutes that the
       specification aims at, before the new benches.
     - moderate
     - the hold before the signal conversion runs with a 1 us step limit,
       because the stopped clock leaves nothing to resolve; the project's
       longest bench (range) starts first; the time is recorded bench by bench
       before and after (Recorded runs, Simulation time)
     - CI's wall and CPU time recorded in Recorded runs, with the table of
       tools/run_times.py. With the loop for every electrode and the detector,
       CI took 52 to 60 minutes and 241 to 284 minutes of CPU time on 8 cores
       (Recorded runs, CI time of the start-up for every supply ramp). The
       edge-timed mismatch runs now step at 50 ns, the whole-channel runs start
       from the powered channel's operating point, CLK's waveform has a corner
       on each edge instead of 1 ns ramps, and the model's decks run side by
       side. CI's runs of the same decks took 26 min 26 s to 30 min 14 s and
       160 to 188 minutes of CPU time, so it is not yet met with a margin (Recorded
       runs, CI time: step limits, side-by-side model runs and two attempts).
   * - 32
     - The model's agreement grew from 0.108% to 0.27% (0.44% on the zero
       conversion) with the quiet front end, so a term was missing from the
       model.
     - moderate
     - The missing term is the charge that INT shares at the make-before-break
       switch-over into it. The mirror's output node and DUM's side (about
       122 fF at DUM's 0.62 V) join INT at VRST as the reset opens and take
       17.1 fC at zero and 14.5 fC at 100 nA at typ, before the reset can
       resupply it. It grew from about 5 fC when the mirror was redrawn in
       rows, because the new lanes couple less of the control lines' charge
       back onto the output node, and not with the front end. The model now
       takes Qs(Is) = Qc + Cs·(VRST − Vdum(Is)) from a block run of the
       steering at zero and 100 nA at each corner.
     - ``model_agreement`` (0.231%, 0.207% and 0.269% before, 0.014%, 0.006%
       and 0.042% after at typ, slow and fast, model bench on the extracted
       core with the front end of commit a6181c6); the model's tests of the
       term


Review of the plan for the trim, the start-up and the loop
----------------------------------------------------------

The plan for the strip-code trim, a start-up for every supply ramp, a loop for
every electrode and the second working electrode was read by one reviewer with
no part in it. The coupling figures of cases 36 and 37 were hand estimates,
good to about a factor of two.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 24 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 33
     - Raising MI's standing current to 1 uA to open the loop's window raises
       the zero-input residue to 100 nA, so a 100 nA long count becomes 430
       clocks against the 300-clock time-out and the analog part draws
       48.2 uW.
     - serious
     - Ib stays at 200 nA; the window comes from the 8 kohm series resistor
       and the OTA's divided transconductance
     - ``zero_residue``, ``long_timeout_margin`` and ``analog_power`` rows; the
       loop rows of case 30; ``bias_change`` with the resistor's drop
   * - 34
     - Time-outs that scale with the trim's window let INT pass its ceiling
       with OVR clear at code +31.
     - serious
     - the time-outs stay at 160 and 300 clocks at every code
     - belongs to the strip-code trim, which is not built yet
   * - 35
     - A detector of a divided VDDA against an nmos gate-source voltage, set to
       release at 2.7 V at typ, releases at 3.01 V at ss and 0 C, so the
       bypass would stay closed at the 3.0 V minimum, and every bench but
       startup forces the open state.
     - serious
     - The detector releases at 2.30, 2.60 and 2.84 V at fast, typ and slow,
       above the 2.07 V at which the bias reference has settled at its slowest
       corner, and rearms about 150 mV lower. No bench forces its state, and
       its own bench finds it released at 3.0, 3.3 and 3.6 V without
       estimates. With mismatch at slow, two of ten samples of the channel
       still lose every stepping method (Design failures), which stays open.
     - the poweron bench, rows ``poweron_rise``, ``poweron_fall`` and
       ``poweron_released`` at every corner and in the crossings run, and the
       fault ``poweron_well``
   * - 36
     - The OTA's tail nodes couple into XF through the input pair's gate
       capacitance, and the pseudo-resistor then holds the shift for seconds.
       It happens when the sample joins a dry pin and pulls WE toward RE, and
       (for the second electrode) at each EN2 edge.
     - serious
     - the OTA's output is clamped within a threshold of MI's source, so the
       slow loop never winds up to a rail and recovers from the sample's
       arrival within milliseconds; the EN2 part belongs to the second
       electrode, which is not built yet
     - the sample bench (pin open with 20 pF, then the discharged electrode
       joined), row ``sample_xf_shift``, at most 1 mV 10 ms after the join
   * - 37
     - A filter on a bias line with its corner below 10 Hz is still far from
       its value 20 ms after a fast ramp, so the OTA's tail barely conducts
       when the bypass opens and XF is pulled as it recovers.
     - serious
     - leo_bias has no filter on any line, so nothing needs shorting
     - the startup rows over both ramps, and the sample row
