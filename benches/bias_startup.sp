bias_startup: bias reference start-up on fast and slow supply ramps
* ----------------------------------------------------------------------------
* bias_startup.sp  bias start-up time on 10 ns and 100 us ramps
* ----------------------------------------------------------------------------
* The loads stand for every sink and source in the converter: 600 unit
* devices on nbias (about 20 pF of gate) and the eight fold1 sources on pbias.
* Settling is taken on both load currents, which every tail, sink and source
* copies.

.param tramp=10n

* supply through 0.5 Ohm and 1 nH
vsrc  vsup  0  pwl(0 0 {tramp} {vdd})
rsup  vsup  vlc  0.5
lsup  vlc   vdda 1n

xbias nbias pbias vdda 0 bias
xload  dload  nbias 0     0     sky130_fd_pr__nfet_01v8 w=4 l=1 m=600 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpload dpload pbias hpload vdda sky130_fd_pr__pfet_01v8 w=512 l=1 nf=64 ad=148.5 as=148.5 pd=1061 ps=1061
xrpload hpload vdda 0 sky130_fd_pr__res_high_po w=16 l=11.25
* est. wire: nbias and pbias across the converter
cwire  nbias  0     1p
cpwire pbias  0     0.2p
vload  vdda   dload 0
vpload dpload 0     1.3

.control
set num_threads=1
let settle = vector(2)
let ramps = vector(2)
let ramps[0] = 10e-9
let ramps[1] = 100e-6
let k = 0
while k < 2
  let tr = ramps[k]
  alterparam tramp = $&tr
    reset
  let stop = ramps[k] + 3e-6
  let step = stop / 4000
  tran $&step $&stop
  let iload = i(vload)
  let ifinal = iload[length(iload) - 1]
  let outside = abs(iload - ifinal) gt 0.05 * abs(ifinal)
  let ipload = i(vpload)
  let ipfinal = ipload[length(ipload) - 1]
  let poutside = abs(ipload - ipfinal) gt 0.05 * abs(ipfinal)
  let tlast = vecmax((outside | poutside) * time)
  let late = (tlast - ramps[k]) * 1e9
  if late < 0
    let late = 0
  end
  if ifinal < 300e-6
    echo "bias current too low: $&ifinal A"
    let late = 1e9
  end
  if abs(ipfinal) < 320e-6
    echo "source current too low: $&ipfinal A"
    let late = 1e9
  end
  let settle[k] = late
  echo "ramp $&tr s: final load currents $&ifinal A and $&ipfinal A, within 5% from $&late ns after the ramp"
  let k = k + 1
end
let worst = settle[0]
if settle[1] > worst
  let worst = settle[1]
end
echo "settle_ns = $&worst"
.endc
.end
