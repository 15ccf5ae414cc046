comparator delay on a 20 mV/us ramp, both directions, and supply current

* supplies and bias
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iref vdda iref_src 1u
rref iref_src iref 1k
xsink iref nc_int nc_int 0 vdda ncas vdda 0 leo_sink
xbias iref nbias pbias ncas pcas vdda 0 leo_bias
vnc nc_int 0 1.0

* own supply source so the comparator current reads alone
vcmp vdda_cmp 0 {vdd}

* threshold from the bench
vvth vth_src 0 0.70
rvth vth_src vth 1k

* int is a 50 pF integrator preset through 1 kOhm and then ramped by a current, so
* kickback from the input pair lands on it as on the real node
* zero-input start 60 mV above vth falling at 1 uA, rising back at 1 uA, full scale
* at 2.4 V falling at 1 uA, and a slow fall at 10 nA through vth (five edges in all)
vset set_src 0 pwl(0 0.76 13u 0.76 13.1u 0.60 30u 0.60 30.1u 0.80 35u 0.80 35.005u 2.4
+ 135u 2.4 135.1u 0.705)
vpreset preset 0 pwl(0 1 5u 1 5.005u 0 13u 0 13.005u 1 20u 1 20.005u 0 30u 0 30.005u 1
+ 45u 1 45.005u 0 135u 0 135.005u 1 145u 1 145.005u 0)
spreset set_src int preset 0 preset_switch
.model preset_switch sw vt=0.5 vh=0 ron=1k roff=1e15
idis int 0 pwl(0 0 5.01u 0 5.015u 1u 13u 1u 13.005u 0 20.01u 0 20.015u -1u 30u -1u
+ 30.005u 0 45.01u 0 45.015u 1u 135u 1u 135.005u 0 145.01u 0 145.015u 10n)
cint int 0 50p

xdut int vth cmp nbias pbias vdda_cmp vddd 0 leo_comparator

* sequencer input and its wire
cload cmp 0 20f

.control
set num_threads=1
save v(int) v(vth) v(cmp) v(vddd) i(vcmp)
tran 5n 200u 0 5n

let half = mean(v(vddd))/2
let ti1 = -1
let tc1 = -1
let ti2 = -1
let tc2 = -1
let ti3 = -1
let tc3 = -1
let ihigh = 1
let ilow = 1
let inear = 1

* falling from the zero-input start
meas tran ti1 when v(int)=v(vth) fall=1
meas tran tc1 when v(cmp)=half fall=1

* rising
meas tran ti2 when v(int)=v(vth) rise=1
meas tran tc2 when v(cmp)=half rise=1

* falling from full scale
meas tran ti3 when v(int)=v(vth) fall=2
meas tran tc3 when v(cmp)=half fall=2

* supply, int well above, just above and below vth
meas tran ihigh avg i(vcmp) from=40u to=44u
meas tran inear avg i(vcmp) from=2u to=4.5u
meas tran ilow avg i(vcmp) from=15u to=19u

if ti1 lt 0 or tc1 lt 0 or ti2 lt 0 or tc2 lt 0 or ti3 lt 0 or tc3 lt 0
  echo "error: a comparator edge is missing"
  quit 1
end
if ihigh gt 0 or ilow gt 0 or inear gt 0
  echo "error: supply current not measured"
  quit 1
end

* every threshold crossing of cmp, chatter shows as more than five
let above = v(cmp) gt half
let count = length(above)
let change = above[1,count-1] - above[0,count-2]
let edges = mean(abs(change)) * length(change)

let delay_fall = (tc1 - ti1) * 1e9
let delay_rise = (tc2 - ti2) * 1e9
let delay_fall_full = (tc3 - ti3) * 1e9
let spread = delay_fall_full - delay_fall
let idd_high = -ihigh * 1e6
let idd_near = -inear * 1e6
let idd_low = -ilow * 1e6
echo "delay_fall_ns = $&delay_fall"
echo "delay_fall_full_ns = $&delay_fall_full"
echo "delay_spread_ns = $&spread"
echo "delay_rise_ns = $&delay_rise"
echo "cmp_edges = $&edges"
echo "idd_high_ua = $&idd_high"
echo "idd_near_ua = $&idd_near"
echo "idd_low_ua = $&idd_low"
.endc
.end
