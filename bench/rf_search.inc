* held search and free run around a storage node named vstore, with en and the match in the deck
* range strapped to the storage node or to ground
rstrap_high range vstore {1 + (1 - range_high) * 1e12}
rstrap_low range 0 {1 + range_high * 1e12}
xcstore vstore 0 cap_cmim w=81.5u l=81.5u
rload vstore 0 {rload}

* held through rhold while searching, released (rhold = 1 Tohm) for the final run
rhold vstore hold {rhold}
vhold hold 0 {vhold}
.ic v(vstore)={vhold}

.csparam period = {1 / freq}
.csparam held_periods = {held_periods}
.csparam settle_periods = {settle_periods}
.csparam window_periods = {window_periods}
.csparam held_window = {held_window}
.csparam vguess = {vguess}
.csparam iload_unit = {1 / rload}

.save v(vstore) v(en) v(src_p) v(src_n) i(vsp) i(vsn) i(vhold)
.control
set num_threads=1

* times as strings, since vectors do not outlive a plot
let value = period / 40
set tmax = "$&value"
let value = held_periods * period
set held_stop = "$&value"
let value = (held_periods - held_window) * period
set held_from = "$&value"
let value = (settle_periods + window_periods) * period
set free_stop = "$&value"
let value = settle_periods * period
set free_from = "$&value"
let value = (settle_periods + 1) * period
set first_to = "$&value"
let value = (settle_periods + window_periods - 1) * period
set last_from = "$&value"
let value = 0.005 * iload_unit
set tolerance_unit = "$&value"
set vtry = "$&vguess"

* secant on the surplus current inside a bracket, at most seven held runs
set vlow = 0.3
set vhigh = 1.3
set runs = 0
set converged = 0
set vproven = 0
set vlowest = 2
while $runs < 7
  let count = $runs + 1
  set runs = "$&count"
  alterparam vhold = $vtry
  reset
  tran $tmax $held_stop 0 $tmax
  meas tran surplus avg i(vhold) from=$held_from to=$held_stop
  echo "held $vtry V: surplus $&surplus A"
  if $vtry < $vlowest
    set vlowest = $vtry
  end
  if abs(surplus) < $tolerance_unit * $vtry
    set converged = 1
    break
  end
  if surplus > 0
    set vlow = $vtry
    set vproven = $vtry
  else
    set vhigh = $vtry
  end
  let direction = 2 * (surplus gt 0) - 1
  let step = $vtry + 0.1 * direction
  if $runs > 1
    let slope = (surplus - $sprev) / ($vtry - $vprev)
    if slope < 0
      let step = $vtry - surplus / slope
    end
  end
  * bisect where the secant leaves the bracket or hugs one end of it, as at the shunt's knee
  let margin = 0.1 * ($vhigh - $vlow)
  let outside = (step le $vlow + margin) + (step ge $vhigh - margin)
  if outside > 0
    let step = ($vlow + $vhigh) / 2
  end
  if abs(step - $vtry) < 1e-4
    break
  end
  set vprev = $vtry
  set sprev = "$&surplus"
  set vtry = "$&step"
end

* free run from the found voltage
alterparam vhold = $vtry
alterparam rhold = 1e12
reset
tran $tmax $free_stop 0 $tmax
meas tran vfree avg v(vstore) from=$free_from to=$free_stop
meas tran vstore_first avg v(vstore) from=$free_from to=$first_to
meas tran vstore_last avg v(vstore) from=$last_from to=$free_stop
meas tran en_end find v(en) at=$free_stop
let en_share = en_end / vfree
let drift_pct = 100 * (vstore_last - vstore_first) / vfree
let steady = $vtry
if $converged = 0
  let steady = $vproven
  if $vproven = 0
    let steady = min(vfree, $vlowest)
  end
end
echo "held_runs = $runs"
echo "vpreset_v = $vtry"
echo "vfree_v = $&vfree"
echo "vstore_v = $&steady"
echo "en = $&en_share"
echo "drift_pct = $&drift_pct"
write $rawfile v(vstore) v(en) v(src_p) v(src_n) i(vsp) i(vsn)
.endc
