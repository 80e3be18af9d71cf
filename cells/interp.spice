* ----------------------------------------------------------------------------
* interp.spice  4x resistive interpolation ring
* ----------------------------------------------------------------------------

.subckt interp ap bp an bn
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ cm vssa

* ring, 4 kohm between driven taps
* bn, ap, bp and an drive taps 0, 4, 8 and 12, so taps n and n + 8 cross
* rising at x = n + 16m and falling at x = n + 8 + 16m.
* The segments split each quarter 0.293, 0.207, 0.207, 0.293 rather than evenly,
* so taps between two quadrature sine folds cross at equal phase steps.
xring0  bn    t1    vssa  sky130_fd_pr__res_high_po w=1.41 l=3.88
xring1  t1    t2    vssa  sky130_fd_pr__res_high_po w=1.41 l=2.39
xring2  t2    t3    vssa  sky130_fd_pr__res_high_po w=1.41 l=2.39
xring3  t3    ap    vssa  sky130_fd_pr__res_high_po w=1.41 l=3.88
xring4  ap    t5    vssa  sky130_fd_pr__res_high_po w=1.41 l=3.88
xring5  t5    t6    vssa  sky130_fd_pr__res_high_po w=1.41 l=2.39
xring6  t6    t7    vssa  sky130_fd_pr__res_high_po w=1.41 l=2.39
xring7  t7    bp    vssa  sky130_fd_pr__res_high_po w=1.41 l=3.88
xring8  bp    t9    vssa  sky130_fd_pr__res_high_po w=1.41 l=3.88
xring9  t9    t10   vssa  sky130_fd_pr__res_high_po w=1.41 l=2.39
xring10 t10   t11   vssa  sky130_fd_pr__res_high_po w=1.41 l=2.39
xring11 t11   an    vssa  sky130_fd_pr__res_high_po w=1.41 l=3.88
xring12 an    t13   vssa  sky130_fd_pr__res_high_po w=1.41 l=3.88
xring13 t13   t14   vssa  sky130_fd_pr__res_high_po w=1.41 l=2.39
xring14 t14   t15   vssa  sky130_fd_pr__res_high_po w=1.41 l=2.39
xring15 t15   bn    vssa  sky130_fd_pr__res_high_po w=1.41 l=3.88

* driven taps
* Follower outputs reach their taps through links that carry only comparator
* gate current. 0.52 um is the shortest link that passes Magic's DRC.
xlink0  t0    bn    vssa  sky130_fd_pr__res_high_po w=1.41 l=0.52
xlink4  t4    ap    vssa  sky130_fd_pr__res_high_po w=1.41 l=0.52
xlink8  t8    bp    vssa  sky130_fd_pr__res_high_po w=1.41 l=0.52
xlink12 t12   an    vssa  sky130_fd_pr__res_high_po w=1.41 l=0.52

* common-mode divider, 20 kohm a side
xcmp    ap    cm    vssa  sky130_fd_pr__res_high_po w=0.69 l=41.4
xcmn    an    cm    vssa  sky130_fd_pr__res_high_po w=0.69 l=41.4

.ends interp
