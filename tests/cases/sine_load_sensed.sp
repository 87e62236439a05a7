known sine into a resistor, the load's current sensed
* 1 V open-circuit amplitude behind 50 ohm into 200 ohm; vload senses the current into the load
vsp src_p 0 sin(0 1 100meg)
rsource src_p out 50
vload out load 0
rload load 0 200
.control
set num_threads=1
tran 10p 100n
write case.raw v(src_p) i(vsp) v(out) i(vload)
.endc
.end
