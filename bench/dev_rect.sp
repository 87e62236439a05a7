hakus_rect alone behind the match
.param pin_dbm=-17
.param rload=1e6
.param rng=0
.param vhold=1.0
.param rhold=1e-3
.include bench/match.inc

xrect RFP RFN rect_out range 0 hakus_rect
vsense rect_out vstore 0
vrange range 0 {rng}

* storage, 10 pF preset near its final value
xcstore vstore 0 cap_cmim w=81.65u l=81.65u
rload vstore 0 {rload}

* holds the storage node for the current points, 1e12 ohm lets it free
rhold vstore hold {rhold}
vhold hold 0 {vhold}
.ic v(vstore)={vhold} v(xrect.v1)={vhold/2}

.save v(vstore) i(vsense)
.option method=gear reltol=1e-4

.control
set num_threads=1
let period = 1/915e6
let settle = 150*period
let stop = 250*period
let early = 175*period
let late = 225*period
set stop = "$&stop"
set settle = "$&settle"
set early = "$&early"
set late = "$&late"

* The node settles with R*C = 10 us, far beyond a short run, so the operating point
* comes from the output current at held voltages: the highest crossing of I(V) with
* V/rload on a fixed grid, one secant step inside it, then a free run preset there.
foreach mode 0 1
  alterparam rng = $mode
  alterparam rhold = 1e-3
  set vlast = 0
  set flast = 1
  set va = 0
  set fa = 1
  set vb = 0
  set fb = 1
  foreach volt 0.6 1.0 1.4 1.8
    alterparam vhold = $volt
    reset
    tran 20p $stop 0 20p
    meas tran iheld avg i(vsense) from=$settle to=$stop
    let excess = iheld - $volt/1e6
    if $flast > 0
      if excess < 0
        set va = $vlast
        set fa = $flast
        set vb = $volt
        set fb = "$&excess"
      end
    end
    set vlast = $volt
    set flast = "$&excess"
    destroy all
  end
  let vcross = $va - $fa*($vb - $va)/($fb - $fa)
  if $vb = 0
    let vcross = 1.8
  end
  set vcross = "$&vcross"
  echo "range $mode: crossing between $va and $vb V, first estimate $vcross V"

  alterparam vhold = $vcross
  reset
  tran 20p $stop 0 20p
  meas tran iheld avg i(vsense) from=$settle to=$stop
  let excess = iheld - $vcross/1e6
  if excess < 0
    let vcross = $va - $fa*($vcross - $va)/(excess - $fa)
  else
    let vcross = $vcross - excess*($vb - $vcross)/($fb - excess)
  end
  set vcross = "$&vcross"
  destroy all

  alterparam vhold = $vcross
  alterparam rhold = 1e12
  reset
  tran 20p $stop 0 20p
  meas tran vmean avg v(vstore) from=$settle to=$stop
  meas tran vstart avg v(vstore) from=$settle to=$early
  meas tran vend avg v(vstore) from=$late to=$stop
  let drift = 100*(vend - vstart)/vmean
  if $mode = 0
    echo "vstore_v = $&vmean"
    echo "drift_pct = $&drift"
  else
    echo "vstore_high_range_v = $&vmean"
    echo "drift_high_range_pct = $&drift"
  end
  destroy all
end

* output current at -12 dBm, low range, storage held
alterparam pin_dbm = -12
alterparam rng = 0
alterparam rhold = 1e-3
alterparam rload = 1e15
alterparam vhold = 0.5
reset
tran 20p $stop 0 20p
meas tran iout avg i(vsense) from=$settle to=$stop
let iout_0v5_ua = iout*1e6
echo "iout_0v5_ua = $&iout_0v5_ua"
alterparam vhold = 1.0
reset
tran 20p $stop 0 20p
meas tran iout avg i(vsense) from=$settle to=$stop
let iout_1v0_ua = iout*1e6
echo "iout_1v0_ua = $&iout_1v0_ua"
.endc
.end
