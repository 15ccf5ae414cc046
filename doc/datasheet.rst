leoslope amperometric sensor channel
====================================

leoslope is an amperometric sensor channel for a glucose-meter
microcontroller, built at transistor level on IHP SG13G2 sg13_hv devices. It
holds a working electrode (WE) 200 mV above a reference-electrode voltage (RE),
and converts the electrode current, 1 nA to 750 nA, into a dual-slope count. It
runs from a 3.0 V to 3.6 V analog supply (VDDA) and a 1.08 V to 1.32 V logic
supply (VDDD), from 0 C to 70 C.

The electrode current is taken in current mode and never turned into a voltage.
Two diode-connected devices, D1 on RE and D2 on WE, run at the same current, and
their gate-source voltages differ by 200 mV. An OTA forces their gates equal and
drives the gate of a common-gate device (MI) whose source is WE, so the loop
both sets the electrode bias and lowers the input resistance. A cascoded 1:1
mirror copies MI's current. During the integrate phase the copy charges a 50 pF
cap_cmim integrator (INT), and during reset and discharge it is steered to a
dummy node (DUM) held at the reset level. A copy of the 1 uA reference current
then discharges INT until a comparator edge, and the sequencer counts the
discharge in clocks. Charge and discharge use the same capacitor, so its value
and its corner drop out of the gain.

Block diagram
-------------

::

   RE ──┬─ D1 (narrow diode) ─ nR ─┐
        │                          ├─ OTA ── ng ─┐                      VDDA
   WE ──┼─ D2 (wide diode) ─── nS ─┘             │               ┌── mirror (1:1, cascoded) ──┬─ to INT ─ INT ─┬─ 50 pF
        │                            MI (common gate, source on WE)                          │                ├─ reset switch ─ VRST
        └─ 2·Id sink                                                  0.9·Id cancel sink ─────┤                ├─ discharge sink (IREF copy)
                                                                                             └─ to DUM ─ DUM ─ follower of VRST
   IREF ─ reference diode ─ bias lines ─ every block             INT ─┬─ comparator ─ restorer ─ level down ─ CMP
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

::

   CLK     _|‾|_|‾|_|‾|_|‾|_ ... _|‾|_|‾|_ ... _|‾|_|‾|_ ... _|‾|_|‾|_|‾|_
   START   __|‾‾‾|______________________________________________________
   BUSY    ______|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|______
   rst     ‾‾‾‾‾‾‾‾‾‾‾‾‾‾ 16 ‾‾‾‾‾‾‾|________________________________‾‾‾‾‾‾
   int_en  ________________________|‾‾‾‾ 128 or 2048 ‾‾‾|____________________
   dis_en  ___________________________________________|‾‾‾‾ count ‾‾‾|______
   INT     ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\____________/‾‾‾‾
   CMP     ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|_____‾‾‾‾‾
   DONE    ‾‾‾‾‾‾|______________________________________________________|‾‾

CMP passes two synchronising flip-flops, and the end of discharge is
registered, so a comparator edge that falls t after the discharge-start edge
gives a count of floor(t / 250 ns) + 3. Every count carries the same latency,
and zero subtraction removes it. Figure 4 shows INT and CMP over one short
conversion at 100 nA.

.. figure:: figures/conversion.png

   Figure 4. INT and CMP over one short conversion at 100 nA, typical corner,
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
     - 1 nA to 750 nA; OVR from about 1.0 uA, UDR below about −98 nA
   * - long (LONG high)
     - 0.48828 nA
     - 1 nA to 100 nA; OVR from about 110 nA, UDR below about −25 nA

The current is RESULT times one count. OVR means that CMP did not fall before
the time-out (160 clocks short, 300 long), and RESULT then holds the time-out
less the zero. UDR means that CMP was already low when the discharge started,
because INT had fallen through VTH within the window, and RESULT then holds 1
less the zero. A negative input above the UDR limit reads as a negative RESULT.

Using the channel
-----------------

The meter must:

* wait at least 2 ms after any change of the electrode current before a zero or
  a conversion, because the 100 nF double layer settles with a time constant
  near 250 us;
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
those corners from CI's signoff run of commit COMMIT (``.ci/run`` in a clean
clone), with the drawn core (leo_frontend, leo_mirror, leo_sink) as extracted
from its layout and the other blocks as schematics with junction areas and
estimated wire loads. The column "schematic" gives the least and greatest of the
same row with the drawn blocks' schematics in their place, from ``make
schematic`` (``signoff sim --schematic``, one nominal sample each). The model's
rows come from the numpy model of leoslope/model.py with its parameters taken from
block runs of the extracted core at each corner.

TABLE

Noise
-----

Transient simulation in ngspice is noiseless, and ngspice has no periodic noise
analysis, so the noise per conversion is an estimate. The model bench runs .noise
of the front end and mirror with the electrode as their load at 100 nA, weights
the output current density by the window's sinc² and integrates it, and adds the
sink's share over the discharge and the comparator's input noise.

NOISE

The front end's flicker noise, passed to the output by the double layer below
about 2 kHz, is nearly all of it. The specification's stretch goal of 0.2 nA rms
in the long setting is not met.

Power
-----

POWER

Drawn core
----------

The input stage, the mirror and the discharge sink are drawn by tools/layout.py
from the kit's PCells, each as one row of devices with a Metal3 lane for each
net above it. Sizes are read from the schematics in cells/, so a drawn block and
its schematic cannot drift apart. Each passes DRC with no error and LVS with a
match, in signoff/leo_frontend.toml, leo_mirror.toml and leo_sink.toml.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Block
     - Size
     - Matching
   * - leo_frontend
     - 416.6 × 47.2 um
     - D1 beside D2, the Id source and 2·Id sink strings side by side in one
       orientation
   * - leo_mirror
     - 216.5 × 24.3 um
     - input and output sides common-centroid (ABBA) with dummies at the row
       ends, cancel sink string in one orientation
   * - leo_sink
     - 253.6 × 29.0 um
     - reference and output sides interdigitated with dummies at the row ends

.. figure:: figures/leo_mirror.png

   Figure 6. leo_mirror as drawn (``make layout-png``). leo_frontend.png and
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
     - cells/*.spice, one subcircuit a block; cells/leoslope_analog.spice wires them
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
     - rtl/leoslope_seq.sv, and rtl/leoslope_cosim.sv for d_cosim
     - ``make cosim`` builds the Verilator library for ngspice
   * - logic netlist and timing
     - build/flow/results/ihp-sg13g2/leoslope_seq/base/6_final.v
     - ``make flow`` (the kit's stock OpenROAD flow)
   * - plots of this document
     - doc/figures/*.png
     - ``make figures`` and ``make layout-png``
