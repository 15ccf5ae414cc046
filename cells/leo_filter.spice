* leo_filter: the reference filter's capacitor, top plate on xf and bottom plate on re
* The bottom plate's larger parasitic sits on the driven re. The cell stays
* undrawn until the whole channel is drawn, with an estimated wire load on xf.

.subckt leo_filter xf re vss

* 40 pF at 1.5 fF/um2, 163.3 um square; with the 2e11 ohm pseudo-resistor
* the corner is below 0.02 Hz at every corner
xcf xf re cap_cmim w=163.3u l=163.3u

* wiring
cwx xf vss 30f
.ends leo_filter
