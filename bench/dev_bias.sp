bias start-up and supply check
.param tramp=1m
.csparam tramp={tramp}
X1 VSTORE pb nb 0 hakus_bias
XMcopy out pb VSTORE VSTORE sg13_lv_pmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u
vout out 0 0
vstore VSTORE 0 pwl(0 0 {tramp} {vdd})
.option method=gear reltol=1e-4
.control
set num_threads=1
let tstop = 2*tramp + 50u
let tstep = tstop/2000
let tfrom = 0.9*tstop
tran $&tstep $&tstop
let iout = i(vout)*1e9
meas tran iavg avg iout from=$&tfrom to=$&tstop
let ibias_na = iavg
echo "ibias_na = $&ibias_na"
meas tran kick_end avg v(x1.kick) from=$&tfrom to=$&tstop
echo "kick_v = $&kick_end"
dc vstore 0.5 1.32 0.01
let idc = i(vout)*1e9
meas dc i078 find idc at=0.78
meas dc i100 find idc at=1.0
meas dc i060 find idc at=0.6
let r = i078/i100
echo "ibias_078_na = $&i078"
echo "ibias_100_na = $&i100"
echo "ibias_060_na = $&i060"
echo "ratio_078 = $&r"
.endc
.end
