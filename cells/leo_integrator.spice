* leo_integrator: 50 pF cap_cmim, reset switch and the dummy-node follower
* fb is the follower's feedback gate. The top level joins it to dum; it stays a
* separate port so that the follower's loop can be broken there with its loading.

.subckt leo_integrator int dum fb vrst rst rstb pbias vdda vss

* 183 um square, 1.5 fF/um2
xcint int vss cap_cmim w=182.6u l=182.6u

* reset switch, about 3 kohm, so 16 clocks are over ten time constants
xrn int rst vrst vss sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrp int rstb vrst vdda sg13_hv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* follower, pmos pair for the 0.75 V input, the tail sets how much dum can sink
xt1 tail pbias vdda vdda sg13_hv_pmos w=12u l=8u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xi1 f1 vrst tail vdda sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xi2 dum fb tail vdda sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xl1 f1 f1 vss vss sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xl2 dum f1 vss vss sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wiring
cwi int vss 50f
cwd dum vss 20f
.ends leo_integrator
