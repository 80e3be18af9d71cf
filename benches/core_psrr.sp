LIZFA folder core supply rejection at 33 MHz
* ----------------------------------------------------------------------------
* core_psrr.sp  folder core supply rejection at each crossing
* ----------------------------------------------------------------------------

.include $ROOT/cells/core.spice
.include $ROOT/cells/prearray.spice
.include $ROOT/benches/include/lizfa_input.inc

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
* Input
* ============================================================================
* vx holds the input position in LSB. The differential input is
* -0.4 V + 12.5 mV * x about 1.10 V, driven through 50 ohm a side.
* The ramp holds x at -20 for 2 us, then rises at 1 LSB/us to 84. The AC
* runs use the DC value, which is set to each crossing in turn.
vx       xpos    0       dc -20 ac 0 pwl(0 -20 2u -20 106u 84)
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
* The top is lizfa with each comparator cut after its input switches, pair
* and reset (make_psrr_top.py writes it). With the clock low the latches of
* the full comparator are bistable. Newton then failed at fast even in
* mid-range, and the operating point landed on the balance point or on either
* state depending on the path, which moved the ring's common mode by 0.4 mV.
* At tt the cut moved no crossing by more than 0.0001 LSB and psrr_db by
* 0.006 dB, and dropping the trim network as well moved neither further.
xdut     vinp vinn vrefh vrefl clk 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ comp0 comp1 comp2 comp3 comp4 comp5 comp6 comp7 comp8 comp9 comp10 comp11 comp12 comp13
+ nbias vdda 0 lizfa_input

* ============================================================================
* Operating point
* ============================================================================
* With the clock low the comparator tail nodes float, their switches off.
* A shunt of 100 Mohm on every node gives them a DC path and draws nothing
* that the figures can see.
.options rshunt=1e8

* From scratch the Newton solve of the top level fails, and ngspice then steps
* gmin at every operating point. These hints let it converge directly at
* nearly every level. vdda sits behind 0.5 ohm and 1 nH, and without its
* hint every level at fast stepped gmin. The end cells' outputs are hinted
* between their two states, which holds Newton near both ends of the range.
* The other array outputs get no hint, because one that is exact for one
* level misleads Newton about 8 LSB away.
.nodeset v(vdda)={vdd} v(nbias)=0.72 v(xdut.pbias)=0.40
+ v(xdut.fb0p)=1.25 v(xdut.fb0n)=1.25 v(xdut.fb1p)=1.25 v(xdut.fb1n)=1.25
+ v(xdut.fb2p)=1.25 v(xdut.fb2n)=1.25 v(xdut.fb3p)=1.25 v(xdut.fb3n)=1.25
+ v(xdut.xarray.elop)={vdd-0.14} v(xdut.xarray.elon)={vdd-0.77}
+ v(xdut.xarray.ehip)={vdd-0.77} v(xdut.xarray.ehin)={vdd-0.14}

.control
option klu reltol=1e-4
save xpos
+ xdut.t0 xdut.t1 xdut.t2 xdut.t3 xdut.t4 xdut.t5 xdut.t6 xdut.t7
+ xdut.t8 xdut.t9 xdut.t10 xdut.t11 xdut.t12 xdut.t13 xdut.t14 xdut.t15

* ============================================================================
* Crossings on the ramp
* ============================================================================
tran 0.25u 106u 2u 0.25u
linearize
let position = v(xpos)
let last = length(position) - 1

* Every crossing within 4 LSB of the range is kept. crossings.py judges those
* between the crossings at the two ends of the range, as for the gaps.
set owners = ( )
set levels = ( )
set rows = ( )
let count = 0
let n = 0
while n < 8
  let m = n + 8
  let diff = v(xdut.t$&n) - v(xdut.t$&m)
  let i = 0
  while i < last
    if diff[i] * diff[i + 1] < 0
      let cross = position[i] - diff[i] * (position[i + 1] - position[i]) / (diff[i + 1] - diff[i])
      if cross > -4 & cross < 67
        let count = count + 1
        set owners = ( $owners $&n )
        set levels = ( $levels $&cross )
        set rows = ( $rows $&count )
      end
    end
    let i = i + 1
  end
  let n = n + 1
end

* ============================================================================
* Gains at each crossing
* ============================================================================
* The input is held at each crossing in turn. One AC run takes the gain from
* the supply (1 V at the source, before 0.5 ohm and 1 nH) and one from the
* input (80 on vx is 1 V differential), both to that comparator's input pair.
* Every AC run solves its own operating point, which the nodesets above keep
* to a few dozen iterations. The plots of each level are dropped after it.
destroy all
echo -n > core_psrr.txt

foreach row $rows
  set owner = $owners[$row]
  set level = $levels[$row]
  let other = $owner + 8
  set partner = $&other
  alter vx dc = $level

  alter @vsupply[acmag] = 1
  alter @vx[acmag] = 0
  ac lin 1 33meg 33meg
  let supply = mag(v(xdut.t$owner) - v(xdut.t$partner))
  set supplygain = $&supply

  alter @vsupply[acmag] = 0
  alter @vx[acmag] = 80
  ac lin 1 33meg 33meg
  let input = mag(v(xdut.t$owner) - v(xdut.t$partner))
  echo $owner $level $&input $supplygain >> core_psrr.txt

  destroy all
end
.endc

.end
