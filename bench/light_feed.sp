shunt regulator loop gain at the lightest feed that still regulates, broken at the storage node
.param cstore=220p gfeed=0
.param ifeed=0

X1 vstore t_reg t_rise t_fall 0 hakus_div
X2 vstore pb nb 0 hakus_bias
X3 vstore vref t_reg pb nb 0 hakus_reg
X4 vstore vref t_rise t_fall pb nb en 0 hakus_det
vvref vref 0 {vref}

* the source takes the place of the storage node and its feed
vdrive vstore 0 dc 1.35 ac 1

* With the regulator, divider and bias drawn, an operating point solved from nothing
* failed at ss_0C unless the ota's nodes start near their regulating levels.
.nodeset v(pb)=0.9 v(nb)=0.25 v(en)=1.35 v(x3.gate)=0.34 v(x3.tail)=0.74 v(x3.mirror)=0.22

* the arming flag forced on, as regulation leaves it and as in the loop bench
varm x3.armed_bar 0 dc 0
* A 1 Tohm shunt on every node lets the operating point converge at ss_0C.
.option rshunt=1e12

.csparam storage = {cstore}
.csparam feed_conductance = {gfeed}
.csparam feed_given = {ifeed}
.control
set num_threads=1

* closed-loop operating points
* With an ideal current feed the storage node settles where the blocks draw
* the feed. Operating points solved from nothing for each feed land on other
* solutions (0.994 V at 1 uA and 0.361 V at 0.4 uA, tt, in this bench's first
* form with a current source), so the source sweeps down instead, each point
* starting from the one above, as a feed falling from regulation would take
* it, and each feed's storage voltage is the first crossing of its current.
* The start matters: from 1.30 V the 2 uA level came out 1.2 mV higher at
* ss_0C, and from 1.40 V the first point needed the transient fallback.
dc vdrive 1.35 1.00 -1m
let drawn = -i(vdrive)
meas dc vstore_2ua when drawn=2u fall=1

* lightest feed that still regulates
* Feeds descend from 2 uA until the storage voltage leaves its 2 uA value by
* more than 10 mV. A feed whose crossing lies below the sweep does not
* regulate; its level stays 0, since a failed meas would keep the previous
* feed's. A bench point with ifeed above 0 takes that feed instead.
set light = 2u
if feed_given > 0
  let value = feed_given
  set light = "$&value"
else
  foreach feed 1.5u 1u 900n 800n 700n 600n 500n 450n 400n 350n 300n 250n 200n
    let level = 0
    meas dc level when drawn=$feed fall=1
    echo "feed $feed: vstore $&level V"
    if abs(level - vstore_2ua) gt 0.01
      break
    end
    set light = $feed
  end
  if $light = 2u
    echo "no feed below 2 uA regulates: the margin is taken at 2 uA"
  end
end
let feed_light_ua = 1e6 * $light
echo "feed_light_ua = $&feed_light_ua"

* the feed's operating point, solved from nothing as the ac analysis solves it
* The sweep carries the regulator's state down from 1.35 V, while an operating
* point solved from nothing settles the divider's tap 0.3 mV apart at tt and so
* draws a quarter more at the same voltage (2.27 against 1.80 uA at 1.2555 V).
* The source's level is therefore found again by secant steps on such
* operating points, at most eight.
meas dc start when drawn=$light fall=1
echo "sweep: vstore $&start V at $light A"
alter vdrive dc = start
op
let drawn = -i(vdrive)
let level = v(vstore)
let next = level - 0.2m
set last = $curplot
alter vdrive dc = next
op
let drawn = -i(vdrive)
let level = v(vstore)
repeat 8
  if abs(drawn / $light - 1) lt 0.005
    break
  end
  let slope = (ln(drawn) - ln({$last}.drawn)) / (level - {$last}.level)
  let next = level + (ln($light) - ln(drawn)) / slope
  set last = $curplot
  alter vdrive dc = next
  op
  let drawn = -i(vdrive)
  let level = v(vstore)
end
let drawn_ua = 1e6 * drawn
echo "operating point: vstore $&level V, drawing $&drawn_ua uA"
if abs(drawn / $light - 1) gt 0.005
  echo "Error: no operating point solved from nothing draws the feed"
end

* loop gain: admittance of the blocks on the storage node's impedance
* The node's impedance is 1/(s cstore + gfeed); gfeed 0 is an ideal feed.
ac dec 40 1 100meg
let admittance = -i(vdrive) / v(vstore)
let s = j(2 * pi * real(frequency))
let gain = admittance / (s * storage + feed_conductance)
let gain_db = db(gain)
let phase = 180/pi*cph(gain)
meas ac phase_dc find phase at=1
meas ac f_light_cross when gain_db=0 fall=1
meas ac phase_cross find phase when gain_db=0 fall=1
let pm_light_deg = 180 + phase_cross - 360*floor(phase_dc/360 + 0.5)
echo "pm_light_deg = $&pm_light_deg"
.endc
.end
