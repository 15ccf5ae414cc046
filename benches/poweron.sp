power-on detector thresholds on a slow supply ramp, and its current at the corner's supply

* 15 V/s through both thresholds, with a hold at the corner's supply between the ramps
vdda vdda 0 pwl(0 0 10m 1.8 130m 3.6 140m 3.6 150m {vdd} 170m {vdd} 290m 1.5)
xdut vdda por 0 leo_poweron

* por's load in the front end, the hold's gate and its wire
xhold 0 por 0 0 sg13_hv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
cpor por 0 10f

.control
set num_threads=1
set failed = 0

* one state, released, from 3.0 V up; the detector's nodes get no estimates
let released_ops = 0
foreach supply 3.0 3.3 3.6
  alter vdda dc=$supply
  op
  if v(por) lt 0.05 * $supply
    let released_ops = released_ops + 1
  end
end
print released_ops

save v(vdda) v(por) i(vdda)
tran 20u 290m 0 20u
let half = v(vdda) / 2 - v(por)
let rise_first = -1
let rise_last = -1
let fall_first = -1
let fall_last = -1
meas tran rise_first find v(vdda) when half=0 rise=1 from=10m
meas tran fall_first find v(vdda) when half=0 fall=1 from=140m
meas tran idd avg i(vdda) from=160m to=170m
let low_peak = 1
meas tran low_peak max half from=6m to=10m

* exactly one rise on the way up and one fall on the way down
meas tran rise_last find v(vdda) when half=0 rise=last
meas tran fall_last find v(vdda) when half=0 fall=last
if rise_first le 0 or fall_first le 0 or rise_last ne rise_first or fall_last ne fall_first or low_peak gt 0
  set failed = 1
  echo "poweron: por did not fall once and rise once"
end

if $failed = 0
  let rise_v = rise_first
  let fall_v = fall_first
  let hysteresis_mv = 1e3 * (rise_v - fall_v)
  let idd_na = -1e9 * idd
  print rise_v fall_v hysteresis_mv idd_na
end
.endc
.end
