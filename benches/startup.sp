supply ramp with the electrode discharged

* supply and reference ramp together
vdda vdda 0 pwl(0 0 10u {vdd})
iref vdda iref_src pwl(0 0 10u 1u)
rref iref_src iref 1k
xsink iref nc_int nc_int 0 vdda ncas vdda 0 leo_sink
xbias iref nbias pbias ncas pcas vdda 0 leo_bias
vnc nc_int 0 1.0

* electrode, double layer discharged
vsol sol 0 0.8
rre sol re 1k
rwe we el 2k
cdl el sol 100n ic=0
isen el sol dc 100n

xfe we re xf ng ng nd nbias pbias pcas vdda 0 leo_frontend
xflt xf re 0 leo_filter

* mirror, copy steered to the dummy node
xmir nd int dum 0 vdda nbias ncas pcas vdda 0 leo_mirror
vint int 0 0.75
vdum dum 0 0.75

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save we re el ng nd

* Power-up starts from zero on every node (uic). Nothing switches after the
* ramp, so the step is bounded by tmax alone and
* the 25 ms run stays near 1600 points.
tran 10u 25m 0 20u uic
let bias = v(we) - v(re)
wrdata startup.txt bias
let final = -1
let late = 1
meas tran final avg bias from=24m to=25m
let error = abs(bias - final)
meas tran late max error from=20m to=25m
let settle = -1
meas tran settle when error=1m fall=last
if final gt 0 and settle gt 0 and late lt 1m
  let settle_ms = 1e3 * settle
  let final_bias_mv = 1e3 * final
  print settle_ms final_bias_mv
else
  echo "startup: the bias did not settle within 20 ms"
end
meas tran we_peak max v(we)
.endc
.end
