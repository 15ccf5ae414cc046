* leo_poweron: vdda level detector with hysteresis
* A third of vdda, from a string of pmos diodes, is held against the vgs of an
* nmos run at a current from a self-biased reference, so por falls near 2.6 V at
* typ and rises again about 150 mV lower.

.subckt leo_poweron vdda por vss

* divider, three pmos diodes each in its own well so that t1 is a third of vdda
* One long device each, 0.5 to 1.5 nA at release and 4 to 6 nA at 3.6 V. A string
* of shorter devices left inner nodes that stalled the time step.
xd3 t2 t2 vdda vdda sg13_hv_pmos w=0.3u l=300u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xd2 t1 t1 t2 t2 sg13_hv_pmos w=0.3u l=300u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xd1 st st t1 t1 sg13_hv_pmos w=0.3u l=300u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* reference current, about 4.5 nA at release
* xp2 has four times xp1's width, so xr carries nUT ln 4 (about 60 mV) and the
* current is that over xr's triode resistance, near 13 Mohm with its gate on vss.
xp1 pg pg vdda vdda sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xr sr vss vdda vdda sg13_hv_pmos w=0.3u l=320u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp2a ng pg sr sr sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp2b ng pg sr sr sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp2c ng pg sr sr sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp2d ng pg sr sr sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnb ng ng vss vss sg13_hv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xna pg ng vss vss sg13_hv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* start-up
* The divider's current returns through st. Once the reference runs, xk sinks it
* with st a few millivolts above vss; while the reference is off, st rises and xs
* pulls pg down. xcs lifts st with vdda on a ramp, so the reference starts near 0.7 V.
xk st ng vss vss sg13_hv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xs pg st vss vss sg13_hv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcs vdda st vdda vdda sg13_hv_pmos w=5u l=5u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* comparator, the reference current against an nmos with its gate on t1
* xn1 to xn5 in moderate inversion at release, where their vgs moves least with
* temperature; xh shorts xn1, near a quarter of the string, once rdy is high,
* which gives the hysteresis. xe passes the comparator's current only while the
* reference runs, and xca holds a up on a ramp.
xp3 a pg vdda vdda sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn1 n1 t1 a vss sg13_hv_nmos w=0.3u l=42u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn2 n2 t1 n1 vss sg13_hv_nmos w=0.3u l=34u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn3 n3 t1 n2 vss sg13_hv_nmos w=0.3u l=34u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn4 n4 t1 n3 vss sg13_hv_nmos w=0.3u l=34u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn5 ne t1 n4 vss sg13_hv_nmos w=0.3u l=34u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xh a rdy n1 vss sg13_hv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xe ne ng vss vss sg13_hv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xca vdda a vdda vdda sg13_hv_pmos w=3u l=3u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* reference check
* rf is high until the reference carries a quarter of its current, and xoff then
* holds a low, so por rises only once the reference runs (near 0.9 V at slow).
* Without it a large gmin in the solver starves the reference while xp3 still
* pulls a up, and por rose and fell again on the way to the operating point.
xfp rf pg vdda vdda sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfn rf ng vss vss sg13_hv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoff a rf vss vss sg13_hv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* output, the first inverter long so that a's slow edge draws little
* por is high while vdda is low; rdy is its inverse, for xh alone
xi1n b a vss vss sg13_hv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xi1p b a vdda vdda sg13_hv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xi2n por b vss vss sg13_hv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xi2p por b vdda vdda sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xi3n rdy por vss vss sg13_hv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xi3p rdy por vdda vdda sg13_hv_pmos w=0.6u l=1u as=0.204p ad=0.204p ps=1.88u pd=1.88u

.ends leo_poweron
