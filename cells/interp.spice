* ----------------------------------------------------------------------------
* interp.spice  4x resistive interpolation ring
* ----------------------------------------------------------------------------

.subckt interp ap bp an bn
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ cm

* The block has no substrate pin, so the poly bodies go to global ground.

* ring, 4 kohm between driven taps
* bn, ap, bp and an drive taps 0, 4, 8 and 12, so taps n and n + 8 cross
* rising at x = n + 16m and falling at x = n + 8 + 16m.
* The segments split each quarter 0.293, 0.207, 0.207, 0.293 rather than evenly,
* so taps between two quadrature sine folds cross at equal phase steps.
xring0  bn    t1    0     sky130_fd_pr__res_high_po w=1.41 l=3.88
xring1  t1    t2    0     sky130_fd_pr__res_high_po w=1.41 l=2.39
xring2  t2    t3    0     sky130_fd_pr__res_high_po w=1.41 l=2.39
xring3  t3    ap    0     sky130_fd_pr__res_high_po w=1.41 l=3.88
xring4  ap    t5    0     sky130_fd_pr__res_high_po w=1.41 l=3.88
xring5  t5    t6    0     sky130_fd_pr__res_high_po w=1.41 l=2.39
xring6  t6    t7    0     sky130_fd_pr__res_high_po w=1.41 l=2.39
xring7  t7    bp    0     sky130_fd_pr__res_high_po w=1.41 l=3.88
xring8  bp    t9    0     sky130_fd_pr__res_high_po w=1.41 l=3.88
xring9  t9    t10   0     sky130_fd_pr__res_high_po w=1.41 l=2.39
xring10 t10   t11   0     sky130_fd_pr__res_high_po w=1.41 l=2.39
xring11 t11   an    0     sky130_fd_pr__res_high_po w=1.41 l=3.88
xring12 an    t13   0     sky130_fd_pr__res_high_po w=1.41 l=3.88
xring13 t13   t14   0     sky130_fd_pr__res_high_po w=1.41 l=2.39
xring14 t14   t15   0     sky130_fd_pr__res_high_po w=1.41 l=2.39
xring15 t15   bn    0     sky130_fd_pr__res_high_po w=1.41 l=3.88

* driven taps
* Follower outputs reach their taps through links that carry only comparator
* gate current.
xlink0  t0    bn    0     sky130_fd_pr__res_high_po w=1.41 l=0.50
xlink4  t4    ap    0     sky130_fd_pr__res_high_po w=1.41 l=0.50
xlink8  t8    bp    0     sky130_fd_pr__res_high_po w=1.41 l=0.50
xlink12 t12   an    0     sky130_fd_pr__res_high_po w=1.41 l=0.50

* common-mode divider, 20 kohm a side
xcmp     ap     cm     0     sky130_fd_pr__res_high_po w=0.69 l=41.4
xcmn     an     cm     0     sky130_fd_pr__res_high_po w=0.69 l=41.4

.ends interp
