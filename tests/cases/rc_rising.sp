offset sine charging an rc load from below
* 0.5 V offset and 1 V amplitude behind 50 ohm into 200 ohm and 1 nF, so out rises toward 0.4 V
vsp src_p 0 sin(0.5 1 100meg)
rsource src_p out 50
rload out 0 200
cstore out 0 1n
.ic v(out)=0.3
.control
set num_threads=1
tran 10p 100n
write case.raw v(src_p) i(vsp) v(out)
.endc
.end
