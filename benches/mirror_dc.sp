leoslope mirror copy error into int

.include ../cells/leo_bias.spice
.include ../cells/leo_sink.spice

* supply and bias
* the reference source has its own 1 nF, which only a true dc solution leaves
* without current, so a transient operating point shows as an error in rref
vdda vdda 0 {vdd}
iref vdda iref_src 1u
cref iref_src 0 1n
rref iref_src iref 1k
xsink iref nc_int nc_int 0 vdda ncas vdda 0 leo_sink
xbias iref nbias pbias ncas pcas vdda 0 leo_bias
vnc nc_int 0 1.0

* input, D2's 200 nA on top of the sensor current
iin nd 0 dc 200n

* copy steered into int
xmir nd int dum inten intenb nbias ncas pcas vdda 0 leo_mirror
vinten inten 0 {vdd}
vintenb intenb 0 0
vint int 0 0.75
vdum dum 0 0.75

* start near the working point, as frontend_dc does, because a cold operating
* point at tt and 0 C does not converge
.nodeset v(iref)=0.9 v(nbias)=0.78
.control
set num_threads=1
set failed = 0

* zero input, int at 0.75, 1.5 and 2.3 V (points 0, 15 and 31)
dc vint 0.75 2.3 0.05
set zero = "$curplot"
let copy = i(vint)
let feed = vecmax(abs((v(iref_src) - v(iref)) / 1k - 1u))
let points = abs(v(int)[15] - 1.5) + abs(v(int)[31] - 2.3)
if feed gt 1p or points gt 1m
  set failed = 1
end

* 10 nA
alter iin dc = 210n
dc vint 0.75 2.3 0.05
set at_10na = "$curplot"
let error = 100 * ((i(vint) - {$zero}.copy) / 10n - 1)
let feed = vecmax(abs((v(iref_src) - v(iref)) / 1k - 1u))
if feed gt 1p
  set failed = 1
end

* 100 nA
alter iin dc = 300n
dc vint 0.75 2.3 0.05
set at_100na = "$curplot"
let error = 100 * ((i(vint) - {$zero}.copy) / 100n - 1)
let feed = vecmax(abs((v(iref_src) - v(iref)) / 1k - 1u))
if feed gt 1p
  set failed = 1
end

* 750 nA
alter iin dc = 950n
dc vint 0.75 2.3 0.05
set at_750na = "$curplot"
let error = 100 * ((i(vint) - {$zero}.copy) / 750n - 1)
let feed = vecmax(abs((v(iref_src) - v(iref)) / 1k - 1u))
if feed gt 1p
  set failed = 1
end

* figures
if $failed = 0
  let zero = {$zero}.copy * 1e9
  let zero_0v75_na = zero[0]
  let zero_1v5_na = zero[15]
  let zero_2v3_na = zero[31]
  print zero_0v75_na zero_1v5_na zero_2v3_na
  let e10 = {$at_10na}.error
  let e100 = {$at_100na}.error
  let e750 = {$at_750na}.error
  let error_10na_0v75 = e10[0]
  let error_10na_1v5 = e10[15]
  let error_10na_2v3 = e10[31]
  let error_100na_0v75 = e100[0]
  let error_100na_1v5 = e100[15]
  let error_100na_2v3 = e100[31]
  let error_750na_0v75 = e750[0]
  let error_750na_1v5 = e750[15]
  let error_750na_2v3 = e750[31]
  let cases = vector(9)
  let cases[0] = error_10na_0v75
  let cases[1] = error_10na_1v5
  let cases[2] = error_10na_2v3
  let cases[3] = error_100na_0v75
  let cases[4] = error_100na_1v5
  let cases[5] = error_100na_2v3
  let cases[6] = error_750na_0v75
  let cases[7] = error_750na_1v5
  let cases[8] = error_750na_2v3
  let worst = vecmax(abs(cases))
  echo "copy_error_10na_0v75_pct = $&error_10na_0v75"
  echo "copy_error_10na_1v5_pct = $&error_10na_1v5"
  echo "copy_error_10na_2v3_pct = $&error_10na_2v3"
  echo "copy_error_100na_0v75_pct = $&error_100na_0v75"
  echo "copy_error_100na_1v5_pct = $&error_100na_1v5"
  echo "copy_error_100na_2v3_pct = $&error_100na_2v3"
  echo "copy_error_750na_0v75_pct = $&error_750na_0v75"
  echo "copy_error_750na_1v5_pct = $&error_750na_1v5"
  echo "copy_error_750na_2v3_pct = $&error_750na_2v3"
  echo "copy_error_pct = $&worst"
else
  echo "mirror_dc: an operating point is not a dc solution"
end
.endc
.end
