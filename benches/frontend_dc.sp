frontend operating points at 0, 1 nA and 750 nA

.include ../cells/leo_sink.spice
.include ../cells/leo_bias.spice
.include ../cells/leo_mirror.spice
.include ../cells/leo_filter.spice
.include ../cells/leo_series.spice
.include ../cells/leo_poweron.spice

* supply and bias
vdda vdda 0 {vdd}
iref vdda iref_src 1u
rref iref_src iref 1k
xsink iref nc_int nc_int 0 vdda ncas vdda 0 leo_sink
xbias iref nbias pbias ncas pcas vdda 0 leo_bias
vnc nc_int 0 1.0

* electrode
vsol sol 0 0.8
rre sol re 1k
rwe we el 2k
cdl el sol 100n
isen el sol dc 0

* input stage, loop closed as in the top level
xpor vdda por 0 leo_poweron
xfe ws re xf ng ng ndi nbias pbias pcas por vdda 0 leo_frontend
xrs ws we 0 leo_series
xflt xf re 0 leo_filter
vmi nd ndi 0

* mirror, copy steered to the dummy node
xmir nd int dum 0 vdda nbias ncas pcas vdda 0 leo_mirror
vint int 0 0.75
vdum dum 0 0.75

* start near the working point, because a cold operating point at the slow
* corner does not always converge
.nodeset v(ws)=1.0 v(we)=1.0 v(ng)=1.85 v(nd)=2.0 v(iref)=0.9 v(nbias)=0.78
.control
set num_threads=1
set failed = 0

* each sweep starts from the zero-input point and walks to its current, because
* a cold operating point at 1 nA does not always converge at the slow corner
dc isen 0 1n 0.25n
let last = length(v(we)) - 1
let bias = v(we)[last] - v(re)[last]
let mi_current = i(vmi)[last]
let leak = abs((v(we)[last] - v(el)[last]) / 2k - 1n)
let bias_zero = v(we)[0] - v(re)[0]
let mi_zero = i(vmi)[0]
let leak_zero = abs(v(we)[0] - v(el)[0]) / 2k
print bias_zero mi_zero leak_zero bias mi_current leak
set mi_0 = "$&mi_zero"
set bias_1 = "$&bias"
set mi_1 = "$&mi_current"
if leak gt 1p or leak_zero gt 1p
  set failed = 1
end

dc isen 0 750n 50n
let last = length(v(we)) - 1
let bias = v(we)[last] - v(re)[last]
let mi_current = i(vmi)[last]
let leak = abs((v(we)[last] - v(el)[last]) / 2k - 750n)
print bias mi_current v(ng)[last] v(nd)[last] leak
set bias_750 = "$&bias"
set mi_750 = "$&mi_current"
if leak gt 1p
  set failed = 1
end

* figures
* Only a true dc solution carries exactly the sensor current through the
* 2 kohm. The leak test therefore also catches an operating point that fell
* back to a transient one, or one that failed and left the previous plot.
if $failed = 0
  let mi_current_0na_na = 1e9 * $mi_0
  let bias_1na_mv = 1e3 * $bias_1
  let bias_750na_mv = 1e3 * $bias_750
  print mi_current_0na_na bias_1na_mv bias_750na_mv
else
  echo "frontend_dc: an operating point is not a dc solution"
end
.endc
.end
