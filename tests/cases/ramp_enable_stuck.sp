supply ramp up then down with an enable that never switches
* vstore 0.6 to 1.32 V in 720 us and back; en_low stays at 0 V and en_high follows vstore
vstore vstore 0 pwl(0 0.6 720u 1.32 1440u 0.6)
ben_low en_low 0 v = 0
ben_high en_high 0 v = v(vstore)
vref vref 0 0.4
btap tap 0 v = 0.39 + 0.02 * (time > 400u) * (time < 1200u)
.control
set num_threads=1
tran 1u 1440u
write case.raw v(vstore) v(en_low) v(en_high) v(tap) v(vref)
.endc
.end
