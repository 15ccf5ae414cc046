leoslope gain at 10 nA, one mismatch sample
* written by tools/decks.py

.param sensor=0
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
isens el sol {sensor}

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
vclk0 clk 0 pulse(0 {vddd} 1.245e-07 1n 1n 124n 250n 311)
vrst_n rst_n 0 pwl(0 0 300n 0 301n {vddd})
vlong long 0 0
vzero zero 0 0
vstart start 0 pwl(0 0 5.25e-07 0 5.26e-07 {vddd} 7.25e-07 {vddd} 7.26e-07 0)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(xdut.intenh) v(xdut.dish) v(cmp) v(xdut.int)
alterparam sensor=0
reset
tran 2n 4.4875e-05 0 10n
wrdata edges_0na.txt v(xdut.intenh) v(xdut.dish) v(cmp) v(xdut.int)
destroy all
alterparam sensor=1e-08
reset
tran 2n 4.5195e-05 0 10n
wrdata edges_10na.txt v(xdut.intenh) v(xdut.dish) v(cmp) v(xdut.int)
destroy all
.endc
.end
