enable threshold, storage node ramped through 10 kohm
.include spice/hakus_top.spice

* rf off: each input held by its source half
rsp rfp 0 25
rsn rfn 0 25

xtop rfp rfn vstore vout en range vref 0 hakus_top
vrange range 0 0
vvref vref 0 {vref}

* 1 mV/us, so the detector's delay adds under 0.3 mV
vramp ramp 0 pwl(0 0.6 720u 1.32 1440u 0.6)
rsource ramp vstore 10k

.save v(vstore) v(en)
.control
set num_threads=1
tran 100n 1440u
write threshold.raw v(vstore) v(en)
.endc
.end
