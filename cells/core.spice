* ----------------------------------------------------------------------------
* core.spice  second-stage folder, amplifiers, followers and ring
* ----------------------------------------------------------------------------

.subckt core fb0p fb0n fb1p fb1n fb2p fb2n fb3p fb3n
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ cm nbias vdda vssa

* ============================================================================
* Folders
* ============================================================================
* TDP A takes FB0 and FB2 and crosses at x = 4 + 8m, TDP B takes FB1 and FB3
* and crosses at x = 8m.
xtdpa    fb0p fb0n fb2p fb2n dap dan vdda vssa tdp
xtdpb    fb1p fb1n fb3p fb3n dbp dbn vdda vssa tdp

* ============================================================================
* Amplifiers and followers
* ============================================================================
xampa    dap dan oap oan vdda vssa amp
xampb    dbp dbn obp obn vdda vssa amp

* 160 uA each, to drive the ring. Fingers of 3 um run dense enough that the
* gate-source voltage rises with temperature, which holds the fine common mode
* down at fast with the coarse and sync ones.
xfap     oap ap nbias vdda vssa follower units=16 width=3
xfan     oan an nbias vdda vssa follower units=16 width=3
xfbp     obp bp nbias vdda vssa follower units=16 width=3
xfbn     obn bn nbias vdda vssa follower units=16 width=3

* ============================================================================
* Interpolation ring
* ============================================================================
xring    ap bp an bn t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 cm vssa interp

.ends core
