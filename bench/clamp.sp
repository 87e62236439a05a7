strong field arriving on a preset storage node
.param pin_dbm=0 rload=100e3 range_high=1
.include bench/match.inc
.include spice/hakus_top.spice

* The field's envelope rises linearly in 1 us, the fastest power-up that a
* reader may use. The match file's sources are silenced here and each leg is
* driven by a current into its 25 ohm resistor instead, the same source in
* Norton form, so the match itself stays as tuned.
.param vsource=0
.param field={sqrt(8*50*1e-3*pow(10,pin_dbm/10))}
.param trise=1u
bfieldp 0 leg_p i={field/2/25}*min(1,time/{trise})*sin({2*pi*freq}*time)
bfieldn 0 leg_n i={-field/2/25}*min(1,time/{trise})*sin({2*pi*freq}*time)

xtop rfp rfn vstore vout en range vref 0 hakus_top
vvref vref 0 {vref}
* range strapped to the storage node or to ground
rstrap_high range vstore {1 + (1 - range_high) * 1e12}
rstrap_low range 0 {1 + range_high * 1e12}
xcstore vstore 0 cap_cmim w=81.5u l=81.5u
rload vstore 0 {rload}

* only the storage node is preset
.ic v(vstore)=1.20
* A 1 Tohm shunt on every node lets the operating point converge at ss_0C.
* 100 Gohm would pull the divider taps 0.9% low through the resistors' internal nodes.
.option rshunt=1e12

.csparam period = {1 / freq}
.save v(vstore) v(en) v(xtop.xreg.gate) v(vstore) v(xtop.xrect.a1n) v(xtop.xrect.a1p) v(xtop.xrect.a2n) v(xtop.xrect.a2p) v(xtop.xrect.n1n) v(xtop.xrect.n1p) v(xtop.xrect.n2n) v(xtop.xrect.n2p) v(xtop.xrect.p1n) v(xtop.xrect.p1p) v(xtop.xrect.p2n) v(xtop.xrect.p2p) v(xtop.xrect.rangeb) v(xtop.xrect.rangeh) v(xtop.xrect.v1)
.control
set num_threads=1

* 1010 periods: the envelope's rise and 100 periods after it
let value = period / 32
set tmax = "$&value"
let value = 1010 * period
set tstop = "$&value"
let value = 910 * period
set tfrom = "$&value"
tran $tmax $tstop 0 $tmax
meas tran vstore_max_v max v(vstore)
meas tran vstore_end_v avg v(vstore) from=$tfrom to=$tstop
meas tran gate_v avg v(xtop.xreg.gate) from=$tfrom to=$tstop
meas tran gate_max_v max v(xtop.xreg.gate)
meas tran en_end avg v(en) from=$tfrom to=$tstop
let en = en_end / vstore_end_v

* drain-source, gate-source and gate-drain of every rectifier device
let stress = 0
let peak = vecmax(abs(v(xtop.xrect.a1p) - v(xtop.xrect.n1p)))
let stress = stress + (peak - stress) * (peak gt stress)
let peak = vecmax(abs(v(xtop.xrect.a1n) - v(xtop.xrect.n1p)))
let stress = stress + (peak - stress) * (peak gt stress)
let peak = vecmax(abs(v(xtop.xrect.a1n) - v(xtop.xrect.a1p)))
let stress = stress + (peak - stress) * (peak gt stress)
let peak = vecmax(abs(v(xtop.xrect.n1p) - 0))
let stress = stress + (peak - stress) * (peak gt stress)
let peak = vecmax(abs(v(xtop.xrect.a1n) - 0))
let stress = stress + (peak - stress) * (peak gt stress)
let peak = vecmax(abs(v(xtop.xrect.a1n) - v(xtop.xrect.n1p)))
let stress = stress + (peak - stress) * (peak gt stress)
let peak = vecmax(abs(v(xtop.xrect.p1p) - v(xtop.xrect.a1p)))
let stress = stress + (peak - stress) * (peak gt stress)
let peak = vecmax(abs(v(xtop.xrect.a1n) - v(xtop.xrect.a1p)))
let stress = stress + (peak - stress) * (peak gt stress)
let peak = vecmax(abs(v(xtop.xrect.a1n) - v(xtop.xrect.p1p)))
let stress = stress + (peak - stress) * (peak gt stress)
let peak = vecmax(abs(v(xtop.xrect.v1) - v(xtop.xrect.p1p)))
let stress = stress + (peak - stress) * (peak gt stress)
let peak = vecmax(abs(v(xtop.xrect.a1n) - v(xtop.xrect.p1p)))
let stress = stress + (peak - stress) * (peak gt stress)
let peak = vecmax(abs(v(xtop.xrect.a1n) - v(xtop.xrect.v1)))
let stress = stress + (peak - stress) * (peak gt stress)
let peak = vecmax(abs(v(xtop.xrect.a1n) - v(xtop.xrect.n1n)))
let stress = stress + (peak - stress) * (peak gt stress)
let peak = vecmax(abs(v(xtop.xrect.a1p) - v(xtop.xrect.n1n)))
let stress = stress + (peak - stress) * (peak gt stress)
let peak = vecmax(abs(v(xtop.xrect.a1p) - v(xtop.xrect.a1n)))
let stress = stress + (peak - stress) * (peak gt stress)
let peak = vecmax(abs(v(xtop.xrect.n1n) - 0))
let stress = stress + (peak - stress) * (peak gt stress)
let peak = vecmax(abs(v(xtop.xrect.a1p) - 0))
let stress = stress + (peak - stress) * (peak gt stress)
let peak = vecmax(abs(v(xtop.xrect.a1p) - v(xtop.xrect.n1n)))
let stress = stress + (peak - stress) * (peak gt stress)
let peak = vecmax(abs(v(xtop.xrect.p1n) - v(xtop.xrect.a1n)))
let stress = stress + (peak - stress) * (peak gt stress)
let peak = vecmax(abs(v(xtop.xrect.a1p) - v(xtop.xrect.a1n)))
let stress = stress + (peak - stress) * (peak gt stress)
let peak = vecmax(abs(v(xtop.xrect.a1p) - v(xtop.xrect.p1n)))
let stress = stress + (peak - stress) * (peak gt stress)
let peak = vecmax(abs(v(xtop.xrect.v1) - v(xtop.xrect.p1n)))
let stress = stress + (peak - stress) * (peak gt stress)
let peak = vecmax(abs(v(xtop.xrect.a1p) - v(xtop.xrect.p1n)))
let stress = stress + (peak - stress) * (peak gt stress)
let peak = vecmax(abs(v(xtop.xrect.a1p) - v(xtop.xrect.v1)))
let stress = stress + (peak - stress) * (peak gt stress)
let peak = vecmax(abs(v(xtop.xrect.a2p) - v(xtop.xrect.n2p)))
let stress = stress + (peak - stress) * (peak gt stress)
let peak = vecmax(abs(v(xtop.xrect.a2n) - v(xtop.xrect.n2p)))
let stress = stress + (peak - stress) * (peak gt stress)
let peak = vecmax(abs(v(xtop.xrect.a2n) - v(xtop.xrect.a2p)))
let stress = stress + (peak - stress) * (peak gt stress)
let peak = vecmax(abs(v(xtop.xrect.n2p) - v(xtop.xrect.v1)))
let stress = stress + (peak - stress) * (peak gt stress)
let peak = vecmax(abs(v(xtop.xrect.a2n) - v(xtop.xrect.v1)))
let stress = stress + (peak - stress) * (peak gt stress)
let peak = vecmax(abs(v(xtop.xrect.a2n) - v(xtop.xrect.n2p)))
let stress = stress + (peak - stress) * (peak gt stress)
let peak = vecmax(abs(v(xtop.xrect.p2p) - v(xtop.xrect.a2p)))
let stress = stress + (peak - stress) * (peak gt stress)
let peak = vecmax(abs(v(xtop.xrect.a2n) - v(xtop.xrect.a2p)))
let stress = stress + (peak - stress) * (peak gt stress)
let peak = vecmax(abs(v(xtop.xrect.a2n) - v(xtop.xrect.p2p)))
let stress = stress + (peak - stress) * (peak gt stress)
let peak = vecmax(abs(v(vstore) - v(xtop.xrect.p2p)))
let stress = stress + (peak - stress) * (peak gt stress)
let peak = vecmax(abs(v(xtop.xrect.a2n) - v(xtop.xrect.p2p)))
let stress = stress + (peak - stress) * (peak gt stress)
let peak = vecmax(abs(v(xtop.xrect.a2n) - v(vstore)))
let stress = stress + (peak - stress) * (peak gt stress)
let peak = vecmax(abs(v(xtop.xrect.a2n) - v(xtop.xrect.n2n)))
let stress = stress + (peak - stress) * (peak gt stress)
let peak = vecmax(abs(v(xtop.xrect.a2p) - v(xtop.xrect.n2n)))
let stress = stress + (peak - stress) * (peak gt stress)
let peak = vecmax(abs(v(xtop.xrect.a2p) - v(xtop.xrect.a2n)))
let stress = stress + (peak - stress) * (peak gt stress)
let peak = vecmax(abs(v(xtop.xrect.n2n) - v(xtop.xrect.v1)))
let stress = stress + (peak - stress) * (peak gt stress)
let peak = vecmax(abs(v(xtop.xrect.a2p) - v(xtop.xrect.v1)))
let stress = stress + (peak - stress) * (peak gt stress)
let peak = vecmax(abs(v(xtop.xrect.a2p) - v(xtop.xrect.n2n)))
let stress = stress + (peak - stress) * (peak gt stress)
let peak = vecmax(abs(v(xtop.xrect.p2n) - v(xtop.xrect.a2n)))
let stress = stress + (peak - stress) * (peak gt stress)
let peak = vecmax(abs(v(xtop.xrect.a2p) - v(xtop.xrect.a2n)))
let stress = stress + (peak - stress) * (peak gt stress)
let peak = vecmax(abs(v(xtop.xrect.a2p) - v(xtop.xrect.p2n)))
let stress = stress + (peak - stress) * (peak gt stress)
let peak = vecmax(abs(v(vstore) - v(xtop.xrect.p2n)))
let stress = stress + (peak - stress) * (peak gt stress)
let peak = vecmax(abs(v(xtop.xrect.a2p) - v(xtop.xrect.p2n)))
let stress = stress + (peak - stress) * (peak gt stress)
let peak = vecmax(abs(v(xtop.xrect.a2p) - v(vstore)))
let stress = stress + (peak - stress) * (peak gt stress)
let peak = vecmax(abs(v(xtop.xrect.n1p) - 0))
let stress = stress + (peak - stress) * (peak gt stress)
let peak = vecmax(abs(v(xtop.xrect.rangeb) - 0))
let stress = stress + (peak - stress) * (peak gt stress)
let peak = vecmax(abs(v(xtop.xrect.rangeb) - v(xtop.xrect.n1p)))
let stress = stress + (peak - stress) * (peak gt stress)
let peak = vecmax(abs(v(xtop.xrect.n1n) - 0))
let stress = stress + (peak - stress) * (peak gt stress)
let peak = vecmax(abs(v(xtop.xrect.rangeb) - 0))
let stress = stress + (peak - stress) * (peak gt stress)
let peak = vecmax(abs(v(xtop.xrect.rangeb) - v(xtop.xrect.n1n)))
let stress = stress + (peak - stress) * (peak gt stress)
let peak = vecmax(abs(v(xtop.xrect.p2p) - v(vstore)))
let stress = stress + (peak - stress) * (peak gt stress)
let peak = vecmax(abs(v(xtop.xrect.rangeh) - v(vstore)))
let stress = stress + (peak - stress) * (peak gt stress)
let peak = vecmax(abs(v(xtop.xrect.rangeh) - v(xtop.xrect.p2p)))
let stress = stress + (peak - stress) * (peak gt stress)
let peak = vecmax(abs(v(xtop.xrect.p2n) - v(vstore)))
let stress = stress + (peak - stress) * (peak gt stress)
let peak = vecmax(abs(v(xtop.xrect.rangeh) - v(vstore)))
let stress = stress + (peak - stress) * (peak gt stress)
let peak = vecmax(abs(v(xtop.xrect.rangeh) - v(xtop.xrect.p2n)))
let stress = stress + (peak - stress) * (peak gt stress)
let peak = vecmax(abs(v(xtop.xrect.v1) - v(xtop.xrect.p1p)))
let stress = stress + (peak - stress) * (peak gt stress)
let peak = vecmax(abs(v(xtop.xrect.rangeh) - v(xtop.xrect.p1p)))
let stress = stress + (peak - stress) * (peak gt stress)
let peak = vecmax(abs(v(xtop.xrect.rangeh) - v(xtop.xrect.v1)))
let stress = stress + (peak - stress) * (peak gt stress)
let peak = vecmax(abs(v(xtop.xrect.v1) - v(xtop.xrect.p1n)))
let stress = stress + (peak - stress) * (peak gt stress)
let peak = vecmax(abs(v(xtop.xrect.rangeh) - v(xtop.xrect.p1n)))
let stress = stress + (peak - stress) * (peak gt stress)
let peak = vecmax(abs(v(xtop.xrect.rangeh) - v(xtop.xrect.v1)))
let stress = stress + (peak - stress) * (peak gt stress)
let peak = vecmax(abs(v(xtop.xrect.n2p) - v(xtop.xrect.v1)))
let stress = stress + (peak - stress) * (peak gt stress)
let peak = vecmax(abs(v(xtop.xrect.rangeb) - v(xtop.xrect.v1)))
let stress = stress + (peak - stress) * (peak gt stress)
let peak = vecmax(abs(v(xtop.xrect.rangeb) - v(xtop.xrect.n2p)))
let stress = stress + (peak - stress) * (peak gt stress)
let peak = vecmax(abs(v(xtop.xrect.n2n) - v(xtop.xrect.v1)))
let stress = stress + (peak - stress) * (peak gt stress)
let peak = vecmax(abs(v(xtop.xrect.rangeb) - v(xtop.xrect.v1)))
let stress = stress + (peak - stress) * (peak gt stress)
let peak = vecmax(abs(v(xtop.xrect.rangeb) - v(xtop.xrect.n2n)))
let stress = stress + (peak - stress) * (peak gt stress)
let device_max_v = stress
echo "vstore_max_v = $&vstore_max_v"
echo "vstore_end_v = $&vstore_end_v"
echo "gate_v = $&gate_v"
echo "gate_max_v = $&gate_max_v"
echo "device_max_v = $&device_max_v"
echo "en = $&en"
.endc
.end
