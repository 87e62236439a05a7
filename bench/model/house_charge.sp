storage-node blocks other than the rectifier, fed: their capacitance over the charging span
* the model bench puts the corner's header and cells in front
*
* The blocks' capacitance is the charge they take per volt while a feed of the rectifier's
* order at -12 dBm charges 10 pF from 0.3 to 0.95 V; the rectifier's own share comes from its
* ramp under rf. A forced ramp of the store does not give it: the regulator's draw depends on
* the rate, through its Miller capacitor and shunt, and a source keeps its rate whatever the
* blocks draw, where a fed store slows. The feed is a current source in the rectifier's place,
* since the rectifier at -12 dBm gives 20.0 to 21.0 uA over 0.3 to 0.95 V held (ss_0C), nearly
* a current source itself; the rectifier is not used here, as the charge it is held to is its own.
.param feed=20u known=10p hold=0.5u span=1u
* the model bench writes the top cell less its rectifier into the run folder
.include top_less_rect.spice

* the rectifier's inputs go nowhere here
vrfp rfp 0 0
vrfn rfn 0 0
xtop rfp rfn vstore vout en range vref 0 hakus_top
vrange range 0 0
vvref vref 0 {vref}

* the tag's logic on VOUT, as in the node-current deck
rload vout 0 100k
cload vout 0 1p

* held at 0.3 V from the operating point, as the charge deck holds its store, then let go with
* the feed on for at most the span
cknown vstore 0 {known}
vhold held 0 0.3
shold vstore held release 0 holdswitch
vrelease release 0 pwl(0 1 {hold} 1 {hold + 1n} 0)
.model holdswitch sw vt=0.5 vh=0 ron=1 roff=1e13
ifeed 0 vstore pwl(0 0 {hold} 0 {hold + 1n} {feed} {hold + span} {feed} {hold + span + 1n} 0)

.csparam feed = {feed}
.csparam known = {known}
.csparam hold = {hold}
.csparam stop = {hold + span}
.save v(vstore) v(en)
.control
set num_threads=1
tran 10n $&stop 0 2n
* the blocks' mean current over the span: the feed less the known capacitor's share
if vecmax(v(vstore)) gt 0.95
  meas tran t_full when v(vstore)=0.95 rise=1 from=$&hold
  let rate = 1e-6 * 0.65 / (t_full - hold)
  let iblocks = 1e6 * feed - 1e12 * known * rate
  echo "ramp 0.3 0.95 $&rate $&iblocks"
else
  echo "no_ramp: the fed store did not reach 0.95 V"
end
.endc
.end
