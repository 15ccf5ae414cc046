* leo_bias: gate lines mirrored from the reference diode of leo_sink
*
* nbias: sg13_hv_nmos l=8u, 200 nA for every 1 um of width
* pbias: sg13_hv_pmos l=8u, source on vdda, 200 nA for every 2 um of width
* ncas:  cascode gate for sg13_hv_nmos l=1u, 4 um of width per 200 nA
* pcas:  cascode gate for sg13_hv_pmos l=1u, 6 um of width per 200 nA

.subckt leo_bias nref nbias pbias ncas pcas vdda vss

* 200 nA from the reference, one fifth of the sink's composite width
xr1 pbias nref r1 vss sg13_hv_nmos w=1.72u l=10u as=0.585p ad=0.585p ps=4.12u pd=4.12u
xr2 r1 nref r2 vss sg13_hv_nmos w=1.72u l=10u as=0.585p ad=0.585p ps=4.12u pd=4.12u
xr3 r2 nref vss vss sg13_hv_nmos w=1.72u l=10u as=0.585p ad=0.585p ps=4.12u pd=4.12u

* pmos line, gm/id near 7.5, four in series as one w=2u l=8u device
* every nmos and pmos consumer shares these diodes' mismatch, so they are large
xpd1 pbias pbias pd1 vdda sg13_hv_pmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpd2 pd1 pbias pd2 vdda sg13_hv_pmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpd3 pd2 pbias pd3 vdda sg13_hv_pmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpd4 pd3 pbias vdda vdda sg13_hv_pmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* nmos line, gm/id near 9, four in series as one w=1u l=8u device
* its feed is a copy of the pbias composite, because its error moves every nmos consumer
xp1a p1a pbias vdda vdda sg13_hv_pmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xp1b p1b pbias p1a vdda sg13_hv_pmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xp1c p1c pbias p1b vdda sg13_hv_pmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xp1d nbias pbias p1c vdda sg13_hv_pmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xnd1 nbias nbias nd1 vss sg13_hv_nmos w=3.6u l=8u as=1.224p ad=1.224p ps=7.88u pd=7.88u
xnd2 nd1 nbias nd2 vss sg13_hv_nmos w=3.6u l=8u as=1.224p ad=1.224p ps=7.88u pd=7.88u
xnd3 nd2 nbias nd3 vss sg13_hv_nmos w=3.6u l=8u as=1.224p ad=1.224p ps=7.88u pd=7.88u
xnd4 nd3 nbias vss vss sg13_hv_nmos w=3.6u l=8u as=1.224p ad=1.224p ps=7.88u pd=7.88u

* ncas: narrow diode sits about 0.3 V above an l=1u cascode's vgs
xp2 ncas pbias vdda vdda sg13_hv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnc ncas ncas vss vss sg13_hv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* pcas: narrow pmos diode, same idea from the top
xn2 pcas nbias vss vss sg13_hv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpc pcas pcas vdda vdda sg13_hv_pmos w=0.4u l=10u as=0.136p ad=0.136p ps=1.48u pd=1.48u

* line wiring to the far blocks
cwn nbias vss 30f
cwp pbias vdda 30f
cwnc ncas vss 30f
cwpc pcas vdda 30f
.ends leo_bias
