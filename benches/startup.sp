whole channel power-up with the electrode discharged, over a 10 us and a 100 ms supply ramp, logic supply up and held at zero

* every source ramps with the supply over the same time, the IREF source has the
* fixture's 10 Gohm and 2 pF, and the IREF pin carries 10 pF;
* steps at the first time point or a bare current-source node stalled the time
* step at the fast corner
.param ramp=10u logic=1
vdda vdda 0 pwl(0 0 {ramp} {vdd})
vddd vddd 0 {logic*vddd}
iref vdda iref_src pwl(0 0 {ramp} 1u)
rirefp vdda iref_src 10g
cirefp iref_src 0 2p
rref iref_src iref 1k
ciref iref 0 10p
vvth vths 0 pwl(0 0 {ramp} 0.70)
rvth vths vth 1k
vvrst vrsts 0 pwl(0 0 {ramp} 0.75)
rvrst vrsts vrst 1k

* electrode, double layer discharged; vcdl reads the double layer's current
vsol sol 0 pwl(0 0 {ramp} 0.8)
rre sol re 1k
rwe we el 2k
vcdl el elc 0
cdl elc sol 100n ic=0
isen el sol dc 100n

* the sequencer is idle, so reset is asserted with the logic supply and the
* copy and the sink stay on their dummy nodes; nothing counts clocks
.include ../cells/leoslope_analog.spice
xdut we re iref vth vrst rst inten dis cmp vdda vddd 0 leoslope_analog
rrst vddd rst 2k
rinten inten 0 2k
rdis dis 0 2k

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save we re el vddd xdut.por xdut.xfe.byp xdut.xf xdut.xfe.xr i(vcdl)
set failed = 0

* Power-up starts from zero on every node (uic). Run 1 is the 10 us ramp, run 2
* the same with the logic supply held at zero, run 3 the 100 ms ramp. Every time
* below counts from the ramp's end. Nothing switches once the bypass has opened, so the step is
* bounded by tmax alone. With the logic supply held at zero the level shifters'
* latches drift and snap, and at the fast corner one stopped the run with the
* time step too small near 0.46 ms at 10 us and at 2 us, so that run takes 1 us
* and the other fast ramp 2 us. The 100 ms ramp takes 10 us, because with 50 us
* it stopped the same way as the detector released.
let settle_worst = 0
let error_worst = 0
let open_latest = 0
foreach run 1 2 3
  if $run = 1
    let ramp_end = 10u
    tran 2u 25.01m 0 2u uic
  end
  if $run = 2
    alterparam logic=0
    reset
    let ramp_end = 10u
    tran 1u 25.01m 0 1u uic
  end
  if $run = 3
    alterparam logic=1
    alterparam ramp=100m
    reset
    let ramp_end = 100m
    tran 10u 125m 0 10u uic
  end

  let bias = v(we) - v(re)
  let final_from = ramp_end + 24m
  let final_to = ramp_end + 25m
  let late_from = ramp_end + 20m
  let final = -1
  let late = 1
  meas tran final avg bias from=$&final_from to=$&final_to
  let error = abs(bias - final)
  meas tran late max error from=$&late_from to=$&final_to
  let settle = -1
  meas tran settle when error=1m fall=last
  * on the fast ramps the detector's reference starts after vdda is up, so por
  * may never rise there
  let released = 0
  if $run = 3
    let released = -1
    meas tran released when v(xdut.por)=1.5 fall=last
  end
  let opened = -1
  meas tran opened when v(xdut.xfe.byp)=1.5 rise=last
  let we_error = 1
  meas tran we_error find i(vcdl) at=$&late_from
  if $run = 1
    wrdata startup.txt bias i(vcdl) v(xdut.xf) v(xdut.xfe.xr)
  end
  if $run = 2
    wrdata startup_held.txt bias i(vcdl)
  end
  if $run = 3
    wrdata startup_slow.txt bias i(vcdl) v(xdut.xf) v(xdut.xfe.xr)
  end
  if final le 0 or settle le 0 or late ge 1m or opened le 0
    set failed = 1
    echo "startup: in run $run the bias did not settle or the bypass did not open"
  end
  if $run = 3 and (released le 0 or opened le released)
    set failed = 1
    echo "startup: on the slow ramp the bypass did not open after the detector's release"
  end
  let settle = settle - ramp_end
  let released = released - ramp_end
  let opened = opened - ramp_end
  let settle_worst = max(settle_worst, settle)
  let error_worst = max(error_worst, abs(we_error))
  let open_latest = max(open_latest, opened)
  let logic_peak = vecmax(v(vddd))
  print settle final released opened we_error logic_peak
end

if $failed = 0
  let settle_ms = 1e3 * settle_worst
  let we_error_20ms_na = 1e9 * error_worst
  let bypass_open_ms = 1e3 * open_latest
  print settle_ms we_error_20ms_na bypass_open_ms
end
.endc
.end
