bias reference alone, storage node behind 1 kohm and 10 pF, loaded by its next stage
.param vstore=1.0

* storage node ramped from empty in 10 us and held
vsource source_node 0 pwl(0 0 10u {vstore})
rsource source_node VSTORE 1k
cstore VSTORE 0 10p

X1 VSTORE pb nb 0 hakus_bias

* next stage: pmos copy into the regulator's nmos diode, nmos copy as a tail
xcopy copy pb VSTORE VSTORE sg13_lv_pmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u
vmeter copy diode 0
xdiode diode diode 0 0 sg13_lv_nmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xtail VSTORE nb 0 0 sg13_lv_nmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u

.save v(VSTORE) v(pb) v(nb) i(vmeter)
.control
set num_threads=1
tran 50n 200u 0 200n
meas tran icopy avg i(vmeter) from=180u to=200u
let unit_na = 1e9 * icopy
echo "unit_na = $&unit_na"
.endc
.end
