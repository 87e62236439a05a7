arrival of a strong field without rf, regulator with divider, bias and detector
.param cstore=10p
.param vpreset={cstore < 100p ? 1.20 : 0.95}

X1 vstore t_reg t_rise t_fall 0 hakus_div
X2 vstore pb nb 0 hakus_bias
X3 vstore vref t_reg pb en 0 hakus_reg
X4 vstore vref t_rise t_fall pb nb en 0 hakus_det
vvref vref 0 {vref}

* the surplus of a field whose envelope rises linearly in 1 us
ifeed 0 vstore pwl(0 0 1u 130u)
cstore vstore 0 {cstore}
.ic v(vstore)={vpreset}
.option rshunt=1e12
* the self-biased core has a zero-current operating point too
.nodeset v(pb)={vpreset - 0.3} v(nb)=0.25

.csparam extras = {cstore > 100p}
.save v(vstore) v(en) v(x3.gate)
.control
set num_threads=1
tran 1n 10u 0 2n
meas tran vstore_max_v max v(vstore)
meas tran gate_max_v max v(x3.gate)
meas tran vstore_end_v avg v(vstore) from=9u to=10u
meas tran gate_end_v avg v(x3.gate) from=9u to=10u
meas tran en_end find v(en) at=10u
let en = en_end / vstore_end_v
echo "vstore_max_v = $&vstore_max_v"
echo "gate_max_v = $&gate_max_v"
echo "vstore_end_v = $&vstore_end_v"
echo "gate_end_v = $&gate_end_v"
echo "en = $&en"
.endc
.end
