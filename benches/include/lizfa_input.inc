* ----------------------------------------------------------------------------
* lizfa_input.inc  analog top with comparator input stages
* ----------------------------------------------------------------------------
* Written by scripts/make_psrr_top.py from cells/lizfa.spice and
* cells/comparator.spice.

.subckt comparator_input inp inn cm clk cal trim0 trim1 trim2 trim3 trim4 out nbias vdda vssa
xclkp clkb clk vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclkn clkb clk vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdly1p clkd clkb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdly1n clkd clkb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdly2p clkbd clkd vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdly2n clkbd clkd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcalp1 calb cal vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcaln1 calb cal vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcalp2 calx calb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcaln2 calx calb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsera ip calb inp vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xserap ip calx inp vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsha ip calx sa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xshap ip calb sa vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrsha sa cm vssa sky130_fd_pr__res_high_po w=2 l=5.9
xserb in calb inn vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xserbp in calx inn vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xshb in calx sb vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xshbp in calb sb vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrshb sb cm vssa sky130_fd_pr__res_high_po w=2 l=5.9
xccm cm vssa sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xsink pbias nbias vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdio pbias pbias vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail tsw pbias vdda vdda sky130_fd_pr__pfet_01v8 w=128 l=0.3 nf=32 ad=37.12 as=37.12 pd=274.56 ps=274.56
xsw tail clkb tsw vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xina da ip tail tail sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xinb db in tail tail sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrda da clkbd vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrdb db clkbd vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends comparator_input

.subckt lizfa_input vinp vinn vrefh vrefl clk cal trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31 trim32 trim33 trim34 trim35 trim36 trim37 trim38 trim39 trim40 trim41 trim42 trim43 trim44 trim45 trim46 trim47 trim48 trim49 trim50 trim51 trim52 trim53 trim54 trim55 trim56 trim57 trim58 trim59 trim60 trim61 trim62 trim63 trim64 trim65 trim66 trim67 trim68 trim69 comp0 comp1 comp2 comp3 comp4 comp5 comp6 comp7 comp8 comp9 comp10 comp11 comp12 comp13 nbias vdda vssa
xbias nbias pbias vdda vssa bias
xclk clk clkc clks clkf vdda vssa clkbuf
xdecap vdda vssa decap
xladder vrefh vrefl r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20 r21 r22 r23 r24 vssa refladder
cwr0 r0 vssa 40f
cwr1 r1 vssa 40f
cwr2 r2 vssa 40f
cwr3 r3 vssa 40f
cwr4 r4 vssa 40f
cwr5 r5 vssa 40f
cwr6 r6 vssa 40f
cwr7 r7 vssa 40f
cwr8 r8 vssa 40f
cwr9 r9 vssa 40f
cwr10 r10 vssa 40f
cwr11 r11 vssa 40f
cwr12 r12 vssa 40f
cwr13 r13 vssa 40f
cwr14 r14 vssa 40f
cwr15 r15 vssa 40f
cwr16 r16 vssa 40f
cwr17 r17 vssa 40f
cwr18 r18 vssa 40f
cwr19 r19 vssa 40f
cwr20 r20 vssa 40f
cwr21 r21 vssa 40f
cwr22 r22 vssa 40f
cwr23 r23 vssa 40f
cwr24 r24 vssa 40f
cwinp vinp vssa 100f
cwinn vinn vssa 100f
xarray vinp vinn r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20 r21 r22 r23 r24 a0p a0n a1p a1n a2p a2n a3p a3n a4p a4n a5p a5n a6p a6n a7p a7n a8p a8n a9p a9n a10p a10n a11p a11n a12p a12n a13p a13n a14p a14n a15p a15n a16p a16n a17p a17n a18p a18n a19p a19n a20p a20n a21p a21n a22p a22n a23p a23n nbias vdda vssa prearray
cwa0p a0p vssa 20f
cwa0n a0n vssa 20f
cwa1p a1p vssa 20f
cwa1n a1n vssa 20f
cwa2p a2p vssa 20f
cwa2n a2n vssa 20f
cwa3p a3p vssa 20f
cwa3n a3n vssa 20f
cwa4p a4p vssa 20f
cwa4n a4n vssa 20f
cwa5p a5p vssa 20f
cwa5n a5n vssa 20f
cwa6p a6p vssa 20f
cwa6n a6n vssa 20f
cwa7p a7p vssa 20f
cwa7n a7n vssa 20f
cwa8p a8p vssa 20f
cwa8n a8n vssa 20f
cwa9p a9p vssa 20f
cwa9n a9n vssa 20f
cwa10p a10p vssa 20f
cwa10n a10n vssa 20f
cwa11p a11p vssa 20f
cwa11n a11n vssa 20f
cwa12p a12p vssa 20f
cwa12n a12n vssa 20f
cwa13p a13p vssa 20f
cwa13n a13n vssa 20f
cwa14p a14p vssa 20f
cwa14n a14n vssa 20f
cwa15p a15p vssa 20f
cwa15n a15n vssa 20f
cwa16p a16p vssa 20f
cwa16n a16n vssa 20f
cwa17p a17p vssa 20f
cwa17n a17n vssa 20f
cwa18p a18p vssa 20f
cwa18n a18n vssa 20f
cwa19p a19p vssa 20f
cwa19n a19n vssa 20f
cwa20p a20p vssa 20f
cwa20n a20n vssa 20f
cwa21p a21p vssa 20f
cwa21n a21n vssa 20f
cwa22p a22p vssa 20f
cwa22n a22n vssa 20f
cwa23p a23p vssa 20f
cwa23n a23n vssa 20f
xfold0 a0p a0n a4p a4n a8p a8n a12p a12n a16p a16n a20p a20n fb0p fb0n nbias pbias vdda vssa fold1
xfold1 a1p a1n a5p a5n a9p a9n a13p a13n a17p a17n a21p a21n fb1p fb1n nbias pbias vdda vssa fold1
xfold2 a2p a2n a6p a6n a10p a10n a14p a14n a18p a18n a22p a22n fb2p fb2n nbias pbias vdda vssa fold1
xfold3 a3p a3n a7p a7n a11p a11n a15p a15n a19p a19n a23p a23n fb3p fb3n nbias pbias vdda vssa fold1
cwpbias pbias vssa 200f
cwfb0p fb0p vssa 50f
cwfb0n fb0n vssa 50f
cwfb1p fb1p vssa 50f
cwfb1n fb1n vssa 50f
cwfb2p fb2p vssa 50f
cwfb2n fb2n vssa 50f
cwfb3p fb3p vssa 50f
cwfb3n fb3n vssa 50f
xfdum0p fb0p dum0p nbias vdda vssa follower units=2 width=1.5
xfdum0n fb0n dum0n nbias vdda vssa follower units=2 width=1.5
xfdum1p fb1p dum1p nbias vdda vssa follower units=2 width=1.5
xfdum1n fb1n dum1n nbias vdda vssa follower units=2 width=1.5
xfsyncp fb2p syncp nbias vdda vssa follower units=2 width=1.5
xfsyncn fb2n syncn nbias vdda vssa follower units=2 width=1.5
xfdum3p fb3p dum3p nbias vdda vssa follower units=2 width=1.5
xfdum3n fb3n dum3n nbias vdda vssa follower units=2 width=1.5
cwdum0p dum0p vssa 30f
cwdum0n dum0n vssa 30f
cwdum1p dum1p vssa 30f
cwdum1n dum1n vssa 30f
cwsyncp syncp vssa 30f
cwsyncn syncn vssa 30f
cwdum3p dum3p vssa 30f
cwdum3n dum3n vssa 30f
xcore fb0p fb0n fb1p fb1n fb2p fb2n fb3p fb3n t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 cm nbias vdda vssa core
cwt0 t0 vssa 30f
cwt1 t1 vssa 30f
cwt2 t2 vssa 30f
cwt3 t3 vssa 30f
cwt4 t4 vssa 30f
cwt5 t5 vssa 30f
cwt6 t6 vssa 30f
cwt7 t7 vssa 30f
cwt8 t8 vssa 30f
cwt9 t9 vssa 30f
cwt10 t10 vssa 30f
cwt11 t11 vssa 30f
cwt12 t12 vssa 30f
cwt13 t13 vssa 30f
cwt14 t14 vssa 30f
cwt15 t15 vssa 30f
xpre8 vinp vinn r8 r16 p8p p8n nbias vdda vssa preamp
xpre9 vinp vinn r12 r12 p9p p9n nbias vdda vssa preamp
xpre10 vinp vinn r16 r8 p10p p10n nbias vdda vssa preamp
xpre12 vinp vinn r3 r20 p12p p12n nbias vdda vssa preamp
xpre13 vinp vinn r20 r3 p13p p13n nbias vdda vssa preamp
xfpre8p p8p q8p nbias vdda vssa follower units=2 width=2
xfpre8n p8n q8n nbias vdda vssa follower units=2 width=2
xfpre9p p9p q9p nbias vdda vssa follower units=2 width=2
xfpre9n p9n q9n nbias vdda vssa follower units=2 width=2
xfpre10p p10p q10p nbias vdda vssa follower units=2 width=2
xfpre10n p10n q10n nbias vdda vssa follower units=2 width=2
xfpre12p p12p q12p nbias vdda vssa follower units=2 width=2
xfpre12n p12n q12n nbias vdda vssa follower units=2 width=2
xfpre13p p13p q13p nbias vdda vssa follower units=2 width=2
xfpre13n p13n q13n nbias vdda vssa follower units=2 width=2
cwq8p q8p vssa 30f
cwq8n q8n vssa 30f
cwq9p q9p vssa 30f
cwq9n q9n vssa 30f
cwq10p q10p vssa 30f
cwq10n q10n vssa 30f
cwq12p q12p vssa 30f
cwq12n q12n vssa 30f
cwq13p q13p vssa 30f
cwq13n q13n vssa 30f
xcm8p q8p cm8 vssa sky130_fd_pr__res_high_po w=0.69 l=41.4
xcm8n q8n cm8 vssa sky130_fd_pr__res_high_po w=0.69 l=41.4
xcm9p q9p cm9 vssa sky130_fd_pr__res_high_po w=0.69 l=41.4
xcm9n q9n cm9 vssa sky130_fd_pr__res_high_po w=0.69 l=41.4
xcm10p q10p cm10 vssa sky130_fd_pr__res_high_po w=0.69 l=41.4
xcm10n q10n cm10 vssa sky130_fd_pr__res_high_po w=0.69 l=41.4
xcm12p q12p cm12 vssa sky130_fd_pr__res_high_po w=0.69 l=41.4
xcm12n q12n cm12 vssa sky130_fd_pr__res_high_po w=0.69 l=41.4
xcm13p q13p cm13 vssa sky130_fd_pr__res_high_po w=0.69 l=41.4
xcm13n q13n cm13 vssa sky130_fd_pr__res_high_po w=0.69 l=41.4
xcmsyncp syncp cmsync vssa sky130_fd_pr__res_high_po w=0.69 l=41.4
xcmsyncn syncn cmsync vssa sky130_fd_pr__res_high_po w=0.69 l=41.4
xcomp0 t0 t8 cm clkf cal trim0 trim1 trim2 trim3 trim4 comp0 nbias vdda vssa comparator_input
xcomp1 t1 t9 cm clkf cal trim5 trim6 trim7 trim8 trim9 comp1 nbias vdda vssa comparator_input
xcomp2 t2 t10 cm clkf cal trim10 trim11 trim12 trim13 trim14 comp2 nbias vdda vssa comparator_input
xcomp3 t3 t11 cm clkf cal trim15 trim16 trim17 trim18 trim19 comp3 nbias vdda vssa comparator_input
xcomp4 t4 t12 cm clkf cal trim20 trim21 trim22 trim23 trim24 comp4 nbias vdda vssa comparator_input
xcomp5 t5 t13 cm clkf cal trim25 trim26 trim27 trim28 trim29 comp5 nbias vdda vssa comparator_input
xcomp6 t6 t14 cm clkf cal trim30 trim31 trim32 trim33 trim34 comp6 nbias vdda vssa comparator_input
xcomp7 t7 t15 cm clkf cal trim35 trim36 trim37 trim38 trim39 comp7 nbias vdda vssa comparator_input
xcomp8 q8p q8n cm8 clkc cal trim40 trim41 trim42 trim43 trim44 comp8 nbias vdda vssa comparator_input
xcomp9 q9p q9n cm9 clkc cal trim45 trim46 trim47 trim48 trim49 comp9 nbias vdda vssa comparator_input
xcomp10 q10p q10n cm10 clkc cal trim50 trim51 trim52 trim53 trim54 comp10 nbias vdda vssa comparator_input
xcomp11 syncn syncp cmsync clks cal trim55 trim56 trim57 trim58 trim59 comp11 nbias vdda vssa comparator_input
xcomp12 q12p q12n cm12 clkc cal trim60 trim61 trim62 trim63 trim64 comp12 nbias vdda vssa comparator_input
xcomp13 q13p q13n cm13 clkc cal trim65 trim66 trim67 trim68 trim69 comp13 nbias vdda vssa comparator_input
.ends lizfa_input
