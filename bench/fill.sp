empty storage node filled by a constant current, rf off, load switch loaded
.param ifill=2u
.param cstore=220p
.include spice/hakus_top.spice

* rf off: the match grounds both inputs at dc
vrfp rfp 0 0
vrfn rfn 0 0
xtop rfp rfn vstore vout en range vref 0 hakus_top
vrange range 0 0
vvref reference 0 {vref}
rvref reference vref 10k
rvout vout 0 1meg
cvout vout 0 1p

* A rectifier is a current source into the store, unlike a voltage ramp. Every
* node starts at 0 V (uic), so VREF arrives through its 10 kohm on an empty macro.
ifill 0 vstore dc {ifill}
cstore vstore 0 {cstore}

.csparam fill_current = {ifill}
.csparam fill_cap = {cstore}
.save v(vstore) v(en) v(vout)
.control
set num_threads=1
* past the highest legal rising threshold, with the blocks' own draw
let value = 2 * fill_cap / fill_current
set tstop = "$&value"
let value = value / 2000
set tstep = "$&value"
* steps of at most 20 ns, since longer ones stall at the detector's trip
tran $tstep $tstop 0 20n uic

* switch off below the lowest legal threshold
let below = v(vstore) lt 0.92
let vout_early_mv = 1000 * vecmax(v(vout) * below)
echo "vout_early_mv = $&vout_early_mv"

* store at the first rise of EN through half of VSTORE
let asserted = (v(en) gt 0.5 * v(vstore)) * (v(vstore) gt 0.05)
meas tran vth_first find v(vstore) when asserted=0.5 rise=1
let vth_first_v = vth_first
echo "vth_first_v = $&vth_first_v"
.endc
.end
