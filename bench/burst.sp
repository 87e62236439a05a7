bursts of the whole macro from a weak field
* rvout draws at least 1.5 times the harvest at the falling threshold at every corner: 12.1 uA
* at 0.86 V against 6.88, 5.61 and 7.20 uA at tt, ss_0C and ff_70C (make pce-sweep, extracted core)
.param pin_dbm=-17 rvout=71k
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

* run in slices of 0.4 us until EN has fallen twice, at most 9 us
set until = 2.4e-6
stop when time > $until
tran $tmax 9u 0 $tmax
let falls = 0
while falls lt 2
  let high = v(en) gt 0.5 * v(vstore)
  let last = length(high) - 1
  let falls = mean(high[0,last - 1] gt high[1,last]) * last
  echo "burst slice to $until s: EN fell $&falls times"
  if falls ge 2
    break
  end
  let value = $until + 0.4e-6
  set until = "$&value"
  if $until gt 9.1e-6
    break
  end
  delete all
  stop when time > $until
  resume
end
write burst.raw v(vstore) v(en) v(vout) v(xtop.xdet.tap) v(vref)
.endc
.end
