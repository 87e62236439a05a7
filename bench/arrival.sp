arrival of a strong field without rf, regulator with divider, bias and detector
.param cstore=10p
.param case=0
.param vpreset={case == 1 ? 0 : (case == 2 ? 0.85 : (cstore < 100p ? 1.20 : 0.95))}

X1 vstore t_reg t_rise t_fall 0 hakus_div
X2 vstore pb nb 0 hakus_bias
X3 vstore vref t_reg pb nb 0 hakus_reg
X4 vstore vref t_rise t_fall pb nb en 0 hakus_det
vvref vref 0 {vref}

* case 0: the surplus of a field whose envelope rises linearly in 1 us
* case 1: cold start, empty storage and about 6 uA from a weak field
* case 2: the field returns after a notch that took EN low
ifeed 0 vstore pwl(0 0 1u {case == 1 ? 0 : 130u})
icold 0 vstore dc {case == 1 ? 6u : 0}
cstore vstore 0 {cstore}
* Above the rising threshold EN is preset high, since the operating point can
* otherwise settle the detector's latch half way and start the run unarmed.
.ic v(vstore)={vpreset} v(en)={vpreset > 1.1 ? vpreset : 0}
.nodeset v(pb)={max(vpreset - 0.3, 0)} v(nb)={case == 1 ? 0 : 0.25}
* A 1 Tohm shunt on every node lets the operating point converge at ss_0C.
* 100 Gohm would pull the divider taps 0.9% low through the resistors' internal nodes.
.option rshunt=1e12

.csparam run_case = {case}
.save v(vstore) v(en) v(x3.gate)
.control
set num_threads=1
if run_case = 1
  * steps of at most 20 ns, since longer ones stall at the detector's trip
  tran 20n 80u 0 20n
  meas tran t_en when v(en)=0.5 rise=1
  let t_enable_us = 1e6 * t_en
  meas tran cold_gate_max_v max v(x3.gate)
  echo "t_enable_us = $&t_enable_us"
  echo "cold_gate_max_v = $&cold_gate_max_v"
else
  tran 1n 10u 0 2n
  meas tran vstore_max_v max v(vstore)
  meas tran gate_max_v max v(x3.gate)
  meas tran vstore_end_v avg v(vstore) from=9u to=10u
  meas tran gate_end_v avg v(x3.gate) from=9u to=10u
  meas tran vstore_low_v min v(vstore) from=2u to=10u
  meas tran en_end find v(en) at=10u
  * en as a fraction of the storage voltage, under a name of its own, since
  * let en would replace the node vector en
  let en_fraction = en_end / vstore_end_v
  echo "en = $&en_fraction"

  * lowest storage voltage after the first peak
  * The first peak is the highest VSTORE while the feed ramps and settles, up
  * to 2 us, taken where VSTORE first comes within 0.1 mV of it. A store that
  * still rises at 2 us puts the peak there, so the window never misses an
  * undershoot. Each figure below goes through let, so that a failed meas
  * voids the run instead of leaving a figure out.
  meas tran first_peak max v(vstore) from=0 to=2u
  let peak_level = first_peak - 1e-4
  meas tran t_peak when v(vstore)=peak_level rise=1
  meas tran low_after_peak min v(vstore) from=t_peak to=10u
  let vstore_low_after_peak_v = low_after_peak
  echo "vstore_low_after_peak_v = $&vstore_low_after_peak_v"

  * settling: VSTORE at 6 us against its mean over 9 to 10 us
  meas tran vstore_at_6us find v(vstore) at=6u
  let settling_error_mv = 1000 * abs(vstore_at_6us - vstore_end_v)
  echo "settling_error_mv = $&settling_error_mv"
end
.endc
.end
