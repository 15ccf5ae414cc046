leoslope amperometric sensor channel
====================================

leoslope is an amperometric sensor channel for a glucose-meter
microcontroller, built at transistor level on IHP SG13G2 sg13_hv devices. It
holds a working electrode (WE) 200 mV above a reference-electrode voltage (RE),
and converts the electrode current, 1 nA to 750 nA, into a dual-slope count. It
runs from a 3.0 V to 3.6 V analog supply (VDDA) and a 1.08 V to 1.32 V logic
supply (VDDD), from 0 C to 70 C.

The electrode current is taken in current mode and never turned into a voltage.
Two diode-connected devices run at the same current, D1 with its source on RE
and D2 with its source on a replica node (XR), and their gate-source voltages
differ by 200 mV, so XR sits 200 mV above RE. XR is filtered onto XF by a
pseudo-resistor of about 2e11 ohm and a 40 pF cap_cmim whose other plate is on
RE, a corner below 0.02 Hz, so XF follows RE at once and only the diodes' own
noise is removed. A current-reuse OTA compares MI's source (WS) with XF and
drives the gate of a common-gate device (MI), so the loop both sets the
electrode bias and lowers the input resistance. WS reaches the WE pin through
an 8 kohm rppd (leo_series), which keeps the loop stable from a 200 ohm
electrode to an open pin and divides the OTA's noise before it reaches the
electrode. The OTA copies each branch at about 1:42 onto a 25 pF node, a
unity-gain frequency near 25 kHz, and two clamps keep that node within a
threshold of its working level while the electrode charges. A sink of Ib
(200 nA) on WS
keeps MI conducting down to a negative input of Ib. A cascoded 1:1 mirror copies
MI's current, and a cancel sink of 0.9·Ib takes most of the standing current
back out. During the integrate phase the copy charges a 50 pF cap_cmim
integrator (INT), and during reset and discharge it is steered to a dummy node
(DUM) held at the reset level. A copy of the 1 uA reference current then
discharges INT until a comparator edge, and the sequencer counts the discharge
in clocks. Charge and discharge use the same capacitor, so its value and its
corner drop out of the gain.

At power-up a switch across the pseudo-resistor holds XF on XR. A level
detector on VDDA (leo_poweron, a self-biased reference against a third of VDDA)
holds the delay that opens it reset until VDDA passes its upper threshold, and a
slope hold keeps the delay reset while VDDA still rises faster than about
10 V/s. The delay then opens the switch once, 11 to 14 ms after a fast supply
ramp and 10 to 13 ms after the end of a slow one, and the switch stays open
until VDDA falls below the detector's lower threshold. None of it follows a
clock, RST_N or START, so the filter settles whether the logic is running or
VDDD is still off, and no opening ever happens during a conversion.

Block diagram
-------------

::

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


Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 22 10 18 50

   * - Port
     - Direction
     - Level
     - Use
   * - VDDA, VSS
     - supply
     - 3.0 to 3.6 V
     - analog supply and ground
   * - VDDD
     - supply
     - 1.08 to 1.32 V
     - sequencer, level shifters and the comparator's output stage
   * - WE
     - inout
     - about 1.0 V
     - working electrode
   * - RE
     - input
     - 0.8 V
     - reference-electrode voltage, carries D1's 200 nA
   * - IREF
     - input
     - 1 uA into the pin
     - reference for the bias lines and the discharge
   * - VTH
     - input
     - 0.70 V
     - comparator threshold
   * - VRST
     - input
     - 0.75 V
     - integrator reset level, VTH + 50 mV
   * - CLK
     - input
     - 4 MHz, VDDD
     - sequencer clock
   * - RST_N
     - input
     - VDDD
     - asynchronous reset, active low; clears both stored zeros
   * - START
     - input
     - VDDD
     - conversion request, taken on a rising CLK edge while BUSY is low
   * - LONG
     - input
     - VDDD
     - 2048 integrate clocks when high, 128 when low, latched at START
   * - ZERO
     - input
     - VDDD
     - store this conversion's count as the zero of its setting, latched at START
   * - RESULT[11:0]
     - output
     - VDDD
     - count less the stored zero of the same setting, two's complement
   * - DONE
     - output
     - VDDD
     - result valid, high from the end of a conversion to the next START
   * - BUSY
     - output
     - VDDD
     - conversion running
   * - OVR
     - output
     - VDDD
     - no comparator edge before the time-out
   * - UDR
     - output
     - VDDD
     - comparator already low at the discharge start
   * - ZVALID
     - output
     - VDDD
     - a zero is stored for the setting of the last conversion
   * - CMP
     - output
     - VDDD
     - comparator output, high while INT is above VTH

Conversion sequence
-------------------

A conversion starts on the rising CLK edge that finds START high while the
sequencer is idle. LONG and ZERO are latched on the same edge, and START is
ignored until DONE rises again.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 52

   * - Phase
     - Clocks, short
     - Clocks, long
     - Analog state
   * - idle
     -
     -
     - reset switch on, copy to DUM, sink to its dummy
   * - reset
     - 16
     - 16
     - reset switch on, copy to DUM
   * - integrate
     - 128
     - 2048
     - reset switch off, copy into INT
   * - discharge
     - until CMP falls, at most 160
     - until CMP falls, at most 300
     - sink into INT, copy to DUM, counter running
   * - done
     - 1
     - 1
     - RESULT and flags valid, sink off for a whole clock before the reset switch closes

The diagram is not to scale. The reset phase is 16 clocks and the integrate
phase 128 or 2048.

::

   CLK     _|‾_|‾_|‾_|‾_|‾_|‾_|‾_|‾_|‾_|‾_|‾_|‾_|‾_|‾_|‾_|‾_|‾_|‾_|‾_|‾_|‾_
   START   ___|‾|__________________________________________________________
   BUSY    _____|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|_____________
   rst     ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|_________________________________|‾‾‾‾‾‾‾‾‾‾
   int_en  ___________________|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|____________________________
   dis_en  ___________________________________|‾‾‾‾‾‾‾‾‾‾‾‾‾‾|_____________
   INT     ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾////////////////\\\\\\\\\\\\\\\___/‾‾‾‾‾‾‾‾‾‾
   CMP     ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|_______|‾‾‾‾‾‾‾‾‾
   DONE    ‾‾‾‾‾|____________________________________________|‾‾‾‾‾‾‾‾‾‾‾‾‾

CMP passes two synchronising flip-flops, and the end of discharge is
registered, so a comparator edge that falls t after the discharge-start edge
gives a count of floor(t / 250 ns) + 3. Every count carries the same latency,
and zero subtraction removes it. Figure 1 shows INT and CMP over one short
conversion at 100 nA.

.. figure:: figures/conversion.png

   Figure 1. INT and CMP over one short conversion at 100 nA, typical corner,
   extracted core (``make figures``, the conversion bench).

Result and flags
----------------

RESULT is the count less the stored zero of the same setting. Each setting
keeps its own zero register. A conversion started with ZERO high stores its
count there, unless OVR or UDR is set, and reads 0 with ZVALID high. ZVALID is
low while the setting of the last conversion has no zero stored, and RESULT is
then the raw count.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Setting
     - One count
     - Range
   * - short (LONG low)
     - 7.8125 nA
     - 1 nA to 750 nA; OVR from about 1.1 uA, UDR below about −98 nA
   * - long (LONG high)
     - 0.48828 nA
     - 1 nA to 100 nA; OVR from about 120 nA, UDR below about −25 nA

The limits of OVR and UDR above are those of the model at its design values.
The current is RESULT times one count. OVR means that CMP did not fall before
the time-out (160 clocks short, 300 long), and RESULT then holds the time-out
less the zero. UDR means that CMP was already low when the discharge started,
because INT had fallen through VTH within the window, and RESULT then holds 1
less the zero. A negative input above the UDR limit reads as a negative RESULT.

Using the channel
-----------------

The meter must:

* for a supply ramp of 100 ms or faster, wait 20 ms after VDDA has passed the
  detector's upper threshold and stopped rising before the first zero or
  conversion, because the reference filter's bypass opens up to 14 ms after
  that and the charge of its opening reaches the electrode multiplied by about
  2500. A slower ramp (a 1 s ramp fails) lets the bypass open before the ramp
  ends, so the electrode has not settled 20 ms after it;
* wait at least 8 ms after any change of the electrode current, and after the
  sample arrives on the strip, before a zero or a conversion, because the
  100 nF double layer settles through the electrode's 2 kohm and the 8 kohm
  series resistor with a time constant near 1 ms;
* store a zero in each setting that it uses (START with ZERO high, electrode
  connected and its current at zero), after reset and whenever the supply or
  temperature has moved;
* read RESULT, OVR, UDR and ZVALID while DONE is high, and take a result with
  OVR or UDR set as out of range;
* average conversions to the accuracy it needs, because a single conversion
  scatters by the noise given below. The accuracy rows come from noiseless
  transient runs, so they hold for the mean of many conversions.

Electrical characteristics
--------------------------

Every row below was run at three corners: typical (tt, 3.3 V, 27 C, VDDD
1.2 V), slow (ss, 3.0 V, 0 C, wcs passives, VDDD 1.08 V) and fast (ff, 3.6 V,
70 C, bcs passives, VDDD 1.32 V). The least, typical and greatest values are over
those corners from CI's signoff run of commit 9ab04cc (``.ci/run`` in a clean
clone), with the drawn core (leo_frontend, leo_mirror, leo_sink) as extracted
from its layout and the other blocks as schematics with junction areas and
estimated wire loads. The model's rows come from the numpy model of
leoslope/model.py with its parameters taken from block runs of the extracted
core at each corner.

The channel's configuration ended ``SIGNOFF OPEN`` in that run, so it is not
signed off. The OTA's input noise density at 1 kHz is not met and stands in the
pending list, together with the note on signoff's row label. Every other row is
met, the detector's own rows included, and every planted fault was caught. All
30 low_current runs gave a value, so the 1 nA row and the zero-input residue
cover every mismatch sample at every corner.

The column "schematic" is older than the others and was not rerun for the
present front end. It gives the least and greatest of the same row with the
drawn blocks' schematics in their place, from ``make schematic`` of commit
8f1f261 (``signoff sim --schematic``, the nominal sample, and 30 seeds for the
two rows over mismatch at typical). That commit's front end had no series
resistor, no 1:42 copies in its OTA and no power-on detector, so the column
shows how far the schematics and the extraction agreed then, not what the
present schematics give. A cell reads "not run" where that run had no bench for
the row or the row was added later. At the slow corner four of its benches
(function, conversion, low_current and the model) found no operating point on
the schematics and printed no figure, which is kept as a listed miss of that run
(Recorded runs, Schematic of the drawn core), so those cells give the typical
and fast corners only.

Input stage, extracted core:

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 16 17

   * - Parameter
     - Least
     - Typical
     - Greatest
     - Schematic
     - Limit
   * - electrode bias, WE less RE, the further of 1 nA and 750 nA from 200 mV
     - 183.8 mV
     - 190.3 mV
     - 208.7 mV
     - 190.5 to 208.6 mV
     - 150 to 250 mV
   * - bias change, 1 nA to 750 nA, magnitude
     - 4.45 mV
     - 6.37 mV
     - 6.79 mV
     - 0.066 to 0.357 mV
     - at most 10 mV
   * - input loop phase margin at 1 nA, electrode as load
     - 77.1 deg
     - 80.7 deg
     - 82.8 deg
     - 87.8 to 90.0 deg
     - at least 45 deg
   * - input loop phase margin at 750 nA
     - 85.0 deg
     - 85.5 deg
     - 85.7 deg
     - 74.4 to 78.1 deg
     - at least 45 deg
   * - input loop phase margin at 1 nA, electrode's series resistance 20 kohm
     - 87.0 deg
     - 87.1 deg
     - 87.1 deg
     - not run
     - at least 45 deg
   * - input loop phase margin at 750 nA, series resistance 20 kohm
     - 84.7 deg
     - 85.0 deg
     - 85.4 deg
     - not run
     - at least 45 deg
   * - input loop phase margin with the WE pin open and 20 pF on it
     - 63.0 deg
     - 63.3 deg
     - 63.6 deg
     - not run
     - at least 45 deg
   * - start-up, supply ramp with a discharged electrode until the bias stays within 1 mV, VDDD up and held at zero
     - 7.22 ms
     - 7.85 ms
     - 9.15 ms
     - 5.49 to 7.49 ms
     - at most 20 ms
   * - shift of XF over the 10 ms after the discharged electrode joins the open
       WE pin, bypass already open
     - 0.063 mV
     - 0.075 mV
     - 0.116 mV
     - not run
     - at most 1 mV


.. figure:: figures/loop_ac.png

   Figure 2. Gain and phase of the input loop at 1 nA and 750 nA, broken at the
   OTA's output, typical corner, extracted core (``make figures``, the loop_ac
   bench).

.. figure:: figures/loop_resistance.png

   Figure 3. Phase margin of the input loop at 1 nA and 750 nA against the
   electrode's series resistance from 200 ohm to 1 Mohm, and with the WE pin
   open at 20 pF, typical corner, extracted front end of commit f17b152, before
   the output clamps (``make figures``, the
   loop_resistance record deck). The margin stays between 76.9 and 87.0 deg
   with an electrode and is 63.1 deg with the pin open.

.. figure:: figures/startup.png

   Figure 4. Electrode bias over a 10 us supply ramp with the electrode
   discharged and VDDD up, typical and slow corners, extracted front end, from
   the startup bench's run folders of CI's run of commit 9dc4fd8 (plotted by
   tools/figures.py, as ``make figures`` does). The small step near 12 and
   11 ms is the bypass opening.

Power-on detector (leo_poweron, a schematic). The thresholds and the supply
current come from the detector's own bench (poweron, a 15 V/s ramp up to 3.6 V
and down to 1.5 V with a hold at the corner's supply between the ramps), and
the bypass and double-layer rows from the start-up bench on the extracted front
end, both from CI's run of commit 9ab04cc.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - Slow
     - Typical
     - Fast
     - Limit
   * - upper threshold, VDDA at which the delay is released
     - 2.840 V
     - 2.603 V
     - 2.299 V
     - 2.2 to 2.9 V
   * - lower threshold, VDDA at which the delay is reset and the bypass closed
       again
     - 2.690 V
     - 2.450 V
     - 2.139 V
     - at least 2.1 V
   * - supply current at the corner's supply
     - 18.2 nA
     - 22.7 nA
     - 27.8 nA
     -
   * - bypass opening after a 10 us ramp
     - 11.4 ms
     - 12.2 ms
     - 13.4 ms
     -
   * - bypass opening after the end of a 100 ms ramp
     - 10.3 ms
     - 11.2 ms
     - 12.3 ms
     -
   * - double-layer current 20 ms after the ramp's end, worst of a 10 us ramp
       with VDDD up and held at zero and a 100 ms ramp
     - 0.031 nA
     - 0.040 nA
     - 0.041 nA
     - at most 0.05 nA

Conversion, extracted core, transistors at every block. The gain errors are
edge-timed, after zero subtraction and before trim. Each of these figures is the
mean that many conversions approach. The last column gives the scatter of a
single conversion at 100 nA over the three corners (see Noise), which in the
short setting is less than half the 1 nA row's limit. A result that subtracts a
zero stored from one conversion carries the zero's scatter too, about 1.4 times
as much in all. The gain errors are referred to a nominal 1 uA, while the
benches' IREF source has 10 Gohm to VDDA and so delivers about
(VDDA − V(IREF))/10 Gohm more, 0.244 nA with IREF at 0.858 V at the start of
the function bench at typical (commit 04ea22a, extracted core), which makes
each listed gain error read about 0.024 points low.

.. list-table::
   :header-rows: 1
   :widths: 28 10 10 10 14 14 14

   * - Parameter
     - Least
     - Typical
     - Greatest
     - Schematic
     - Limit
     - Noise, one conversion
   * - gain error at 10 nA, short setting, zero subtracted, no mismatch, magnitude
     - 0.0055%
     - 0.0055%
     - 0.0168%
     - 0.0206 to 0.0256% (typ, fast)
     - at most 1%
     - 0.20 to 0.22 nA rms (short)
   * - gain error at 100 nA
     - 0.0011%
     - 0.0011%
     - 0.0069%
     - 0.0144 to 0.0187% (typ, fast)
     - at most 1%
     - 0.20 to 0.22 nA rms (short)
   * - gain error at 750 nA
     - 0.0029%
     - 0.0134%
     - 0.0134%
     - 0.0225 to 0.0302% (typ, fast)
     - at most 1%
     - 0.20 to 0.22 nA rms (short)
   * - gain at 10 nA, standard deviation over 30 mismatch seeds, typical corner
     - 
     - 0.47%
     - 
     - 0.43%
     - at most 1.5%
     - 0.20 to 0.22 nA rms (short)
   * - 1 nA conversion less a zero-input one, 10 mismatch seeds a corner
     - −0.0104 nA
     - −0.0104 to +0.0064 nA
     - +0.0097 nA
     - −0.0002 to +0.0004 nA (nominal seed, typ and fast)
     - −0.5 to +0.5 nA
     - 0.20 to 0.22 nA rms (short)
   * - RESULT at 750 nA after the stored zero, short setting
     - 750.0 nA
     - 750.0 nA
     - 750.0 nA
     - 750.0 nA (typ, fast)
     - 734 to 766 nA
     - 0.20 to 0.22 nA rms (short)
   * - RESULT at 100 nA after the stored zero, long setting, typical corner
     - 
     - 99.6 nA
     - 
     - not run
     - 98 to 102 nA
     - 0.11 to 0.14 nA rms (long)
   * - power at 3.3 V less the sensor current, its copy and the discharge current, typical corner
     - 
     - 43.1 uW
     - 
     - 42.9 uW
     - at most 65 uW
     - 


.. figure:: figures/gain_error.png

   Figure 5. Signed gain error against the sensor current in the short setting,
   edge-timed after zero subtraction, at the three corners, extracted core
   (``make figures``, the gain_sweep run of runs/figures.toml).

Model, with its parameters from block runs of the same netlists at each corner:

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 16 17

   * - Parameter
     - Least
     - Typical
     - Greatest
     - Schematic
     - Limit
   * - model against transistors on the discharge-to-integrate time ratio at 100 nA, short setting, magnitude
     - 0.00653%
     - 0.0131%
     - 0.0402%
     - 0.173 to 0.205% (typ, fast)
     - at most 0.5%
   * - integral nonlinearity over 0 to 100 nA, long setting, end-point fit, in percent of 100 nA
     - 0.0021%
     - 0.0035%
     - 0.0036%
     - 0.0011 to 0.0035% (typ, fast)
     - at most 0.5%
   * - noise per conversion at 100 nA, long setting, quantization excluded, estimate
     - 0.110 nA rms
     - 0.121 nA rms
     - 0.137 nA rms
     - 0.218 to 0.240 nA rms (typ, fast)
     - stretch, at most 0.2 nA rms (met)


.. figure:: figures/inl.png

   Figure 6. The model's deviation from its end-point line over 0 to 100 nA in
   the long setting, at the three corners (``make figures``, the model bench).

Rows of the design's own, extracted core:

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 16 17

   * - Parameter
     - Least
     - Typical
     - Greatest
     - Schematic
     - Limit
   * - both steering switches on as the copy moves into INT
     - 1.56 ns
     - 1.68 ns
     - 2.00 ns
     - 1.29 to 1.65 ns
     - at least 0 ns
   * - both steering switches off as the copy leaves INT
     - 5.81 ns
     - 5.81 ns
     - 6.32 ns
     - 2.08 to 2.27 ns
     - 0 to 10 ns
   * - both sink switches off as the sink moves into INT
     - 3.93 ns
     - 4.32 ns
     - 5.07 ns
     - 1.46 to 1.84 ns
     - 0 to 10 ns
   * - both sink switches off as the sink leaves INT
     - 4.72 ns
     - 4.72 ns
     - 5.35 ns
     - 1.45 to 1.85 ns
     - 0 to 10 ns
   * - sink current into INT from 0.5 us after the switch, against its settled value
     - 0.019%
     - 0.022%
     - 0.024%
     - 0.018 to 0.028%
     - at most 0.1%
   * - comparator term of the gain error at 10 nA, magnitude
     - 0.00051%
     - 0.00051%
     - 0.0019%
     - 0.0024 to 0.0051% (typ, fast)
     - at most 0.05%
   * - comparator term at 100 nA
     - 0.00020%
     - 0.00025%
     - 0.00025%
     - 0.00039 to 0.00060% (typ, fast)
     - at most 0.05%
   * - comparator term at 750 nA
     - 0.000027%
     - 0.000046%
     - 0.000046%
     - 0.000050 to 0.000072% (typ, fast)
     - at most 0.05%
   * - dummy-node follower phase margin, zero input
     - 74.5 deg
     - 74.6 deg
     - 74.8 deg
     - not run
     - at least 45 deg
   * - dummy-node follower phase margin, full copy on DUM
     - 76.1 deg
     - 76.4 deg
     - 76.6 deg
     - not run
     - at least 45 deg
   * - comparator edges over five threshold crossings
     - 5
     - 5
     - 5
     - not run
     - exactly 5
   * - skew between the level shifter's outputs
     - 0.89 ns
     - 0.93 ns
     - 1.11 ns
     - not run
     - at most 2 ns
   * - conductance on INT while integrating, 0.8 to 2.3 V, magnitude
     - 0.030 nS
     - 0.030 nS
     - 0.044 nS
     - not run
     - at most 0.2 nS
   * - zero-input residue, 10 mismatch seeds a corner
     - 17.9 nA
     - 17.9 to 25.3 nA
     - 25.5 nA
     - 21.2 to 21.3 nA (nominal seed, typ and fast)
     - at least 0 nA
   * - OVR at 1.2 uA, short setting
     - set
     - set
     - set
     - not run
     - set
   * - UDR at −150 nA, short setting
     - set
     - set
     - set
     - not run
     - set
   * - RESULT at −50 nA after the stored zero, short setting
     - −46.9 nA
     - −46.9 nA
     - −46.9 nA
     - not run
     - −66 to −34 nA
   * - electrode current less Is at the signal conversion's start, after 8 ms with CLK held
     - −0.204 nA
     - −0.014 nA
     - +0.120 nA
     - 1.00 to 1.03 nA (typ, fast)
     - −5 to +5 nA
   * - long count at 100 nA, mean plus three sigma over 30 seeds, typical corner
     - 
     - 272.2
     - 
     - 275.9
     - at most 299
   * - front end and mirror current noise per long conversion at 100 nA, estimate
     - 0.110 nA rms
     - 0.121 nA rms
     - 0.137 nA rms
     - 0.206 to 0.239 nA rms
     - at most 0.3 nA rms
   * - OTA's input noise density at 1 kHz, WE less XF in closed loop, estimate
     - 30.1 nV/√Hz
     - 30.7 nV/√Hz
     - 31.3 nV/√Hz
     - 17.0 to 19.1 nV/√Hz
     - at most 14 nV/√Hz (not met)
   * - double-layer current 20 ms after the supply ramp's end, magnitude, worst of
       a 10 us ramp with VDDD up and held at zero and a 100 ms ramp
     - 0.031 nA
     - 0.040 nA
     - 0.041 nA
     - 0.028 to 0.033 nA
     - at most 0.05 nA
   * - analog power at 3.3 V, typical corner
     - 
     - 43.1 uW
     - 
     - 42.9 uW
     - at most 45 uW

The sequencer's rows come from the logic and flow benches of the same run.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Parameter
     - Value
     - Limit
   * - failed checks of the self-checking testbench (10 cases, 1064 checks)
     - 0
     - 0
   * - outputs unknown from reset on, in Icarus
     - 0
     - 0
   * - detailed-route violations
     - 0
     - 0
   * - setup slack, slow Liberty (1.08 V, 125 C), 5% derate
     - 198.2 ns
     - at least 0
   * - hold slack, slow Liberty
     - 0.24 ns
     - at least 0
   * - setup slack, fast Liberty (1.32 V, −40 C), 5% derate
     - 199.0 ns
     - at least 0
   * - hold slack, fast Liberty
     - 0.095 ns
     - at least 0
   * - power at 4 MHz, typical Liberty (1.2 V, 25 C), activity of back-to-back long conversions
     - 11.8 uW
     - at most 15 uW

The model's parameters at each corner, from the same run:

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Parameter
     - Typical
     - Slow
     - Fast
   * - INT's capacitance
     - 50.15 pF
     - 55.15 pF
     - 45.16 pF
   * - reset pedestal, INT at the window's start less VTH
     - 49.84 mV
     - 49.90 mV
     - 49.77 mV
   * - zero-input residue at VRST, nominal seed
     - 21.98 nA
     - 21.98 nA
     - 22.00 nA
   * - copy gain at VRST
     - 1.00005
     - 1.00007
     - 1.00002
   * - copy gain's change with INT
     - −0.0089%/V
     - −0.0089%/V
     - −0.0069%/V
   * - sink current at VTH
     - 0.99995 uA
     - 0.99994 uA
     - 0.99997 uA
   * - sink current's change with INT
     - 0.027%/V
     - 0.025%/V
     - 0.030%/V
   * - sink turn-on, as lost discharge time
     - 10.5 ns
     - 8.4 ns
     - 12.4 ns
   * - comparator delay after INT crosses VTH
     - 272.7 ns
     - 281.1 ns
     - 264.0 ns


Noise
-----

Transient simulation in ngspice is noiseless, and ngspice has no periodic noise
analysis, so the noise per conversion is an estimate. The model bench runs .noise
of the front end and mirror with the electrode as their load at 100 nA, weights
the output current density by the window's sinc² and integrates it, and adds the
sink's share over the discharge and the comparator's input noise.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Setting
     - Window
     - Typical
     - Slow
     - Fast
   * - short (128 clocks)
     - 32 us
     - 0.209 nA rms
     - 0.201 nA rms
     - 0.219 nA rms
   * - long (2048 clocks)
     - 512 us
     - 0.121 nA rms
     - 0.110 nA rms
     - 0.137 nA rms

These are the model bench's figures at 100 nA at the three corners of the
signoff run named under Electrical characteristics, on the extracted core. The
sink adds 0.008 nA rms and the comparator 0.006 nA rms to a long conversion. One
short conversion therefore scatters by about a fortieth of a count and one long
conversion by about a quarter of a count. The specification's stretch figure of
0.2 nA rms in the long setting is met at every corner.

The frontend_noise bench of the same run prints the eight largest shares of the
variance at every corner, with the front end's devices grouped by kind, gate
and the nets at their ends. In the long setting the OTA's input devices lead.
Those on XF, NMOS and PMOS, carry 7.4 to 8.1% each, and those on WS 5.3 to 6.8%
each, 27 to 28% of the variance together. The 8 kohm series resistor
(leo_series, the kit's rppd) carries 5.2 to 6.5%, and three devices of the PMOS
mirror that turns the WS branch's copy up onto the compensation node carry 3.5
to 4.6% each. In the short setting MI carries 8.3 to 9.5%, the follower's
output device 7.3 to 7.9% and the series resistor 5.2 to 7.1%, followed by
three of the input device groups and two devices of the same mirror at 4.1 to
5.2% each. Each group that the bench does not print carries less than the
smallest printed share (3.5 to 3.8% long, 4.1 to 4.3% short), and together they
make up 53 to 56% of the variance. The electrode's 2 kohm is among them, and so
are the diodes, their Id sources and the pseudo-resistor, whose noise the filter
removes above 0.025 Hz. The OTA's input-referred density at 1 kHz is 30.7, 30.1
and 31.3 nV/√Hz at typical, slow and fast (WE less XF in closed loop), against
the design's aim of 14 nV/√Hz, and the row stands in the pending list. Before
the diode reference was filtered, the same bench gave 1.54 to 1.70 nA rms in the
long setting and 8.15 to 9.18 nA rms in the short one, nearly all from D1, the
diodes' Id sources and the bias lines.

XF must also hold when the sample arrives, because the bypass is open by then.
The sample bench holds the WE pin open at 20 pF until after the bypass has
opened and then joins the discharged electrode (2 kohm and 100 nF) to it. In
the same run XF moved by 0.075 mV at typical, 0.116 mV at slow and 0.063 mV at
fast over the following 10 ms, against a limit of 1 mV.

Power
-----

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Part
     - Power
     - Source
   * - analog blocks on VDDA and their level shifters on VDDD, at 3.3 V, less the
       sensor current, its copy and the discharge current
     - 43.1 uW
     - power bench, typical corner, extracted core
   * - sequencer at 4 MHz on VDDD (1.2 V)
     - 11.8 uW
     - flow bench, final netlist with its parasitics, typical Liberty (1.2 V, 25 C),
       switching activity of back-to-back long conversions on the RTL
   * - total
     - 54.9 uW
     -

The channel as a whole stays within the 65 uW that the specification states for
it, with the analog part held to 45 uW and the sequencer to 15 uW by rows of
their own. At typical the analog blocks draw from VDDA, in an operating point
at 100 nA with the sequencer idle: leo_frontend 8.56 uA (the OTA's 8 uA, its
follower's 0.3 uA and the diodes' 0.4 uA), leo_integrator 1.18 uA,
leo_comparator 0.98 uA, leo_bias 0.80 uA, leo_mirror 0.60 uA (MI's standing
current and its copy, with the sensor current) and IREF's 1 uA, from an
operating point of the channel of commit d37437e that was not rerun with the
detector and the present delay. The sequencer's
figure is OpenSTA's power report
with the activity of four long conversions, each started on the clock after the
last DONE, which tb/leoslope_activity_tb.sv writes as a VCD in Icarus. read_vcd
annotates the ports and the clock gates' pins, and the RTL's registers reach the
netlist through nets of the same name. In ``make flow`` of commit 50d6112 the
sequential cells took 6.8 uW of it and the clock tree 3.3 uW.

Five of the kit's integrated clock gates (sg13g2_lgcp_1) run the idle registers'
clocks only on the clocks that load them. The result with its flags and the
LONG and ZERO settings get one clock a conversion, each setting's zero register
one clock a stored zero, and the timer's clock stops while the sequencer is
idle. The phase, its controls and the synchroniser stay on CLK. Without the
gates the same activity gave 24.5 uW in that run. OpenSTA times each gate's
enable as a clock-gating check against the gate's CLK pin, and that run found
at least 199 ns of setup and 0.28 ns of hold slack at either Liberty corner.

Drawn core
----------

The input stage, the mirror and the discharge sink are drawn by tools/layout.py
from the kit's PCells, each as stacked rows of devices with a channel of Metal3
lanes above every row and Metal4 straps between the rows. Every PMOS bulk net
has an NWell and ntaps of its own. Sizes are read from the schematics in cells/,
so a drawn block and its schematic cannot drift apart. Each passes DRC with no
error and LVS with a match, in signoff/leo_frontend.toml, leo_mirror.toml and
leo_sink.toml.

The filter node xf sits behind about 2e11 ohm, so it takes the lowest lane of both
input-pair rows, and the pseudo-resistor and bypass switch are placed at the end
of the PMOS pair's row. No lane or strap of the switching nets (the delay's dly,
dlb and dn, the slope hold's sh and shb, por, byp and bypb) runs beside it.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Block
     - Size
     - Matching
   * - leo_frontend
     - 289.2 × 222.2 um
     - PMOS and NMOS input pairs each common-centroid (ABBA) with dummies at
       the row ends and tap columns at mirrored places, D1 in the row under
       D2, the Id source strings and the XR and Ib sink strings side by side, the output mirror
       side by side in one orientation
   * - leo_mirror
     - 94.7 × 44.9 um
     - input and output sides common-centroid (ABBA) with dummies at the row
       ends, cancel sink string in one orientation
   * - leo_sink
     - 115.7 × 49.4 um
     - reference and output sides interdigitated with dummies at the row ends

.. figure:: figures/leo_frontend.png

   Figure 7. leo_frontend as drawn (``make layout-png``). leo_mirror.png and
   leo_sink.png show the other two blocks.

Views
-----

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - View
     - Where
     - How to make it
   * - schematic
     - ``cells/*.spice``, one subcircuit a block; cells/leoslope_analog.spice wires them
     - hand-written
   * - GDS of the drawn core
     - build/gds/leo_frontend.gds, leo_mirror.gds, leo_sink.gds
     - ``make layout``
   * - extracted netlist
     - build/extracted/leo_mirror.spice (likewise the other two)
     - ``signoff extract signoff/leo_mirror.toml leo_mirror``
   * - model
     - leoslope/model.py; its parameters at a corner in the run folder's model.json
     - ``signoff sim signoff/leoslope.toml model --corner typ``
   * - RTL
     - rtl/leoslope_seq.sv, rtl/sg13g2_lgcp_1.sv (the clock gate's function, for
       simulation only), and rtl/leoslope_cosim.sv for d_cosim
     - ``make cosim`` builds the Verilator library for ngspice
   * - logic netlist and timing
     - build/flow/results/ihp-sg13g2/leoslope_seq/base/6_final.v
     - ``make flow`` (the kit's stock OpenROAD flow)
   * - plots of this document
     - ``doc/figures/*.png``
     - ``make figures`` and ``make layout-png``
