hakus model: charge time of the 10 pF store from 0.3 to 0.95 V at -12 dBm
* the bench driver puts the corner's header in front and writes instance.inc
.param pin_dbm=-12 start=0.3 level=0.95 stop=50u
.include instance.inc

vpin pin 0 {pow(10, pin_dbm / 10)}
vrange range 0 0
xmodel pin vstore vout en range 0 hakus_model

xcstore vstore 0 cap_cmim w=81.5u l=81.5u
.ic v(vstore)={start}

.csparam stop = {stop}
.csparam level = {level}
.save v(vstore) v(en)
.control
set num_threads=1
tran 1n $&stop 0 5n
let stop_us = 1e6 * stop
if vecmax(v(vstore)) gt level
  meas tran t_level when v(vstore)=$&level rise=1
  let t_us = 1e6 * t_level
  echo "model charge_us $&t_us"
else
  echo "model no_charge $&stop_us"
end
.endc
.end
