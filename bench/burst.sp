bursts of the whole macro from a weak field
.param pin_dbm=-17 rvout=78k
.include bench/match.inc
.include spice/hakus_top.spice

xtop rfp rfn vstore vout en 0 vref 0 hakus_top
vvref vref 0 {vref}
xcstore vstore 0 cap_cmim w=81.5u l=81.5u
.ic v(vstore)=0.95
rvout vout 0 {rvout}
cvout vout 0 1p

.csparam period = {1 / freq}
.save v(vstore) v(en) v(vout) v(xtop.xdet.tap) v(vref)
.control
set num_threads=1
let value = period / 40
set tmax = "$&value"
tran $tmax 4u 0 $tmax
write burst.raw v(vstore) v(en) v(vout) v(xtop.xdet.tap) v(vref)
.endc
.end
