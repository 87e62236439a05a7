wake-up through the rising threshold from an empty node, reference rising with the storage node
.param tramp=100u
.include spice/hakus_top.spice

* rf off: the match grounds both inputs at dc
vrfp rfp 0 0
vrfn rfn 0 0
xtop rfp rfn vstore vout en range vref 0 hakus_top
vrange range 0 0
rvout vout 0 100k
cvout vout 0 1p

* a tag reference that follows half the storage node up to its 0.40 V
vsupply vstore 0 pwl(0 0 {tramp} 1.2)
bvref vref 0 v = min({vref}, 0.5 * v(vstore))

.csparam ramp_time = {tramp}
.save v(vstore) v(en) v(vout)
.control
set num_threads=1
let value = 1.2 * ramp_time
set tstop = "$&value"
let value = ramp_time / 500
set tstep = "$&value"
* steps of at most 20 ns, since longer ones stall at the detector's trip
tran $tstep $tstop 0 20n

let below = v(vstore) lt 0.92
let vout_early_mv = 1000 * vecmax(v(vout) * below)
let awake = (v(vstore) gt 0.3) * below * (v(en) gt 0.5 * v(vstore))
let en_early = vecmax(awake)
meas tran vth_rise_v find v(vstore) when v(en)=0.55 rise=1
meas tran en_end find v(en) at=$tstop
echo "vout_early_mv = $&vout_early_mv"
echo "en_early = $&en_early"
echo "vth_rise_v = $&vth_rise_v"
echo "en_end = $&en_end"
.endc
.end
