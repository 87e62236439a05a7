whole macro output current against a held storage node
* pin_dbm, range_high and vref come from the header that tools/pce_sweep.py puts in front
.param vhold=1.0
.include bench/match.inc
.include spice/hakus_top.spice

xtop rfp rfn vstore vout en range vref 0 hakus_top
vvref vref 0 {vref}
vrange range 0 {range_high * vhold}
vhold vstore 0 {vhold}

* the detector's tap preset as in the rf benches, since the operating point can otherwise fail
* with the shunt on at ss_0C
.ic v(xtop.xdet.tap)={vhold > 0.98 ? vhold * 35 / 75 : vhold * 30 / 75}
* The regulator is preset armed from 1.20 V, above its arming level at every
* corner, as a store charging from below arrives there, and disarmed below it,
* where the arming pair must arm it itself. Left free, the operating point can
* settle the arming latch half way with the shunt on (94 uA sunk at a held 1.1 V
* at ss_0C).
.ic v(xtop.xreg.armed_bar)={vhold < 1.2 ? vhold : 0}

.csparam period = {1 / freq}
.save i(vhold) v(src_p) v(src_n) i(vsp) i(vsn)
.control
set num_threads=1
let value = period / 40
set tmax = "$&value"
let value = 150 * period
set stop = "$&value"
let value = 100 * period
set start = "$&value"
foreach volt 0.3 0.5 0.7 0.86 1.0 1.1
  alterparam vhold = $volt
  reset
  tran $tmax $stop 0 $tmax
  let delivered = -(v(src_p) * i(vsp) + v(src_n) * i(vsn))
  meas tran ihold avg i(vhold) from=$start to=$stop
  meas tran pin avg delivered from=$start to=$stop
  let iout_ua = 1e6 * ihold
  let pin_uw = 1e6 * pin
  echo "point $volt $&iout_ua $&pin_uw"
end
.endc
.end
