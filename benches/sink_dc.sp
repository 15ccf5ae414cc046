leoslope discharge sink against iref

.include ../cells/leo_bias.spice

* supply and bias
* the reference source has its own 1 nF, which only a true dc solution leaves
* without current, so a transient operating point shows as an error in rref
vdda vdda 0 {vdd}
iref vdda iref_src 1u
cref iref_src 0 1n
rref iref_src iref 1k
xbias iref nbias pbias ncas pcas vdda 0 leo_bias

* sink steered into int
xsink iref int dum dis disb ncas vdda 0 leo_sink
vdis dis 0 {vdd}
vdisb disb 0 0
vint int 0 0.75
vdum dum 0 0.7

* start near the working point, as frontend_dc does, because a cold operating
* point at tt and 0 C does not converge
.nodeset v(iref)=0.9 v(nbias)=0.78
.control
set num_threads=1
set failed = 0

* int at 0.75, 1.5 and 2.3 V (points 0, 15 and 31)
dc vint 0.75 2.3 0.05
let taken = -i(vint)
let error = 100 * (taken / 1u - 1)
let feed = vecmax(abs((v(iref_src) - v(iref)) / 1k - 1u))
let points = abs(v(int)[15] - 1.5) + abs(v(int)[31] - 2.3)
if feed gt 1p or points gt 1m
  set failed = 1
end
let error_0v75 = error[0]
let error_1v5 = error[15]
let error_2v3 = error[31]
let cases = vector(3)
let cases[0] = error_0v75
let cases[1] = error_1v5
let cases[2] = error_2v3
let worst = vecmax(abs(cases))
set error_0v75 = "$&error_0v75"
set error_1v5 = "$&error_1v5"
set error_2v3 = "$&error_2v3"
set worst = "$&worst"

* steered to dum, int at 2.3 V, positive when drawn from int as in discharge
let supply = v(vdda)[0]
alter vdis dc = 0
alter vdisb dc = $&supply
alter vint dc = 2.3
op
let off_pa = -i(vint) * 1e12
let feed = abs((v(iref_src) - v(iref)) / 1k - 1u)
if feed gt 1p
  set failed = 1
end

* figures
if $failed = 0
  echo "sink_error_0v75_pct = $error_0v75"
  echo "sink_error_1v5_pct = $error_1v5"
  echo "sink_error_2v3_pct = $error_2v3"
  echo "sink_error_pct = $worst"
  echo "sink_off_pa = $&off_pa"
else
  echo "sink_dc: an operating point is not a dc solution"
end
.endc
.end
