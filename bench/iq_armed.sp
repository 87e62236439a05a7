quiescent current, rf off, supply approached from above the arming level
.include spice/hakus_top.spice

* rf off: the match grounds both inputs at dc
vrfp rfp 0 0
vrfn rfn 0 0
xtop rfp rfn vstore vout en range vref 0 hakus_top
vrange range 0 0
vvref vref 0 {vref}

* As a store falls after a burst from a full store, or when a strong field goes:
* up from 0.9 V through both thresholds and the arming level to 1.30 V, held
* 50 us, down to 1.00 V at 1 mV/us, held 300 us.
vsupply vstore 0 pwl(0 0.9 100u 1.3 150u 1.3 450u 1.0 750u 1.0)

.save v(vstore) v(en) i(vsupply) v(xtop.xreg.armed_bar)
.control
set num_threads=1
* steps of at most 20 ns, as in the iq bench, since the rise crosses the detector's trip
tran 200n 750u 0 20n
meas tran iq_avg avg i(vsupply) from=650u to=750u
* the regulator must have armed at 1.30 V, else the run gives no figure
meas tran armed_bar_top find v(xtop.xreg.armed_bar) at=150u
meas tran armed_bar_end find v(xtop.xreg.armed_bar) at=750u
meas tran en_end find v(en) at=750u
let armed_top = 1 - armed_bar_top / 1.3
let armed_end = 1 - armed_bar_end / 1.0
let en = en_end / 1.0
echo "armed_top = $&armed_top"
echo "armed_end = $&armed_end"
echo "en = $&en"
if armed_top > 0.9
  let iq_na = -1e9 * iq_avg
  echo "iq_na = $&iq_na"
end
.endc
.end
