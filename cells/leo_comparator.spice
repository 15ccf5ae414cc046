* leo_comparator: pmos-input two-stage comparator, restorer on vdda, level down to vddd
* cmp is high while int is above vth. keep int on gates alone, because any conductance
* there costs gain.

.subckt leo_comparator int vth cmp nbias pbias vdda vddd vss

* local pmos line. The stages' large swings kick their current sources' gates,
* so they hang on a diode of their own and keep the shared pbias quiet, which
* the front end's id sources ride on.
xfeed local nbias vss vss sg13_hv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlocal local local vdda vdda sg13_hv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* tail, 4x the 200 nA unit
xtail tail local vdda vdda sg13_hv_pmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* input pair, gm/id near 19, bulk on the tail
xinp first int tail tail sg13_hv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xinn diode vth tail tail sg13_hv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* mirror load, diode on the vth side, gm/id near 12
xmd diode diode vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmo first diode vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* second stage, same density as the mirror at 600 nA
xgain second first vss vss sg13_hv_nmos w=1.5u l=2u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xload second local vdda vdda sg13_hv_pmos w=6u l=8u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* restorer, small so second stays light
xrn restored second vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrp restored second vdda vdda sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* level down, thick oxide because the gates see vdda, wide pmos for 1.08 V at ss
xdn cmp restored vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdp cmp restored vddd vddd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire loads
cwf first vss 5f
cws second vss 5f
.ends leo_comparator
