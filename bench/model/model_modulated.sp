hakus model: bursts under a reader's amplitude modulation at -12 dBm
* the driver puts the corner's header in front and writes instance.inc
.param pin_dbm=-12 stop=3m
.param notch=6u symbol=25u command_start=1.5m command_end=2.5m
.include instance.inc

* carrier from t = 0; during the command every symbol starts with a notch of 100% depth
vnotch notch 0 pulse(0 1 {command_start} 100n 100n {notch} {symbol})
vcommand command 0 pwl(0 1 {command_end} 1 {command_end + 1n} 0)
bpin pinm 0 v = {pow(10, pin_dbm / 10)} * (1 - v(notch) * v(command))
vrange range 0 0
xmodel pinm vstore vout en range 0 hakus_model

* a 10 nF store, and the tag's logic drawing about 1.5 times the harvest
cstore vstore 0 10n
rload vout 0 33k
cload vout 0 1p
.ic v(vstore)=0

.csparam stop = {stop}
.save v(pinm) v(vstore) v(en) v(vout)
.control
set num_threads=1
tran 50n $&stop 0 50n
let half = v(en) - v(vstore) / 2
meas tran first when half=0 rise=1
let first_us = 1e6 * first
echo "model first_enable_us $&first_us"
write modulated.raw v(pinm) v(vstore) v(en) v(vout)
.endc
.end
