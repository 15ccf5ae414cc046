leoslope conductance on int during integration
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iref vdda iref_src 1u
rref iref_src iref 1k
xbias iref nbias pbias ncas pcas vdda 0 leo_bias

* every block that touches int, in the integrate state
xsink iref int dum dish disbh ncas vdda 0 leo_sink
xmir nd int dum intenh intenbh nbias ncas pcas vdda 0 leo_mirror
xint int dum dum vrst rsth rstbh pbias vdda 0 leo_integrator
xcmp int vth cmp nbias pbias vdda vddd 0 leo_comparator
xpor vdda por 0 leo_poweron
xfe ws re xf ng ng nd nbias pbias pcas por vdda 0 leo_frontend
xrs ws we 0 leo_series
xflt xf re 0 leo_filter
vdish dish 0 0
vdisbh disbh 0 {vdd}
vintenh intenh 0 {vdd}
vintenbh intenbh 0 0
vrsth rsth 0 0
vrstbh rstbh 0 {vdd}
vvth vth 0 0.70
vvrst vrst 0 0.75

* electrode at 100 nA
vsol sol 0 0.8
rre sol re 1k
rwe we el 2k
cdl el sol 100n
isen el sol dc 100n

* int forced over the ramp's range, up to the long setting's peak at ss, 3.0 V with the cap 10% low
vforce int 0 dc 0.8

* start near the working point, as frontend_dc does
.nodeset v(ws)=1.0 v(we)=1.0 v(ng)=1.85 v(nd)=2.0 v(iref)=0.9 v(nbias)=0.78
.control
set num_threads=1
dc vforce 0.8 2.3 1.5
let drawn = i(vforce)
let g = abs(drawn[1] - drawn[0]) / 1.5
let g_int_ns = g * 1e9
let taken_ua = drawn[0] * 1e6

* only a dc solution carries exactly the sensor current through the 2 kohm
let leak = abs((v(we) - v(el)) / 2k - 100n)
if leak[0] lt 1p and leak[1] lt 1p
  print g_int_ns taken_ua
else
  echo "integrator_leak: an operating point is not a dc solution"
end
.endc
.end
