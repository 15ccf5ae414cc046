* leo_levelup: vddd to vdda level shifter with both output phases
* the thick-oxide pull-downs see only vddd at their gates

.subckt leo_levelup in out outb vddd vdda vss

* complement on vddd, minimum length
xin inb in vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xip inb in vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* pull-downs, wide so 1.08 V on the gate beats the cross pair at 3.6 V
xna sa in vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnb sb inb vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* cross pair, long and narrow to lose the fight
xpa sa sb vdda vdda sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpb sb sa vdda vdda sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* internal wiring
cwa sa vss 3f
cwb sb vss 3f

* output inverters, 2:1 for even edges into about 50 fF
xoan out sa vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xoap out sa vdda vdda sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xobn outb sb vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xobp outb sb vdda vdda sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends leo_levelup
