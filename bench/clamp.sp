strong field on a preset storage node, high range
.param pin_dbm=0 rload=100e3
.include bench/match.inc
.include spice/hakus_top.spice

* range tied high to the storage node, as a tag strapping it would
xtop rfp rfn vstore vout en vstore vref 0 hakus_top
vvref vref 0 {vref}
xcstore vstore 0 cap_cmim w=81.5u l=81.5u
rload vstore 0 {rload}

* only the storage node is preset; the field is on from t = 0
* the peak comes within 200 ns, so 600 ns covers it with the last 100 ns as the settled window
.ic v(vstore)=1.20

.csparam period = {1 / freq}
.save v(vstore) v(en) v(xtop.xreg.gate)
.control
set num_threads=1
let value = period / 40
set tmax = "$&value"
tran $tmax 600n 0 $tmax
meas tran vstore_max_v max v(vstore)
meas tran vstore_end_v avg v(vstore) from=500n to=600n
meas tran gate_v avg v(xtop.xreg.gate) from=500n to=600n
meas tran gate_max_v max v(xtop.xreg.gate)
echo "vstore_max_v = $&vstore_max_v"
echo "vstore_end_v = $&vstore_end_v"
echo "gate_v = $&gate_v"
echo "gate_max_v = $&gate_max_v"
.endc
.end
