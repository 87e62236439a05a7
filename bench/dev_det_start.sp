enable detector and load switch, start from an empty storage node

.param tramp=1u vtop=1.0
.csparam tstop={tramp+100u}
vramp ramp 0 pwl(0 0 {tramp} {vtop})
rsource ramp vstore 10k
cstore vstore 0 10p
vref vref 0 {vref}

xdiv vstore t_reg t_rise t_fall 0 hakus_div
xbias vstore pb nb 0 hakus_bias
xdet vstore vref t_rise t_fall pb nb en 0 hakus_det
xsw vstore en vout 0 hakus_sw
rload vout 0 100k
cload vout 0 1p

.option method=gear reltol=1e-4
.save v(vstore) v(en) v(vout)

.control
set num_threads=1
tran 10n $&tstop
let en_margin = v(en) - 0.5*v(vstore)

* highest VOUT before EN asserts; the whole run if it never does
* EN counts as asserted 50 mV above half the storage voltage, so an empty node is not a crossing
let t_on = -1
meas tran t_on when en_margin=0.05 rise=last
let t_first = -1
meas tran t_first when en_margin=0.05 rise=1
if t_on < 0
  let t_end = tstop
  echo "note: EN did not assert"
else
  let t_end = t_on
end
meas tran vout_early max v(vout) from=0 to=$&t_end
let vout_early_mv = vout_early*1e3
meas tran en_end find v(en) at=$&tstop
meas tran vstore_end find v(vstore) at=$&tstop
let t_on_us = t_on*1e6
echo "vout_early_mv = $&vout_early_mv"
echo "en_end_v = $&en_end"
echo "vstore_end_v = $&vstore_end"
echo "t_en_us = $&t_on_us"
if t_first > 0
  meas tran v_first find v(vstore) at=$&t_first
  echo "vstore_at_first_en_v = $&v_first"
end
.endc
.end
