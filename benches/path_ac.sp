LIZFA path group delays and node poles at a held input
* ----------------------------------------------------------------------------
* path_ac.sp  path group delays and node poles at a held input
* ----------------------------------------------------------------------------

.include $ROOT/cells/core.spice
.include $ROOT/cells/prearray.spice
.include $ROOT/cells/lizfa.spice

* ============================================================================
* Supplies and references
* ============================================================================
vsupply  supply  0       dc {vdd} ac 0
rsupply  supply  vlead   0.5
lsupply  vlead   vdda    1n

vrefhi   refhi   0       1.400
rrefhi   refhi   vrefh   20
vreflo   reflo   0       0.800
rreflo   reflo   vrefl   20

* ============================================================================
* Input held at x = 30
* ============================================================================
* Fine comparator 6 crosses at x = 30, coarse comparator 9 two LSB above, and
* both folders sit inside a transition, so every path carries signal. The AC
* source is one LSB, so each gain reads in volts per LSB.
vx       xpos    0       dc 30 ac 1
bdrivep  drivep  0       v = 1.1 + (-0.4 + 0.0125 * v(xpos)) / 2
bdriven  driven  0       v = 1.1 - (-0.4 + 0.0125 * v(xpos)) / 2
rdrivep  drivep  vinp    50
rdriven  driven  vinn    50

* ============================================================================
* Clock held low
* ============================================================================
vclock   clock   0       dc 0
rclock   clock   clk     50

* ============================================================================
* Converter, calibration off and trims at zero
* ============================================================================
xdut     vinp vinn vrefh vrefl clk 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ comp0 comp1 comp2 comp3 comp4 comp5 comp6 comp7 comp8 comp9 comp10 comp11 comp12 comp13
+ nbias vdda 0 lizfa

* ============================================================================
* Probe currents
* ============================================================================
* One differential pair is switched on at a time, with the input source off,
* so each node's impedance and its pole are read with every load in place.
ipfoldp  0         xdut.fb2p        dc 0 ac 0
ipfoldn  xdut.fb2n 0                dc 0 ac 0
ipdrainp 0         xdut.xcore.dap   dc 0 ac 0
ipdrainn xdut.xcore.dan 0           dc 0 ac 0
ipampp   0         xdut.xcore.oap   dc 0 ac 0
ipampn   xdut.xcore.oan 0           dc 0 ac 0
ipfollp  0         xdut.xcore.ap    dc 0 ac 0
ipfolln  xdut.xcore.an 0            dc 0 ac 0
iptapp   0         xdut.t2          dc 0 ac 0
iptapn   xdut.t10  0                dc 0 ac 0
ippreap  0         xdut.p9p         dc 0 ac 0
ipprean  xdut.p9n  0                dc 0 ac 0
ipqp     0         xdut.q9p         dc 0 ac 0
ipqn     xdut.q9n  0                dc 0 ac 0
ipsyncp  0         xdut.syncp       dc 0 ac 0
ipsyncn  xdut.syncn 0               dc 0 ac 0

* ============================================================================
* Operating point
* ============================================================================
* As in core_dc: a 100 Mohm shunt gives the floating comparator nodes a DC
* path, and the hints let the top-level Newton solve converge.
.options rshunt=1e8
.nodeset v(nbias)=0.72
+ v(xdut.f0p)=1.13 v(xdut.f0n)=1.13 v(xdut.f1p)=1.13 v(xdut.f1n)=1.13
+ v(xdut.f2p)=1.13 v(xdut.f2n)=1.13 v(xdut.f3p)=1.13 v(xdut.f3n)=1.13

* ============================================================================
* Analyses
* ============================================================================
.control
option klu
set wr_vecnames
set wr_singlescale

* path transfers from the input
ac dec 200 1e6 2e10
let coarse8  = v(xdut.q8p)  - v(xdut.q8n)
let coarse9  = v(xdut.q9p)  - v(xdut.q9n)
let coarse10 = v(xdut.q10p) - v(xdut.q10n)
let range12  = v(xdut.q12p) - v(xdut.q12n)
let range13  = v(xdut.q13p) - v(xdut.q13n)
let sync11   = v(xdut.syncn) - v(xdut.syncp)
let fine0 = v(xdut.t0) - v(xdut.t8)
let fine1 = v(xdut.t1) - v(xdut.t9)
let fine2 = v(xdut.t2) - v(xdut.t10)
let fine3 = v(xdut.t3) - v(xdut.t11)
let fine4 = v(xdut.t4) - v(xdut.t12)
let fine5 = v(xdut.t5) - v(xdut.t13)
let fine6 = v(xdut.t6) - v(xdut.t14)
let fine7 = v(xdut.t7) - v(xdut.t15)
foreach name coarse8 coarse9 coarse10 range12 range13 sync11 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
  let re_{$name} = real({$name})
  let im_{$name} = imag({$name})
end
wrdata path_ac_paths.txt re_coarse8 im_coarse8 re_coarse9 im_coarse9 re_coarse10 im_coarse10
+ re_range12 im_range12 re_range13 im_range13 re_sync11 im_sync11
+ re_fine0 im_fine0 re_fine1 im_fine1 re_fine2 im_fine2 re_fine3 im_fine3
+ re_fine4 im_fine4 re_fine5 im_fine5 re_fine6 im_fine6 re_fine7 im_fine7

* node impedances, reusing the operating point
option noopiter
alter vx acmag=0

alter ipfoldp acmag=1
alter ipfoldn acmag=1
ac dec 200 1e6 2e10
let fold = mag(v(xdut.fb2p) - v(xdut.fb2n))
wrdata path_ac_fold.txt fold
alter ipfoldp acmag=0
alter ipfoldn acmag=0

alter ipdrainp acmag=1
alter ipdrainn acmag=1
ac dec 200 1e6 2e10
let drain = mag(v(xdut.xcore.dap) - v(xdut.xcore.dan))
wrdata path_ac_drain.txt drain
alter ipdrainp acmag=0
alter ipdrainn acmag=0

alter ipampp acmag=1
alter ipampn acmag=1
ac dec 200 1e6 2e10
let amp_out = mag(v(xdut.xcore.oap) - v(xdut.xcore.oan))
wrdata path_ac_amp.txt amp_out
alter ipampp acmag=0
alter ipampn acmag=0

alter ipfollp acmag=1
alter ipfolln acmag=1
ac dec 200 1e6 2e10
let follower = mag(v(xdut.xcore.ap) - v(xdut.xcore.an))
wrdata path_ac_follower.txt follower
alter ipfollp acmag=0
alter ipfolln acmag=0

alter iptapp acmag=1
alter iptapn acmag=1
ac dec 200 1e6 2e10
let tap = mag(v(xdut.t2) - v(xdut.t10))
wrdata path_ac_tap.txt tap
alter iptapp acmag=0
alter iptapn acmag=0

alter ippreap acmag=1
alter ipprean acmag=1
ac dec 200 1e6 2e10
let preamp = mag(v(xdut.p9p) - v(xdut.p9n))
wrdata path_ac_preamp.txt preamp
alter ippreap acmag=0
alter ipprean acmag=0

alter ipqp acmag=1
alter ipqn acmag=1
ac dec 200 1e6 2e10
let preamp_follower = mag(v(xdut.q9p) - v(xdut.q9n))
wrdata path_ac_preamp_follower.txt preamp_follower
alter ipqp acmag=0
alter ipqn acmag=0

alter ipsyncp acmag=1
alter ipsyncn acmag=1
ac dec 200 1e6 2e10
let sync_follower = mag(v(xdut.syncp) - v(xdut.syncn))
wrdata path_ac_sync_follower.txt sync_follower
.endc

.end
