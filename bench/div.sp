divider alone, fed from the storage voltage through 1 kohm and 10 pF, taps loaded with the next stages' input devices
.param vdd=1.0
xdiv vstore t_reg t_rise t_fall 0 hakus_div

vsupply supply 0 {vdd}
rsource supply vstore 1k
csource vstore 0 10p

* Each input device sits at its own operating point: its source and body are fed
* with its half of the pair's tail current from vstore, its drain goes to vss.

* regulator on t_reg: XM4 of the ota, XM22 of the steering pair, XM47 of the arming pair
xm4 0 t_reg ota ota sg13_lv_pmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u
iota vstore ota 20n
xm22 0 t_reg steer steer sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
isteer vstore steer 10n
xm47 0 t_reg arm arm sg13_lv_pmos w=2u l=2u as=0.58p ad=0.58p ps=4.58u pd=4.58u
iarm vstore arm 10n

* detector on t_rise and t_fall: a tap-select pair held on and the input device behind it, on both taps at once
xm1 in_rise vstore t_rise 0 sg13_lv_nmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xm2 in_rise 0 t_rise vstore sg13_lv_pmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xm7 0 in_rise common_rise common_rise sg13_lv_pmos w=10u l=0.5u as=2.9p ad=2.9p ps=20.58u pd=20.58u
irise vstore common_rise 20n
xm3 in_fall vstore t_fall 0 sg13_lv_nmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xm4f in_fall 0 t_fall vstore sg13_lv_pmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xm8 0 in_fall common_fall common_fall sg13_lv_pmos w=10u l=0.5u as=2.9p ad=2.9p ps=20.58u pd=20.58u
ifall vstore common_fall 20n

.control
set num_threads=1
op
let ratio_reg = v(t_reg) / v(vstore)
let ratio_rise = v(t_rise) / v(vstore)
let ratio_fall = v(t_fall) / v(vstore)
echo "ratio_reg = $&ratio_reg"
echo "ratio_rise = $&ratio_rise"
echo "ratio_fall = $&ratio_fall"

* worst of the three against 24, 30 and 35 units of 75
let error_reg = abs(ratio_reg * 75 / 24 - 1) * 100
let error_rise = abs(ratio_rise * 75 / 30 - 1) * 100
let error_fall = abs(ratio_fall * 75 / 35 - 1) * 100
let worst = error_reg
if error_rise gt worst
  let worst = error_rise
end
if error_fall gt worst
  let worst = error_fall
end
echo "ratio_error_pct = $&worst"
.endc
.end
