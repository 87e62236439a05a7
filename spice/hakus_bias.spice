.subckt hakus_bias VSTORE PB NB VSS

* junctions: as=ad=w*0.29u, ps=pd=2*(w+0.29u)
* unit copies of 20 nA at tt: pmos w=4u l=4u from VSTORE with gate PB,
* nmos w=4u l=4u to VSS with gate NB

* pmos mirror
XM1 PB PB VSTORE VSTORE sg13_lv_pmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u ; unit, deep weak inversion at 20 nA
XM2 NB PB VSTORE VSTORE sg13_lv_pmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u ; unit

* nmos pair, 8 to 1
XM3 NB NB VSS VSS sg13_lv_nmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u ; unit, long for low dibl
XM4 PB NB source VSS sg13_lv_nmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u ; eight units, n vt ln 8 across the resistor
XM5 PB NB source VSS sg13_lv_nmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XM6 PB NB source VSS sg13_lv_nmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XM7 PB NB source VSS sg13_lv_nmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XM8 PB NB source VSS sg13_lv_nmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XM9 PB NB source VSS sg13_lv_nmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XM10 PB NB source VSS sg13_lv_nmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XM11 PB NB source VSS sg13_lv_nmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u

* resistor, 13 divider units, 3.46 Mohm
XR1 source r1 VSS rhigh w=0.5u l=82u
XR2 r1 r2 VSS rhigh w=0.5u l=82u
XR3 r2 r3 VSS rhigh w=0.5u l=82u
XR4 r3 r4 VSS rhigh w=0.5u l=82u
XR5 r4 r5 VSS rhigh w=0.5u l=82u
XR6 r5 r6 VSS rhigh w=0.5u l=82u
XR7 r6 r7 VSS rhigh w=0.5u l=82u
XR8 r7 r8 VSS rhigh w=0.5u l=82u
XR9 r8 r9 VSS rhigh w=0.5u l=82u
XR10 r9 r10 VSS rhigh w=0.5u l=82u
XR11 r10 r11 VSS rhigh w=0.5u l=82u
XR12 r11 r12 VSS rhigh w=0.5u l=82u
XR13 r12 VSS VSS rhigh w=0.5u l=82u

* start-up
* The hold capacitor keeps the kick device on from an empty node until the
* core's own copy charges it, and no current flows once it has.
XM12 NB kick VSTORE VSTORE sg13_lv_pmos w=0.5u l=2u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; kick into the nmos diode
XM13 kick PB VSTORE VSTORE sg13_lv_pmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u ; unit copy, releases the kick
XC1 kick VSS cap_cmim w=8u l=8u ; 0.1 pF hold

.ends hakus_bias
