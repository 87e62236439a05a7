regulator arming levels and armed rest, with divider and bias, no rf
X1 vstore t_reg t_rise t_fall 0 hakus_div
X2 vstore pb nb 0 hakus_bias
X3 vstore vref t_reg pb nb 0 hakus_reg
vvref vref 0 {vref}

* up through the arming level at 10 mV/us to 1.22 V, held, then down through the disarming level
vs vstore 0 pwl(0 0.8 42u 1.22 142u 1.22 290u 0.6)
.nodeset v(pb)=0.5 v(nb)=0.25
.save v(vstore) v(x3.armed_bar) v(x3.gate) i(vs)
.control
set num_threads=1
tran 100n 290u 0 100n
meas tran t_arm when v(x3.armed_bar)=0.5 fall=1
meas tran t_disarm when v(x3.armed_bar)=0.5 rise=1 from=142u
meas tran arm_v find v(vstore) at=t_arm
meas tran disarm_v find v(vstore) at=t_disarm
meas tran i_disarmed find i(vs) at=20u
meas tran i_armed find i(vs) at=141u
meas tran gate_armed find v(x3.gate) at=141u
let i_disarmed_ua = -1e6 * i_disarmed
let i_armed_ua = -1e6 * i_armed
echo "i_disarmed_ua = $&i_disarmed_ua"
echo "i_armed_ua = $&i_armed_ua"
.endc
.end
