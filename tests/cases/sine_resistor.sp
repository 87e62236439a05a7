known sine into a resistor
* 1 V open-circuit amplitude behind 50 ohm into 200 ohm: 2.5 mW available, 64% in the load
vsp src_p 0 sin(0 1 100meg)
rsource src_p out 50
rload out 0 200
.control
set num_threads=1
tran 10p 100n
write case.raw v(src_p) i(vsp) v(out)
.endc
.end
