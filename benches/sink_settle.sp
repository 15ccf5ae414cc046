discharge sink switching from dum to int, current settling and break-before-make

* supplies and bias
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iref vdda iref_src 1u
rref iref_src iref 1k
xbias iref nbias pbias ncas pcas vdda 0 leo_bias

* sequencer's dis_en behind a cell's drive, then the level shifter
vseq seq 0 pulse(0 {vddd} 2u 1n 1n 12u 30u)
rseq seq dis 2k
xlu dis dish disbh vddd vdda 0 leo_levelup

* int held mid-ramp, dum at the follower's level
xsink iref int dum dish disbh ncas vdda 0 leo_sink
vint int 0 1.2
vdum dum 0 0.7
vhalf half 0 {vdd/2}

.control
set num_threads=1
save i(vint) v(dish) v(half) v(xsink.ion) v(xsink.ionb) v(xsink.don) v(xsink.donb)
tran 1n 14.5u 0 5n

* switch edges, into int and back out
meas tran switch when v(dish)=v(half) rise=1
meas tran int_on_n when v(xsink.ion)=v(half) rise=1
meas tran int_on_p when v(xsink.ionb)=v(half) fall=1
meas tran dum_off_n when v(xsink.don)=v(half) fall=1
meas tran dum_off_p when v(xsink.donb)=v(half) rise=1
meas tran int_off_n when v(xsink.ion)=v(half) fall=1
meas tran int_off_p when v(xsink.ionb)=v(half) rise=1
meas tran dum_on_n when v(xsink.don)=v(half) rise=1
meas tran dum_on_p when v(xsink.donb)=v(half) fall=1

* settled current over the last 2 us of discharge, worst deviation from 0.5 us on
let sunk = -i(vint)
meas tran settled avg sunk from=12u to=14u
let deviation = abs(sunk / settled - 1) * 100
meas tran worst max deviation from=2.5u to=14u

* a switch conducts while either device is on
let gap_in = (min(int_on_n, int_on_p) - max(dum_off_n, dum_off_p)) * 1e9
let gap_out = (min(dum_on_n, dum_on_p) - max(int_off_n, int_off_p)) * 1e9
let settled_ua = settled * 1e6
if switch gt 1.9u and switch lt 2.1u and int_off_n gt int_on_n and settled gt 0.5u
  echo "sink_settle_pct = $&worst"
  echo "gap_into_int_ns = $&gap_in"
  echo "gap_out_of_int_ns = $&gap_out"
  echo "settled_ua = $&settled_ua"
else
  echo "sink_settle: switch edges not found in order"
end
.endc
.end
