level shifter delay, skew between out and outb, and standing current

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* sequencer output behind its 2 kOhm driver
vin in_src 0 pulse(0 {vddd} 100n 2n 2n 200n 1)
rin in_src in 2k

xdut in out outb vddd vdda 0 leo_levelup

* transmission-gate switches, the next inverters and wire
cout out 0 50f
coutb outb 0 50f

.control
set num_threads=1
save v(in) v(out) v(outb) v(vdda) v(vddd) i(vdda) i(vddd)
tran 10p 500n 0 10p

let half_d = mean(v(vddd))/2
let half_a = mean(v(vdda))/2
let tin_r = -1
let tin_f = -1
let tout_r = -1
let tout_f = -1
let toutb_r = -1
let toutb_f = -1
let ia_low = 1
let ia_high = 1
let id_low = 1
let id_high = 1

meas tran tin_r when v(in)=half_d rise=1
meas tran tout_r when v(out)=half_a rise=1
meas tran toutb_f when v(outb)=half_a fall=1
meas tran tin_f when v(in)=half_d fall=1
meas tran tout_f when v(out)=half_a fall=1
meas tran toutb_r when v(outb)=half_a rise=1

* standing current with in low, then high
meas tran ia_low avg i(vdda) from=50n to=95n
meas tran id_low avg i(vddd) from=50n to=95n
meas tran ia_high avg i(vdda) from=250n to=295n
meas tran id_high avg i(vddd) from=250n to=295n

if tin_r lt 0 or tin_f lt 0 or tout_r lt 0 or tout_f lt 0 or toutb_r lt 0 or toutb_f lt 0
  echo "error: an output edge is missing"
  quit 1
end
if ia_low eq 1 or ia_high eq 1 or id_low eq 1 or id_high eq 1
  echo "error: standing current not measured"
  quit 1
end

let delay_rise = (tout_r - tin_r) * 1e9
let delay_fall = (tout_f - tin_f) * 1e9
let delay_rise_b = (toutb_f - tin_r) * 1e9
let delay_fall_b = (toutb_r - tin_f) * 1e9
let skew_rise = (toutb_f - tout_r) * 1e9
let skew_fall = (toutb_r - tout_f) * 1e9
let skew = max(abs(skew_rise), abs(skew_fall))
let idda_low = -ia_low * 1e12
let idda_high = -ia_high * 1e12
let iddd_low = -id_low * 1e12
let iddd_high = -id_high * 1e12
echo "delay_rise_ns = $&delay_rise"
echo "delay_fall_ns = $&delay_fall"
echo "delay_rise_outb_ns = $&delay_rise_b"
echo "delay_fall_outb_ns = $&delay_fall_b"
echo "skew_rise_ns = $&skew_rise"
echo "skew_fall_ns = $&skew_fall"
echo "skew_ns = $&skew"
echo "idda_low_pa = $&idda_low"
echo "idda_high_pa = $&idda_high"
echo "iddd_low_pa = $&iddd_low"
echo "iddd_high_pa = $&iddd_high"
.endc
.end
