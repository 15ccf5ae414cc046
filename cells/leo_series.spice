* leo_series: poly resistor between the common-gate device's source and the WE pin
* The ota senses the device's source, so the electrode's zero falls and the
* loop gain through an open pin stays below the device's own pole. The cell
* stays undrawn until the whole channel is drawn, with estimated wire loads.

.subckt leo_series ws we vss

* 8 kohm of rppd, 0.5 um wide against its sheet's spread, bulk on vss
* Its drop at 750 nA, 6 mV, counts against the bias change from 1 nA.
xrs ws we vss rppd w=0.5u l=15.5u

* wiring, the pin's pad route on we
cws ws vss 20f
cwe we vss 50f
.ends leo_series
