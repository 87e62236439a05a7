shunt regulator alone, storage node held at 1.29 V, tap 20 mV above the reference
.param tap_offset=0.02

X3 vstore vref t_reg pb nb 0 hakus_reg

* storage node: 1.29 V through 10 ohm, with the storage capacitor
vstore vsource 0 1.29
rsource vsource vstore 10
cstore vstore 0 10p

* reference through 10 kohm; tap through the divider's Thevenin resistance (24 of 75 units of 266 kohm)
vvref vref_source 0 {vref}
rvref vref_source vref 10k
vtap tap_source 0 {vref + tap_offset}
rtap tap_source t_reg 4.34meg

* bias block's outputs: 20 nA into a diode-connected unit of each type
xpb pb pb vstore vstore sg13_lv_pmos w=4u l=4u
ipb pb 0 20n
xnb nb nb 0 0 sg13_lv_nmos w=4u l=4u
inb vstore nb 20n

.save v(vstore) v(t_reg) v(x3.gate) v(x3.armed_bar) i(vstore)
.control
set num_threads=1
tran 10n 30u 0 20n
meas tran i_source avg i(vstore) from=28u to=30u
meas tran gate_end find v(x3.gate) at=30u
meas tran vstore_end find v(vstore) at=30u
* less the bench's own 20 nA into the pmos diode
let shunt_ma = 1e3 * (-i_source - 20e-9)
echo "shunt_ma = $&shunt_ma"
.endc
.end
