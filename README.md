# leoslope

leoslope is an amperometric sensor channel for a glucose-meter microcontroller,
built at transistor level on IHP SG13G2 sg13_hv devices. It holds a working
electrode (WE) 200 mV above the reference-electrode voltage (RE) and converts the
electrode current, 1 nA to 750 nA, into a dual-slope count. It runs from a 3.0 V
to 3.6 V analog supply and a 1.2 V logic supply, from 0 C to 70 C.

The sensor current is never turned into a voltage. Two diode-connected devices
whose gate-source voltages differ by 200 mV set the electrode bias against RE, and
a regulated common-gate device (MI) supplies the electrode. A cascoded 1:1 mirror
copies MI's current, and the copy either charges a 50 pF cap_cmim integrator or
runs to a dummy node held at the integrator's reset level. The integrator is then
discharged by a copy of the 1 uA reference current until a comparator edge, and
the discharge time is the result. Charge and discharge use the same capacitor, so
its value drops out of the gain.

## Block diagram

```
 RE ──┬─ D1 (narrow diode) ─ nR ─┐
      │                          ├─ OTA ── ng ─┐                     VDDA
 WE ──┼─ D2 (wide diode) ─── nS ─┘             │               ┌── mirror (1:1, cascoded) ──┬─ to INT ─ INT ─┬─ 50 pF
      │                            MI (common gate, source on WE)                          │                ├─ reset switch ─ VRST
      └─ 2·Id sink                                                  0.9·Id cancel sink ─────┤                ├─ discharge sink (IREF copy)
                                                                                           └─ to DUM ─ DUM ─ follower of VRST
 IREF ─ leo_sink reference diode ─ leo_bias ─ every block        INT ─┬─ comparator ─ restorer ─ level down ─ CMP
                                                                 VTH ─┘
 CLK, RST_N, START, LONG, ZERO ─ sequencer (SystemVerilog) ─ level up ─ rst, int_en, dis_en
                                       └─ RESULT[11:0], DONE, BUSY, OVR, UDR, ZVALID
```

## Results

Every figure below comes from the schematic (transistor netlist with junction
areas and estimated wire loads, no layout) and names the `signoff` run that made
it. No figure comes from an extracted layout or from the model yet.

All figures are from one `signoff run signoff/leoslope.toml` in a clean clone
(`.ci/run`), at the typical, slow (ss, 3.0 V, 0 C) and fast (ff, 3.6 V, 70 C)
corners, with fixed mismatch seeds where a row has samples. The worst value is
given with where it occurred.

| Row | Limit | Worst | Where |
|---|---|---|---|
| electrode bias, WE less RE, further of 1 nA and 750 nA | 150 to 250 mV | 212.1 mV (196.7 to 212.1) | fast |
| bias change, 1 nA to 750 nA | at most 10 mV | 0.10 mV | fast |
| loop phase margin at 1 nA | at least 45 deg | 100.5 deg | slow |
| loop phase margin at 750 nA | at least 45 deg | 93.8 deg | fast |
| start-up, bias within 1 mV | at most 20 ms | 7.7 ms | slow |
| gain error at 10 nA | at most 1% | 0.36% | slow |
| gain error at 100 nA | at most 1% | 0.32% | slow |
| gain error at 750 nA | at most 1% | 0.063% | slow |
| gain sigma at 10 nA, 30 seeds | at most 1.5% | 0.47% | typ |
| error at 1 nA, 10 seeds a corner | ±0.5 nA | +0.011 nA (−0.011 to +0.011) | slow |
| power at 3.3 V | at most 65 uW | 19.1 uW | typ |
| function, 750 nA short setting | 734 to 766 nA | 750 nA (96 counts) | every corner |
| function, 100 nA long setting | 98 to 102 nA | 100.1 nA (205 counts) | typ |

Rows of the project's own, from the same run:

| Row | Limit | Worst | Where |
|---|---|---|---|
| steering overlap into INT | at least 0 ns | 1.40 ns | fast |
| steering gap out of INT | 0 to 10 ns | 3.84 ns (3.84 to 4.09) | typ |
| conductance on INT while integrating | at most 0.2 nS | 0.043 nS | fast |
| zero-input residue, 10 seeds a corner | at least 0 nA | 12.6 nA (12.6 to 23.2) | slow |
| OVR at 1.2 uA, short | set | set | every corner |
| UDR at −150 nA, short | set | set | every corner |
| RESULT at −50 nA, short | −66 to −34 nA | −46.9 nA (−6 counts) | every corner |
| WE current error at the signal conversion's start | ±5 nA | 3.0 nA | fast |
| long count at 100 nA, mean + 3 sigma of 30 seeds | at most 299 | 278.1 | typ |

The model rows (model_agreement, inl and the stretch noise row), the logic rows
and the flow rows are not built yet.

The rows that are not met yet, and the parts not built yet, are listed in
`signoff/pending` with their reasons.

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
300 clocks (long). A meter waits at least 2 ms after a change of the electrode
current before a zero or a conversion, because the double layer settles with a
time constant near 250 us.

## Using it

The project needs these tools on the machine: `signoff` (the sign-off command,
which runs KLayout's DRC, Magic and netgen for LVS and extraction, and ngspice),
ngspice 45 with d_cosim, Verilator, Icarus Verilog, make, a C++ compiler, Python 3
with numpy, pytest and gdstk, a Python with KLayout's module in `$PYTHON_EXE` for
the kit's PCells, and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last
line is `SIGNOFF PASS` is signed off.

One conversion at the typical corner, which prints its result:

    make conversion

All the tests, as CI runs them:

    make test

`make test` builds the sequencer's d_cosim library and the drawn core's GDS from
source, runs pytest, runs `signoff run` whole on each configuration in signoff/
(leo_frontend, leo_mirror and leo_sink, each of kind analog with DRC, LVS and
extraction, then the whole channel in leoslope) and prints `signoff/pending`.
`.ci/run` installs the packages first and then calls `make test`.

Longer runs whose results are recorded in `doc/records.rst`:

| Target | What it runs |
|---|---|
| `make tolerance` | low_current at typical with every tolerance ten times tighter |
| `make overrange-long` | a long-setting conversion at 150 nA, which must set OVR |
| `make ceiling` | a long-setting conversion at 400 nA at the slow corner, INT at the mirror's ceiling |
| `make noise` | the front end's current noise per conversion, both settings, from .noise at typical |
| `make crossings` | each block's shortest bench at the crossings of the ranges, on the extracted core |

Other views:

| Target | What it makes |
|---|---|
| `make layout` | build/gds/leo_frontend.gds, leo_mirror.gds and leo_sink.gds, drawn by tools/layout.py from the kit's PCells with the sizes in cells/ |
| `make layout-png` | doc/figures/*.png, a picture of each drawn block |
| `signoff extract signoff/leo_mirror.toml leo_mirror` | build/extracted/leo_mirror.spice, the extracted netlist (likewise the other two) |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, with the reason for each size beside the device |
| rtl/ | the sequencer and its d_cosim wrapper |
| benches/ | ngspice benches; the whole-channel ones are written by `tools/decks.py` |
| leoslope/ | the sequencer's phase lengths, edge timing, the electrode-bias pick and the noise integration, used by the benches' post scripts |
| tools/ | gm/ID sweep of the kit's models, bench writer, layout script and its pictures |
| signoff/ | the sign-off configurations, their locked limits and the pending list |
| runs/ | configurations of the recorded runs |
| tests/ | pytest tests, their cases and the planted faults |
| doc/ | design review, design failures, recorded runs, pictures of the drawn blocks |
