.subckt hakus_rect RFP RFN VSTORE RANGE VSS
* junctions: as=ad=w*0.29u, ps=pd=2*(w+0.29u), single finger

* coupling, 1.26 pF each, over 10 times the node's own load (about 0.1 pF with the wider stacked devices)
XC1P RFP a1p cap_cmim w=29u l=29u
XC1N RFN a1n cap_cmim w=29u l=29u
XC2P RFP a2p cap_cmim w=29u l=29u
XC2N RFN a2n cap_cmim w=29u l=29u
XCM RFP RFN cap_cmim w=5.89u l=5.89u ; cm, set by make tune on the schematic, then by make tune-extracted on the extracted core
XCV1 v1 VSS cap_cmim w=20u l=20u ; middle rail, 0.6 pF against 2f ripple

* stage 1, VSS to v1
* stacks of two near minimum l: each blocks half the reverse voltage in the high range
XMN1PA a1p a1n n1p VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u ; kept device, small for the low range's input capacitance
XMN1PB n1p a1n VSS VSS sg13_lv_nmos w=16u l=0.13u as=4.64p ad=4.64p ps=32.58u pd=32.58u ; bypassed device, 8x the kept one, so it adds only an eighth to the stack's resistance in the high range
XMP1PA p1p a1n a1p v1 sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u ; twice the nmos width for equal drive
XMP1PB v1 a1n p1p v1 sg13_lv_pmos w=32u l=0.13u as=9.28p ad=9.28p ps=64.58u pd=64.58u
XMN1NA a1n a1p n1n VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMN1NB n1n a1p VSS VSS sg13_lv_nmos w=16u l=0.13u as=4.64p ad=4.64p ps=32.58u pd=32.58u
XMP1NA p1n a1p a1n v1 sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMP1NB v1 a1p p1n v1 sg13_lv_pmos w=32u l=0.13u as=9.28p ad=9.28p ps=64.58u pd=64.58u

* stage 2, v1 to VSTORE
XMN2PA a2p a2n n2p VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMN2PB n2p a2n v1 VSS sg13_lv_nmos w=16u l=0.13u as=4.64p ad=4.64p ps=32.58u pd=32.58u
XMP2PA p2p a2n a2p VSTORE sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMP2PB VSTORE a2n p2p VSTORE sg13_lv_pmos w=32u l=0.13u as=9.28p ad=9.28p ps=64.58u pd=64.58u
XMN2NA a2n a2p n2n VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMN2NB n2n a2p v1 VSS sg13_lv_nmos w=16u l=0.13u as=4.64p ad=4.64p ps=32.58u pd=32.58u
XMP2NA p2n a2p a2n VSTORE sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMP2NB VSTORE a2p p2n VSTORE sg13_lv_pmos w=32u l=0.13u as=9.28p ad=9.28p ps=64.58u pd=64.58u

* range bypasses, on in the low range
* A weak signal leaves the stacked device barely on, while the bypass has a full rail of drive,
* so a small bypass is enough. Its off capacitance at the midpoint costs the high range at -3 dBm.
* outer rails: full VSTORE of gate drive
XBN1P n1p rangeb VSS VSS sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u ; 1.5x the kept device
XBN1N n1n rangeb VSS VSS sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XBP2P p2p rangeh VSTORE VSTORE sg13_lv_pmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u
XBP2N p2n rangeh VSTORE VSTORE sg13_lv_pmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u
* Beside the middle rail the bypass is the same type as the device it shorts and sits on v1.
* Its gate drive, VSTORE/2, equals what the rectifying devices get while they conduct. A bypass
* across the device at the ac node (nmos at VSTORE for stage 1, pmos at VSS for stage 2) was
* tried and lost most of the output at ss_0C, so it is not used.
XBP1P v1 rangeh p1p v1 sg13_lv_pmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u ; VSTORE/2 of drive at ss_0C still leaves it well above the stacked device at -20 dBm
XBP1N v1 rangeh p1n v1 sg13_lv_pmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u
XBN2P n2p rangeb v1 VSS sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XBN2N n2n rangeb v1 VSS sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u

* range inverters, rangeb high and rangeh low in the low range
XMRI1 rangeb RANGE VSS VSS sg13_lv_nmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; long l against leakage
XMRI2 rangeb RANGE VSTORE VSTORE sg13_lv_pmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMRI3 rangeh rangeb VSS VSS sg13_lv_nmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMRI4 rangeh rangeb VSTORE VSTORE sg13_lv_pmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* range pull-down, under 1 uA when RANGE is driven high
XMPD RANGE VSTORE VSS VSS sg13_lv_nmos w=0.15u l=20u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u ; floating RANGE means low range

.ends hakus_rect
