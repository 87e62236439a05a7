start-up from an empty storage node
.param tramp=1u
.include spice/hakus_top.spice

* rf off: the match grounds both inputs at dc
vrfp rfp 0 0
vrfn rfn 0 0
xtop rfp rfn vstore vout en range vref 0 hakus_top
vrange range 0 0
vvref vref 0 {vref}
rvout vout 0 100k
cvout vout 0 1p

vsupply vstore 0 pwl(0 0 {tramp} {vdd})

* one unit copy of the reference's pmos mirror, drain held at 0 V
xcopy copy xtop.pb vstore vstore sg13_lv_pmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u
vcopy copy 0 0

.csparam ramp_time = {tramp}
.save v(vstore) v(en) v(vout) i(vcopy)
.control
set num_threads=1
let value = 2 * ramp_time + 50e-6
set tstop = "$&value"
let value = 2 * ramp_time + 40e-6
set tend = "$&value"
let value = ramp_time / 200
set tstep = "$&value"
* steps of at most 20 ns, since longer ones stall at the detector's trip
tran $tstep $tstop 0 20n

* the switch must stay off while the storage node is below the lowest legal threshold
let below = v(vstore) lt 0.92
let vout_early_mv = 1000 * vecmax(v(vout) * below)
let awake = (v(vstore) gt 0.3) * below * (v(en) gt 0.5 * v(vstore))
let en_early = vecmax(awake)
echo "vout_early_mv = $&vout_early_mv"
echo "en_early = $&en_early"

meas tran icopy avg i(vcopy) from=$tend to=$tstop
let ibias_na = 1e9 * icopy
echo "ibias_na = $&ibias_na"
.endc
.end
