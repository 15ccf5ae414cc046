dummy-node follower loop gain broken at its feedback gate, with the sink and mirror on dum

vdda vdda 0 {vdd}

* one follower with its real loads; copy is Is + Id into the mirror's input,
* and the sink's drain goes to dum with dis low or to int with dis high
.subckt follower_load fb dum vdda copy=200n dis=0
iref vdda iref_src 1u
rref iref_src iref 1k
xbias iref nbias pbias ncas pcas vdda 0 leo_bias
vdis dish 0 {dis}
vdisb disbh 0 {vdd - dis}
xsink iref int dum dish disbh ncas vdda 0 leo_sink
xmir nd int dum 0 vdda nbias ncas pcas vdda 0 leo_mirror
iin nd 0 dc {copy}
xint int dum fb vrst 0 vdda pbias vdda 0 leo_integrator
vint int 0 1.5
vvrst vrst_src 0 0.75
rvrst vrst_src vrst 1k
.ends follower_load

* zero input with the sink's 1 uA drawn from dum, and the largest in-range copy
* with the sink on int; each loop broken with voltage and current injection
xzero fbz dumz vdda follower_load copy=200n dis=0
vinjz fbz dumz dc 0 ac 1
iinjz 0 dumz dc 0 ac 0
xfull fbf dumf vdda follower_load copy=970n dis={vdd}
vinjf fbf dumf dc 0 ac 1
iinjf 0 dumf dc 0 ac 0

* start at the working point, because a cold operating point at the slow
* corner does not converge and the transient fallback may stop short of it;
* lines on the pmos side follow the supply
.nodeset v(dumz)=0.62 v(dumf)=0.85 v(xzero.xsink.drain)=0.62 v(xfull.xsink.drain)=1.5
+ v(xzero.xmir.out)=0.62 v(xfull.xmir.out)=0.85 v(xzero.nd)={vdd - 0.92} v(xfull.nd)={vdd - 1.26}
+ v(xzero.xint.f1)=0.6 v(xfull.xint.f1)=0.79 v(xzero.xint.tail)=1.91 v(xfull.xint.tail)=2.0
+ v(xzero.iref)=0.86 v(xfull.iref)=0.86 v(xzero.nbias)=0.76 v(xfull.nbias)=0.76
+ v(xzero.ncas)=0.99 v(xfull.ncas)=0.99 v(xzero.pbias)={vdd - 0.89} v(xfull.pbias)={vdd - 0.89}
+ v(xzero.pcas)={vdd - 1.21} v(xfull.pcas)={vdd - 1.21}
.control
set num_threads=1
set failed = 0

op
let offset_zero = v(dumz) - 0.75
let offset_full = v(dumf) - 0.75
if abs(offset_zero) gt 0.2 or abs(offset_full) gt 0.2
  set failed = 1
end
set offset_zero = "$&offset_zero"
set offset_full = "$&offset_full"

* dc solution
* A point left by ngspice's transient fallback can still be moving, and the ac
* rows would then be read there. Only a dc solution holds still through 10 us of
* transient started from it, to within the solver's tolerance (reltol 3e-5 of
* about 1 V on each of six nodes); a fallback point moves by millivolts.
tran 10n 10u
let drift = vecmax(abs(v(dumz) - op1.v(dumz))) + vecmax(abs(v(dumf) - op1.v(dumf)))
let drift = drift + vecmax(abs(v(xzero.nbias) - op1.v(xzero.nbias)))
let drift = drift + vecmax(abs(v(xzero.pbias) - op1.v(xzero.pbias)))
let drift = drift + vecmax(abs(v(xzero.nd) - op1.v(xzero.nd)))
let drift = drift + vecmax(abs(v(xfull.nd) - op1.v(xfull.nd)))
let op_drift_uv = 1e6 * drift
print op_drift_uv
if op_drift_uv gt 100
  set failed = 1
end

* T = (Tv Ti - 1) / (Tv + Ti + 2) from one run with the voltages injected and
* one with the currents injected; the ac plots read back as ac1 and ac2
ac dec 20 10 10g
alter vinjz acmag=0
alter vinjf acmag=0
alter iinjz acmag=1
alter iinjf acmag=1
ac dec 20 10 10g

let tv = -ac1.v(dumz) / ac1.v(fbz)
let ib = -ac2.i(vinjz)
let ti = (1 - ib) / ib
let t = (tv * ti - 1) / (tv + ti + 2)
let gain = db(t)
let phase = 180 / pi * cph(t)
let fc_zero = -1
let phase_zero = 1000
meas ac fc_zero when gain=0 fall=last
meas ac phase_zero find phase at=fc_zero

let tv = -ac1.v(dumf) / ac1.v(fbf)
let ib = -ac2.i(vinjf)
let ti = (1 - ib) / ib
let t = (tv * ti - 1) / (tv + ti + 2)
let gain = db(t)
let phase = 180 / pi * cph(t)
let fc_full = -1
let phase_full = 1000
meas ac fc_full when gain=0 fall=last
meas ac phase_full find phase at=fc_full

* figures
if fc_zero le 0 or fc_full le 0 or phase_zero gt 999 or phase_full gt 999
  set failed = 1
end
if $failed = 0
  let pm_zero_deg = 180 + phase_zero
  let pm_full_deg = 180 + phase_full
  let crossover_zero_mhz = 1e-6 * fc_zero
  let crossover_full_mhz = 1e-6 * fc_full
  let dum_offset_zero_mv = 1e3 * $offset_zero
  let dum_offset_full_mv = 1e3 * $offset_full
  print pm_zero_deg pm_full_deg crossover_zero_mhz crossover_full_mhz dum_offset_zero_mv dum_offset_full_mv
else
  echo "follower_ac: no dc operating point near vrst, or no crossover"
end
.endc
.end
