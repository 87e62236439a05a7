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
* ramp rate in mV/us
.param ramp_rate=2
.param rise_low=0.90 rise_high=1.10 fall_high=0.96 fall_low=0.74
vramp ramp 0 pwl(0 0.6 10u {rise_low}
+ {10u + (rise_high - rise_low) / (ramp_rate * 1e3)} {rise_high}
+ {20u + (rise_high - rise_low) / (ramp_rate * 1e3)} {fall_high}
+ {20u + (rise_high - rise_low + fall_high - fall_low) / (ramp_rate * 1e3)} {fall_low})
rsource ramp vstore 10k
xcstore vstore 0 cap_cmim w=81.5u l=81.5u

.csparam run_end = {20u + (rise_high - rise_low + fall_high - fall_low) / (ramp_rate * 1e3)}
.save v(vstore) v(en)
.control
set num_threads=1
let value = run_end
set tstop = "$&value"
* steps of at most 15 ns, since longer ones stall at the trips in some mismatch samples
tran 100n $tstop 0 15n
write threshold.raw v(vstore) v(en)
.endc
.end
