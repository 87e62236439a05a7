.subckt hakus_sw VSTORE EN VOUT VSS
* junctions of one finger: as=ad=w*0.29u, ps=pd=2*(w+0.29u)

* driver
XM1 gate EN VSTORE VSTORE sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; turns the switch off within tens of ns
XM2 gate EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; turns the switch on
XC1 VSTORE gate cap_cmim w=5u l=5u ; gate follows a fast rise

* switch
XM4 VOUT gate VSTORE VSTORE sg13_lv_pmos w=25u l=0.13u as=7.25p ad=7.25p ps=50.58u pd=50.58u ; three of these, under 25 mV at 100 uA, 0.86 V, ss
XM5 VOUT gate VSTORE VSTORE sg13_lv_pmos w=25u l=0.13u as=7.25p ad=7.25p ps=50.58u pd=50.58u
XM6 VOUT gate VSTORE VSTORE sg13_lv_pmos w=25u l=0.13u as=7.25p ad=7.25p ps=50.58u pd=50.58u

* wire loads until drawn
* floor plan: 30 x 80 um at the output pad, gate line across the three switches
CW1 gate VSS 8f
CW2 EN VSS 2f
CW3 VOUT VSS 15f
.ends hakus_sw
