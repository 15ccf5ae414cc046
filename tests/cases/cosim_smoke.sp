leoslope sequencer co-simulation smoke test

* run from the repository root, which holds build/cosim
.param vddd=1.2

* sequencer in d_cosim
.model sequencer d_cosim simulation="build/cosim/leoslope_cosim.so" delay=100p
.model to_logic adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} input_load=1f t_rise=100p t_fall=100p

aseq_in [cmp zero long start rst_n clk] [dcmp dzero dlong dstart drst_n dclk] to_logic
aseq [dcmp dzero dlong dstart drst_n dclk]
+ [dr11 dr10 dr9 dr8 dr7 dr6 dr5 dr4 dr3 dr2 dr1 dr0 dzvalid dudr dovr dbusy ddone ddis_en dint_en drst]
+ sequencer
aseq_out [dr11 dr10 dr9 dr8 dr7 dr6 dr5 dr4 dr3 dr2 dr1 dr0 dzvalid dudr dovr dbusy ddone ddis_en dint_en drst]
+ [r11 r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0 zvalid udr ovr busy done dis_en int_en rst]
+ to_analog

* 4 MHz clock, rising edges at 125 ns + k 250 ns
vclk clk 0 pulse(0 {vddd} 125n 100p 100p 124.9n 250n)
vrst_n rst_n 0 pwl(0 0 300n 0 300.1n {vddd})
vlong long 0 0
vzero zero 0 0

* START is taken at 625 ns and discharge starts 144 clocks later at 36.625 us
vstart start 0 pwl(0 0 520n 0 520.1n {vddd} 770n {vddd} 770.1n 0)

* comparator falls 40 clocks and 50 ns into the discharge
vcmp cmp 0 pwl(0 {vddd} 46.675u {vddd} 46.6751u 0)

.control
set num_threads=1
tran 10n 48u
meas tran discharge_time trig v(dis_en) val=0.6 rise=1 targ v(dis_en) val=0.6 fall=1
let discharge_clocks = discharge_time / 250n
echo "discharge_clocks = $&discharge_clocks"
let last = length(time) - 1
let result = 0
let weight = 1
foreach bit r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11
  let trace = $bit
  let level = trace[last] gt 0.6
  echo "$bit = $&level"
  let result = result + weight * level
  let weight = 2 * weight
end
if result ge 2048
  let result = result - 4096
end
echo "result = $&result"
foreach flag done busy ovr udr zvalid
  let trace = $flag
  let level = trace[last] gt 0.6
  echo "$flag = $&level"
end
.endc

.end
