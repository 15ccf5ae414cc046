# leoslope

leoslope is an amperometric sensor channel for a glucose-meter microcontroller,
built at transistor level on IHP SG13G2 sg13_hv devices. It holds a working
electrode (WE) 200 mV above the reference-electrode voltage (RE) and converts the
electrode current, 1 nA to 750 nA, into a dual-slope count. It runs from a 3.0 V
to 3.6 V analog supply and a 1.2 V logic supply, from 0 C to 70 C.

The sensor current is never turned into a voltage. Two diode-connected devices,
D1 with its source on RE and D2 with its source on a replica node (XR), run at
the same current, and their gate-source voltages differ by 200 mV, so XR sits
200 mV above RE. A pseudo-resistor and a 40 pF capacitor whose other plate is on
RE filter XR onto XF below 0.02 Hz, so the diodes' noise never reaches the
electrode. A current-reuse OTA holds MI's source (WS) on XF by driving the gate
of a regulated common-gate device (MI), which supplies the electrode through an
8 kohm poly resistor (leo_series) to the WE pin. The resistor keeps the loop
stable from a 200 ohm electrode to an open pin and divides the OTA's noise
before it reaches the electrode. The OTA copies each of its branches at about
1:42 onto a 25 pF node, which sets its unity-gain frequency near 25 kHz, and two
clamps keep that node from winding up while the electrode charges. A cascoded 1:1
mirror copies MI's current, and the copy either charges a 50 pF cap_cmim
integrator or runs to a dummy node held at the integrator's reset level. The
integrator is then discharged by a copy of the 1 uA reference current until a
comparator edge, and the discharge time is the result. Charge and discharge use
the same capacitor, so its value drops out of the gain.

The filter is brought to XR at power-up by a bypass switch across the
pseudo-resistor. A level detector on VDDA (leo_poweron) holds the delay that
opens it reset until VDDA passes the detector's upper threshold, between 2.3 and
2.9 V, and a slope hold keeps it reset while VDDA still rises faster than about
10 V/s, so the switch opens once, 11 to 14 ms after a fast supply ramp and 10 to
13 ms after the end of a slow one, and stays open until VDDA falls below the lower
threshold. It follows no clock and no logic input, so for a supply ramp of 100 ms
or faster a meter must wait 20 ms after VDDA has passed the upper threshold and
stopped rising before the first zero. A slower ramp (a 1 s ramp fails) lets the
bypass open before the ramp ends, so the electrode has not settled 20 ms after it.

## Block diagram

```
 RE ──┬─ D1 (narrow diode) ─┬─ nR ─ 2·Id from VDDA
      │  D2 (wide diode) ───┘
      │   └─ XR ─ Id sink
      │       ├─ pseudo-resistor, about 2e11 ohm ───────┬─ XF ─ OTA (+)
      │       └─ bypass, closed from power-up until     │
      │          the VDDA detector has released and     │
      │          the delay ends, then open              │
      └─ filter capacitor 40 pF (leo_filter) ───────────┘
 WE ─ 8 kohm (leo_series) ─┐
 WS ──┬────────────────────┴─────────────────────────────── OTA (−)
      │                       OTA (1:42 copies, 25 pF) ─ follower ─ MI gate
      ├─ MI (common gate, source on WS) ─ mirror (1:1, cascoded) ──┬─ to INT ─ INT ─┬─ 50 pF
      └─ Ib sink                              0.9·Ib cancel sink ──┤                ├─ reset switch ─ VRST
                                                                   │                ├─ discharge sink (IREF copy)
                                                                   └─ to DUM ─ DUM ─ follower of VRST
 IREF ─ leo_sink reference diode ─ leo_bias ─ every block        INT ─┬─ comparator ─ restorer ─ level down ─ CMP
                                                                 VTH ─┘
 CLK, RST_N, START, LONG, ZERO ─ sequencer (SystemVerilog) ─ level up ─ rst, int_en, dis_en
                                       └─ RESULT[11:0], DONE, BUSY, OVR, UDR, ZVALID
```

## Results

All figures are from one `.ci/run` in a clean clone of commit 9ab04cc, at the
typical, slow (ss, 3.0 V, 0 C) and fast (ff, 3.6 V, 70 C) corners, with fixed
mismatch seeds where a row has samples. The worst value is given with where it
occurred. The three drawn blocks' configurations ended `SIGNOFF PASS`, and the
channel's ended `SIGNOFF OPEN`, so it is not signed off. The only open row is
the OTA's input noise density, which stands in the pending list beside the
note on signoff's row label. Every other row is met, all 30 low_current runs
gave a value, and the detector's rows were judged at every corner. The run took
26 min 26 s of wall time and 160 min 23 s of user CPU time on 8 cores. Two
later runs of the same decks took 28 min 7 s and 169 min 8 s, and 30 min 14 s
and 187 min 36 s, over the specification's 30 minutes and CI's 3 hours of CPU
time (doc/records.rst).
doc/datasheet.rst gives each row's least, typical and greatest value and, for
the rows that the drawn core could move then, the same row on the drawn blocks'
schematics from `make schematic` of commit 8f1f261, which was not rerun for the
present front end.

The drawn core (leo_frontend, leo_mirror and leo_sink) is simulated as extracted
from its layout in every row below, and the other blocks (leo_bias, leo_filter,
leo_integrator, leo_comparator, leo_levelup) as schematics with junction areas
and estimated wire loads. signoff's own row lines say "met on the schematic" in
the channel's configuration, but each run folder's cells.spice holds the three
core blocks as extracted by Magic (doc/records.rst).

Rows of the specification, from `signoff run signoff/leoslope.toml`:

| Row | Limit | Worst | Where |
|---|---|---|---|
| electrode bias, WE less RE, further of 1 nA and 750 nA | 150 to 250 mV | 183.8 mV (183.8 to 208.7) | slow |
| bias change, 1 nA to 750 nA | at most 10 mV | 6.8 mV | slow |
| loop phase margin at 1 nA | at least 45 deg | 77.1 deg | fast |
| loop phase margin at 750 nA | at least 45 deg | 85.0 deg | fast |
| start-up, bias within 1 mV, VDDD up and held at zero | at most 20 ms | 9.2 ms | slow |
| gain error at 10 nA | at most 1% | 0.017% | slow |
| gain error at 100 nA | at most 1% | 0.0069% | slow |
| gain error at 750 nA | at most 1% | 0.013% | typ |
| gain sigma at 10 nA, 30 seeds | at most 1.5% | 0.47% | typ |
| error at 1 nA, 10 seeds a corner | ±0.5 nA | −0.0104 nA (−0.0104 to +0.0097) | typ |
| power at 3.3 V, VDDA and VDDD | at most 65 uW | 43.1 uW | typ |
| function, 750 nA short setting | 734 to 766 nA | 750.0 nA (96 counts) | every corner |
| function, 100 nA long setting | 98 to 102 nA | 99.6 nA (204 counts) | typ |
| model against transistors, discharge-to-integrate ratio at 100 nA | at most 0.5% | 0.040% | fast (model) |
| integral nonlinearity, 0 to 100 nA, long setting | at most 0.5% | 0.0036% | slow (model) |
| noise per conversion at 100 nA, long setting (stretch) | at most 0.2 nA rms | 0.137 nA rms (0.110 to 0.137), met | fast (model, estimate) |
| failed checks of the sequencer's testbench | 0 | 0 of 1064 | RTL in Icarus |
| outputs unknown from reset on | 0 | 0 | RTL in Icarus |
| detailed-route violations | 0 | 0 | stock OpenROAD flow |
| setup and hold slack, slow Liberty, 5% derate | at least 0 | 198.2 ns and 0.24 ns | stock flow |
| setup and hold slack, fast Liberty, 5% derate | at least 0 | 199.0 ns and 0.095 ns | stock flow |

The gain errors are referred to a nominal 1 uA, while the benches' IREF source
has 10 Gohm to VDDA and so delivers about (VDDA − V(IREF))/10 Gohm more, 0.244 nA
with IREF at 0.858 V at the start of the function bench at typical (commit
04ea22a, extracted core), which makes each listed gain error read about 0.024
points low.

The same rows of the extracted front end alone, from `signoff run
signoff/leo_frontend.toml` (DRC clean, LVS matched): electrode bias 184.2 to
209.0 mV and bias change at most 6.5 mV over the three corners. The other two
drawn blocks each carry one row of their own: the mirror's incremental copy
error at 10, 100 and 750 nA with INT from 0.75 to 2.3 V is at most 0.052%, and
the sink's current against IREF over the same range is within 0.050% (limit
0.25% each).

Rows of the project's own, from the same run of signoff/leoslope.toml:

| Row | Limit | Worst | Where |
|---|---|---|---|
| steering overlap into INT | at least 0 ns | 1.56 ns | fast |
| steering gap out of INT | 0 to 10 ns | 6.32 ns (5.81 to 6.32) | slow |
| sink's switches both off, into INT | 0 to 10 ns | 5.07 ns (3.93 to 5.07) | slow |
| sink's switches both off, out of INT | 0 to 10 ns | 5.35 ns (4.72 to 5.35) | slow |
| sink current from 0.5 us after the switch, against its settled value | at most 0.1% | 0.024% | slow |
| comparator term of the gain error at 10 nA | at most 0.05% | 0.0019% | slow |
| comparator term at 100 nA | at most 0.05% | 0.00025% | typ |
| comparator term at 750 nA | at most 0.05% | 0.000046% | typ |
| follower phase margin, zero input, sink on DUM | at least 45 deg | 74.5 deg | fast |
| follower phase margin, full copy on DUM, sink on INT | at least 45 deg | 76.1 deg | fast |
| comparator edges over five crossings | exactly 5 | 5 | every corner |
| level shifter skew | at most 2 ns | 1.11 ns | slow |
| conductance on INT while integrating, 0.8 to 2.3 V | at most 0.2 nS | 0.044 nS | fast |
| zero-input residue, 10 seeds a corner | at least 0 nA | 17.9 nA (17.9 to 25.5) | typ |
| OVR at 1.2 uA, short | set | set | every corner |
| UDR at −150 nA, short | set | set | every corner |
| RESULT at −50 nA, short | −66 to −34 nA | −46.9 nA (−6 counts) | every corner |
| WE current error at the signal conversion's start | ±5 nA | −0.20 nA (−0.20 to +0.12) | slow |
| long count at 100 nA, mean + 3 sigma of 30 seeds | at most 299 | 272.2 | typ |
| front end's noise per long conversion at 100 nA | at most 0.3 nA rms | 0.137 nA rms (0.110 to 0.137) | fast (estimate) |
| OTA's input noise density at 1 kHz | at most 14 nV/√Hz | 31.3 nV/√Hz (30.1 to 31.3), not met, pending | fast (estimate) |
| double-layer current 20 ms after the supply ramp's end, worst of a 10 us ramp with VDDD up and held at zero and a 100 ms ramp | at most 0.05 nA | 0.041 nA (0.031 to 0.041) | fast |
| detector's release on a 15 V/s ramp | 2.2 to 2.9 V | 2.840 V (2.299 to 2.840) | slow |
| detector's rearm on a 15 V/s ramp down | at least 2.1 V | 2.139 V (2.139 to 2.690) | fast |
| operating points at 3.0, 3.3 and 3.6 V that find the detector released | exactly 3 | 3 | every corner |
| analog power at 3.3 V | at most 45 uW | 43.1 uW | typ |
| loop phase margin with the WE pin open at 20 pF | at least 45 deg | 63.0 deg (63.0 to 63.6) | slow |
| loop phase margin at 1 nA, electrode's series resistance 20 kohm | at least 45 deg | 87.0 deg | fast |
| loop phase margin at 750 nA, series resistance 20 kohm | at least 45 deg | 84.7 deg | slow |
| XF's shift over 10 ms after the sample joins the open pin | at most 1 mV | 0.116 mV (0.063 to 0.116) | slow |
| sequencer's power at 4 MHz | at most 15 uW | 11.8 uW | typical Liberty |

The conversion bench splits each gain error into the crossing of VTH by INT and
the change of the comparator's delay from the zero conversion. The crossing term
carries nearly all of it (0.0050%, 0.0013% and 0.013% at 10, 100 and 750 nA at
typ). It was a flat +0.12% from 3 to 30 nA before the diode reference left the
loop, because DUM's step at the window's start moved pbias, which set the
diodes' Id sources and so WE (Design review, case 28).

The model's rows come from leoslope/model.py, a numpy model of one conversion
whose parameters the model bench fits at each corner from block runs of the same
netlists (the copy against current and INT, the current out of INT with the sink
off and on, a transient for the reset pedestal, INT's capacitance and the
comparator's delay, and .noise of the front end, mirror, sink and comparator).
The same bench runs one transistor conversion at zero and one at 100 nA in the
short setting for the agreement row.

The noise per conversion at 100 nA is an estimate from .noise, because transient
benches are noiseless and ngspice has no periodic noise analysis: 0.110 to
0.137 nA rms in the long setting and 0.201 to 0.219 nA rms in the short one over
the three corners, on the extracted core, against 1.54 to 1.70 and 8.15 to
9.18 nA rms before the diode reference was filtered (Recorded runs, Quiet
electrode bias). In the long setting the OTA's input devices carry 27 to 28% of
the variance and the 8 kohm series resistor 5.2 to 6.5%. In the short setting MI
carries 8.3 to 9.5%, the follower's output device 7.3 to 7.9% and the series
resistor 5.2 to 7.1%. The diodes and their sources are filtered out. A single
long conversion therefore scatters by about a quarter of a count and a short one
by about a fortieth of a count. The specification's stretch row (0.2 nA rms,
long setting) is met at every corner. The OTA's density row (14 nV/√Hz at
1 kHz) is not, at 30.1 to 31.3 nV/√Hz, and stands in the pending list after four
recorded designs.

All six planted faults are caught in the same run. d2_width (D2 at a tenth of
its width, redrawn) moves the electrode bias to 96.8 to 104.2 mV, bypass_on (the
filter's bypass switch with its gate on its on level, redrawn) raises the front
end's long-window noise to 0.753 to 0.920 nA, diode_gate_via (a gate via missing
on the diode-connected devices) fails LVS, reset_bulk (the reset switch's pmos
with its bulk on VRST) moves the model's nonlinearity to 20.6 to 34.1%, and
zero_long_pin (the zero stored by the LONG pin in place of the latched setting)
fails 56 checks of the sequencer's testbench. poweron_well (the detector's
divider with its middle diode's well on VDDA) moves the detector's release to
2.730 to 3.343 V, above the 2.9 V limit at the typical and slow corners.

`make crossings` holds each block's shortest bench to its rows at nine crossings
of process, supply, temperature and passives, with VDDD at both ends, on the
extracted core. It was last run on the quiet front end, before the series
resistor and the OTA's 1:42 copies, and every row was met there, with the
electrode bias from 182.4 to 216.3 mV (Recorded runs, Crossings). No run of it
on the present front end is recorded.

Every part of the specification is built. `signoff/pending` holds the
project's own note on signoff's row label and the OTA's density row.

## Drawn core

tools/layout.py draws each block as stacked rows of the kit's PCells. Each row
has a channel of Metal3 lanes above it, one lane a net, and Metal4 straps join a
net's lanes in different rows. Tap columns keep every device within 20 um of a
tap, each PMOS bulk net (vdda, and in the front end sp, xr, we and ng) has an
NWell and ntaps of its own, and one thick-oxide marker covers the block. Sizes
are read from cells/*.spice and devices are placed by instance-name patterns, so
a change of size or of the number of parallel devices needs no edit of the
script. In the front end, xf takes the lowest lane in both input-pair rows, and
no lane or strap of the delay's, the slope hold's or the bypass's switching nets
runs beside it.

| Block | Size | Matching |
|---|---|---|
| leo_frontend | 289.2 × 222.2 um | PMOS and NMOS input pairs each common-centroid (ABBA) with dummies at the row ends and tap columns at mirrored places, D1 in the row under D2, the Id source strings and the XR and Ib sink strings side by side, the output mirror side by side in one orientation |
| leo_mirror | 94.7 × 44.9 um | input and output sides common-centroid (ABBA) with dummies at the row ends, cancel sink string in one orientation |
| leo_sink | 115.7 × 49.4 um | reference and output sides interdigitated with dummies at the row ends |

Pictures of the three blocks are in doc/figures/, made by `make layout-png`.

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| VDDA, VSS | supply | 3.0 to 3.6 V | analog supply and ground |
| VDDD | supply | 1.08 to 1.32 V | sequencer, level shifters and the comparator's output stage |
| WE | inout | about 1.0 V | working electrode |
| RE | input | 0.8 V | reference-electrode voltage, carries D1's 200 nA |
| IREF | input | 1 uA into the pin | reference for the bias and the discharge |
| VTH | input | 0.70 V | comparator threshold |
| VRST | input | 0.75 V | integrator reset level, VTH + 50 mV |
| CLK | input | 4 MHz, VDDD | sequencer clock |
| RST_N, START, LONG, ZERO | input | VDDD | reset, conversion request, 2048-clock setting, store the next count as zero |
| RESULT[11:0] | output | VDDD | count less the stored zero of the same setting, two's complement |
| DONE, BUSY | output | VDDD | result valid, conversion running |
| OVR, UDR | output | VDDD | no comparator edge before the time-out, comparator already low at discharge start |
| ZVALID | output | VDDD | a zero is stored for the setting of the last conversion |
| CMP | output | VDDD | comparator output |

One count is 7.8125 nA in the short setting (128 integrate clocks) and 0.488 nA in
the long one (2048 clocks). The discharge times out after 160 clocks (short) or
300 clocks (long). A meter waits at least 8 ms after a change of the electrode
current before a zero or a conversion, because the double layer settles through
the electrode's 2 kohm and the 8 kohm series resistor with a time constant near
1 ms.

## Using it

The project needs these tools on the machine: `signoff` (the sign-off command,
which runs KLayout's DRC, Magic and netgen for LVS and extraction, and ngspice),
ngspice 45 with d_cosim, Verilator, Icarus Verilog, OpenROAD and Yosys with
OpenROAD-flow-scripts under `$FLOW_HOME`, make, a C++ compiler, Python 3 with
numpy, pytest, gdstk and matplotlib, a Python with KLayout's module in
`$PYTHON_EXE` for the kit's PCells, and the IHP SG13G2 kit under `$PDK_ROOT`.
Only a run whose last line is `SIGNOFF PASS` is signed off.

One conversion at the typical corner, which prints its result:

    make conversion

It first builds what its configuration reads, the sequencer's d_cosim library
and the drawn core's GDS, and so does every other target that simulates.

All the tests, as CI runs them:

    make test

`make test` builds the sequencer's d_cosim library and the drawn core's GDS from
source, runs pytest, runs `signoff run` whole on each configuration in signoff/
(leo_frontend, leo_mirror and leo_sink, each of kind analog with DRC, LVS and
extraction, then the whole channel in leoslope) and prints `signoff/pending`.
`.ci/run` installs the packages first and then runs the two commands above in a
clean tree, `make conversion` and then `make test`.

Longer runs whose results are recorded in `doc/records.rst`:

| Target | What it runs |
|---|---|
| `make tolerance` | low_current at typical with every tolerance ten times tighter |
| `make overrange-long` | a long-setting conversion at 150 nA, which must set OVR |
| `make ceiling` | a long-setting conversion at 400 nA at the slow corner, INT at the mirror's ceiling |
| `make noise` | the front end's current noise per conversion, both settings, with each device group's share and the OTA's input density, from .noise at every corner |
| `make crossings` | each block's shortest bench at the crossings of the ranges, on the extracted core |
| `make schematic` | the channel's benches that the drawn core can move, with the drawn blocks' schematics in place of their extracted netlists |

Other views:

| Target | What it makes |
|---|---|
| `make layout` | build/gds/leo_frontend.gds, leo_mirror.gds and leo_sink.gds, drawn by tools/layout.py from the kit's PCells with the sizes in cells/ |
| `make layout-png` | doc/figures/*.png, a picture of each drawn block |
| `signoff extract signoff/leo_mirror.toml leo_mirror` | build/extracted/leo_mirror.spice, the extracted netlist (likewise the other two) |
| `make flow` | the sequencer through the kit's stock OpenROAD flow, in build/flow, with its routing, slack and power figures |
| `make figures` | the datasheet's plots in doc/figures/, from runs that it makes in build/figures/ |
| `make nodesets` | benches/channel_nodes.csv, the channel's operating point at the three corners that starts the whole-channel benches' solver, and the decks written from it |
| `signoff sim signoff/leoslope.toml model --corner typ` | the model's parameters at a corner, in the run folder's model.json, and its figures |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, with the reason for each size beside the device |
| rtl/ | the sequencer, its d_cosim wrapper and a functional model of the kit's clock gate for Icarus and d_cosim |
| tb/ | the sequencer's self-checking testbench and its reset test, run in Icarus by leoslope/logic.py, and the activity bench whose VCD gives the flow's power figure |
| flow/ | the sequencer's configuration and constraints for the stock OpenROAD flow |
| benches/ | ngspice benches; the whole-channel ones are written by `tools/decks.py` from channel_nodes.csv, which `tools/nodesets.py` writes |
| leoslope/ | the model of one conversion and its block runs, the logic bench's driver, the sequencer's phase lengths, edge timing, the electrode-bias pick and the noise integration |
| tools/ | gm/ID sweep of the kit's models, bench writer, layout script and its pictures, the flow script, the datasheet's plots |
| signoff/ | the sign-off configurations, their locked limits and the pending list |
| runs/ | configurations of the recorded runs |
| tests/ | pytest tests, their cases and the planted faults |
| doc/ | datasheet, design review, design failures, recorded runs, the datasheet's plots and pictures of the drawn blocks |
