rectifier core alone behind the match, output current at held storage voltages in either range
* the model bench puts the corner's header and cells in front and writes the point lists below
.param pin_dbm=-12 vhold=0.3 vramp=0.3 range_high=0
.param hold_periods=150 window_periods=50 ramp_periods=300
.include bench/match.inc

xrect RFP RFN vstore range 0 hakus_rect
* range strapped to the held store in the high range, as a tag's logic drives it
vrange range 0 {range_high * vhold}

* held for the static points, swept to vramp after the hold for the ramp points
vhold vstore 0 pwl(0 {vhold} {hold_periods / freq} {vhold} {(hold_periods + ramp_periods) / freq} {vramp})

.csparam period = {1 / freq}
.csparam hold_periods = {hold_periods}
.csparam window_periods = {window_periods}
.csparam ramp_periods = {ramp_periods}
.save i(vhold)
.control
set num_threads=1
set powers = ( -12 -17 )
set volts = ( 0.3 1.0 )
set ramps = ( 0.3 1.0 )
set ranges = ( 0 1 )

let value = period / 40
set tmax = "$&value"
let value = hold_periods * period
set hold_stop = "$&value"
let value = (hold_periods - window_periods) * period
set hold_from = "$&value"
let value = (hold_periods + ramp_periods) * period
set ramp_stop = "$&value"
let value = ramp_periods * period
set ramp_time = "$&value"

foreach k 1 2
  alterparam pin_dbm = $powers[$k]
  alterparam vhold = $volts[$k]
  alterparam vramp = $ramps[$k]
  alterparam range_high = $ranges[$k]
  reset
  * a ramp point's current is the mean over the whole ramp, as a charge from its start, at its mean voltage
  if $ramps[$k] = $volts[$k]
    tran $tmax $hold_stop 0 $tmax
    meas tran held avg i(vhold) from=$hold_from to=$hold_stop
    let rate = 0
  else
    tran $tmax $ramp_stop 0 $tmax
    meas tran held avg i(vhold) from=$hold_stop to=$ramp_stop
    let rate = 1e-6 * ($ramps[$k] - $volts[$k]) / $ramp_time
  end
  let iout_ua = 1e6 * held
  let vmean = ($volts[$k] + $ramps[$k]) / 2
  if $ranges[$k] = 1
    echo "rect_high $powers[$k] $&vmean $&rate $&iout_ua"
  else
    echo "rect $powers[$k] $&vmean $&rate $&iout_ua"
  end
end
.endc
.end
