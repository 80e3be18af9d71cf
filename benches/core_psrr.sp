LIZFA folder core supply rejection at 33 MHz
* ----------------------------------------------------------------------------
* core_psrr.sp  folder core supply rejection at each crossing
* ----------------------------------------------------------------------------

.include $ROOT/cells/core.spice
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
* Input
* ============================================================================
* vx holds the input position in LSB. The differential input is
* -0.4 V + 12.5 mV * x about 1.10 V, driven through 50 ohm a side.
vx       xpos    0       dc 0 ac 0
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
* Rejection at every crossing
* ============================================================================
* A DC sweep finds the crossings of the fine comparator inputs from x = 28 to
* 31, one for each of comparators 4 to 7. Every AC run redoes the operating
* point of the whole converter, some 30 s, so the other 60 crossings are left
* out to hold a run near four CPU minutes. The sweep starts at x = -20 like
* core_dc, whose start point converges cleanly. At each crossing the input is
* held there, and two AC runs at 33 MHz give the gain from the supply (1 V at
* the source, before 0.5 ohm and 1 nH) and from the input (80 on vx is 1 V
* differential) to that comparator's input pair. A shunt of 100 Mohm on every
* node settles the comparators' floating nodes, whose trim switches and tail
* switch are off with the clock low.
.options rshunt=1e8

* With the clock low every comparator output latch holds its state. These
* nodesets pick one, so that no sweep starts on the balance point of a latch.
.nodeset
+ v(xdut.xcomp0.q)=0 v(xdut.xcomp0.qn)={vdd}
+ v(xdut.xcomp1.q)=0 v(xdut.xcomp1.qn)={vdd}
+ v(xdut.xcomp2.q)=0 v(xdut.xcomp2.qn)={vdd}
+ v(xdut.xcomp3.q)=0 v(xdut.xcomp3.qn)={vdd}
+ v(xdut.xcomp4.q)=0 v(xdut.xcomp4.qn)={vdd}
+ v(xdut.xcomp5.q)=0 v(xdut.xcomp5.qn)={vdd}
+ v(xdut.xcomp6.q)=0 v(xdut.xcomp6.qn)={vdd}
+ v(xdut.xcomp7.q)=0 v(xdut.xcomp7.qn)={vdd}
+ v(xdut.xcomp8.q)=0 v(xdut.xcomp8.qn)={vdd}
+ v(xdut.xcomp9.q)=0 v(xdut.xcomp9.qn)={vdd}
+ v(xdut.xcomp10.q)=0 v(xdut.xcomp10.qn)={vdd}
+ v(xdut.xcomp11.q)=0 v(xdut.xcomp11.qn)={vdd}
+ v(xdut.xcomp12.q)=0 v(xdut.xcomp12.qn)={vdd}
+ v(xdut.xcomp13.q)=0 v(xdut.xcomp13.qn)={vdd}

.control
* KLU and more Newton iterations cut the gmin stepping at each sweep point
option klu itl1=500 itl2=500
dc vx -20 32 1
let position = v(xpos)
let last = length(position) - 1

* comparator 0
let diff = v(xdut.t0) - v(xdut.t8)
set found0 = ( )
let i = 0
while i < last
  if diff[i] * diff[i + 1] < 0
    let cross = position[i] - diff[i] * (position[i + 1] - position[i]) / (diff[i + 1] - diff[i])
    if cross > 27.5 & cross < 31.5
      set found0 = ( $found0 $&cross )
    end
  end
  let i = i + 1
end

* comparator 1
let diff = v(xdut.t1) - v(xdut.t9)
set found1 = ( )
let i = 0
while i < last
  if diff[i] * diff[i + 1] < 0
    let cross = position[i] - diff[i] * (position[i + 1] - position[i]) / (diff[i + 1] - diff[i])
    if cross > 27.5 & cross < 31.5
      set found1 = ( $found1 $&cross )
    end
  end
  let i = i + 1
end

* comparator 2
let diff = v(xdut.t2) - v(xdut.t10)
set found2 = ( )
let i = 0
while i < last
  if diff[i] * diff[i + 1] < 0
    let cross = position[i] - diff[i] * (position[i + 1] - position[i]) / (diff[i + 1] - diff[i])
    if cross > 27.5 & cross < 31.5
      set found2 = ( $found2 $&cross )
    end
  end
  let i = i + 1
end

* comparator 3
let diff = v(xdut.t3) - v(xdut.t11)
set found3 = ( )
let i = 0
while i < last
  if diff[i] * diff[i + 1] < 0
    let cross = position[i] - diff[i] * (position[i + 1] - position[i]) / (diff[i + 1] - diff[i])
    if cross > 27.5 & cross < 31.5
      set found3 = ( $found3 $&cross )
    end
  end
  let i = i + 1
end

* comparator 4
let diff = v(xdut.t4) - v(xdut.t12)
set found4 = ( )
let i = 0
while i < last
  if diff[i] * diff[i + 1] < 0
    let cross = position[i] - diff[i] * (position[i + 1] - position[i]) / (diff[i + 1] - diff[i])
    if cross > 27.5 & cross < 31.5
      set found4 = ( $found4 $&cross )
    end
  end
  let i = i + 1
end

* comparator 5
let diff = v(xdut.t5) - v(xdut.t13)
set found5 = ( )
let i = 0
while i < last
  if diff[i] * diff[i + 1] < 0
    let cross = position[i] - diff[i] * (position[i + 1] - position[i]) / (diff[i + 1] - diff[i])
    if cross > 27.5 & cross < 31.5
      set found5 = ( $found5 $&cross )
    end
  end
  let i = i + 1
end

* comparator 6
let diff = v(xdut.t6) - v(xdut.t14)
set found6 = ( )
let i = 0
while i < last
  if diff[i] * diff[i + 1] < 0
    let cross = position[i] - diff[i] * (position[i + 1] - position[i]) / (diff[i + 1] - diff[i])
    if cross > 27.5 & cross < 31.5
      set found6 = ( $found6 $&cross )
    end
  end
  let i = i + 1
end

* comparator 7
let diff = v(xdut.t7) - v(xdut.t15)
set found7 = ( )
let i = 0
while i < last
  if diff[i] * diff[i + 1] < 0
    let cross = position[i] - diff[i] * (position[i + 1] - position[i]) / (diff[i + 1] - diff[i])
    if cross > 27.5 & cross < 31.5
      set found7 = ( $found7 $&cross )
    end
  end
  let i = i + 1
end

echo -n > core_psrr.txt

foreach level $found0
  alter vx dc = $level
  alter @vsupply[acmag] = 1
  alter @vx[acmag] = 0
  ac lin 1 33meg 33meg
  let supply = mag(v(xdut.t0) - v(xdut.t8))
  set supplygain = "$&supply"
  alter @vsupply[acmag] = 0
  alter @vx[acmag] = 80
  ac lin 1 33meg 33meg
  let input = mag(v(xdut.t0) - v(xdut.t8))
  echo 0 $level $&input $supplygain >> core_psrr.txt
end

foreach level $found1
  alter vx dc = $level
  alter @vsupply[acmag] = 1
  alter @vx[acmag] = 0
  ac lin 1 33meg 33meg
  let supply = mag(v(xdut.t1) - v(xdut.t9))
  set supplygain = "$&supply"
  alter @vsupply[acmag] = 0
  alter @vx[acmag] = 80
  ac lin 1 33meg 33meg
  let input = mag(v(xdut.t1) - v(xdut.t9))
  echo 1 $level $&input $supplygain >> core_psrr.txt
end

foreach level $found2
  alter vx dc = $level
  alter @vsupply[acmag] = 1
  alter @vx[acmag] = 0
  ac lin 1 33meg 33meg
  let supply = mag(v(xdut.t2) - v(xdut.t10))
  set supplygain = "$&supply"
  alter @vsupply[acmag] = 0
  alter @vx[acmag] = 80
  ac lin 1 33meg 33meg
  let input = mag(v(xdut.t2) - v(xdut.t10))
  echo 2 $level $&input $supplygain >> core_psrr.txt
end

foreach level $found3
  alter vx dc = $level
  alter @vsupply[acmag] = 1
  alter @vx[acmag] = 0
  ac lin 1 33meg 33meg
  let supply = mag(v(xdut.t3) - v(xdut.t11))
  set supplygain = "$&supply"
  alter @vsupply[acmag] = 0
  alter @vx[acmag] = 80
  ac lin 1 33meg 33meg
  let input = mag(v(xdut.t3) - v(xdut.t11))
  echo 3 $level $&input $supplygain >> core_psrr.txt
end

foreach level $found4
  alter vx dc = $level
  alter @vsupply[acmag] = 1
  alter @vx[acmag] = 0
  ac lin 1 33meg 33meg
  let supply = mag(v(xdut.t4) - v(xdut.t12))
  set supplygain = "$&supply"
  alter @vsupply[acmag] = 0
  alter @vx[acmag] = 80
  ac lin 1 33meg 33meg
  let input = mag(v(xdut.t4) - v(xdut.t12))
  echo 4 $level $&input $supplygain >> core_psrr.txt
end

foreach level $found5
  alter vx dc = $level
  alter @vsupply[acmag] = 1
  alter @vx[acmag] = 0
  ac lin 1 33meg 33meg
  let supply = mag(v(xdut.t5) - v(xdut.t13))
  set supplygain = "$&supply"
  alter @vsupply[acmag] = 0
  alter @vx[acmag] = 80
  ac lin 1 33meg 33meg
  let input = mag(v(xdut.t5) - v(xdut.t13))
  echo 5 $level $&input $supplygain >> core_psrr.txt
end

foreach level $found6
  alter vx dc = $level
  alter @vsupply[acmag] = 1
  alter @vx[acmag] = 0
  ac lin 1 33meg 33meg
  let supply = mag(v(xdut.t6) - v(xdut.t14))
  set supplygain = "$&supply"
  alter @vsupply[acmag] = 0
  alter @vx[acmag] = 80
  ac lin 1 33meg 33meg
  let input = mag(v(xdut.t6) - v(xdut.t14))
  echo 6 $level $&input $supplygain >> core_psrr.txt
end

foreach level $found7
  alter vx dc = $level
  alter @vsupply[acmag] = 1
  alter @vx[acmag] = 0
  ac lin 1 33meg 33meg
  let supply = mag(v(xdut.t7) - v(xdut.t15))
  set supplygain = "$&supply"
  alter @vsupply[acmag] = 0
  alter @vx[acmag] = 80
  ac lin 1 33meg 33meg
  let input = mag(v(xdut.t7) - v(xdut.t15))
  echo 7 $level $&input $supplygain >> core_psrr.txt
end
.endc

.end
