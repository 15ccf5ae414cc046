leoslope 1 nA against zero, edge-timed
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
* switch open and int floating; the operating point starts int at its reset level.
* The channel has been powered for long: the detector is released, the delay has
* run out and the bypass is open. Those latches are held in that state while the
* operating point is found and let go at the start, so a state that did not hold
* would leave it during the run. Without them the solver's gmin and source steps
* pass through the latches, and two slow mismatch samples found no operating point.
.ic v(xdut.int)=0.75 v(xdut.por)=0 v(xdut.xpor.b)={vdd} v(xdut.xpor.rdy)={vdd} v(xdut.xfe.dly)={vdd}
.ic v(xdut.xfe.bypb)=0 v(xdut.xfe.byp)={vdd} v(xdut.xfe.slp)=0 v(xdut.xfe.sh)={vdd} v(xdut.xfe.shb)=0

* every other net of the channel starts the solver at its operating point at the
* corners' supplies (benches/channel_nodes.csv); a nodeset only starts the solver
.param nsx={(vdd-3.3)/0.3}
.nodeset v(we)={0.99664+0.009178*nsx+0.003402*nsx*nsx} v(wei)={0.99664+0.009178*nsx+0.003402*nsx*nsx} v(el)={0.99664+0.009178*nsx+0.003402*nsx*nsx} v(xdut.xlr.inb)={1.2+0.12*nsx}
.nodeset v(xdut.xlr.sa)={3.3+0.3*nsx} v(xdut.xlr.sb)={0} v(xdut.rsth)={0} v(xdut.rstbh)={3.3+0.3*nsx}
.nodeset v(xdut.xli.inb)={1.2+0.12*nsx} v(xdut.xli.sa)={3.3+0.3*nsx} v(xdut.xli.sb)={0} v(xdut.intenh)={0}
.nodeset v(xdut.intenbh)={3.3+0.3*nsx} v(xdut.xld.inb)={1.2+0.12*nsx} v(xdut.xld.sa)={3.3+0.3*nsx} v(xdut.xld.sb)={0}
.nodeset v(xdut.dish)={0} v(xdut.disbh)={3.3+0.3*nsx} v(xdut.pbias)={2.41297+0.381095*nsx+0.006985*nsx*nsx} v(xdut.xbias.r1)={0.10199+0.004355*nsx+0.001573*nsx*nsx}
.nodeset v(xdut.xbias.r2)={0.042498+0.001825*nsx+0.000665*nsx*nsx} v(xdut.xbias.pd1)={3.20551+0.294065*nsx-0.001645*nsx*nsx} v(xdut.xbias.pd2)={3.24654+0.29676*nsx-0.00091*nsx*nsx} v(xdut.xbias.pd3)={3.27601+0.29857*nsx-0.0004*nsx*nsx}
.nodeset v(xdut.xbias.p1a)={3.27599+0.29857*nsx-0.0004*nsx*nsx} v(xdut.xbias.p1b)={3.2465+0.296745*nsx-0.000915*nsx*nsx} v(xdut.xbias.p1c)={3.20541+0.294035*nsx-0.001655*nsx*nsx} v(xdut.nbias)={0.764061-0.072723*nsx-0.006727*nsx*nsx}
.nodeset v(xdut.xbias.nd1)={0.094015+0.004061*nsx+0.001484*nsx*nsx} v(xdut.xbias.nd2)={0.052555+0.002214*nsx+0.000824*nsx*nsx} v(xdut.xbias.nd3)={0.023386+0.000978*nsx+0.000367*nsx*nsx} v(xdut.ncas)={0.986883-0.070132*nsx-0.005025*nsx*nsx}
.nodeset v(xdut.pcas)={2.08595+0.35046*nsx-0.00224*nsx*nsx} v(xdut.xsink.ion)={0} v(xdut.xsink.donb)={0+1e-06*nsx+1e-06*nsx*nsx} v(xdut.xsink.a2)={0.100521+0.004083*nsx+0.00153*nsx*nsx}
.nodeset v(xdut.xsink.a1)={0.320277+0.007834*nsx+0.00341*nsx*nsx} v(xdut.xsink.b3)={0.042044+0.001723*nsx+0.000646*nsx*nsx} v(xdut.xsink.b2)={0.10051+0.004083*nsx+0.00153*nsx*nsx} v(xdut.xsink.a3)={0.042048+0.001723*nsx+0.000646*nsx*nsx}
.nodeset v(xdut.xsink.b1)={0.318727+0.008208*nsx+0.003414*nsx*nsx} v(xdut.xsink.drain)={0.61573-0.007636*nsx-0.002086*nsx*nsx} v(xdut.xsink.ionb)={3.3+0.3*nsx} v(xdut.dum)={0.616699-0.007665*nsx-0.002056*nsx*nsx}
.nodeset v(xdut.xsink.don)={3.3+0.3*nsx} v(xdut.xpor.t2)={2.20064+0.200435*nsx+7.5e-05*nsx*nsx} v(xdut.xpor.t1)={1.10129+0.100865*nsx+0.000145*nsx*nsx} v(xdut.xpor.st)={0.001929+0.001299*nsx+0.000224*nsx*nsx}
.nodeset v(xdut.xpor.pg)={2.74163+0.40085*nsx+0.01404*nsx*nsx} v(xdut.xpor.sr)={3.24206+0.292425*nsx-0.002055*nsx*nsx} v(xdut.xpor.ng)={0.526484-0.0819*nsx-0.011759*nsx*nsx} v(xdut.xpor.a)={0.061042-0.020423*nsx+0.012314*nsx*nsx}
.nodeset v(xdut.xpor.n1)={0.060977-0.020431*nsx+0.012312*nsx*nsx} v(xdut.xpor.n2)={0.046651-0.012987*nsx+0.007788*nsx*nsx} v(xdut.xpor.n3)={0.033042-0.007247*nsx+0.00456*nsx*nsx} v(xdut.xpor.n4)={0.020059-0.002659*nsx+0.002143*nsx*nsx}
.nodeset v(xdut.xpor.ne)={0.00763+0.001097*nsx+0.00027*nsx*nsx} v(xdut.xpor.rf)={0.010938+0.000876*nsx+0.000165*nsx*nsx} v(xdut.xfe.qd)={2.83669+0.410445*nsx+0.015015*nsx*nsx} v(xdut.xfe.ob2)={0.076882+0.003196*nsx+0.00133*nsx*nsx}
.nodeset v(xdut.xfe.ob)={0.812375-0.073572*nsx-0.005988*nsx*nsx} v(xdut.xfe.ob1)={0.12082+0.005133*nsx+0.002086*nsx*nsx} v(xdut.xfe.s2a)={3.27603+0.29857*nsx-0.00041*nsx*nsx} v(xdut.xfe.rs4)={3.25645+0.298195*nsx-0.000485*nsx*nsx}
.nodeset v(xdut.xfe.rs5)={3.24294+0.297595*nsx-0.000655*nsx*nsx} v(xdut.xfe.rs8)={3.18733+0.294845*nsx-0.001375*nsx*nsx} v(xdut.xfe.rs9)={3.15537+0.292925*nsx-0.001875*nsx*nsx} v(xdut.xfe.sp)={1.64-0.0885*nsx-0.00868*nsx*nsx}
.nodeset v(xdut.xf)={0.996626+0.009173*nsx+0.003401*nsx*nsx} v(xdut.xfe.oa)={0.812817-0.073307*nsx-0.005862*nsx*nsx} v(xdut.xfe.s1)={3.24709+0.29678*nsx-0.0009*nsx*nsx} v(xdut.xfe.sn)={0.347153+0.071658*nsx+0.010529*nsx*nsx}
.nodeset v(xdut.xfe.oc)={1.09977+0.018095*nsx+0.005985*nsx*nsx} v(xdut.xfe.oc2)={3.25572+0.296915*nsx-0.000925*nsx*nsx} v(xdut.xfe.op)={2.47153+0.38162*nsx+0.0067*nsx*nsx} v(xdut.xfe.oc1)={3.22103+0.2943*nsx-0.00168*nsx*nsx}
.nodeset v(xdut.xfe.oa4)={0.0211+0.000887*nsx+0.000378*nsx*nsx} v(xdut.xfe.k1)={0.094207+0.004127*nsx+0.001491*nsx*nsx} v(xdut.xfe.xr)={0.999133+0.009485*nsx+0.003332*nsx*nsx} v(xdut.ws)={0.99664+0.009178*nsx+0.003402*nsx*nsx}
.nodeset v(xdut.xfe.dm)={0.060383+0.002086*nsx+0.000947*nsx*nsx} v(xdut.xfe.dlb)={0} v(xdut.xfe.dn)={3.3+0.3*nsx} v(xdut.xfe.oc3)={3.28023+0.29865*nsx-0.00041*nsx*nsx}
.nodeset v(xdut.xfe.sr)={0.846966-0.689054*nsx-0.12743*nsx*nsx} v(xdut.xfe.rs6)={3.22763+0.29689*nsx-0.00084*nsx*nsx} v(xdut.xfe.oa3)={0.045881+0.001922*nsx+0.000819*nsx*nsx} v(xdut.xfe.oa2)={0.076742+0.003221*nsx+0.001364*nsx*nsx}
.nodeset v(xdut.xfe.k3)={0.023417+0.000989*nsx+0.000368*nsx*nsx} v(xdut.ng)={1.75931-0.077825*nsx-0.005485*nsx*nsx} v(xdut.nd)={2.38145+0.37903*nsx+0.00632*nsx*nsx} v(xdut.xfe.s2c)={3.2056+0.29405*nsx-0.00165*nsx*nsx}
.nodeset v(xdut.xfe.c2)={2.88852+0.26505*nsx-0.00912*nsx*nsx} v(xdut.xfe.ob4)={0.021123+0.000878*nsx+0.000369*nsx*nsx} v(xdut.xfe.rn)={0.405904-0.104126*nsx-0.016577*nsx*nsx} v(xdut.xfe.rg)={0.764695+0.150013*nsx+0.025282*nsx*nsx}
.nodeset v(xdut.xfe.k6)={0.052634+0.002241*nsx+0.000827*nsx*nsx} v(xdut.xfe.k5)={0.094205+0.004127*nsx+0.001491*nsx*nsx} v(xdut.xfe.op3)={3.28024+0.29865*nsx-0.00041*nsx*nsx} v(xdut.xfe.op1)={3.2211+0.294325*nsx-0.001675*nsx*nsx}
.nodeset v(xdut.xfe.ob3)={0.045944+0.001904*nsx+0.000799*nsx*nsx} v(xdut.xfe.nr)={1.78768-0.075125*nsx-0.005395*nsx*nsx} v(xdut.xfe.rs3)={3.26867+0.298715*nsx-0.000355*nsx*nsx} v(xdut.xfe.k2)={0.052635+0.002241*nsx+0.000827*nsx*nsx}
.nodeset v(xdut.xfe.oa1)={0.120466+0.005149*nsx+0.00214*nsx*nsx} v(xdut.xfe.rs1)={3.29027+0.29961*nsx-0.00011*nsx*nsx} v(xdut.xfe.rs2)={3.27987+0.299185*nsx-0.000225*nsx*nsx} v(xdut.xfe.s2b)={3.24658+0.29675*nsx-0.00091*nsx*nsx}
.nodeset v(xdut.xfe.c1)={2.88817+0.264985*nsx-0.009145*nsx*nsx} v(xdut.xfe.rgw)={0.762202+0.149709*nsx+0.025357*nsx*nsx} v(xdut.xfe.rs7)={3.20969+0.29602*nsx-0.00107*nsx*nsx} v(xdut.xfe.k7)={0.023417+0.000989*nsx+0.000368*nsx*nsx}
.nodeset v(xdut.xfe.db)={0.060309+0.002041*nsx+0.000926*nsx*nsx} v(xdut.xfe.op2)={3.25575+0.296925*nsx-0.000925*nsx*nsx} v(xdut.xmir.dumon)={3.3+0.3*nsx} v(xdut.xmir.out)={0.61672-0.007665*nsx-0.002055*nsx*nsx}
.nodeset v(xdut.xmir.d1)={0} v(xdut.xmir.d3)={3.3+0.3*nsx} v(xdut.xmir.dumonb)={0} v(xdut.xmir.k4)={0.023281+0.000998*nsx+0.000369*nsx*nsx}
.nodeset v(xdut.xmir.x2)={3.2418+0.2965*nsx-0.00099*nsx*nsx} v(xdut.xmir.k2)={0.093373+0.004175*nsx+0.001499*nsx*nsx} v(xdut.xmir.k1)={0.32446+0.008317*nsx+0.003388*nsx*nsx} v(xdut.xmir.y2)={3.2418+0.2965*nsx-0.00099*nsx*nsx}
.nodeset v(xdut.xmir.y1)={2.86609+0.263215*nsx-0.009635*nsx*nsx} v(xdut.xmir.k3)={0.052282+0.002264*nsx+0.00083*nsx*nsx} v(xdut.xmir.x1)={2.86743+0.26358*nsx-0.0096*nsx*nsx} v(xdut.xint.tail)={1.90643-0.004455*nsx-0.010585*nsx*nsx}
.nodeset v(xdut.xint.f1)={0.598433-0.078221*nsx-0.009268*nsx*nsx} v(xdut.xcmp.local)={2.41443+0.378475*nsx+0.006265*nsx*nsx} v(xdut.xcmp.tail)={1.35549-0.096115*nsx-0.011095*nsx*nsx} v(xdut.xcmp.first)={0.032028+0.005059*nsx+0.001543*nsx*nsx}
.nodeset v(xdut.xcmp.diode)={0.72408-0.069721*nsx-0.006941*nsx*nsx} v(xdut.xcmp.second)={3.3+0.3*nsx} v(xdut.xcmp.restored)={0}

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

* microcontroller side, 4 MHz
vclk0 clk 0 pulse(0 {vddd/2+1m} 6.25e-08 6.25e-08 6.25e-08 1.25e-07 2.5e-07 311)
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
tran 2n 4.2875e-05 0 5e-08
wrdata edges_0na.txt v(xdut.intenh) v(xdut.dish) v(cmp) v(xdut.int)
destroy all
alterparam sensor=1e-09
reset
tran 2n 4.2907e-05 0 5e-08
wrdata edges_1na.txt v(xdut.intenh) v(xdut.dish) v(cmp) v(xdut.int)
destroy all
.endc
.end
