* leo_mirror: cascoded 1:1 copy of the input current, cancel sink and steering

.subckt leo_mirror nd int dum inten intenb nbias ncas pcas vdda vss

* input side, low-voltage cascode, two l=10u in series for 80 um2 a side
xma1 x1 nd x2 vdda sg13_hv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xma2 x2 nd vdda vdda sg13_hv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xca nd pcas x1 vdda sg13_hv_pmos w=12u l=1u as=4.08p ad=4.08p ps=24.68u pd=24.68u

* output side, same devices
xmb1 y1 nd y2 vdda sg13_hv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmb2 y2 nd vdda vdda sg13_hv_pmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcb out pcas y1 vdda sg13_hv_pmos w=12u l=1u as=4.08p ad=4.08p ps=24.68u pd=24.68u

* cancel sink, 0.9 of the bias diode's composite
xk1 k1 nbias k2 vss sg13_hv_nmos w=3.24u l=8u as=1.102p ad=1.102p ps=7.16u pd=7.16u
xk2 k2 nbias k3 vss sg13_hv_nmos w=3.24u l=8u as=1.102p ad=1.102p ps=7.16u pd=7.16u
xk3 k3 nbias k4 vss sg13_hv_nmos w=3.24u l=8u as=1.102p ad=1.102p ps=7.16u pd=7.16u
xk4 k4 nbias vss vss sg13_hv_nmos w=3.24u l=8u as=1.102p ad=1.102p ps=7.16u pd=7.16u
xkc out ncas k1 vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* steering to the integrator
xsin out inten int vss sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsip out intenb int vdda sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* steering to the dummy
xsdn out dumon dum vss sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsdp out dumonb dum vdda sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* dummy switch lags the integrator switch in both directions, which makes
* the change into int make-before-break and the change out of it break-before-make;
* the long devices slow the edges that turn the dummy switch on, which set the gap
xd1n d1 intenb vss vss sg13_hv_nmos w=0.5u l=6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd1p d1 intenb vdda vdda sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd2n dumon d1 vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd2p dumon d1 vdda vdda sg13_hv_pmos w=0.5u l=6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd3n d3 inten vss vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd3p d3 inten vdda vdda sg13_hv_pmos w=0.5u l=6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd4n dumonb d3 vss vss sg13_hv_nmos w=0.5u l=6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd4p dumonb d3 vdda vdda sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends leo_mirror
