hakus model: an empty 220 pF store in a strong field, high range
* the bench driver puts the corner's header in front and writes instance.inc
.param pin_dbm=-3 stop=40u
.include instance.inc

* range follows the store, as the tag's logic drives it high
vpin pin 0 {pow(10, pin_dbm / 10)}
erange range 0 vstore 0 1
xmodel pin vstore vout en range 0 hakus_model

* off-chip store, and the tag's logic on VOUT drawing about two thirds of the harvest
cstore vstore 0 220p
rload vout 0 20k
cload vout 0 1p
.ic v(vstore)=0

.csparam stop = {stop}
.save v(vstore) v(en) v(vout)
.control
set num_threads=1
tran 10n $&stop 0 20n
write strong.raw v(vstore) v(en) v(vout)
let stop_us = 1e6 * stop
let half = v(en) - v(vstore) / 2
if vecmax(half) gt 0
  meas tran t_enable when half=0 rise=1
  let t_us = 1e6 * t_enable
  echo "model t_enable_us $&t_us"
else
  echo "model no_enable $&stop_us"
end
meas tran v_end find v(vstore) at=$&stop
echo "model vstore_end_v $&v_end"
.endc
.end
