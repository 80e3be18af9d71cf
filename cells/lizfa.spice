* ----------------------------------------------------------------------------
* lizfa.spice  LIZFA analog top
* ----------------------------------------------------------------------------

.subckt lizfa vinp vinn vrefh vrefl clk cal
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13
+ trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27
+ trim28 trim29 trim30 trim31 trim32 trim33 trim34 trim35 trim36 trim37 trim38 trim39 trim40 trim41
+ trim42 trim43 trim44 trim45 trim46 trim47 trim48 trim49 trim50 trim51 trim52 trim53 trim54 trim55
+ trim56 trim57 trim58 trim59 trim60 trim61 trim62 trim63 trim64 trim65 trim66 trim67 trim68 trim69
+ comp0 comp1 comp2 comp3 comp4 comp5 comp6 comp7 comp8 comp9 comp10 comp11 comp12 comp13
+ nbias vdda vssa

* ============================================================================
* Bias, clocks and decoupling
* ============================================================================
xbias    nbias vdda vssa bias
xclk     clk clkc clks clkf vdda vssa clkbuf
xdecap   vdda vssa decap

* ============================================================================
* Reference ladder
* ============================================================================
xladder  vrefh vrefl
+ r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12
+ r13 r14 r15 r16 r17 r18 r19 r20 r21 r22 r23 r24
+ vssa refladder

* est. wire: ladder taps to the folders and preamps
cwr0     r0    vssa  40f
cwr1     r1    vssa  40f
cwr2     r2    vssa  40f
cwr3     r3    vssa  40f
cwr4     r4    vssa  40f
cwr5     r5    vssa  40f
cwr6     r6    vssa  40f
cwr7     r7    vssa  40f
cwr8     r8    vssa  40f
cwr9     r9    vssa  40f
cwr10    r10   vssa  40f
cwr11    r11   vssa  40f
cwr12    r12   vssa  40f
cwr13    r13   vssa  40f
cwr14    r14   vssa  40f
cwr15    r15   vssa  40f
cwr16    r16   vssa  40f
cwr17    r17   vssa  40f
cwr18    r18   vssa  40f
cwr19    r19   vssa  40f
cwr20    r20   vssa  40f
cwr21    r21   vssa  40f
cwr22    r22   vssa  40f
cwr23    r23   vssa  40f
cwr24    r24   vssa  40f

* ============================================================================
* First-stage folders and fold amplifiers
* ============================================================================
* est. wire: inputs to the four folders and five preamps
cwinp    vinp  vssa  100f
cwinn    vinn  vssa  100f

* Block k cell m crosses at x = 4k - 16 + 16m, with refp on tap k + 4m and refn
* on tap 24 - k - 4m. The refp taps of the end cells sit one step inwards to
* match their lighter rp pair (see fold1).
xfold0   vinp vinn
+ r1 r4 r8 r12 r16 r19
+ r24 r20 r16 r12 r8 r4
+ r24 r0 f0p f0n nbias vdda vssa fold1
xfold1   vinp vinn
+ r2 r5 r9 r13 r17 r20
+ r23 r19 r15 r11 r7 r3
+ r24 r0 f1p f1n nbias vdda vssa fold1
xfold2   vinp vinn
+ r3 r6 r10 r14 r18 r21
+ r22 r18 r14 r10 r6 r2
+ r24 r0 f2p f2n nbias vdda vssa fold1
xfold3   vinp vinn
+ r4 r7 r11 r15 r19 r22
+ r21 r17 r13 r9 r5 r1
+ r24 r0 f3p f3n nbias vdda vssa fold1

xfamp0   f0p f0n fb0p fb0n vdda vssa amp
xfamp1   f1p f1n fb1p fb1n vdda vssa amp
xfamp2   f2p f2n fb2p fb2n vdda vssa amp
xfamp3   f3p f3n fb3p fb3n vdda vssa amp

* est. wire: FB0 to FB3 run to the core and to the sync or dummy followers
cwfb0p   fb0p  vssa  50f
cwfb0n   fb0n  vssa  50f
cwfb1p   fb1p  vssa  50f
cwfb1n   fb1n  vssa  50f
cwfb2p   fb2p  vssa  50f
cwfb2n   fb2n  vssa  50f
cwfb3p   fb3p  vssa  50f
cwfb3n   fb3n  vssa  50f

* ============================================================================
* Sync followers and dummy loads
* ============================================================================
* FB0, FB1 and FB3 carry the same follower load as FB2, so supply ripple
* reaches all four folds alike.
xfdum0p   fb0p  dum0p  nbias vdda vssa follower units=2
xfdum0n   fb0n  dum0n  nbias vdda vssa follower units=2
xfdum1p   fb1p  dum1p  nbias vdda vssa follower units=2
xfdum1n   fb1n  dum1n  nbias vdda vssa follower units=2
xfsyncp   fb2p  syncp  nbias vdda vssa follower units=2
xfsyncn   fb2n  syncn  nbias vdda vssa follower units=2
xfdum3p   fb3p  dum3p  nbias vdda vssa follower units=2
xfdum3n   fb3n  dum3n  nbias vdda vssa follower units=2
* est. wire: sync route and its copies on the dummies
cwdum0p   dum0p  vssa  30f
cwdum0n   dum0n  vssa  30f
cwdum1p   dum1p  vssa  30f
cwdum1n   dum1n  vssa  30f
cwsyncp   syncp  vssa  30f
cwsyncn   syncn  vssa  30f
cwdum3p   dum3p  vssa  30f
cwdum3n   dum3n  vssa  30f

* ============================================================================
* Second-stage folder core
* ============================================================================
xcore    fb0p fb0n fb1p fb1n fb2p fb2n fb3p fb3n
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ cm nbias vdda vssa core
* est. wire: ring taps to the fine comparators
cwt0     t0    vssa  30f
cwt1     t1    vssa  30f
cwt2     t2    vssa  30f
cwt3     t3    vssa  30f
cwt4     t4    vssa  30f
cwt5     t5    vssa  30f
cwt6     t6    vssa  30f
cwt7     t7    vssa  30f
cwt8     t8    vssa  30f
cwt9     t9    vssa  30f
cwt10    t10   vssa  30f
cwt11    t11   vssa  30f
cwt12    t12   vssa  30f
cwt13    t13   vssa  30f
cwt14    t14   vssa  30f
cwt15    t15   vssa  30f

* ============================================================================
* Coarse and range preamplifiers
* ============================================================================
* thresholds 16, 32, 48, -2 and 66, named by comparator index
xpre8    vinp vinn r8 r16 p8p p8n nbias vdda vssa preamp
xpre9    vinp vinn r12 r12 p9p p9n nbias vdda vssa preamp
xpre10   vinp vinn r16 r8 p10p p10n nbias vdda vssa preamp
xpre12   vinp vinn r3 r20 p12p p12n nbias vdda vssa preamp
xpre13   vinp vinn r20 r3 p13p p13n nbias vdda vssa preamp

xfpre8p   p8p   q8p   nbias vdda vssa follower units=2
xfpre8n   p8n   q8n   nbias vdda vssa follower units=2
xfpre9p   p9p   q9p   nbias vdda vssa follower units=2
xfpre9n   p9n   q9n   nbias vdda vssa follower units=2
xfpre10p  p10p  q10p  nbias vdda vssa follower units=2
xfpre10n  p10n  q10n  nbias vdda vssa follower units=2
xfpre12p  p12p  q12p  nbias vdda vssa follower units=2
xfpre12n  p12n  q12n  nbias vdda vssa follower units=2
xfpre13p  p13p  q13p  nbias vdda vssa follower units=2
xfpre13n  p13n  q13n  nbias vdda vssa follower units=2
* est. wire: preamp followers to their comparators
cwq8p     q8p   vssa  30f
cwq8n     q8n   vssa  30f
cwq9p     q9p   vssa  30f
cwq9n     q9n   vssa  30f
cwq10p    q10p  vssa  30f
cwq10n    q10n  vssa  30f
cwq12p    q12p  vssa  30f
cwq12n    q12n  vssa  30f
cwq13p    q13p  vssa  30f
cwq13n    q13n  vssa  30f

* ============================================================================
* Calibration common modes
* ============================================================================
* 20 kohm a side across each follower pair
xcm8p     q8p    cm8     vssa sky130_fd_pr__res_high_po w=0.69 l=41.4
xcm8n     q8n    cm8     vssa sky130_fd_pr__res_high_po w=0.69 l=41.4
xcm9p     q9p    cm9     vssa sky130_fd_pr__res_high_po w=0.69 l=41.4
xcm9n     q9n    cm9     vssa sky130_fd_pr__res_high_po w=0.69 l=41.4
xcm10p    q10p   cm10    vssa sky130_fd_pr__res_high_po w=0.69 l=41.4
xcm10n    q10n   cm10    vssa sky130_fd_pr__res_high_po w=0.69 l=41.4
xcm12p    q12p   cm12    vssa sky130_fd_pr__res_high_po w=0.69 l=41.4
xcm12n    q12n   cm12    vssa sky130_fd_pr__res_high_po w=0.69 l=41.4
xcm13p    q13p   cm13    vssa sky130_fd_pr__res_high_po w=0.69 l=41.4
xcm13n    q13n   cm13    vssa sky130_fd_pr__res_high_po w=0.69 l=41.4
xcmsyncp  syncp  cmsync  vssa sky130_fd_pr__res_high_po w=0.69 l=41.4
xcmsyncn  syncn  cmsync  vssa sky130_fd_pr__res_high_po w=0.69 l=41.4

* ============================================================================
* Comparators
* ============================================================================
* fine, taps n and n + 8
xcomp0   t0 t8 cm clkf cal
+ trim0 trim1 trim2 trim3 trim4
+ comp0 nbias vdda vssa comparator
xcomp1   t1 t9 cm clkf cal
+ trim5 trim6 trim7 trim8 trim9
+ comp1 nbias vdda vssa comparator
xcomp2   t2 t10 cm clkf cal
+ trim10 trim11 trim12 trim13 trim14
+ comp2 nbias vdda vssa comparator
xcomp3   t3 t11 cm clkf cal
+ trim15 trim16 trim17 trim18 trim19
+ comp3 nbias vdda vssa comparator
xcomp4   t4 t12 cm clkf cal
+ trim20 trim21 trim22 trim23 trim24
+ comp4 nbias vdda vssa comparator
xcomp5   t5 t13 cm clkf cal
+ trim25 trim26 trim27 trim28 trim29
+ comp5 nbias vdda vssa comparator
xcomp6   t6 t14 cm clkf cal
+ trim30 trim31 trim32 trim33 trim34
+ comp6 nbias vdda vssa comparator
xcomp7   t7 t15 cm clkf cal
+ trim35 trim36 trim37 trim38 trim39
+ comp7 nbias vdda vssa comparator
* coarse
xcomp8   q8p q8n cm8 clkc cal
+ trim40 trim41 trim42 trim43 trim44
+ comp8 nbias vdda vssa comparator
xcomp9   q9p q9n cm9 clkc cal
+ trim45 trim46 trim47 trim48 trim49
+ comp9 nbias vdda vssa comparator
xcomp10  q10p q10n cm10 clkc cal
+ trim50 trim51 trim52 trim53 trim54
+ comp10 nbias vdda vssa comparator
* sync, high from x = 8 to 24 and from 40 to 56
xcomp11  syncn syncp cmsync clks cal
+ trim55 trim56 trim57 trim58 trim59
+ comp11 nbias vdda vssa comparator
* range
xcomp12  q12p q12n cm12 clkc cal
+ trim60 trim61 trim62 trim63 trim64
+ comp12 nbias vdda vssa comparator
xcomp13  q13p q13n cm13 clkc cal
+ trim65 trim66 trim67 trim68 trim69
+ comp13 nbias vdda vssa comparator

.ends lizfa
