hakus model: steady storage voltage at -3 dBm into 10 kohm, high range
* the bench driver puts the corner's header in front and writes instance.inc
.param pin_dbm=-3 rstore=10k cstore=10p
.param settle=40 window=5
.include instance.inc

* range follows the store, as the tag's logic drives it high
vpin pin 0 {pow(10, pin_dbm / 10)}
erange range 0 vstore 0 1
xmodel pin vstore vout en range 0 hakus_model

rstore vstore 0 {rstore}
xcstore vstore 0 cap_cmim w=81.5u l=81.5u
.ic v(vstore)=0

* times in multiples of the store's rc
.csparam stop = {settle * rstore * cstore}
.csparam from = {(settle - window) * rstore * cstore}
.save v(vstore) v(en)
.control
set num_threads=1
let step = stop / 4000
tran $&step $&stop 0 $&step
meas tran vstore_v avg v(vstore) from=$&from to=$&stop
meas tran v_from find v(vstore) at=$&from
meas tran v_stop find v(vstore) at=$&stop
let drift_mv = 1e3 * (v_stop - v_from)
echo "model vstore_v $&vstore_v"
echo "model vstore_drift_mv $&drift_mv"
.endc
.end
