hakus model: cold start of an empty 220 pF store at -12 dBm
* the bench driver puts the corner's header in front and writes instance.inc
.param pin_dbm=-12 stop=200u
.include instance.inc

vpin pin 0 {pow(10, pin_dbm / 10)}
vrange range 0 0
xmodel pin vstore vout en range 0 hakus_model

* off-chip store, and the tag's logic on VOUT
cstore vstore 0 220p
rload vout 0 100k
cload vout 0 1p
.ic v(vstore)=0

.csparam stop = {stop}
.save v(vstore) v(en) v(vout)
.control
set num_threads=1
tran 10n $&stop 0 50n
write coldstart.raw v(vstore) v(en) v(vout)
let half = v(en) - v(vstore) / 2
let stop_us = 1e6 * stop
if vecmax(half) gt 0
  meas tran t_enable when half=0 rise=1
  let t_us = 1e6 * t_enable
  echo "model t_enable_us $&t_us"
else
  echo "model no_enable $&stop_us"
end
.endc
.end
