.subckt hakus_reg VSTORE VREF T_REG PB NB VSS

* junctions: as=ad=w*0.29u, ps=pd=2*(w+0.29u)
* PB and NB set 20 nA in a unit device, pmos or nmos w=4u l=4u

* ota tail, two bias units
XM1 tail PB VSTORE VSTORE sg13_lv_pmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u ; bias unit, 20 nA
XM2 tail PB VSTORE VSTORE sg13_lv_pmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u

* input pair in its own n-well on the tail
XM3 gate VREF tail tail sg13_lv_pmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u ; weak inversion, 1 mV offset sigma
XM4 mirror T_REG tail tail sg13_lv_pmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u

* mirror load
XM5 mirror mirror VSS VSS sg13_lv_nmos w=1u l=8u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; long and narrow, saturated at ff_70C
XM6 gate mirror VSS VSS sg13_lv_nmos w=1u l=8u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* miller capacitor
XC1 VSTORE gate cap_cmim w=36.5u l=36.5u ; 2 pF, crossover at half the storage pole

* shunt
XM7 VSTORE gate VSS VSS sg13_lv_nmos w=10u l=0.13u as=2.9p ad=2.9p ps=20.58u pd=20.58u ; four fingers, 1 mA at 0.65 V ss_0C
XM8 VSTORE gate VSS VSS sg13_lv_nmos w=10u l=0.13u as=2.9p ad=2.9p ps=20.58u pd=20.58u ; minimum l leaks least here
XM9 VSTORE gate VSS VSS sg13_lv_nmos w=10u l=0.13u as=2.9p ad=2.9p ps=20.58u pd=20.58u
XM10 VSTORE gate VSS VSS sg13_lv_nmos w=10u l=0.13u as=2.9p ad=2.9p ps=20.58u pd=20.58u

* weak pull-down
* About 5 nA from four bias units in series is mirrored onto the gate, so the
* shunt stays off while the ota is starved. The same copy on the mirror node
* keeps the ota free of systematic offset.
XM11 weak1 PB VSTORE VSTORE sg13_lv_pmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u ; bias unit
XM12 weak2 PB weak1 VSTORE sg13_lv_pmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XM13 weak3 PB weak2 VSTORE sg13_lv_pmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XM14 weak PB weak3 VSTORE sg13_lv_pmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XM15 weak weak VSS VSS sg13_lv_nmos w=1u l=8u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM16 gate weak VSS VSS sg13_lv_nmos w=1u l=8u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; pull-down
XM17 mirror weak VSS VSS sg13_lv_nmos w=1u l=8u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; offset match

* surge steering
* A rise of the store drives its current through the capacitor into a pair on
* VREF and the tap. Below the set point the current leaves on the tap side and
* is mirrored out of the shunt gate against the miller capacitor, at any rate.
* Above it, it leaves on the reference side and is mirrored into the gate.
* Each side's sink takes more than that side can carry from the rest alone,
* so a steady store puts nothing on the gate.
XM20 steer PB VSTORE VSTORE sg13_lv_pmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u ; rest, one unit
XC2 VSTORE steer cap_cmim w=20u l=20u ; 0.6 pF, 1.8 uA at 3 V/us
XM21 above VREF steer steer sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u ; short, for speed at microamps
XM22 below T_REG steer steer sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XM23 sink PB VSTORE VSTORE sg13_lv_pmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u ; bias unit
XM24 sink sink VSS VSS sg13_lv_nmos w=1u l=4u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM25 above sink VSS VSS sg13_lv_nmos w=1.25u l=4u as=0.3625p ad=0.3625p ps=3.08u pd=3.08u ; 1.25 units, over the whole rest
XM26 below sink VSS VSS sg13_lv_nmos w=1.25u l=4u as=0.3625p ad=0.3625p ps=3.08u pd=3.08u

* armed steering rest
* Four more rest units while armed shorten the pair's lag from a steady store.
* The reference side's sink then takes only 0.6 of the whole rest, since a share
* above that needs the store about 45 mV above the set point, where a push is
* wanted anyway.
XM34 steer PB armrest VSTORE sg13_lv_pmos w=16u l=4u as=4.64p ad=4.64p ps=32.58u pd=32.58u ; four units
XM35 armrest armed_bar VSTORE VSTORE sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; enable
XM36 above sink abovearm VSS sg13_lv_nmos w=1.75u l=4u as=0.5075p ad=0.5075p ps=4.08u pd=4.08u ; 1.75 units, 0.6 of the armed rest with XM25
XM37 abovearm armed VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XM38 below sink belowarm VSS sg13_lv_nmos w=5u l=4u as=1.45p ad=1.45p ps=10.58u pd=10.58u ; 5 units, over the whole rest
XM39 belowarm armed VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* push, gain 30
* The gain is split 5 by 6 so that the pmos diode's node, which carries the
* copy's gate, moves within the surge. More gain in either stage pushed later
* or overshot.
XM27 above above VSS VSS sg13_lv_nmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM28 pushd above VSS VSS sg13_lv_nmos w=2.5u l=0.5u as=0.725p ad=0.725p ps=5.58u pd=5.58u ; x5
XM29 pushd pushd VSTORE VSTORE sg13_lv_pmos w=2.5u l=0.13u as=0.725p ad=0.725p ps=5.58u pd=5.58u
XM30 gate pushd VSTORE VSTORE sg13_lv_pmos w=15u l=0.13u as=4.35p ad=4.35p ps=30.58u pd=30.58u ; x6
* Two bias units hold the diode up, since the copy leaks onto the gate at
* ff_70C with its gate a few tens of millivolts below the store.
XM31 pushd PB VSTORE VSTORE sg13_lv_pmos w=8u l=4u as=2.32p ad=2.32p ps=16.58u pd=16.58u ; two units

* hold
XM32 below below VSS VSS sg13_lv_nmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM33 gate below VSS VSS sg13_lv_nmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u ; x8, twice the miller current at half the split

* bias ready
* PB sits low before the bias core runs, so every PB copy pulls up at start.
* Four units in series against one NB unit leave unready high until NB conducts.
XM40 ready1 PB VSTORE VSTORE sg13_lv_pmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XM41 ready2 PB ready1 VSTORE sg13_lv_pmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XM42 ready3 PB ready2 VSTORE sg13_lv_pmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XM43 unready PB ready3 VSTORE sg13_lv_pmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XM44 unready NB VSS VSS sg13_lv_nmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u ; unit

* arming
* A third pair on VREF and the tap arms once its reference side carries more
* than 0.225 of its unit and disarms below 0.1875 of it, above 1.0 V at tt, so
* that a falling store does not carry the armed rest into the quiescent
* current there. A starved pair reads disarmed.
XM45 atail PB VSTORE VSTORE sg13_lv_pmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u ; bias unit
XM46 alarm VREF atail atail sg13_lv_pmos w=2u l=2u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XM47 VSS T_REG atail atail sg13_lv_pmos w=2u l=2u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XM48 aref PB VSTORE VSTORE sg13_lv_pmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u ; bias unit
XM49 aref aref VSS VSS sg13_lv_nmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XM50 alarm aref VSS VSS sg13_lv_nmos w=0.75u l=4u as=0.2175p ad=0.2175p ps=2.08u pd=2.08u ; 0.1875 of a unit, armed
XM51 alarm aref hysteresis VSS sg13_lv_nmos w=0.3u l=8u as=0.087p ad=0.087p ps=1.18u pd=1.18u ; 0.0375 more, disarmed; long, since a 0.15 um one lifts the arming level at ff_70C
XM52 hysteresis armed_bar VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM53 alarm unready VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; held disarmed until the bias runs
XM54 armed_bar PB VSTORE VSTORE sg13_lv_pmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u ; starved inverter
XM55 armed_bar alarm VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM61 armed armed_bar VSTORE VSTORE sg13_lv_pmos w=0.3u l=0.5u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM62 armed armed_bar VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.087p ad=0.087p ps=1.18u pd=1.18u

* armed rest
* While armed, a follower holds the shunt gate up at a replica's level, so a
* surge meets a gate near conduction. The replica sits at a few hundred
* millivolts of drain against the shunt's volt, so its 1:5 ratio is worth far
* more in current: about 0.4 uA at ss_0C, 0.7 uA at tt and 4 uA at ff_70C at
* 1.22 V.
XM56 restbias PB VSTORE VSTORE sg13_lv_pmos w=1u l=4u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; a quarter unit
XM57 restbias restbias replica VSS sg13_lv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; follower copy
XM58 replica replica VSS VSS sg13_lv_nmos w=8u l=0.13u as=2.32p ad=2.32p ps=16.58u pd=16.58u ; a fifth of the shunt
XM59 floor armed_bar VSTORE VSTORE sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u ; enable
XM60 floor restbias gate VSS sg13_lv_nmos w=2.5u l=0.5u as=0.725p ad=0.725p ps=5.58u pd=5.58u ; follower, pulls up only
.ends hakus_reg
