* ----------------------------------------------------------------------------
* prearray.spice  averaged preamplifier array, 24 cells
* ----------------------------------------------------------------------------
* Written by scripts/make_prearray.py.

.subckt prearray vinp vinn
+ r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12
+ r13 r14 r15 r16 r17 r18 r19 r20 r21 r22 r23 r24
+ a0p a0n a1p a1n a2p a2n a3p a3n a4p a4n a5p a5n
+ a6p a6n a7p a7n a8p a8n a9p a9n a10p a10n a11p a11n
+ a12p a12n a13p a13n a14p a14n a15p a15n a16p a16n a17p a17n
+ a18p a18n a19p a19n a20p a20n a21p a21n a22p a22n a23p a23n
+ nbias vdda vssa

* ============================================================================
* Cells
* ============================================================================
* Cell j takes taps j and 24 - j and crosses at x = 4j - 16.
xcell0   vinp vinn r0 r24 a0p a0n nbias vdda vssa precell
xcell1   vinp vinn r1 r23 a1p a1n nbias vdda vssa precell
xcell2   vinp vinn r2 r22 a2p a2n nbias vdda vssa precell
xcell3   vinp vinn r3 r21 a3p a3n nbias vdda vssa precell
xcell4   vinp vinn r4 r20 a4p a4n nbias vdda vssa precell
xcell5   vinp vinn r5 r19 a5p a5n nbias vdda vssa precell
xcell6   vinp vinn r6 r18 a6p a6n nbias vdda vssa precell
xcell7   vinp vinn r7 r17 a7p a7n nbias vdda vssa precell
xcell8   vinp vinn r8 r16 a8p a8n nbias vdda vssa precell
xcell9   vinp vinn r9 r15 a9p a9n nbias vdda vssa precell
xcell10  vinp vinn r10 r14 a10p a10n nbias vdda vssa precell
xcell11  vinp vinn r11 r13 a11p a11n nbias vdda vssa precell
xcell12  vinp vinn r12 r12 a12p a12n nbias vdda vssa precell
xcell13  vinp vinn r13 r11 a13p a13n nbias vdda vssa precell
xcell14  vinp vinn r14 r10 a14p a14n nbias vdda vssa precell
xcell15  vinp vinn r15 r9 a15p a15n nbias vdda vssa precell
xcell16  vinp vinn r16 r8 a16p a16n nbias vdda vssa precell
xcell17  vinp vinn r17 r7 a17p a17n nbias vdda vssa precell
xcell18  vinp vinn r18 r6 a18p a18n nbias vdda vssa precell
xcell19  vinp vinn r19 r5 a19p a19n nbias vdda vssa precell
xcell20  vinp vinn r20 r4 a20p a20n nbias vdda vssa precell
xcell21  vinp vinn r21 r3 a21p a21n nbias vdda vssa precell
xcell22  vinp vinn r22 r2 a22p a22n nbias vdda vssa precell
xcell23  vinp vinn r23 r1 a23p a23n nbias vdda vssa precell

* ============================================================================
* End cells
* ============================================================================
* Each end of the averaging chain gets one more cell on the end taps,
* skewed by doubled devices (nUT ln 2 a pair) to cross about 4 LSB beyond
* the last real cell, so the end cells see a neighbour on either side.
xendlo   vinp vinn r0 r24 elop elon nbias vdda vssa precell wip=26 wrn=26
xendhi   vinp vinn r24 r0 ehip ehin nbias vdda vssa precell wrp=26 win=26

* ============================================================================
* Averaging resistors
* ============================================================================
xavgp_elo      elop   a0p    vssa sky130_fd_pr__res_high_po w=1.41 l=36
xavgn_elo      elon   a0n    vssa sky130_fd_pr__res_high_po w=1.41 l=36
xavgp_a0       a0p    a1p    vssa sky130_fd_pr__res_high_po w=1.41 l=36
xavgn_a0       a0n    a1n    vssa sky130_fd_pr__res_high_po w=1.41 l=36
xavgp_a1       a1p    a2p    vssa sky130_fd_pr__res_high_po w=1.41 l=36
xavgn_a1       a1n    a2n    vssa sky130_fd_pr__res_high_po w=1.41 l=36
xavgp_a2       a2p    a3p    vssa sky130_fd_pr__res_high_po w=1.41 l=36
xavgn_a2       a2n    a3n    vssa sky130_fd_pr__res_high_po w=1.41 l=36
xavgp_a3       a3p    a4p    vssa sky130_fd_pr__res_high_po w=1.41 l=36
xavgn_a3       a3n    a4n    vssa sky130_fd_pr__res_high_po w=1.41 l=36
xavgp_a4       a4p    a5p    vssa sky130_fd_pr__res_high_po w=1.41 l=36
xavgn_a4       a4n    a5n    vssa sky130_fd_pr__res_high_po w=1.41 l=36
xavgp_a5       a5p    a6p    vssa sky130_fd_pr__res_high_po w=1.41 l=36
xavgn_a5       a5n    a6n    vssa sky130_fd_pr__res_high_po w=1.41 l=36
xavgp_a6       a6p    a7p    vssa sky130_fd_pr__res_high_po w=1.41 l=36
xavgn_a6       a6n    a7n    vssa sky130_fd_pr__res_high_po w=1.41 l=36
xavgp_a7       a7p    a8p    vssa sky130_fd_pr__res_high_po w=1.41 l=36
xavgn_a7       a7n    a8n    vssa sky130_fd_pr__res_high_po w=1.41 l=36
xavgp_a8       a8p    a9p    vssa sky130_fd_pr__res_high_po w=1.41 l=36
xavgn_a8       a8n    a9n    vssa sky130_fd_pr__res_high_po w=1.41 l=36
xavgp_a9       a9p    a10p   vssa sky130_fd_pr__res_high_po w=1.41 l=36
xavgn_a9       a9n    a10n   vssa sky130_fd_pr__res_high_po w=1.41 l=36
xavgp_a10      a10p   a11p   vssa sky130_fd_pr__res_high_po w=1.41 l=36
xavgn_a10      a10n   a11n   vssa sky130_fd_pr__res_high_po w=1.41 l=36
xavgp_a11      a11p   a12p   vssa sky130_fd_pr__res_high_po w=1.41 l=36
xavgn_a11      a11n   a12n   vssa sky130_fd_pr__res_high_po w=1.41 l=36
xavgp_a12      a12p   a13p   vssa sky130_fd_pr__res_high_po w=1.41 l=36
xavgn_a12      a12n   a13n   vssa sky130_fd_pr__res_high_po w=1.41 l=36
xavgp_a13      a13p   a14p   vssa sky130_fd_pr__res_high_po w=1.41 l=36
xavgn_a13      a13n   a14n   vssa sky130_fd_pr__res_high_po w=1.41 l=36
xavgp_a14      a14p   a15p   vssa sky130_fd_pr__res_high_po w=1.41 l=36
xavgn_a14      a14n   a15n   vssa sky130_fd_pr__res_high_po w=1.41 l=36
xavgp_a15      a15p   a16p   vssa sky130_fd_pr__res_high_po w=1.41 l=36
xavgn_a15      a15n   a16n   vssa sky130_fd_pr__res_high_po w=1.41 l=36
xavgp_a16      a16p   a17p   vssa sky130_fd_pr__res_high_po w=1.41 l=36
xavgn_a16      a16n   a17n   vssa sky130_fd_pr__res_high_po w=1.41 l=36
xavgp_a17      a17p   a18p   vssa sky130_fd_pr__res_high_po w=1.41 l=36
xavgn_a17      a17n   a18n   vssa sky130_fd_pr__res_high_po w=1.41 l=36
xavgp_a18      a18p   a19p   vssa sky130_fd_pr__res_high_po w=1.41 l=36
xavgn_a18      a18n   a19n   vssa sky130_fd_pr__res_high_po w=1.41 l=36
xavgp_a19      a19p   a20p   vssa sky130_fd_pr__res_high_po w=1.41 l=36
xavgn_a19      a19n   a20n   vssa sky130_fd_pr__res_high_po w=1.41 l=36
xavgp_a20      a20p   a21p   vssa sky130_fd_pr__res_high_po w=1.41 l=36
xavgn_a20      a20n   a21n   vssa sky130_fd_pr__res_high_po w=1.41 l=36
xavgp_a21      a21p   a22p   vssa sky130_fd_pr__res_high_po w=1.41 l=36
xavgn_a21      a21n   a22n   vssa sky130_fd_pr__res_high_po w=1.41 l=36
xavgp_a22      a22p   a23p   vssa sky130_fd_pr__res_high_po w=1.41 l=36
xavgn_a22      a22n   a23n   vssa sky130_fd_pr__res_high_po w=1.41 l=36
xavgp_a23      a23p   ehip   vssa sky130_fd_pr__res_high_po w=1.41 l=36
xavgn_a23      a23n   ehin   vssa sky130_fd_pr__res_high_po w=1.41 l=36

.ends prearray
