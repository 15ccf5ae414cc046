whole channel power-up with the electrode discharged, logic supply up and held at zero

* every source ramps with the supply, and the IREF pin carries 10 pF;
* steps at the first time point or a bare current-source node stalled the time
* step at the fast corner
vdda vdda 0 pwl(0 0 10u {vdd})
vddd vddd 0 {vddd}
iref vdda iref_src pwl(0 0 10u 1u 20u 1u)
rref iref_src iref 1k
ciref iref 0 10p
vvth vths 0 pwl(0 0 10u 0.70)
rvth vths vth 1k
vvrst vrsts 0 pwl(0 0 10u 0.75)
rvrst vrsts vrst 1k

* electrode, double layer discharged; vcdl reads the double layer's current
vsol sol 0 pwl(0 0 10u 0.8)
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
save we re el vddd xdut.xfe.byp xdut.xf xdut.xfe.xr i(vcdl)
set failed = 0

* Power-up starts from zero on every node (uic). Nothing switches after the
* bypass opens, so the step is bounded by tmax alone.
let settle_worst = 0
let error_worst = 0
let open_latest = 0
foreach held 0 1
  if $held = 1
    alter vddd dc=0
  end
  tran 2u 25m 0 2u uic
  let bias = v(we) - v(re)
  let final = -1
  let late = 1
  meas tran final avg bias from=24m to=25m
  let error = abs(bias - final)
  meas tran late max error from=20m to=25m
  let settle = -1
  meas tran settle when error=1m fall=last
  let opened = -1
  meas tran opened when v(xdut.xfe.byp)=1.5 rise=last
  let we_error = 1
  meas tran we_error find i(vcdl) at=20m
  if $held = 0
    wrdata startup.txt bias i(vcdl) v(xdut.xf) v(xdut.xfe.xr)
  else
    wrdata startup_held.txt bias i(vcdl)
  end
  if final le 0 or settle le 0 or late ge 1m or opened le 0
    set failed = 1
    echo "startup: with the logic supply held at zero ($held), the bias did not settle or the bypass did not open"
  end
  let settle_worst = max(settle_worst, settle)
  let error_worst = max(error_worst, abs(we_error))
  let open_latest = max(open_latest, opened)
  let logic_peak = vecmax(v(vddd))
  print settle final opened we_error logic_peak
end

if $failed = 0
  let settle_ms = 1e3 * settle_worst
  let we_error_20ms_na = 1e9 * error_worst
  let bypass_open_ms = 1e3 * open_latest
  print settle_ms we_error_20ms_na bypass_open_ms
end
.endc
.end
