enable detector and load switch, threshold ramp

* storage node through 10 kohm: up to 1.0 V and hold, to 1.32 V, back to 0.6 V
vramp ramp 0 pwl(0 0.6 200u 1.0 300u 1.0 600u 1.32 700u 1.32 1300u 0.6 1400u 0.6)
rsource ramp vstore 10k
cstore vstore 0 10p
vref vref 0 {vref}

xdiv vstore t_reg t_rise t_fall 0 hakus_div
xbias vstore pb nb 0 hakus_bias
vsense vstore vdet 0
xdet vdet vref t_rise t_fall pb nb en 0 hakus_det
xsw vstore en vout 0 hakus_sw
cload vout 0 1p

.option reltol=1e-4 rshunt=1e13
.save v(vstore) v(en) v(vout) i(vsense)

.control
set num_threads=1
tran 0.1u 1400u
let idet = i(vsense)
let half = v(vstore)/2

* crossings of EN through half of the storage voltage
let t_rise = -1
let t_fall = -1
meas tran t_rise when v(en)=half rise=1
meas tran t_fall when v(en)=half fall=1
if t_rise < 0
  echo "error: EN never rose"
else
  if t_fall < 0
    echo "error: EN never fell"
  else
    meas tran vth_rise find v(vstore) at=t_rise
    meas tran vth_fall find v(vstore) at=t_fall
    let hyst = vth_rise - vth_fall
    echo "vth_rise_v = $&vth_rise"
    echo "vth_fall_v = $&vth_fall"
    echo "hyst_v = $&hyst"
  end
end

* detector current at 1.0 V approached from below, and through each trip
meas tran idet_hold avg idet from=250u to=300u
meas tran en_hold avg v(en) from=250u to=300u
let idet_hold_na = idet_hold*1e9
let en_hold_v = en_hold
echo "idet_1v0_na = $&idet_hold_na"
echo "en_at_1v0_v = $&en_hold_v"
let tw1 = t_rise - 5u
let tw2 = t_rise + 5u
meas tran idet_rise_peak max idet from=$&tw1 to=$&tw2
meas tran idet_rise_avg avg idet from=$&tw1 to=$&tw2
let tw1 = t_fall - 5u
let tw2 = t_fall + 5u
meas tran idet_fall_peak max idet from=$&tw1 to=$&tw2
meas tran idet_fall_avg avg idet from=$&tw1 to=$&tw2
let a = idet_rise_peak*1e9
let b = idet_rise_avg*1e9
let c = idet_fall_peak*1e9
let d = idet_fall_avg*1e9
echo "idet_rise_peak_na = $&a"
echo "idet_rise_avg_na = $&b"
echo "idet_fall_peak_na = $&c"
echo "idet_fall_avg_na = $&d"
.endc
.end
