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
* steps of at most 15 ns, since longer ones stall at the trips in some mismatch samples
tran 100n 230u 0 15n
write threshold.raw v(vstore) v(en)
.endc
.end
