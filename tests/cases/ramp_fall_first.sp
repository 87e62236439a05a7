supply ramp down then up with a known enable
* vstore 1.32 to 0.6 V in 720 us and back; en is high until 400 us (0.920 V) and rises again at 1300 us (1.180 V)
vstore vstore 0 pwl(0 1.32 720u 0.6 1440u 1.32)
ben en 0 v = v(vstore) * ((1 / (1 + exp((time - 400u) / 20n))) + (1 - 1 / (1 + exp((time - 1300u) / 20n))))
.control
set num_threads=1
tran 1u 1440u
write case.raw v(vstore) v(en)
.endc
.end
