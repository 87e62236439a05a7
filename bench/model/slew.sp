storage-node blocks without rf: shunt gate coupled by ramps of the storage node
* the model bench puts the corner's header and cells in front
.include spice/hakus_top.spice

* rf off: the match grounds both inputs at dc
vrfp rfp 0 0
vrfn rfn 0 0
xtop rfp rfn vstore vout en range vref 0 hakus_top
vrange range 0 0
vvref vref 0 {vref}

* ramps from 0.3 to 0.95 V at 2 and 0.2 V/us, each followed by a hold, below the rising trip
vhold vstore 0 pwl(0 0 20u 0.3 30u 0.3 30.325u 0.95 35u 0.95 35.01u 0.3 45u 0.3 48.25u 0.95 53u 0.95)
.save v(vstore) i(vhold) v(xtop.xreg.gate)

.control
set num_threads=1
tran 5n 53u 0 5n
linearize
let inode = -1e6 * i(vhold)
let count = length(time)
let index = 0
while index lt count
  let t = 1e6 * time[index]
  if t ge 29.5
    let v = v(vstore)[index]
    let g = v(xtop.xreg.gate)[index]
    let i = inode[index]
    echo "slew $&t $&v $&g $&i"
  end
  let index = index + 1
end
.endc
.end
