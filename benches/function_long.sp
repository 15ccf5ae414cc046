leoslope function, long setting, 100 nA
* written by tools/decks.py

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* references through their source impedances
iref vdda irefp 1u
rirefp vdda irefp 10g
cirefp irefp 0 2p
rirefs irefp iref 100
vvth vths 0 0.70
rvth vths vth 1k
vvrst vrsts 0 0.75
rvrst vrsts vrst 1k

* electrode: sensor current and double layer behind 2 kohm, solution held at 0.8 V
vsol sol 0 0.8
rre sol re 1k
vwe we wei 0
rel wei el 2k
cel el sol 100n
isens el sol pwl(0 0 0.000593875 0 0.000594875 1e-07)

.include ../cells/leoslope_analog.spice
xdut we re iref vth vrst rst inten dis cmp vdda vddd 0 leoslope_analog

* d_cosim holds its outputs low until the first clock, which leaves the reset
* switch open and int floating; the operating point starts int at its reset level
.ic v(xdut.int)=0.75

* the electrode starts at its bias, and dum and the sink's drain at the
* follower's level. Without them the operating point at the slow corner fails,
* and ngspice's transient fallback leaves the double layer uncharged and the
* input stage slewing.
.nodeset v(xdut.ws)=1.0 v(we)=1.0 v(wei)=1.0 v(el)=1.0 v(xdut.dum)=0.64 v(xdut.xsink.drain)=0.64

* sequencer in d_cosim, outputs through a cell's drive
.model sequencer d_cosim simulation="$ROOT/build/cosim/leoslope_cosim.so" delay=100p
.model to_logic adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} input_load=1f t_rise=100p t_fall=100p
aseq_in [cmp zero long start rst_n clk] [dcmp dzero dlong dstart drst_n dclk] to_logic
aseq [dcmp dzero dlong dstart drst_n dclk]
+ [dr11 dr10 dr9 dr8 dr7 dr6 dr5 dr4 dr3 dr2 dr1 dr0 dzvalid dudr dovr dbusy ddone ddis_en dint_en drst]
+ sequencer
aseq_out [dr11 dr10 dr9 dr8 dr7 dr6 dr5 dr4 dr3 dr2 dr1 dr0 dzvalid dudr dovr dbusy ddone ddis_en dint_en drst]
+ [r11 r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0 zvalid udr ovr busy done dis_q inten_q rst_q]
+ to_analog
rrst rst_q rst 2k
rinten inten_q inten 2k
rdis dis_q dis 2k

* microcontroller side, 4 MHz with 1 ns edges
vclk0 clk clk1 pulse(0 {vddd} 1.245e-07 1n 1n 124n 250n 2371)
vclk1 clk1 0 pulse(0 {vddd} 0.00859412 1n 1n 124n 250n 2371)
vrst_n rst_n 0 pwl(0 0 300n 0 301n {vddd})
vlong long 0 {vddd}
vzero zero 0 pwl(0 0 5.25e-07 0 5.26e-07 {vddd} 7.25e-07 {vddd} 7.26e-07 0)
vstart start 0 pwl(0 0 5.25e-07 0 5.26e-07 {vddd} 7.25e-07 {vddd} 7.26e-07 0 0.008594525 0 0.008594526 {vddd} 0.008594725 {vddd} 0.008594726 0)

.control
set num_threads=1
save r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 ovr udr zvalid done i(vwe)
tran 5n 0.00918687 0 1e-06
let last = length(time) - 1
let result = 0
let weight = 1
foreach bit r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11
  let trace = $bit
  let result = result + weight * (trace[last] gt 0.6)
  let weight = 2 * weight
end
if result ge 2048
  let result = result - 4096
end
let ovr_flag = ovr[last] gt 0.6
let udr_flag = udr[last] gt 0.6
let zvalid_flag = zvalid[last] gt 0.6
let done_flag = done[last] gt 0.6
meas tran we_current find i(vwe) at=0.00859887
let we_error = (we_current - 1e-07) * 1e9
let reading = result * 0.48828125
if done_flag eq 1 and zvalid_flag eq 1
  echo "result_100na_na = $&reading"
else
  echo "no valid result"
end
echo "result_counts = $&result"
echo "ovr = $&ovr_flag"
echo "udr = $&udr_flag"
echo "we_error_start_na = $&we_error"
.endc
.end
