.subckt hakus_det VSTORE VREF T_RISE T_FALL PB NB EN VSS
* junctions of one finger: as=ad=w*0.29u, ps=pd=2*(w+0.29u)
* PB and NB set 20 nA in a unit device, pmos or nmos w=4u l=4u

* tap select, t_fall while EN is high
* Half of each gate follows third, so the tap starts for t_fall as the first
* inverter turns, before the starved enable_bar and the switch's crowbar and
* charge dip the store under a comparator with a millivolt of overdrive.
XM1 tap enable_bar T_RISE VSS sg13_lv_nmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; small, only gate charge passes
XM2 tap third T_RISE VSTORE sg13_lv_pmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM3 tap third T_FALL VSS sg13_lv_nmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XM4 tap enable_bar T_FALL VSTORE sg13_lv_pmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u

* input pair in its own well on the common source
XM5 common PB VSTORE VSTORE sg13_lv_pmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u ; tail, two units, 40 nA
XM6 common PB VSTORE VSTORE sg13_lv_pmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XM7 mirror tap common common sg13_lv_pmos w=10u l=0.5u as=2.9p ad=2.9p ps=20.58u pd=20.58u ; deep weak inversion for headroom, area for matching
XM8 first VREF common common sg13_lv_pmos w=10u l=0.5u as=2.9p ad=2.9p ps=20.58u pd=20.58u
XM9 mirror mirror VSS VSS sg13_lv_nmos w=0.3u l=4u as=0.087p ad=0.087p ps=1.18u pd=1.18u ; long and narrow, holds its gate above leakage at ff
XM10 first mirror VSS VSS sg13_lv_nmos w=0.3u l=4u as=0.087p ad=0.087p ps=1.18u pd=1.18u
* clamps, a quarter of the mirror's w/l on each side, bound the swing of first
* so that a 20 mV overdrive crosses the second stage quickly
XM11 mirror mirror VSS VSS sg13_lv_nmos w=0.15u l=8u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u ; clamp
XM12 first first VSS VSS sg13_lv_nmos w=0.15u l=8u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u ; clamp

* second stage
XM13 second first VSS VSS sg13_lv_nmos w=0.3u l=4u as=0.087p ad=0.087p ps=1.18u pd=1.18u ; two mirror copies, 20 nA at balance
XM14 second first VSS VSS sg13_lv_nmos w=0.3u l=4u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM15 second PB VSTORE VSTORE sg13_lv_pmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u ; load, unit

* first inverter, starved from PB
XM16 third second VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.087p ad=0.087p ps=1.18u pd=1.18u ; crowbar held to one unit
XM17 third PB VSTORE VSTORE sg13_lv_pmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u ; unit
XM18 third unready VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; holds EN low until the bias runs

* bias ready
* PB sits low before the bias core runs, so every PB copy pulls up at start.
* A quarter unit against a whole NB unit leaves unready high until NB conducts.
XM19 ready1 PB VSTORE VSTORE sg13_lv_pmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u ; four units in series
XM20 ready2 PB ready1 VSTORE sg13_lv_pmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XM21 ready3 PB ready2 VSTORE sg13_lv_pmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XM22 unready PB ready3 VSTORE sg13_lv_pmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XM23 unready NB VSS VSS sg13_lv_nmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u ; unit
* A fast fill can leave PB at VSTORE while the kick lifts NB, so unready
* also waits for a PB unit to outrun a thirty-second of NB. A larger share
* holds EN past the threshold at tt while the kick still runs.
XM28 pb_ready PB VSTORE VSTORE sg13_lv_pmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u ; unit
XM30 pb_ready NB VSS VSS sg13_lv_nmos w=0.5u l=16u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; a thirty-second of a unit
XM31 unready pb_ready VSTORE VSTORE sg13_lv_pmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; outruns an NB unit

* output
XM24 enable_bar third VSTORE VSTORE sg13_lv_pmos w=0.3u l=0.5u as=0.087p ad=0.087p ps=1.18u pd=1.18u ; balanced, so a floating third does not read high
XM25 enable_bar third starve VSS sg13_lv_nmos w=0.3u l=0.5u as=0.087p ad=0.087p ps=1.18u pd=1.18u
* The rise of third crawls through mid-rail at 2 mV/us, and an unstarved
* inverter there draws about 1.5 uA at ff_70C, enough to dip VSTORE through its
* source and turn the comparator back. One NB unit bounds it.
XM29 starve NB VSS VSS sg13_lv_nmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u ; unit, crowbar and fall of enable_bar
XM26 EN enable_bar VSTORE VSTORE sg13_lv_pmos w=0.3u l=0.5u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM27 EN enable_bar VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.087p ad=0.087p ps=1.18u pd=1.18u
* Below about 0.3 V every device leaks less than these caps carry on a
* rising store, so they hold enable_bar up and EN down until the logic works.
XC1 VSTORE enable_bar cap_cmim w=4u l=4u ; about 25 fF
XC2 EN VSS cap_cmim w=4u l=4u

* wire loads until drawn
* floor plan: 40 x 60 um beside the divider, 0.1 fF/um of metal 1 or 2; the taps'
* lines are counted in the top level, EN runs 60 um to the switch
CW1 tap VSS 3f
CW2 common VSS 3f
CW3 mirror VSS 2f
CW4 first VSS 2f
CW5 second VSS 2f
CW6 third VSS 2f
CW7 enable_bar VSS 3f
CW8 EN VSS 6f
CW9 unready VSS 2f
CW10 starve VSS 1f
CW11 pb_ready VSS 2f
.ends hakus_det
