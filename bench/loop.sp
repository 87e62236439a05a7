shunt regulator loop gain and feed step
.param cstore=220p ifeed=2u
.param lbreak=1e12 cinj=1
.param istep_a=498u iramp_a=0

X1 VSTORE tap t_rise t_fall 0 hakus_div
X2 VSTORE pb nb 0 hakus_bias
X3 VSTORE vref loop pb nb 0 hakus_reg
vref vref 0 {vref}

* storage node, ideal feed
ifeed 0 VSTORE dc {ifeed}
istep 0 VSTORE dc 0 pwl(0 0 20u 0 20.1u {istep_a})
iramp 0 VSTORE dc 0 pwl(0 0 20u 0 21u {iramp_a})
cstore VSTORE 0 {cstore}

* The shunt gate lies inside the block, so the loop is broken at the ota
* input instead. That input is a gate, so the break does not load the tap.
lbreak tap loop {lbreak}
cinj loop inject {cinj}
vinject inject 0 dc 0 ac 1

* the self-biased core has a zero-current operating point too
.nodeset v(pb)=0.9 v(nb)=0.25 v(VSTORE)=1.25

* The arming flag is forced on, as regulation at the set point leaves it. Left
* free, the operating point can settle the arming latch half way, at 1.05 V and
* 2 uA at ss_70C, and the loop through the latch then stands in the figure.
varm x3.armed_bar 0 dc 0
.option method=gear reltol=1e-4
.control
set num_threads=1

op
let vreg = v(VSTORE)
echo "vstore_reg_v = $&vreg"

ac dec 40 1 100meg
let gain = -v(tap)/v(loop)
let gain_db = db(gain)
let phase = 180/pi*cph(gain)
meas ac gain_dc_db find gain_db at=1
meas ac phase_dc find phase at=1
meas ac f_cross when gain_db=0 fall=1
meas ac phase_cross find phase when gain_db=0 fall=1
let pm_deg = 180 + phase_cross - 360*floor(phase_dc/360 + 0.5)
echo "f_cross_hz = $&f_cross"
echo "gain_dc_db = $&gain_dc_db"
echo "pm_deg = $&pm_deg"

* feed ramp of 130 uA in 1 us at this point's storage and feed, loop closed
alterparam lbreak=1e-12
alterparam cinj=1e-18
alterparam istep_a=0
alterparam iramp_a=130u
reset
tran 20n 100u 0 20n
meas tran ramp_before avg v(VSTORE) from=15u to=20u
meas tran ramp_peak_v max v(VSTORE) from=20u to=100u
meas tran ramp_settled avg v(VSTORE) from=90u to=100u
let ramp_overshoot_mv = 1000*(ramp_peak_v - ramp_settled)
echo "ramp_peak_v = $&ramp_peak_v"
echo "ramp_overshoot_mv = $&ramp_overshoot_mv"

* feed step 2 uA to 500 uA on 10 pF
alterparam istep_a=498u
alterparam iramp_a=0
alterparam cstore=10p
alterparam ifeed=2u
reset
tran 20n 100u
meas tran v_before avg v(VSTORE) from=15u to=20u
meas tran v_peak max v(VSTORE) from=20u to=100u
meas tran v_settled avg v(VSTORE) from=90u to=100u
let ringing_pct = 100*(v_peak - v_settled)/v_settled
echo "ringing_pct = $&ringing_pct"
echo "vstore_peak_v = $&v_peak"
echo "vstore_settled_v = $&v_settled"
.endc
.end
