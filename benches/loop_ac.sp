input loop gain broken between ng and mg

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
isen el sol dc 1n

* loop break, voltage and current injection at the ota output
vinj mg ng dc 0 ac 1
iinj 0 ng dc 0 ac 0
xpor vdda rdy 0 leo_poweron
xfe we re xf ng mg nd nbias pbias pcas rdy vdda 0 leo_frontend
xflt xf re 0 leo_filter

* mirror, copy steered to the dummy node
xmir nd int dum 0 vdda nbias ncas pcas vdda 0 leo_mirror
vint int 0 0.75
vdum dum 0 0.75

* start near the working point, as frontend_dc does, because a cold operating
* point at tt and 0 C does not converge
.nodeset v(we)=1.0 v(ng)=1.85 v(nd)=2.0 v(iref)=0.9 v(nbias)=0.78
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set failed = 0

* T = (Tv Ti - 1) / (Tv + Ti + 2) from one run with the voltage injected and
* one with the current injected. The first runs are read back as ac1 and ac3,
* so no other ac analysis may come before them.

* 1 nA
alter isen dc=1n
op
let leak = abs((v(we) - v(el)) / 2k - 1n)
if leak gt 1p
  set failed = 1
end
alter vinj acmag=1
alter iinj acmag=0
ac dec 20 10m 1g
alter vinj acmag=0
alter iinj acmag=1
ac dec 20 10m 1g
let tv = -ac1.v(ng) / ac1.v(mg)
let ib = -i(vinj)
let ti = (1 - ib) / ib
let t = (tv * ti - 1) / (tv + ti + 2)
let gain = db(t)
let phase = 180 / pi * cph(t)
wrdata loop_1na.txt gain phase
let fc_1na = -1
let phase_1na = 1000
meas ac fc_1na when gain=0 fall=last
meas ac phase_1na find phase at=fc_1na
let dc_1na = gain[0]
set fc_1na = "$&fc_1na"
set phase_1na = "$&phase_1na"
set dc_1na = "$&dc_1na"

* 750 nA
alter isen dc=750n
op
let leak = abs((v(we) - v(el)) / 2k - 750n)
if leak gt 1p
  set failed = 1
end
alter vinj acmag=1
alter iinj acmag=0
ac dec 20 10m 1g
alter vinj acmag=0
alter iinj acmag=1
ac dec 20 10m 1g
let tv = -ac3.v(ng) / ac3.v(mg)
let ib = -i(vinj)
let ti = (1 - ib) / ib
let t = (tv * ti - 1) / (tv + ti + 2)
let gain = db(t)
let phase = 180 / pi * cph(t)
wrdata loop_750na.txt gain phase
let fc_750na = -1
let phase_750na = 1000
meas ac fc_750na when gain=0 fall=last
meas ac phase_750na find phase at=fc_750na
let dc_750na = gain[0]
set fc_750na = "$&fc_750na"
set phase_750na = "$&phase_750na"
set dc_750na = "$&dc_750na"

* figures
let fc_low = $fc_1na
let fc_high = $fc_750na
let phase_low = $phase_1na
let phase_high = $phase_750na
if fc_low le 0 or fc_high le 0 or phase_low gt 999 or phase_high gt 999
  set failed = 1
end
if $failed = 0
  let pm_1na_deg = 180 + phase_low
  let pm_750na_deg = 180 + phase_high
  let crossover_1na_khz = 1e-3 * fc_low
  let crossover_750na_khz = 1e-3 * fc_high
  let dc_gain_1na_db = $dc_1na
  let dc_gain_750na_db = $dc_750na
  print pm_1na_deg pm_750na_deg crossover_1na_khz crossover_750na_khz dc_gain_1na_db dc_gain_750na_db
else
  echo "loop_ac: no dc solution or no crossover"
end
.endc
.end
