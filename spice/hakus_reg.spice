.subckt hakus_reg VSTORE VREF T_REG PB EN VSS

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
XM28 sense gate VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; release, 1/80 of the shunt, so the hold keeps the shunt under a few uA through a cold start
XM31 sense EN VSS VSS sg13_lv_nmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; hand-over to the fast path

* arming
* The fast path runs on its own bias of about 0.3 uA at tt, drawn only with EN
* high and the storage node above about 1.17 V, where a field is paying for
* it. The tap side of the ota falls below the reference copy there.
XM32 alarm PB VSTORE VSTORE sg13_lv_pmos w=5.6u l=4u as=1.624p ad=1.624p ps=11.78u pd=11.78u ; reference, 0.7 of the tail
XM33 alarm mirror VSS VSS sg13_lv_nmos w=1u l=8u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; tap-side copy
XM34 hot hot VSTORE VSTORE sg13_lv_pmos w=16u l=4u as=4.64p ad=4.64p ps=32.58u pd=32.58u ; armed bias, weak inversion, low dibl
XM35 hot EN hoten VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; enable
XM36 hoten alarm hotsrc VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; arm
XM37 hotsrc weak VSS VSS sg13_lv_nmos w=6u l=1u as=1.74p ad=1.74p ps=12.58u pd=12.58u ; 48 pull-down units

* fast path
* The copy carries about half the rest against a dead zone of the whole rest,
* so the capacitor must inject about the rest current (20 to 140 mV/us over the
* corners) before the pmos mirror conducts. The diode's current grows only
* exponentially with the rate node, so the path wakes after VSTORE has risen
* 50 to 100 mV at ss_0C. Cold start is kept out by the arming, not the dead zone.
XC3 VSTORE rate cap_cmim w=45u l=45u ; 3 pF
XM40 rate hot VSTORE VSTORE sg13_lv_pmos w=16u l=4u as=4.64p ad=4.64p ps=32.58u pd=32.58u ; rest, one armed unit
XM41 rate rate VSS VSS sg13_lv_nmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u ; sense diode, two halves
XM42 rate rate VSS VSS sg13_lv_nmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XM43 riseen rate VSS VSS sg13_lv_nmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u ; copy, half the rest
XM44 riseon alarm riseen VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; arm
XM45 rise EN riseon VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; enable, off until the bias is ready
XM46 rise hot VSTORE VSTORE sg13_lv_pmos w=16u l=4u as=4.64p ad=4.64p ps=32.58u pd=32.58u ; dead zone, one armed unit
XM47 rise PB VSTORE VSTORE sg13_lv_pmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u ; keeper against leakage while disarmed
XM48 rise rise VSTORE VSTORE sg13_lv_pmos w=0.5u l=0.3u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; pmos diode
XM50 gate rise VSTORE VSTORE sg13_lv_pmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; ten copies, gain 20, l against ff_70C leakage
XM51 gate rise VSTORE VSTORE sg13_lv_pmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM52 gate rise VSTORE VSTORE sg13_lv_pmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM53 gate rise VSTORE VSTORE sg13_lv_pmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM54 gate rise VSTORE VSTORE sg13_lv_pmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM55 gate rise VSTORE VSTORE sg13_lv_pmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM56 gate rise VSTORE VSTORE sg13_lv_pmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM57 gate rise VSTORE VSTORE sg13_lv_pmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM58 gate rise VSTORE VSTORE sg13_lv_pmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM59 gate rise VSTORE VSTORE sg13_lv_pmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* wire loads
* Estimated from the floor plan: the shunt's gate line runs along its 40 um,
* the rest are local nets beside their devices.
cw1 gate VSS 20f
cw2 rate VSS 5f
cw3 rise VSS 5f
cw4 hot VSS 4f
cw5 alarm VSS 3f
cw6 sense VSS 3f
cw7 tail VSS 3f
cw8 mirror VSS 2f
cw9 weak VSS 2f
cw10 stack VSS 2f
.ends hakus_reg
