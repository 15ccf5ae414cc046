* leo_sink: reference diode and the switched cascode discharge sink
* three stacked l=10u devices make each side one l=30u composite, because the
* 1:1 ratio carries the whole gain and one l=10u device mismatches by about 1%

.subckt leo_sink iref int dis disb ncas vdda vss

* reference side, low-voltage cascode so both sides see the same vds
xcr iref ncas a1 vss sg13_hv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xd1 a1 iref a2 vss sg13_hv_nmos w=8u l=10u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xd2 a2 iref a3 vss sg13_hv_nmos w=8u l=10u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xd3 a3 iref vss vss sg13_hv_nmos w=8u l=10u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* output side
xco int casg b1 vss sg13_hv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xs1 b1 iref b2 vss sg13_hv_nmos w=8u l=10u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xs2 b2 iref b3 vss sg13_hv_nmos w=8u l=10u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xs3 b3 iref vss vss sg13_hv_nmos w=8u l=10u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* cascode gate switch, off pulls the gate to ground so int sees an off device
xon ncas dis casg vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xof casg disb vss vss sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reference wiring
cwr iref vss 50f
.ends leo_sink
