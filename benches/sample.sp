sample's arrival, the discharged electrode joined to the open WE pin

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

* dry strip, the open pin's 20 pF
vsol sol 0 0.8
rre sol re 1k
cpin we 0 20p

* the sample joins the discharged electrode to the pin at 1 ms
vjoin join 0 pwl(0 0 1m 0 1.001m 1)
sjoin we pin join 0 strip
.model strip sw vt=0.5 vh=0.1 ron=1 roff=1e15
vpin pin wi 0
rwe wi el 2k
cdl el sol 100n
* the dry layer's own leakage holds it discharged in the operating point, where an
* initial condition on el made gmin and source stepping fail
rdry el sol 1e11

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

* start near the working point, as frontend_dc does
.nodeset v(ws)=1.0 v(we)=1.0 v(ng)=1.85 v(nd)=2.0 v(iref)=0.9 v(nbias)=0.78
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save we ws xf re el sol ng nd i(vpin) i(vmi) xfe.sp xfe.sn xfe.oc
set failed = 0

* An operating point first, whose pseudo-transient fallback leaves a state from
* which the transient's own operating point converges; the checks below reject
* any start that is not a dc solution.
op

* the step after the join is bounded by tmax alone
tran 1u 12m 0 5u

* operating point
* A true dc start holds ws on xf, leaves the double layer at 0 V and drifts
* nowhere before the join, which a transient fallback would not.
let hold = abs(v(ws)[0] - v(xf)[0])
let layer = abs(v(el)[0] - v(sol)[0])
let xf_start = v(xf)[0]
let we_start = v(we)[0]
let xf_before = -1
let we_before = -1
meas tran xf_before find v(xf) at=0.999m
meas tran we_before find v(we) at=0.999m
let drift = max(abs(xf_before - xf_start), abs(we_before - we_start))
print hold layer drift
if hold gt 1m or layer gt 1m or drift gt 10u
  set failed = 1
end

* after the join
let xf_after = -1
let bias_after = 1e3
let excursion = -1
let mi_slewing = -1
meas tran xf_after find v(xf) at=11m
let bias = v(we) - v(re)
meas tran bias_after find bias at=11m
let we_move = abs(v(we) - we_before)
meas tran excursion max we_move from=1m to=12m
meas tran mi_slewing avg i(vmi) from=1.5m to=2.5m
if xf_before lt 0 or we_before lt 0 or xf_after lt 0 or bias_after gt 1 or excursion lt 0 or mi_slewing lt 0
  set failed = 1
end
wrdata sample.txt v(we) v(xf) bias i(vpin) v(xfe.sp) v(xfe.sn) v(xfe.oc) v(ng) v(nd) i(vmi)

* figures
if $failed = 0
  let xf_shift_mv = 1e3 * abs(xf_after - xf_before)
  let bias_10ms_mv = 1e3 * bias_after
  let we_excursion_mv = 1e3 * excursion
  let mi_slewing_ua = 1e6 * mi_slewing
  print xf_shift_mv bias_10ms_mv we_excursion_mv mi_slewing_ua
else
  echo "sample: the operating point is not a dc solution, or a measure failed"
end
.endc
.end
