bias_startup: bias reference start-up on fast and slow supply ramps
* ----------------------------------------------------------------------------
* bias_startup.sp  bias start-up time on 10 ns and 100 us ramps
* ----------------------------------------------------------------------------
* The load stands for every sink in the converter: 300 unit devices on nbias
* (about 12 pF of gate). Settling is taken on the load current, which every
* tail and sink copies.

.param tramp=10n

* supply through 0.5 Ohm and 1 nH
vsrc  vsup  0  pwl(0 0 {tramp} {vdd})
rsup  vsup  vlc  0.5
lsup  vlc   vdda 1n

xbias nbias pbias vdda 0 bias
xload dload nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=300 ad=1.16 as=1.16 pd=8.58 ps=8.58
* est. wire: nbias across the converter
cwire nbias 0 1p
vload vdda dload 0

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
  let tlast = vecmax(outside * time)
  let late = (tlast - ramps[k]) * 1e9
  if late < 0
    let late = 0
  end
  if ifinal < 300e-6
    echo "bias current too low: $&ifinal A"
    let late = 1e9
  end
  let settle[k] = late
  echo "ramp $&tr s: final load current $&ifinal A, within 5% from $&late ns after the ramp"
  let k = k + 1
end
let worst = settle[0]
if settle[1] > worst
  let worst = settle[1]
end
echo "settle_ns = $&worst"
.endc
.end
