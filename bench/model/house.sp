storage-node blocks without rf: node current, trips, delays and switch
* the model bench puts the corner's header and cells in front
.include spice/hakus_top.spice

* rf off: the match grounds both inputs at dc
vrfp rfp 0 0
vrfn rfn 0 0
xtop rfp rfn vstore vout en range vref 0 hakus_top
vrange range 0 0
vvref vref 0 {vref}

* the tag's logic on VOUT, sensed for the switch's resistance
vsense vout load 0
rload load 0 100k
cload load 0 1p

* the transient: start-up and both trips at 2 mV/us; the node's capacitance comes from the fed
* charge (house_charge.sp)
vhold vstore 0 pwl(0 0 30u 0.8 60u 0.8 61u 0.95 116u 1.06 117u 0.96 197u 0.80)
.save v(vstore) v(en) v(vout) i(vhold) i(vsense)

* Points near the detector's trip need more than the default 50 iterations with the drawn
* blocks. Without them ngspice falls back to source stepping, whose points report the wrong
* storage voltage.
.option itl2=500

.control
set num_threads=1

* static node current from the operating point, as the rf benches start from it; the
* sweep climbs on the low branch of EN up to the rising trip
dc vhold 0.1 1.32 0.01
let inode = -1e6 * i(vhold) - 1e6 * i(vsense)
let iload = 1e6 * i(vsense)
let enable = v(en) / v(vstore)
let count = length(inode)
let index = 0
while index lt count
  let v = v(vstore)[index]
  let i = inode[index]
  let e = enable[index]
  let l = iload[index]
  let r = (v - v(vout)[index]) / (l * 1e-6 + 1e-18)
  echo "node $&v $&e $&i $&r"
  let index = index + 1
end

* steps of at most 15 ns, since longer ones stall at the detector's trips
tran 100n 197u 0 15n
let half = v(en) - v(vstore) / 2
meas tran t_rise when half=0 rise=1 from=61u to=116u
meas tran t_fall when half=0 fall=1 from=117u to=197u
meas tran v_rise find v(vstore) at=t_rise
meas tran v_fall find v(vstore) at=t_fall
echo "trip $&v_rise $&v_fall"

* delays at 20 mV past each trip, from the middle of each 10 ns step
let value = v_rise + 0.02
set above = "$&value"
let value = v_fall - 0.02
set below = "$&value"
alter @vhold[pwl] = [ 0 0 20u 0.8 30u 0.8 30.01u $above 40u $above 40.01u $below 50u $below ]
tran 100n 50u 0 15n
let half = v(en) - v(vstore) / 2
meas tran t_on when half=0 rise=1 from=30u to=40u
meas tran t_off when half=0 fall=1 from=40u to=50u
let delay_rise = 1e6 * (t_on - 30.005u)
let delay_fall = 1e6 * (t_off - 40.005u)
echo "delay $&delay_rise $&delay_fall"
.endc
.end
