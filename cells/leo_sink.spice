* leo_sink: reference diode and the discharge sink, steered between int and dum
* three stacked l=10u devices make each side one l=30u composite, because the
* 1:1 ratio carries the whole gain and one l=10u device mismatches by about 1%
* the sink runs all the time and only its drain is switched, so ncas and iref
* never see the discharge start and the comparator's bias stays quiet

.subckt leo_sink iref int dum dis disb ncas vdda vss

* reference side, low-voltage cascode so both sides see the same vds
xcr iref ncas a1 vss sg13_hv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xd1 a1 iref a2 vss sg13_hv_nmos w=8u l=10u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xd2 a2 iref a3 vss sg13_hv_nmos w=8u l=10u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xd3 a3 iref vss vss sg13_hv_nmos w=8u l=10u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* output side
xco drain ncas b1 vss sg13_hv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xs1 b1 iref b2 vss sg13_hv_nmos w=8u l=10u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xs2 b2 iref b3 vss sg13_hv_nmos w=8u l=10u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xs3 b3 iref vss vss sg13_hv_nmos w=8u l=10u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* steering to the integrator, transmission gate for int up to 2.3 V
xsin drain ion int vss sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsip drain ionb int vdda sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* steering to the dummy node
xsdn drain don dum vss sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsdp drain donb dum vdda sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* drivers, each switch slow to close and fast to open, so both changes are
* break-before-make; an overlap would join int to dum. The long device sets
* the slow edge. The l=30u pull-downs close the pmos switches and must outlast
* the level shifter's complement, which lags by about 1.2 ns. The drawn lanes
* slow these edges further, so the gap is near 1.5 ns here and 4.5 to 7 ns extracted.
xion ion disb vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xiop ion disb vdda vdda sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xibn ionb dis vss vss sg13_hv_nmos w=0.5u l=30u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xibp ionb dis vdda vdda sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdon don dis vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdop don dis vdda vdda sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdbn donb disb vss vss sg13_hv_nmos w=0.5u l=30u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdbp donb disb vdda vdda sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends leo_sink
