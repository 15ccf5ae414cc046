* leoslope_analog: the channel's analog blocks, wired

.subckt leoslope_analog we re iref vth vrst rst inten dis cmp vdda vddd vss

* control from the sequencer
xlr rst rsth rstbh vddd vdda vss leo_levelup
xli inten intenh intenbh vddd vdda vss leo_levelup
xld dis dish disbh vddd vdda vss leo_levelup

* bias and discharge sink
xbias iref nbias pbias ncas pcas vdda vss leo_bias
xsink iref int dum dish disbh ncas vdda vss leo_sink

* power-on detector, which keeps the reference filter's bypass closed until release
xpor vdda por vss leo_poweron

* input stage and copy; ng is the loop's break point in loop_ac
xfe ws re xf ng ng nd nbias pbias pcas por vdda vss leo_frontend
xrs ws we vss leo_series
xflt xf re vss leo_filter
xmir nd int dum intenh intenbh nbias ncas pcas vdda vss leo_mirror

* integrator and comparator
xint int dum dum vrst rsth rstbh pbias vdda vss leo_integrator
xcmp int vth cmp nbias pbias vdda vddd vss leo_comparator

* bias lines run the length of the block
cwnb nbias vss 60f
cwpb pbias vdda 60f
.ends leoslope_analog
