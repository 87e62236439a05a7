start-up from an empty storage node
.param tramp=1u
.include spice/hakus_top.spice

rsp rfp 0 25
rsn rfn 0 25
xtop rfp rfn vstore vout en range vref 0 hakus_top
vrange range 0 0
vvref vref 0 {vref}
rvout vout 0 100k
cvout vout 0 1p

vsupply vstore 0 pwl(0 0 {tramp} {vdd})

* one unit copy of the reference's pmos mirror, drain held at 0 V
xcopy copy xtop.pb vstore vstore sg13_lv_pmos w=1u l=10u as=0.29p ad=0.29p ps=2.58u pd=2.58u
vcopy copy 0 0

.save v(vstore) v(en) v(vout) i(vcopy)
.control
set num_threads=1
let tstop = 2 * tramp + 50e-6
let tstep = tramp / 200
tran $&tstep $&tstop

* the switch must stay off while the storage node is below the lowest legal threshold
let below = v(vstore) < 0.92
let vout_early_mv = 1000 * vecmax(v(vout) * below)
let awake = (v(vstore) > 0.3) * below * (v(en) > 0.5 * v(vstore))
let en_early = vecmax(awake)
echo "vout_early_mv = $&vout_early_mv"
echo "en_early = $&en_early"

let tend = tstop - 10e-6
meas tran icopy avg i(vcopy) from=$&tend to=$&tstop
let ibias_na = 1e9 * icopy
echo "ibias_na = $&ibias_na"
.endc
.end
