quiescent current, rf off, supply approached from below
.param vdd=1.0
.include spice/hakus_top.spice

* rf off: the match grounds both inputs at dc
vrfp rfp 0 0
vrfn rfn 0 0
xtop rfp rfn vstore vout en range vref 0 hakus_top
vrange range 0 0
vvref vref 0 {vref}

* rise from 90% of vdd, then hold; the sweep after 600 us crosses the rising threshold at 0.2 mV/us
vsupply vstore 0 pwl(0 {0.9*vdd} 100u {vdd} 400u {vdd} 401u 0.9 1401u 1.1)

.save v(vstore) v(en) i(vsupply)
.control
set num_threads=1
* steps of at most 20 ns, since longer ones stall at the detector's trip
tran 200n 1401u 0 20n
meas tran iq_avg avg i(vsupply) from=300u to=400u
meas tran en_end find v(en) at=400u
meas tran vstore_end find v(vstore) at=400u
let iq_na = -1e9 * iq_avg
let en = en_end / vstore_end
echo "iq_na = $&iq_na"
echo "en = $&en"
meas tran iq_min min i(vsupply) from=450u to=1401u
let iq_peak_na = -1e9 * iq_min
echo "iq_peak_na = $&iq_peak_na"
.endc
.end
