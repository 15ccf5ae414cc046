dummy-node follower loop gain broken at its feedback gate, with the sink and mirror on dum

* supply and bias
vdda vdda 0 {vdd}
iref vdda iref_src 1u
rref iref_src iref 1k
xbias iref nbias pbias ncas pcas vdda 0 leo_bias

* discharge sink on dum (dis low) or on int (dis high)
xsink iref int dum dis disb ncas vdda 0 leo_sink
vdis dis 0 0
vdisb disb 0 {vdd}

* mirror with its copy steered to dum; nd carries Is + Id as MI does
xmir nd int dum 0 vdda nbias ncas pcas vdda 0 leo_mirror
iin nd 0 dc 200n

* integrator in its integrate state, int held where a long ramp leaves it
xint int dum fb vrst 0 vdda pbias vdda 0 leo_integrator
vint int 0 1.5
vvrst vrst_src 0 0.75
rvrst vrst_src vrst 1k

* loop break, voltage and current injection at the follower's output
vinj fb dum dc 0 ac 1
iinj 0 dum dc 0 ac 0

.nodeset v(dum)=0.7 v(fb)=0.7
.control
set num_threads=1
set failed = 0

* T = (Tv Ti - 1) / (Tv + Ti + 2) from one run with the voltage injected and
* one with the current injected; the ac plots read back as ac1 and ac3

* zero input, the sink's 1 uA drawn from dum
op
let supply = v(vdda)
set supply = "$&supply"
let dum_zero = v(dum) - v(vrst)
if abs(dum_zero) gt 0.2
  set failed = 1
end
set dum_zero = "$&dum_zero"
alter vinj acmag=1
alter iinj acmag=0
ac dec 20 10 10g
alter vinj acmag=0
alter iinj acmag=1
ac dec 20 10 10g
let tv = -ac1.v(dum) / ac1.v(fb)
let ib = -i(vinj)
let ti = (1 - ib) / ib
let t = (tv * ti - 1) / (tv + ti + 2)
let gain = db(t)
let phase = 180 / pi * cph(t)
let fc_zero = -1
let phase_zero = 1000
meas ac fc_zero when gain=0 fall=last
meas ac phase_zero find phase at=fc_zero
set fc_zero = "$&fc_zero"
set phase_zero = "$&phase_zero"

* largest in-range copy into dum, the sink steered to int
alter iin dc=970n
alter vdis dc=$supply
alter vdisb dc=0
op
let dum_full = v(dum) - v(vrst)
if abs(dum_full) gt 0.2
  set failed = 1
end
set dum_full = "$&dum_full"
alter vinj acmag=1
alter iinj acmag=0
ac dec 20 10 10g
alter vinj acmag=0
alter iinj acmag=1
ac dec 20 10 10g
let tv = -ac3.v(dum) / ac3.v(fb)
let ib = -i(vinj)
let ti = (1 - ib) / ib
let t = (tv * ti - 1) / (tv + ti + 2)
let gain = db(t)
let phase = 180 / pi * cph(t)
let fc_full = -1
let phase_full = 1000
meas ac fc_full when gain=0 fall=last
meas ac phase_full find phase at=fc_full
set fc_full = "$&fc_full"
set phase_full = "$&phase_full"

* figures
let fc_low = $fc_zero
let fc_high = $fc_full
let phase_low = $phase_zero
let phase_high = $phase_full
if fc_low le 0 or fc_high le 0 or phase_low gt 999 or phase_high gt 999
  set failed = 1
end
if $failed = 0
  let pm_zero_deg = 180 + phase_low
  let pm_full_deg = 180 + phase_high
  let crossover_zero_mhz = 1e-6 * fc_low
  let crossover_full_mhz = 1e-6 * fc_high
  let dum_offset_zero_mv = 1e3 * $dum_zero
  let dum_offset_full_mv = 1e3 * $dum_full
  print pm_zero_deg pm_full_deg crossover_zero_mhz crossover_full_mhz dum_offset_zero_mv dum_offset_full_mv
else
  echo "follower_ac: no operating point near vrst or no crossover"
end
.endc
.end
