input loop phase margin against the electrode's series resistance, and with the pin open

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

* start near the working point, as loop_ac does
.nodeset v(ws)=1.0 v(we)=1.0 v(ng)=1.85 v(nd)=2.0 v(iref)=0.9 v(nbias)=0.78
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set failed = 0
setplot const
compose resistances values 200 500 1k 2k 5k 10k 20k 50k 100k 200k 1meg
let cases = 2 * length(resistances) + 1
let margins = vector(cases)
let crossovers = vector(cases)

* Case 2k is resistance k at 1 nA, case 2k + 1 the same at 750 nA, and the
* last case is the open pin with 20 pF and no current.
foreach index 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22
  let slot = floor($index / 2)
  if $index = 22
    alter rwe = 1e12
    alter isen dc=0
    alter cpin = 20p
  else
    let resistance = const.resistances[slot]
    alter rwe = $&resistance
    if $index - 2 * slot = 0
      alter isen dc=1n
    else
      alter isen dc=750n
    end
  end
  op
  let rs = @rwe[resistance]
  let sensor = @isen[dc]
  let leak = abs((v(we) - v(el)) / rs - sensor)
  let hold = abs(v(ws) - v(xf))
  if rs lt 1e9 and leak gt 1p
    set failed = 1
    echo "loop_resistance: case $index is not a dc solution"
  end
  if hold gt 5m
    set failed = 1
    echo "loop_resistance: case $index does not hold ws on xf"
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
  let fc = -1
  let phase_c = 1000
  meas ac fc when gain=0 fall=last
  meas ac phase_c find phase at=fc
  if fc le 0 or phase_c gt 999
    set failed = 1
    echo "loop_resistance: no crossover in case $index"
  end

  * cph unwraps from the sweep's first point, whose phase the low-frequency
  * poles set, so the margin is folded into -180 to 180 degrees
  let pm = 180 + phase_c
  let pm = pm - 360 * floor((pm + 180) / 360)
  let const.margins[$index] = pm
  let const.crossovers[$index] = 1e-3 * fc
  destroy all
end

* tables
setplot const
if $failed = 0
  let open_pm = margins[cases - 1]
  let open_fc = crossovers[cases - 1]
  echo "pm_open_deg = $&open_pm" > pin_open.log
  echo "crossover_open_khz = $&open_fc" >> pin_open.log
  let rows = length(resistances)
  let pm_1na = vector(rows)
  let pm_750na = vector(rows)
  let fc_1na = vector(rows)
  let fc_750na = vector(rows)
  foreach row 0 1 2 3 4 5 6 7 8 9 10
    let pm_1na[$row] = margins[2 * $row]
    let pm_750na[$row] = margins[2 * $row + 1]
    let fc_1na[$row] = crossovers[2 * $row]
    let fc_750na[$row] = crossovers[2 * $row + 1]
  end
  let least_pm_deg = min(min(vecmin(pm_1na), vecmin(pm_750na)), open_pm)
  let pm_open_deg = open_pm
  print least_pm_deg pm_open_deg
  setplot new
  let resistance = const.resistances
  let pm_1na_deg = const.pm_1na
  let pm_750na_deg = const.pm_750na
  let crossover_1na_khz = const.fc_1na
  let crossover_750na_khz = const.fc_750na
  setscale resistance
  wrdata loop_resistance.txt pm_1na_deg pm_750na_deg crossover_1na_khz crossover_750na_khz
else
  echo "loop_resistance: no dc solution or no crossover"
end
.endc
.end
