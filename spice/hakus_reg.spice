.subckt hakus_reg VSTORE VREF T_REG PB VSS

* junctions: as=ad=w*0.29u, ps=pd=2*(w+0.29u)

* ota tail, two bias units
XM1 tail PB VSTORE VSTORE sg13_lv_pmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u ; bias unit, 20 nA
XM2 tail PB VSTORE VSTORE sg13_lv_pmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u ; bias unit, 20 nA

* input pair in its own n-well on the tail
XM3 gate VREF tail tail sg13_lv_pmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u ; weak inversion, 1 mV offset sigma
XM4 mirror T_REG tail tail sg13_lv_pmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u

* mirror load
XM5 mirror mirror VSS VSS sg13_lv_nmos w=1u l=8u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; long and narrow, saturated at ff_70C
XM6 gate mirror VSS VSS sg13_lv_nmos w=1u l=8u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* miller capacitor
XC1 VSTORE gate cap_cmim w=36.5u l=36.5u ; 2 pF, crossover at half the storage pole

* shunt
XM7 VSTORE gate VSS VSS sg13_lv_nmos w=10u l=0.13u as=2.9p ad=2.9p ps=20.6u pd=20.6u ; four fingers, 1 mA at 0.65 V ss_0C
XM8 VSTORE gate VSS VSS sg13_lv_nmos w=10u l=0.13u as=2.9p ad=2.9p ps=20.6u pd=20.6u ; minimum l leaks least here
XM9 VSTORE gate VSS VSS sg13_lv_nmos w=10u l=0.13u as=2.9p ad=2.9p ps=20.6u pd=20.6u
XM10 VSTORE gate VSS VSS sg13_lv_nmos w=10u l=0.13u as=2.9p ad=2.9p ps=20.6u pd=20.6u

* weak pull-down
* About 5 nA from four bias units in series is mirrored onto the gate, so the
* shunt stays off while the ota is starved. The same copy on the mirror node
* keeps the ota free of systematic offset.
XM11 weak1 PB VSTORE VSTORE sg13_lv_pmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u ; bias unit
XM20 weak2 PB weak1 VSTORE sg13_lv_pmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XM21 weak3 PB weak2 VSTORE sg13_lv_pmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XM22 weak PB weak3 VSTORE sg13_lv_pmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XM23 weak weak VSS VSS sg13_lv_nmos w=1u l=8u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM24 gate weak VSS VSS sg13_lv_nmos w=1u l=8u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; pull-down
XM25 mirror weak VSS VSS sg13_lv_nmos w=1u l=8u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; offset match

* charging hold
* While the storage node charges, the miller capacitor drives its current into
* the shunt gate. A capacitor of a quarter of its size feeds a 1:8 mirror that
* sinks twice that current from the gate, with no bias. A small copy of the
* shunt steals the mirror's input once the gate nears threshold, so the hold
* lets go when the ota pulls the gate up near regulation. The limiter lets a
* strong field, with a far steeper rise, pass straight through to the shunt.
XC2 VSTORE sense cap_cmim w=18.2u l=18.2u ; 0.5 pF
XM12 sense sense VSS VSS sg13_lv_nmos w=0.5u l=8u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; mirror input, long against leakage at ff_70C
XM13 gate sense stack VSS sg13_lv_nmos w=0.5u l=8u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; eight copies
XM14 gate sense stack VSS sg13_lv_nmos w=0.5u l=8u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM15 gate sense stack VSS sg13_lv_nmos w=0.5u l=8u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM16 gate sense stack VSS sg13_lv_nmos w=0.5u l=8u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM17 gate sense stack VSS sg13_lv_nmos w=0.5u l=8u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM18 gate sense stack VSS sg13_lv_nmos w=0.5u l=8u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM26 gate sense stack VSS sg13_lv_nmos w=0.5u l=8u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM27 gate sense stack VSS sg13_lv_nmos w=0.5u l=8u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM30 stack sense limit VSS sg13_lv_nmos w=8u l=2u as=2.32p ad=2.32p ps=16.58u pd=16.58u ; stack, cuts the copies' leakage
XM19 limit VREF VSS VSS sg13_lv_nmos w=1u l=5u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; limiter on the reference, needs no bias
XM28 sense gate VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u ; release, 1/20 of the shunt
.ends hakus_reg
