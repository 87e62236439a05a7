supply ramp up then down with a known enable
* vstore 0.6 to 1.32 V in 720 us and back; en rises at 400 us (1.000 V) and falls at 1200 us (0.840 V)
vstore vstore 0 pwl(0 0.6 720u 1.32 1440u 0.6)
ben en 0 v = v(vstore) * (1 - 1 / (1 + exp((time - 400u) / 20n))) * (1 / (1 + exp((time - 1200u) / 20n)))
.control
set num_threads=1
tran 1u 1440u
write case.raw v(vstore) v(en)
.endc
.end
