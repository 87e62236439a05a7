whole macro charging 10 pF from 0.3 to 0.95 V at -12 dBm, low range
* the model bench puts the corner's header and cells in front
.param pin_dbm=-12 hold_periods=100 charge_periods=600
.include bench/match.inc
.include spice/hakus_top.spice

xtop rfp rfn vstore vout en range vref 0 hakus_top
vvref vref 0 {vref}
vrange range 0 0
xcstore vstore 0 cap_cmim w=81.5u l=81.5u

* held at 0.3 V while the match rings up, then let go
vhold hold 0 0.3
shold vstore hold release 0 holdswitch
vrelease release 0 pwl(0 1 {hold_periods / freq} 1 {hold_periods / freq + 10p} 0)
.model holdswitch sw vt=0.5 vh=0 ron=1 roff=1e13

.csparam period = {1 / freq}
.csparam hold_periods = {hold_periods}
.csparam charge_periods = {charge_periods}
.save v(vstore) v(en)
.control
set num_threads=1
let value = period / 40
set tmax = "$&value"
let value = (hold_periods + charge_periods) * period
set stop = "$&value"
let value = hold_periods * period
set release = "$&value"
tran $tmax $stop 0 $tmax
write charge.raw v(vstore) v(en)
let stop_us = 1e6 * ($stop - $release)
if vecmax(v(vstore)) gt 0.95
  meas tran t_full when v(vstore)=0.95 rise=1 from=$release
  let charge_us = 1e6 * (t_full - $release)
  echo "transistor charge_us $&charge_us"
else
  meas tran v_end find v(vstore) at=$stop
  echo "transistor no_charge $&stop_us $&v_end"
end
.endc
.end
