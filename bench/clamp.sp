strong field arriving on a preset storage node
.param pin_dbm=0 rload=100e3 range_high=1 vpreset=1.20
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

* The storage node is preset, and EN with it, high above the rising threshold
* and low below it, since the operating point can otherwise settle the
* detector's latch half way. Presets in the hysteresis band take EN low, as
* after a notch.
.ic v(vstore)={vpreset} v(en)={vpreset > 1.0 ? vpreset : 0}
* The regulator is preset armed from 1.20 V, above its arming level at every
* corner, as a store charging from below arrives there, and disarmed below it,
* where the arming pair must arm it itself.
.ic v(xtop.xreg.armed_bar)={vpreset < 1.2 ? vpreset : 0}
* A 1 Tohm shunt on every node lets the operating point converge at ss_0C.
* 100 Gohm would pull the divider taps 0.9% low through the resistors' internal nodes.
.option rshunt=1e12

.csparam period = {1 / freq}
* A store preset below the arming window climbs for about a microsecond before
* it reaches the set point, so those runs last 1000 periods longer.
.csparam run_periods = {vpreset < 1.1 ? 2010 : 1010}
.save v(vstore) v(en) v(xtop.xreg.gate) v(xtop.xrect.a1n) v(xtop.xrect.a1p) v(xtop.xrect.a2n) v(xtop.xrect.a2p) v(xtop.xrect.n1n) v(xtop.xrect.n1p) v(xtop.xrect.n2n) v(xtop.xrect.n2p) v(xtop.xrect.p1n) v(xtop.xrect.p1p) v(xtop.xrect.p2n) v(xtop.xrect.p2p) v(xtop.xrect.rangeb) v(xtop.xrect.rangeh) v(xtop.xrect.v1)
.control
set num_threads=1

* the envelope's rise and at least 100 periods after it
let value = period / 32
set tmax = "$&value"
let value = run_periods * period
set tstop = "$&value"
let value = (run_periods - 100) * period
set tfrom = "$&value"
tran $tmax $tstop 0 $tmax
meas tran vstore_max_v max v(vstore)
meas tran vstore_end_v avg v(vstore) from=$tfrom to=$tstop
meas tran gate_v avg v(xtop.xreg.gate) from=$tfrom to=$tstop
meas tran gate_max_v max v(xtop.xreg.gate)
meas tran en_end avg v(en) from=$tfrom to=$tstop
* en as a fraction of the storage voltage, under a name of its own, since
* let en would replace the node vector en
let en_fraction = en_end / vstore_end_v
echo "en = $&en_fraction"

* drain-source, gate-source and gate-drain of every rectifier device, each pair once
foreach node a1p a1n n1p n1n p1p p1n v1 a2p a2n n2p n2n p2p p2n rangeb rangeh
  let $node = v(xtop.xrect.$node)
end
let stress = 0
foreach pair a1p-n1p a1n-n1p a1n-a1p n1p a1n a1p-p1p a1n-p1p p1p-v1 a1n-v1
+ a1n-n1n a1p-n1n n1n a1p a1n-p1n a1p-p1n p1n-v1 a1p-v1
+ a2p-n2p a2n-n2p a2n-a2p n2p-v1 a2n-v1 a2p-p2p a2n-p2p p2p-vstore a2n-vstore
+ a2n-n2n a2p-n2n n2n-v1 a2p-v1 a2n-p2n a2p-p2n p2n-vstore a2p-vstore
+ rangeb n1p-rangeb n1n-rangeb rangeh-vstore p2p-rangeh p2n-rangeh
+ p1p-rangeh rangeh-v1 p1n-rangeh rangeb-v1 n2p-rangeb n2n-rangeb
  let peak = vecmax(abs($pair))
  let stress = stress + (peak - stress) * (peak gt stress)
end
echo "device_max_v = $&stress"
.endc
.end
