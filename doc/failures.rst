Design failures
===============

Each failure met while the channel was brought up, with its cause and the fix
that was kept. Bench faults are listed too, because a bench that reads the
wrong thing can pass a broken circuit.

Circuits
--------

Steering overlapped out of INT
   The first steering driver delayed the dummy switch by two fast inverters,
   about 0.3 ns, while the level shifter's inverted output leads its true output
   by up to 1.1 ns. The dummy switch therefore closed before the integrator
   switch opened, which joins INT to DUM at the end of integration. The inverters
   now use long devices only on the edges that turn the dummy switch on, which
   gives a gap of about 4 ns out of INT and keeps an overlap of about 1.5 ns into
   it (steering bench).

Bias diodes too small to share
   The nbias and pbias diodes were first single devices of 8 um² and 16 um².
   Every sink and source in the channel copies them, so their mismatch (about
   2% for the NMOS diode) moves the zero-input residue by about 5 nA. Each diode
   is now four devices in series with 16 times the area. A series composite does
   not scale exactly as W/L, so the NMOS composite was narrowed to 3.6 um to give
   200 nA per unit again.

Comparator kicking the shared bias line
   The comparator's tail and second-stage load first hung on the shared pbias
   line. When the comparator switched, the 3 V swing of its stages coupled into
   that line and moved the front end's Id sources, so MI's copy jumped and INT
   rose by about 7 mV in 1.5 us. With a negative input, INT then hovered at VTH
   in a relaxation loop and a -150 nA conversion at the slow corner missed UDR.
   The comparator now has a local PMOS diode fed from nbias, and the shared line
   stays quiet (range bench at every corner).

Sink switched through its cascode gate
   The first sink was turned on by connecting its cascode gate to the shared
   ncas line. At switch-on the gate's charge pulled ncas from 1.05 to 0.67 V and
   moved iref by 23 mV, so the sink ran 3.6% high for about 1 us, and the
   comparator's bias, which hangs on nbias, moved with it. The comparator's
   delay then grew with the input by up to 0.4% of the signal, partly
   cancelled by an opposite crossing error. The sink now runs all the time and
   only its drain is steered, between INT and DUM, and the conversion bench
   prints both terms apart (comparator term near 0.002% at typ).

Sink steering overlapped
   The sink's first steering drivers used l=8u devices for their slow edges.
   The PMOS switches' pull-downs were still fast enough that, with the level
   shifter's complement lagging by about 1.2 ns, both switches conducted for
   0.35 ns in each direction, which joins INT to DUM. Lengthening the slow
   devices to l=40u and l=12u gave a 2 ns gap on the schematic but 9.4 ns at
   the slow corner once extracted, because the drawn lanes load the weak edges,
   which is close to the 10 ns bound. The pull-downs that close the PMOS switches
   are now l=30u and the pull-ups that close the NMOS switches l=10u, which
   gives 1.5 to 1.8 ns on the schematic and 4.6 to 6.9 ns extracted at typ, slow
   and fast (sink_settle bench).

Steering gap grown by the drawn lanes
   The mirror's steering drivers slow the edges that turn the dummy switch on
   with l=8u devices. On the schematic this gave a gap of 3 to 5 ns out of INT,
   but the extracted mirror's lanes load those weak edges, and the gap reached
   10.5 ns at the slow corner, past its 10 ns bound. The four slow devices are
   now l=6u, which gives 6.2 to 6.7 ns extracted at typ, slow and fast, 8.7 ns
   at ss, 70 C, 3.0 V, and 1.7 ns on the schematic at ff, 0 C, 3.6 V.

Front end's flicker noise
   D1 (6.8 um²), D2 and the OTA's input pair were sized for their gm/ID alone.
   A .noise run gave 3.2 nA rms per long conversion and 10.7 nA per short one,
   85% of it flicker noise that WE passes through the 100 nF double layer. D1,
   D2, the input pair, the OTA load and D1's Id source are now larger at the same
   W/L and current, which halves the long figure (1.59 nA). The short figure
   (8.53 nA) is now set by thermal noise, which no sizing at a fixed current
   lowers (``make noise``).

Electrode bias off centre
   D1 at w=0.8 um gave 207 mV at typical. It was widened to 0.85 um, which
   centres the bias at 201 mV.

NMOS bypass switch leaked onto the filter node
   The first bypass switch was an NMOS with its gate at VSS. Its drain
   junction and gate-induced leakage on XF, about 0.1 fA at typical, moved XF
   12 mV (27 mV at slow) off XR through a back-to-back diode pseudo-resistor of
   about 1e14 ohm. The switch is now a PMOS in an NWell on XR with its gate at
   VDDA when open, which leaves XF no junction to the substrate.

Pseudo-resistor spread over decades
   Two diode-connected PMOS back to back measure 1.8e12 ohm at ff and 70 C and
   about 1e15 ohm at ss and 0 C. At the slow corner the filter would have taken
   hours to settle and any femtoampere on XF would have moved the bias by volts.
   The pseudo-resistor is now two PMOS at zero VDS in weak inversion, each with
   its gate a replica's VSG below one end (XR for one, WE for the other), fed
   by about 9 pA. It measures 1.7e11 to 2.2e11 ohm alone over the three corners.

No operating point with the filter open
   With the back-to-back diodes, and then with a single replica-biased PMOS,
   ngspice found no operating point at slow and fast (gmin and source stepping
   failed, and the transient fallback left XF far from XR). A weak-inversion
   pseudo-resistor carries at most about UT/R, 0.13 pA here, so the node shunts
   of dynamic gmin stepping pull XF away and Newton cannot bring it back. The
   second PMOS, whose gate follows WE (held on XF by the loop), conducts
   exponentially as XF falls below XR, and the first as XF rises above it, so
   XF is pulled back from either side. The operating point then converged at
   every corner on the schematics. On the extracted front end and in the
   model's DC sweeps it still needed ``itl1=1000 itl2=500`` in the
   configurations.

Bypass delay capacitor on VDDA
   The power-on delay first charged a PMOS capacitor whose other plate was on
   VDDA from a small current. The node followed VDDA up the supply ramp, so the
   bypass opened within 5 us. The capacitor is now lifted with VDDA on purpose
   and drained by about 25 pA, so the delay runs from the top of the ramp.

Bypass latch metastable in the operating point
   A latch that held the bypass state had no DC preference, and gmin stepping
   left it near its middle with the switch half on. The latch was dropped; the
   drained delay node is itself the state, and it has one DC solution.

Bypass opened while the electrode was still charging
   With a delay of about 5 ms the bypass opened while MI still charged the
   double layer at about 3 uA with the OTA saturated. The delay is now about
   7 ms at typical, after the electrode has charged. The double-layer current
   20 ms after the ramp stayed near 30 pA all the same. It comes from XF
   falling at about 0.4 mV/s from 16 uV below XR, about 20 fA on the 60 pF of
   XF, which is below the solver's absolute current tolerance of 1e-14 A, so
   it may be the solver's and not the circuit's. A run of the startup bench
   with abstol at 1e-17 was stopped unfinished after 15 minutes, so this was
   not settled.

Output mirror starved in the current-reuse OTA
   With the two tails at their nominal 7.6 and 7.0 uA, the NMOS tail (taken
   from nbias) ran above the PMOS tail, the mirror diode on oa carried nothing,
   and the loop settled with WE 160 mV below XF. The tails are now 8 uA and
   about 6.5 uA, so the output mirror always carries the difference.

Follower too weak to lift the OTA's output
   A 1u/4u PMOS follower needed 1.5 V of VSG at 0.3 uA, which pulled the OTA's
   output to 0.2 V and out of its range. The follower is now 10u/2u with its
   bulk on its source.

Bias-line noise through the OTA's tails
   The first current-reuse OTA took both tails from the shared bias lines, and
   the line noise leaked into the output: with the tails' gates on quiet
   sources in a trial deck the long-window noise fell from 0.237 to 0.206 nA.
   The output mirror's diode ran in strong inversion at 0.75 uA, about 4 uS,
   against about 0.4 uS of the pairs' drain conductance on oa, so a tenth of
   the tails' difference current missed the mirror. The diode is now 4u/8u in
   moderate inversion (long noise 0.218 nA at typical, schematic).

Larger input pairs raised the line noise
   Doubling the OTA's input area (to 8320 um² a side) lowered its density at
   1 kHz from 18.2 to 15.8 nV/√Hz at typical, but the long-window noise rose at
   the fast corner from 0.239 to 0.251 nA, because the larger input capacitance
   raised the bias lines' share, and loop_ac lost its operating point at slow.
   The input area stays at 4160 um² a side.

Divided transconductance raised the OTA's density
   The loop for an open pin needs the OTA's unity-gain frequency near 25 kHz,
   which the pairs' 156 uS would reach only into about 1 nF. Each branch is
   therefore copied at about 1:42 onto a 25 pF node. The copies' own current
   noise enters at the same ratio, so the OTA's input density at 1 kHz rose
   from 17.8 to 31.5 nV/√Hz at typical on the schematic (33.3 with a single
   1u/20u pmos copy pair). It was kept, because the series resistor divides
   every voltage noise at MI's source by the resistor and the electrode
   together, and the long-window noise fell from 0.214 to 0.107 nA.

Copy mirror's pole too low
   Four 2u/20u pmos devices a side in the copy of ob put the pole of their
   diode near 60 kHz, and the margin with the pin open fell from 68 to 55 deg.
   Four 1u/10u devices a side keep 64 deg and cost about 4% of the long-window
   noise each.

Series resistor's drop against the bias change
   A 10 kohm series resistor dropped 7.7 mV at 750 nA, which gave a bias change
   of 8.48 mV at the slow corner against the 10 mV row. The resistor is 8 kohm
   (6.57 mV at slow on the schematic).

OTA wound up while the electrode charged
   With the slow OTA, the start-up and the sample's arrival drove its output to
   the rail while MI sat at the mirror's ceiling of about 3 uA. Once the double
   layer was charged the output slewed back at about 0.3 V/ms, so WE overshot
   by 22 mV and MI stayed off for 7 ms with only Ib discharging the layer. The
   tails' swing pulled XF by 1.4 mV, and the double layer still drew 2.49 nA
   20 ms after a 10 us ramp at typical (sample's arrival 1.33 mV at fast). Two
   nmos diodes between oc and MI's source now clamp the output within a
   threshold of its working level. The start-up error fell to 0.037 nA and the
   sample's shift to 0.06 to 0.12 mV.

Compensation capacitors longer than the tap reach
   The compensation capacitors were first 40 um wide and 20 um long. A device
   longer than the 20 um tap reach made the layout script put two tap columns
   side by side, whose nBuLay broke NBL.b. The devices are 50 um wide and 16 um
   long, which fits between two tap columns.

Benches
-------

Operating point with the integrator floating
   d_cosim holds its outputs low until the first clock edge, so the operating
   point saw the reset switch open and INT floating. The operating point failed
   and ngspice silently started the transient from a point that was no DC
   solution, with the electrode's 100 nF discharged. The input stage then slewed
   at the mirror's 3.5 uA limit for milliseconds, and the first function run read
   OVR at 750 nA. The channel benches now start INT at its reset level with .ic.

Electrode charged by the start-up bench itself
   With uic, the start-up bench's .ic on the electrode node set the double layer
   to 0.8 V instead of 0 V, because the solution node starts at zero. WE started
   at 1.6 V and the bias took hundreds of milliseconds to come down. The double
   layer now carries ic=0, and power-up runs from zero on every other node.

Cold operating point at the slow corner
   At the slow corner the operating point of frontend_dc at zero input (later at
   1 nA) did not converge, and gmin and source stepping failed. The bench now
   sets node estimates near the working point and walks each current up from
   zero input in a DC sweep.

Whole-channel operating point at the slow corner
   Once the sink ran all the time, the whole channel's operating point at the
   slow corner failed (gmin and source stepping), and ngspice's transient
   fallback ended with the 100 nF double layer still charging through MI, so
   about 3 uA reached DUM and INT. Conversions then never ended, and UDR, the
   −50 nA result and the function row failed at that corner only. The channel
   benches now set node estimates for the electrode (1.0 V), DUM and the sink's
   drain (0.64 V), and the operating point converges at every corner.

Operating point that falls back to a transient one
   ngspice replaces a failed operating point by a transient one without an error.
   The front-end benches check that exactly Is flows through the electrode's
   2 kohm, which only a DC solution does, and print no figure otherwise.
   follower_ac, which has no such current, prints no figure unless its operating
   point holds still through 10 us of transient started from it. Its first limit
   of 10 uV over six nodes was below the solver's tolerance (reltol 3e-5 of
   about 1 V on each node): at tt, 0 C, 3.3 V on the extracted core a converged
   point moved 16 uV and printed no margin. The limit is now 100 uV, still far
   below the millivolts that a fallback point moves.

Discharge start looked for after the integration end
   The sink switch and the steering switch change on the same clock edge, and the
   sink's level shifter can be the faster one. The edge timing now looks for the
   discharge start after the integration start.

Comparison inside .control
   ``let x = a > b`` is taken as a redirection to a file named b. Comparisons in
   control blocks use gt, lt, ge and le.

Parameters inside .control
   ``{vdd}`` is not expanded in a control block. Benches compare against a node
   held at the wanted level (``meas ... when v(a)=v(half)``) or read the supply
   node.

Vectors of an op plot
   Each op makes a new plot, so a vector set after one op is gone after the next.
   frontend_dc carries its values in control variables.

vlnggen and SystemVerilog names
   vlnggen names its library after the first source ending in .v and exits with
   status 0 when Verilator fails. The wrapper is linked in as a .v file, and the
   recipe tests that the library exists.

Residue taken inside the sink's transient
   The zero-input residue was first taken from INT's discharge slope from
   0.5 us after the sink's switch-on, where the switched sink still ran high, so
   it read about 11% low and the long-count prediction 4 to 5 clocks low. It now
   comes from the integrate slopes of two conversions alone.

Loop bench without node estimates
   loop_ac found no operating point at tt and 0 C and printed no figure. It now
   starts from frontend_dc's node estimates.

Bias change read as a missing unit prefix
   The bias change is about 0.1 mV against a 10 mV limit, which signoff takes for
   a figure without its prefix. The bench lists it in as_printed.

Sink noise analysis that found no operating point
   The model's .noise run of the sink took the IREF source as its input, and the
   noise analysis stopped with "too many iterations without convergence" although
   an op on the same deck converged. The run now has an input source of its own
   (a 0 V source behind 1 kohm), which only the input-referred figure reads.

Pedestal run too short at the slow corner
   The model's transient discharges INT from 1.9 V to VTH to measure its
   capacitance. At the slow corner the capacitance is 55 pF, so the ramp took
   about 66 us and ended after the run's 88 us. The run now lasts 110 us.

Start-up bench stalled on its reference and electrode nodes
   The whole-channel startup bench stopped with "timestep too small" in four
   ways: on IREF's source node at the ramp's end (schematic, fast), on RE at the
   first time point (extracted, fast) and on IREF's source node as the bypass
   opened (extracted, typical), each with a different fix undoing another.
   Every source now ramps with the supply, and the IREF pin carries 10 pF, which
   ran at every corner on both the extracted core and the schematics. The
   earlier front-end startup bench had stopped the same way on the schematic at
   typical, which was kept then as a listed miss of ``make schematic``.

Model's control edges too fast for the slow schematic
   The model's transient first drove rst and dis with 1 ns edges. With the
   drawn blocks' schematics at the slow corner it stopped with "timestep too
   small" on the sink's drive as the sink switched in from 1.9 V. The edges are
   now 5 ns, which moved the extracted agreement at typical by 0.0001%.

Loop margins a turn too high
   loop_ac read the phase with cph, which on the extracted front end started a
   turn above the principal value, so every margin printed 360 deg high
   (440.7 deg at 1 nA) and no loop row could fail. The bench now wraps each
   margin into −180 to 180 deg.

Loop cases compared as numbers
   The first loop bench chose its case with ``if $case = 1na``, which ngspice
   compares as numbers, so every case after the second reran the 750 nA case.
   The cases are numbered.

Resistor noise parts with spaces
   The kit's r3_cmc resistors name their noise parts with spaces
   (``onoise_n.xrs.xrs.nr1_body 1/f noise``), which split wrdata's header, and
   the noise post stopped with a field count that did not match. The reader
   joins such words to the noise column before them.

Operating points of the open pin
   With the power-on detector in the block benches (see below), the operating
   point with the WE pin open or at 20 kohm failed gmin and source stepping,
   and the sample bench's initial condition on the double layer made the
   transient's own operating point fail too. The loop bench now takes a second
   operating point from the first, and the sample bench takes one before its
   transient and holds the dry layer discharged by its own leakage (100 Gohm)
   in place of the initial condition. Both still reject any start that is not
   a dc solution.

Start-up's held-logic run at the fast corner
   With the slow OTA and its clamps, the start-up run with VDDD held at zero
   stopped with "timestep too small" near 0.46 ms at the fast corner at a 10 us
   step limit. The 10 us ramps now run at 2 us.

Steering run found the wrong operating point
   The model's steering block run first had a node estimate on DUM, which led
   ngspice at the slow corner to a state with the bypass closed and the copy
   at 2.8 uA. The estimate was removed, and the settled-copy check now stops
   the bench if it happens again.

Femtocoulomb checks passed either sign
   ``pytest.approx`` keeps an absolute tolerance of 1e-12, which swallowed every
   fC and fF comparison in the model's tests. Those checks set ``abs=0``.

Power-on detector broke the channel's operating points
   A VDDA level detector (a self-biased reference against a third of VDDA,
   with hysteresis) and a slope hold on the delay were added for slow supply
   ramps. Its own bench and the channel's startup bench passed at typ and slow,
   but in CI the operating points of the conversion, power and model benches at
   typ, the front end's dc bench at slow and the loop with the pin open failed
   gmin and source stepping, and the pseudo-transient fallback powered the
   delay up with the bypass closed. The detector was taken back out of the
   channel for a time, and came back with the reference check of the next note
   but one.

Bypass opened before the slow loop had charged the electrode
   With the slow OTA, the double layer charges at MI's ceiling of about 2.5 uA
   at the slow corner and takes about 8 ms. The 0.5 pF delay opened the bypass
   at about 7 ms, while the loop was still slewing, so XF kept a 4.9 mV offset
   from XR and the double layer drew 0.093 nA 20 ms after the ramp (CI's run of
   commit cf5a15d). The delay's capacitor is 0.8 pF, and the bypass opens at
   9.2, 11.3 and 13.8 ms at slow, typ and fast, with 0.024, 0.033 and
   0.038 nA at 20 ms (``signoff sim signoff/leoslope.toml startup --corner C``,
   extracted front end).

Detector's hold took the operating point through a closed bypass
   With the detector back in the channel and no node estimates, the front end's
   dc bench at slow still failed gmin, true gmin and source stepping. With an
   ideal level on the hold, or with the hold's gate cut, it converged, and a
   sweep of a shunt conductance on every node of the detector alone showed why:
   from 1e-6 to 1e-9 S the shunt starves the reference while xp3, its gate
   pulled low, still lifts the comparator node, so the detector reads VDDA as
   low and the hold closes the bypass. The bypass then reopened at a small shunt,
   where XF is held by little but the shunt, and the solver lost it. A reference
   check (xoff) now holds the comparator on the released side until the
   reference carries current, and every operating point of the nominal channel
   converged without estimates (``signoff sim signoff/leoslope.toml frontend_dc
   --corner slow``, ``loop_ac --corner slow``, ``conversion --corner typ``). In
   CI's run of commit 9dc4fd8, two of the ten mismatch samples of low_current at
   slow (4 and 10) still failed every stepping method, and the pseudo-transient
   fallback left the bypass closed, so error_1na and zero_residue had no value
   there. A shunt sweep of sample 4 found por at 1.86 V at 1e-6 S. Estimates of
   the released state in the detector's cell were tried twice. A set made for
   3.3 V put pg where the reference is nearly off at 3.0 V, and the low_current
   runs of CI's run of commit d809b18 (stopped before its end) lost the same two
   samples. A set on the ground-referred nodes alone (por, a, rf, ng, t1, st)
   mended both zero conversions, but in CI's run of commit 3ac2c50 sample 4
   still lost its 1 nA conversion, the start-up run at fast stopped at 12.5 ns
   with the time step too small, and the detector's planted-fault run stopped
   the same way as the detector released. Estimates in other places (the
   delay's nodes, XF and XR, pg relative to the supply) each mended some samples
   of a ten-sample sweep and lost others. The estimates were taken back out, so
   the cell is that of commit 9dc4fd8. The benches mend it instead (Channel's
   operating point depended on the solver's path).

Slope hold's tail doubled the delay
   The first slope hold subtracted four times the ramp current of a 1.8 pF
   capacitor from the delay's charging current. After a 10 us ramp its diode
   discharges the capacitor with a current that falls only as 1/t, which took
   another 1 to 2 pC from the delay, and the bypass opened at 23 ms at slow and
   later than 25 ms at typ and fast. The hold is now a comparator that keeps the
   delay reset while eight times the ramp current outweighs a copy of the
   charging current, so the tail counts only until it falls below that, about
   8 ms after a fast ramp, and the delay then runs at full rate. A first cut of
   that comparator, with four times the ramp current of 1.8 pF against a
   quarter of the charging current, had not released 11 ms after the ramp at
   typ, and it now weighs eight times the ramp current of 1.26 pF against the
   full charging current.

Release stopped the 100 ms ramp at a 50 us step
   The detector's release is a regenerative edge, and at typ the run over a
   100 ms ramp stopped with the time step too small as por fell. That run now
   takes a 10 us step limit.

Held-logic start-up at fast at a 2 us step
   With VDDD held at zero the level shifters' latches drift and snap, and at the
   fast corner one of them stopped the run at 0.46 ms with the time step too
   small, at 10 us and again at 2 us once the detector was in the channel. That
   run takes a 1 us step limit.

Channel's operating point depended on the solver's path
   Over the 120 operating points of low_current and gain_mismatch (both
   currents of every sample, from CI's run folders of commit 9dc4fd8, each in a
   20 ns transient), the iteration limits of signoff/leoslope.toml (itl1=1000,
   itl2=500) lost three, those of slow samples 4 and 10, and limits of 200 and
   100 lost twenty. Each time every stepping method failed, and the
   pseudo-transient fallback left INT near 0 V and WE near 0.8 V with the bypass
   closed. The detector's reference and comparator, the delay's latch and the
   slope hold run on nanoamperes, and the solver's gmin and source steps pass
   through their latches. The whole-channel benches now hold those latches in
   the state of a channel powered for long while the operating point is found
   (.ic on por, the detector's b and rdy, the delay, the bypass and the slope
   hold, let go at the start), and start every other net at its operating point
   at the corners' supplies (nodesets written by tools/nodesets.py). In the same
   120 runs every operating point then reached the biased solution, 48 of the 60
   decks without any gmin step, and an operating point took about 1.6 s of CPU
   against 10 s. A set of estimates on the latches' rail nodes alone, or on
   every net but the front end's, needed gmin steps in every deck and lost two
   and three operating points.
