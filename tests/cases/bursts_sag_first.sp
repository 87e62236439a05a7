two enable bursts, the first sagging below 0.60 V
* rise delays 0.2 and 0.5 us, fall delays 0.2 and 0.1 us
vstore vstore 0 pwl(0 0.95 10u 1.0 20u 0.55 30u 1.0 40u 0.85 50u 0.95)
ben en 0 v = v(vstore) * ((time > 10.2u) * (time < 21u) + (time > 30.5u) * (time < 40.3u))
vref vref 0 0.4
btap tap 0 v = 0.39 + 0.02 * ((time > 10u) * (time < 20.8u) + (time > 30u) * (time < 40.2u))
.control
set num_threads=1
tran 10n 50u
write case.raw v(vstore) v(en) v(tap) v(vref)
.endc
.end
