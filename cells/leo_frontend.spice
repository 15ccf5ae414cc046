* leo_frontend: filtered diode-pair reference and regulated common-gate input
* The reference diodes sit outside the loop. Their difference appears on xr,
* which the pseudo-resistor and the filter capacitor (leo_filter, on xf) low-pass
* below 0.03 Hz, and the ota holds we on xf. ng is the follower's output and mg
* the gate of mi; the top level joins them, and loop_ac breaks the loop there.

.subckt leo_frontend we re xf ng mg nd nbias pbias pcas por vdda vss

* id sources, both into nr, so d1 and d2 each carry id once the xr sink takes its share
xs1a s1 pbias vdda vdda sg13_hv_pmos w=4u l=16u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs1b s1 pbias vdda vdda sg13_hv_pmos w=4u l=16u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs1c c1 pbias s1 vdda sg13_hv_pmos w=4u l=16u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs1d c1 pbias s1 vdda sg13_hv_pmos w=4u l=16u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xc1 nr pcas c1 vdda sg13_hv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xs2a s2a pbias vdda vdda sg13_hv_pmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xs2b s2b pbias s2a vdda sg13_hv_pmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xs2c s2c pbias s2b vdda sg13_hv_pmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xs2d c2 pbias s2c vdda sg13_hv_pmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xc2 nr pcas c2 vdda sg13_hv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* bias diodes, d1 narrow and long near gm/id 8, d2 wide near gm/id 27
* xr less re is their vgs difference, which follows mobility more than threshold
xd1 nr nr re vss sg13_hv_nmos w=5.1u l=48u as=1.734p ad=1.734p ps=10.88u pd=10.88u
xd2 nr nr xr vss sg13_hv_nmos w=40u l=8u as=13.6p ad=13.6p ps=80.68u pd=80.68u

* d2's sink on xr, the nbias diode's composite
xk1 xr nbias k1 vss sg13_hv_nmos w=3.6u l=8u as=1.224p ad=1.224p ps=7.88u pd=7.88u
xk2 k1 nbias k2 vss sg13_hv_nmos w=3.6u l=8u as=1.224p ad=1.224p ps=7.88u pd=7.88u
xk3 k2 nbias k3 vss sg13_hv_nmos w=3.6u l=8u as=1.224p ad=1.224p ps=7.88u pd=7.88u
xk4 k3 nbias vss vss sg13_hv_nmos w=3.6u l=8u as=1.224p ad=1.224p ps=7.88u pd=7.88u

* mi's standing current ib on we; the mirror's 0.9 ib cancel sink matches it,
* and the long setting counts their mismatch 16 times over, so each has 115 um2
xk5 we nbias k5 vss sg13_hv_nmos w=3.6u l=8u as=1.224p ad=1.224p ps=7.88u pd=7.88u
xk6 k5 nbias k6 vss sg13_hv_nmos w=3.6u l=8u as=1.224p ad=1.224p ps=7.88u pd=7.88u
xk7 k6 nbias k7 vss sg13_hv_nmos w=3.6u l=8u as=1.224p ad=1.224p ps=7.88u pd=7.88u
xk8 k7 nbias vss vss sg13_hv_nmos w=3.6u l=8u as=1.224p ad=1.224p ps=7.88u pd=7.88u

* pseudo-resistor, two pmos at zero vds in weak inversion, about 2e11 ohm together
* Each gate sits a replica's vsg below one end, xr for xrf and we (held on xf) for
* xrw, so the pair conducts exponentially as xf leaves xr either way and its
* value tracks ut over the replica current rather than moving by decades with corner.
xrf xf rg xr xr sg13_hv_pmos w=0.3u l=20u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrw xf rgw xr xr sg13_hv_pmos w=0.3u l=20u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* replicas, 9 pA each
xrr rg rg xr xr sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xrv rgw rgw we we sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xrm rg rn vss vss sg13_hv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrn rgw rn vss vss sg13_hv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* replica line, 3 nA from pbias through a 0.3/80 stack, mirrored in weak inversion
xrs1 rs1 pbias vdda vdda sg13_hv_pmos w=0.3u l=8u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrs2 rs2 pbias rs1 vdda sg13_hv_pmos w=0.3u l=8u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrs3 rs3 pbias rs2 vdda sg13_hv_pmos w=0.3u l=8u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrs4 rs4 pbias rs3 vdda sg13_hv_pmos w=0.3u l=8u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrs5 rs5 pbias rs4 vdda sg13_hv_pmos w=0.3u l=8u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrs6 rs6 pbias rs5 vdda sg13_hv_pmos w=0.3u l=8u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrs7 rs7 pbias rs6 vdda sg13_hv_pmos w=0.3u l=8u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrs8 rs8 pbias rs7 vdda sg13_hv_pmos w=0.3u l=8u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrs9 rs9 pbias rs8 vdda sg13_hv_pmos w=0.3u l=8u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrs10 rn pbias rs9 vdda sg13_hv_pmos w=0.3u l=8u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrd rn rn vss vss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* bypass across the pseudo-resistor, closed from power-up until the delay ends
* A pmos in an nwell on xr leaves xf no junction to the substrate. The dummy on xf
* takes back the channel charge as the switch opens.
xbs xr byp xf xr sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbd xf bypb xf xr sg13_hv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* power-on delay, 0.8 pF held at vss while the detector's por is high, then charged
* by a copy of the replica line's current, so the bypass opens 11 to 14 ms after
* a fast supply ramp, once the slow loop has charged the double layer at MI's
* ceiling of about 2.5 uA, and 10 to 13 ms after the end of a 100 ms ramp
* Every node of the delay sits on the open side when the operating point's gmin
* steps start, so the delay itself never takes the solver through a closed bypass.
xcd vss dly vss vss sg13_hv_nmos w=16u l=10u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xq qd rn vss vss sg13_hv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xqd qd qd vdda vdda sg13_hv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xqm dly qd vdda vdda sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* slope hold
* While vdda rises faster than about 10 V/s, xss's charging current, eight times
* over in xsh, outweighs xqh, and xsr keeps the delay reset until the bypass has
* opened, so on a slow supply ramp the delay counts from the ramp's end. RE still
* ramps with the supply, and xf follows it only in part once the bypass is open.
* Reset, not a subtracted current, so the diode's slow tail after a fast ramp
* adds only about 2 ms.
xss vdda slp vdda vdda sg13_hv_pmos w=20u l=14u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xsd slp slp vss vss sg13_hv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsh sh slp vss vss sg13_hv_nmos w=2.4u l=4u as=0.816p ad=0.816p ps=5.68u pd=5.68u
xqh sh qd vdda vdda sg13_hv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhn shb sh vss vss sg13_hv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhp shb sh vdda vdda sg13_hv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsr dly shb sr vss sg13_hv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xse sr bypb vss vss sg13_hv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* hold, three times as strong as xdl
xdh dly por vss vss sg13_hv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* latch, so the bypass snaps open and stays open against any kick
* The extracted lanes of byp and dn couple dly by a few millivolts as the bypass
* opens, which without it made the delay's end ring.
xdl dly bypb vdda vdda sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* delay inverters, the first two long so that the slow ramp through their threshold draws little
xi0n dlb dly vss vss sg13_hv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xi0p dlb dly vdda vdda sg13_hv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xi1n dn dlb vss vss sg13_hv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xi1p dn dlb vdda vdda sg13_hv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xi2n bypb dn vss vss sg13_hv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xi2p bypb dn vdda vdda sg13_hv_pmos w=0.6u l=1u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xi3n byp bypb vss vss sg13_hv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xi3p byp bypb vdda vdda sg13_hv_pmos w=0.6u l=1u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* ota tails, 8 uA from pbias and about 6.5 uA into nbias; the rest runs in the
* output mirror, so its diode never starves over the two lines' tracking
xtp1 sp pbias vdda vdda sg13_hv_pmos w=10u l=8u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xtp2 sp pbias vdda vdda sg13_hv_pmos w=10u l=8u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xtp3 sp pbias vdda vdda sg13_hv_pmos w=10u l=8u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xtp4 sp pbias vdda vdda sg13_hv_pmos w=10u l=8u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xtp5 sp pbias vdda vdda sg13_hv_pmos w=10u l=8u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xtp6 sp pbias vdda vdda sg13_hv_pmos w=10u l=8u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xtp7 sp pbias vdda vdda sg13_hv_pmos w=10u l=8u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xtp8 sp pbias vdda vdda sg13_hv_pmos w=10u l=8u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xtn1 sn nbias vss vss sg13_hv_nmos w=5u l=8u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xtn2 sn nbias vss vss sg13_hv_nmos w=5u l=8u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xtn3 sn nbias vss vss sg13_hv_nmos w=5u l=8u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xtn4 sn nbias vss vss sg13_hv_nmos w=5u l=8u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xtn5 sn nbias vss vss sg13_hv_nmos w=5u l=8u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xtn6 sn nbias vss vss sg13_hv_nmos w=5u l=8u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* current-reuse input, each branch's current through a pmos and an nmos on the
* same gate, so gm is near twice that of a simple pair; pmos near gm/id 20, nmos near 23,
* 4160 um2 of gate a side against flicker noise
xpa1 oa xf sp sp sg13_hv_pmos w=40u l=4u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xpa2 oa xf sp sp sg13_hv_pmos w=40u l=4u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xpa3 oa xf sp sp sg13_hv_pmos w=40u l=4u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xpa4 oa xf sp sp sg13_hv_pmos w=40u l=4u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xpa5 oa xf sp sp sg13_hv_pmos w=40u l=4u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xpa6 oa xf sp sp sg13_hv_pmos w=40u l=4u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xpa7 oa xf sp sp sg13_hv_pmos w=40u l=4u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xpa8 oa xf sp sp sg13_hv_pmos w=40u l=4u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xpa9 oa xf sp sp sg13_hv_pmos w=40u l=4u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xpa10 oa xf sp sp sg13_hv_pmos w=40u l=4u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xpb1 ob we sp sp sg13_hv_pmos w=40u l=4u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xpb2 ob we sp sp sg13_hv_pmos w=40u l=4u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xpb3 ob we sp sp sg13_hv_pmos w=40u l=4u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xpb4 ob we sp sp sg13_hv_pmos w=40u l=4u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xpb5 ob we sp sp sg13_hv_pmos w=40u l=4u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xpb6 ob we sp sp sg13_hv_pmos w=40u l=4u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xpb7 ob we sp sp sg13_hv_pmos w=40u l=4u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xpb8 ob we sp sp sg13_hv_pmos w=40u l=4u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xpb9 ob we sp sp sg13_hv_pmos w=40u l=4u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xpb10 ob we sp sp sg13_hv_pmos w=40u l=4u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xna1 oa xf sn vss sg13_hv_nmos w=40u l=8u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xna2 oa xf sn vss sg13_hv_nmos w=40u l=8u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xna3 oa xf sn vss sg13_hv_nmos w=40u l=8u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xna4 oa xf sn vss sg13_hv_nmos w=40u l=8u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xna5 oa xf sn vss sg13_hv_nmos w=40u l=8u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xna6 oa xf sn vss sg13_hv_nmos w=40u l=8u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xna7 oa xf sn vss sg13_hv_nmos w=40u l=8u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xna8 oa xf sn vss sg13_hv_nmos w=40u l=8u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xnb1 ob we sn vss sg13_hv_nmos w=40u l=8u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xnb2 ob we sn vss sg13_hv_nmos w=40u l=8u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xnb3 ob we sn vss sg13_hv_nmos w=40u l=8u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xnb4 ob we sn vss sg13_hv_nmos w=40u l=8u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xnb5 ob we sn vss sg13_hv_nmos w=40u l=8u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xnb6 ob we sn vss sg13_hv_nmos w=40u l=8u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xnb7 ob we sn vss sg13_hv_nmos w=40u l=8u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xnb8 ob we sn vss sg13_hv_nmos w=40u l=8u as=13.6p ad=13.6p ps=80.68u pd=80.68u

* branch loads, each branch's net current into its own diode, long so that
* oa and ob sit above sn
xdm1 oa oa dm vss sg13_hv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdm2 dm oa vss vss sg13_hv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdb1 ob ob db vss sg13_hv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdb2 db ob vss vss sg13_hv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* each branch copied at about 1:40 onto oc, so the compensation sees a fortieth of
* the pairs' transconductance while their noise stays as it is
xoa1 oc oa oa1 vss sg13_hv_nmos w=0.6u l=20u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xoa2 oa1 oa oa2 vss sg13_hv_nmos w=0.6u l=20u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xoa3 oa2 oa oa3 vss sg13_hv_nmos w=0.6u l=20u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xoa4 oa3 oa oa4 vss sg13_hv_nmos w=0.6u l=20u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xoa5 oa4 oa vss vss sg13_hv_nmos w=0.6u l=20u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xob1 op ob ob1 vss sg13_hv_nmos w=0.6u l=20u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xob2 ob1 ob ob2 vss sg13_hv_nmos w=0.6u l=20u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xob3 ob2 ob ob3 vss sg13_hv_nmos w=0.6u l=20u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xob4 ob3 ob ob4 vss sg13_hv_nmos w=0.6u l=20u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xob5 ob4 ob vss vss sg13_hv_nmos w=0.6u l=20u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* ob's copy turned up into oc, four in series a side against flicker and
* offset at about 20 nA, small enough that op's pole stays near 200 kHz
xop1 op op op1 vdda sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xop2 op1 op op2 vdda sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xop3 op2 op op3 vdda sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xop4 op3 op vdda vdda sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoc1 oc op oc1 vdda sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoc2 oc1 op oc2 vdda sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoc3 oc2 op oc3 vdda sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoc4 oc3 op vdda vdda sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* dominant pole on oc, near 25 kHz with the copies' 4 uS; pmos gates in strong
* inversion to vdda, 3.6 pF each, each short enough to sit between two tap columns
xcm1 vdda oc vdda vdda sg13_hv_pmos w=50u l=16u as=17p ad=17p ps=100.68u pd=100.68u
xcm2 vdda oc vdda vdda sg13_hv_pmos w=50u l=16u as=17p ad=17p ps=100.68u pd=100.68u
xcm3 vdda oc vdda vdda sg13_hv_pmos w=50u l=16u as=17p ad=17p ps=100.68u pd=100.68u
xcm4 vdda oc vdda vdda sg13_hv_pmos w=50u l=16u as=17p ad=17p ps=100.68u pd=100.68u
xcm5 vdda oc vdda vdda sg13_hv_pmos w=50u l=16u as=17p ad=17p ps=100.68u pd=100.68u
xcm6 vdda oc vdda vdda sg13_hv_pmos w=50u l=16u as=17p ad=17p ps=100.68u pd=100.68u
xcm7 vdda oc vdda vdda sg13_hv_pmos w=50u l=16u as=17p ad=17p ps=100.68u pd=100.68u

* output clamps, off while oc sits 0.1 to 0.2 V above ws as the loop holds
* Each conducts once oc is more than a body-lifted threshold from ws, so the slow
* ota never winds up to a rail while the electrode charges or catches up with a
* step, and recovers in about a millisecond instead of seven.
xlu oc oc we vss sg13_hv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xld we we oc vss sg13_hv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* follower lifts oc by a pmos vsg to mi's gate, 0.3 uA
xfs ng pbias vdda vdda sg13_hv_pmos w=3u l=8u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xfo vss oc ng ng sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* common-gate input, weak inversion up to 950 nA
xmi nd mg we vss sg13_hv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u
.ends leo_frontend
