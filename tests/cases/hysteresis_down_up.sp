hakus model hysteresis, ramp down then up
* needs hakus.osdi loaded from the run folder's .spiceinit
.model hakus_test hakus
nmodel pin vstore vout en range 0 hakus_test vth_rise=1.0 vth_fall=0.85 tau_rise=1u tau_fall=0.5u
vpin pin 0 0
vrange range 0 0
vstore vstore 0 pwl(0 1.1 10u 1.1 160u 0.7 310u 1.1)
rload vout 0 100k
.control
set num_threads=1
tran 50n 310u 0 50n
write case.raw v(vstore) v(en)
.endc
.end
