* leo_frontend: diode-pair electrode bias and regulated common-gate input
* ng is the ota output and mg the gate of mi. The top level joins them; they
* stay separate ports so that the loop can be broken there with its loading.

.subckt leo_frontend we re ng mg nd nbias pbias ncas pcas vdda vss

* id source of d1, 2x2 units with an l=1u cascode, together the pbias diode's
* 8u/32u composite; its current noise moves d1's vgs, so the area is kept large
xs1a s1 pbias vdda vdda sg13_hv_pmos w=4u l=16u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs1b s1 pbias vdda vdda sg13_hv_pmos w=4u l=16u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs1c c1 pbias s1 vdda sg13_hv_pmos w=4u l=16u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs1d c1 pbias s1 vdda sg13_hv_pmos w=4u l=16u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xc1 nr pcas c1 vdda sg13_hv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* id source of d2, a copy of the pbias diode's composite
* d2's current flows into we and reaches the mirror, so the cascode is kept
* on both sources to hold supply ripple out of it.
xs2a s2a pbias vdda vdda sg13_hv_pmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xs2b s2b pbias s2a vdda sg13_hv_pmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xs2c s2c pbias s2b vdda sg13_hv_pmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xs2d c2 pbias s2c vdda sg13_hv_pmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xc2 ns pcas c2 vdda sg13_hv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* bias diodes
* noise on either gate reaches we and drives current through the double layer,
* so both are scaled up in area at the w/l that sets the bias
* d1 narrow and long, gm/id near 8, 245 um2 against its flicker noise
xd1 nr nr re vss sg13_hv_nmos w=5.1u l=48u as=1.734p ad=1.734p ps=10.88u pd=10.88u
* d2 wide, gm/id near 27, 320 um2; its gate is the loop's second pole
xd2 ns ns we vss sg13_hv_nmos w=40u l=8u as=13.6p ad=13.6p ps=80.68u pd=80.68u

* sink of 2 id on we, two copies of the nbias diode's composite
* Its mismatch against the d2 source sets the zero-input residue, which the
* long setting counts 16 times over, so each string has the diode's 115 um2.
xk1 we nbias k1 vss sg13_hv_nmos w=3.6u l=8u as=1.224p ad=1.224p ps=7.88u pd=7.88u
xk2 k1 nbias k2 vss sg13_hv_nmos w=3.6u l=8u as=1.224p ad=1.224p ps=7.88u pd=7.88u
xk3 k2 nbias k3 vss sg13_hv_nmos w=3.6u l=8u as=1.224p ad=1.224p ps=7.88u pd=7.88u
xk4 k3 nbias vss vss sg13_hv_nmos w=3.6u l=8u as=1.224p ad=1.224p ps=7.88u pd=7.88u
xk5 we nbias k5 vss sg13_hv_nmos w=3.6u l=8u as=1.224p ad=1.224p ps=7.88u pd=7.88u
xk6 k5 nbias k6 vss sg13_hv_nmos w=3.6u l=8u as=1.224p ad=1.224p ps=7.88u pd=7.88u
xk7 k6 nbias k7 vss sg13_hv_nmos w=3.6u l=8u as=1.224p ad=1.224p ps=7.88u pd=7.88u
xk8 k7 nbias vss vss sg13_hv_nmos w=3.6u l=8u as=1.224p ad=1.224p ps=7.88u pd=7.88u

* ota tail, 3 nbias units
xt1 tail nbias vss vss sg13_hv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xt2 tail nbias vss vss sg13_hv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xt3 tail nbias vss vss sg13_hv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* input pair, gm/id near 21, 360 um2 a side against flicker noise
xm1 od nr tail vss sg13_hv_nmos w=30u l=12u as=10.2p ad=10.2p ps=60.68u pd=60.68u
xm2 ng ns tail vss sg13_hv_nmos w=30u l=12u as=10.2p ad=10.2p ps=60.68u pd=60.68u

* mirror load, gm/id near 7, 96 um2; larger loads lower the od pole and the phase margin
xl1 od od vdda vdda sg13_hv_pmos w=6u l=16u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xl2 ng od vdda vdda sg13_hv_pmos w=6u l=16u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* common-gate input, weak inversion up to 950 nA
xmi nd mg we vss sg13_hv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u
.ends leo_frontend
