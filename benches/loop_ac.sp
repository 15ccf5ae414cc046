input loop gain broken between ng and mg, with the electrode and with the pin open

* supply and bias
vdda vdda 0 {vdd}
iref vdda iref_src 1u
rref iref_src iref 1k
xsink iref nc_int nc_int 0 vdda ncas vdda 0 leo_sink
xbias iref nbias pbias ncas pcas vdda 0 leo_bias
vnc nc_int 0 1.0

* electrode behind its series resistance; the open pin keeps 20 pF
vsol sol 0 0.8
rre sol re 1k
rwe we el 2k
cdl el sol 100n
isen el sol dc 1n
cpin we 0 1f

* loop break, voltage and current injection at the ota output
vinj mg ng dc 0 ac 1
iinj 0 ng dc 0 ac 0
xpor vdda por 0 leo_poweron
xfe ws re xf ng mg nd nbias pbias pcas por vdda 0 leo_frontend
xrs ws we 0 leo_series
xflt xf re 0 leo_filter

* mirror, copy steered to the dummy node
xmir nd int dum 0 vdda nbias ncas pcas vdda 0 leo_mirror
vint int 0 0.75
vdum dum 0 0.75

* start near the working point, as frontend_dc does, because a cold operating
* point at tt and 0 C does not converge
.nodeset v(ws)=1.0 v(we)=1.0 v(ng)=1.85 v(nd)=2.0 v(iref)=0.9 v(nbias)=0.78
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set failed = 0
setplot const
let margins = vector(5)
let crossovers = vector(5)
let dc_gains = vector(5)

* T = (Tv Ti - 1) / (Tv + Ti + 2) from one run with the voltage injected and one
* with the current injected. The pin case leaves the electrode on 1 Tohm with
* no current, so its operating point is checked by ws against xf instead.
* Cases are numbered, because if compares its words as numbers.
foreach index 1 2 3 4 5
  if $index = 1
    set file = loop_1na.txt
    alter isen dc=1n
  end
  if $index = 2
    set file = loop_750na.txt
    alter isen dc=750n
  end
  if $index = 3
    set file = loop_1na_20k.txt
    alter rwe = 20k
    alter isen dc=1n
  end
  if $index = 4
    set file = loop_750na_20k.txt
    alter isen dc=750n
  end
  if $index = 5
    set file = loop_open.txt
    alter rwe = 1e12
    alter isen dc=0
    alter cpin = 20p
  end

  * a second operating point starts from the first, whose pseudo-transient
  * fallback at the slow corner is no dc solution; the checks below reject one
  op
  op
  let rs = @rwe[resistance]
  let sensor = @isen[dc]
  let leak = abs((v(we) - v(el)) / rs - sensor)
  let hold = abs(v(ws) - v(xf))
  if rs lt 1e9 and leak gt 1p
    set failed = 1
  end
  if hold gt 5m
    set failed = 1
  end
  alter vinj acmag=1
  alter iinj acmag=0
  ac dec 20 10m 1g
  set vplot = "$curplot"
  alter vinj acmag=0
  alter iinj acmag=1
  ac dec 20 10m 1g
  let tv = -{$vplot}.v(ng) / {$vplot}.v(mg)
  let ib = -i(vinj)
  let ti = (1 - ib) / ib
  let t = (tv * ti - 1) / (tv + ti + 2)
  let gain = db(t)
  let phase = 180 / pi * cph(t)
  wrdata $file gain phase
  let fc = -1
  let phase_c = 1000
  meas ac fc when gain=0 fall=last
  meas ac phase_c find phase at=fc
  if fc le 0 or phase_c gt 999
    set failed = 1
    echo "loop_ac: no crossover in the case of $file"
  end
  * cph may start a turn away from the principal phase, so the margin is wrapped
  let pm = 180 + phase_c
  let pm = pm - 360 * floor((pm + 180) / 360)
  let fc_khz = 1e-3 * fc
  let dc_gain = gain[0]
  let slot = $index - 1
  let const.margins[slot] = pm
  let const.crossovers[slot] = fc_khz
  let const.dc_gains[slot] = dc_gain
end

* figures
setplot const
if $failed = 0
  let pm_1na_deg = margins[0]
  let pm_750na_deg = margins[1]
  let pm_20k_1na_deg = margins[2]
  let pm_20k_750na_deg = margins[3]
  let pm_open_deg = margins[4]
  let crossover_1na_khz = crossovers[0]
  let crossover_750na_khz = crossovers[1]
  let crossover_open_khz = crossovers[4]
  let dc_gain_1na_db = dc_gains[0]
  let dc_gain_750na_db = dc_gains[1]
  print pm_1na_deg pm_750na_deg pm_20k_1na_deg pm_20k_750na_deg pm_open_deg
  print crossover_1na_khz crossover_750na_khz crossover_open_khz dc_gain_1na_db dc_gain_750na_db
else
  echo "loop_ac: no dc solution or no crossover"
end
.endc
.end
