enable threshold, storage node ramped through 10 kohm
.include spice/hakus_top.spice

* rf off: the match grounds both inputs at dc
vrfp rfp 0 0
vrfn rfn 0 0

xtop rfp rfn vstore vout en range vref 0 hakus_top
vrange range 0 0
vvref vref 0 {vref}

* 2 mV/us through the windows of the two trips, so 0.45 us of detector delay adds
* under 1 mV; the post script refuses a trip outside them. The storage capacitor
* takes the switch's charge when EN turns it on.
vramp ramp 0 pwl(0 0.6 10u 0.90 110u 1.10 120u 0.96 230u 0.74)
rsource ramp vstore 10k
xcstore vstore 0 cap_cmim w=81.5u l=81.5u

.save v(vstore) v(en)
.control
set num_threads=1
* Steps are held to 20 ns, since longer ones stall at the trips in some mismatch
* samples. A sample can still stop at a trip for one step size and not another, so
* a run that ends early is run again with shorter steps.
foreach step 20n 15n 12n
  reset
  tran 100n 230u 0 $step
  let finish = time[length(time) - 1]
  if finish gt 229.9e-6
    break
  end
  echo "threshold: stopped at $&finish s with $step steps"
end
write threshold.raw v(vstore) v(en)
.endc
.end
