* ----------------------------------------------------------------------------
* refladder.spice  reference ladder, 24 equal poly segments
* ----------------------------------------------------------------------------

.subckt refladder vrefh vrefl
+ r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12
+ r13 r14 r15 r16 r17 r18 r19 r20 r21 r22 r23 r24
+ vssa

* string, 200 ohm a segment
xseg0  r1    vrefl vssa sky130_fd_pr__res_high_po w=5.73 l=2.24
xseg1  r2    r1    vssa sky130_fd_pr__res_high_po w=5.73 l=2.24
xseg2  r3    r2    vssa sky130_fd_pr__res_high_po w=5.73 l=2.24
xseg3  r4    r3    vssa sky130_fd_pr__res_high_po w=5.73 l=2.24
xseg4  r5    r4    vssa sky130_fd_pr__res_high_po w=5.73 l=2.24
xseg5  r6    r5    vssa sky130_fd_pr__res_high_po w=5.73 l=2.24
xseg6  r7    r6    vssa sky130_fd_pr__res_high_po w=5.73 l=2.24
xseg7  r8    r7    vssa sky130_fd_pr__res_high_po w=5.73 l=2.24
xseg8  r9    r8    vssa sky130_fd_pr__res_high_po w=5.73 l=2.24
xseg9  r10   r9    vssa sky130_fd_pr__res_high_po w=5.73 l=2.24
xseg10 r11   r10   vssa sky130_fd_pr__res_high_po w=5.73 l=2.24
xseg11 r12   r11   vssa sky130_fd_pr__res_high_po w=5.73 l=2.24
xseg12 r13   r12   vssa sky130_fd_pr__res_high_po w=5.73 l=2.24
xseg13 r14   r13   vssa sky130_fd_pr__res_high_po w=5.73 l=2.24
xseg14 r15   r14   vssa sky130_fd_pr__res_high_po w=5.73 l=2.24
xseg15 r16   r15   vssa sky130_fd_pr__res_high_po w=5.73 l=2.24
xseg16 r17   r16   vssa sky130_fd_pr__res_high_po w=5.73 l=2.24
xseg17 r18   r17   vssa sky130_fd_pr__res_high_po w=5.73 l=2.24
xseg18 r19   r18   vssa sky130_fd_pr__res_high_po w=5.73 l=2.24
xseg19 r20   r19   vssa sky130_fd_pr__res_high_po w=5.73 l=2.24
xseg20 r21   r20   vssa sky130_fd_pr__res_high_po w=5.73 l=2.24
xseg21 r22   r21   vssa sky130_fd_pr__res_high_po w=5.73 l=2.24
xseg22 r23   r22   vssa sky130_fd_pr__res_high_po w=5.73 l=2.24
xseg23 vrefh r23   vssa sky130_fd_pr__res_high_po w=5.73 l=2.24

* end taps
* r0 and r24 sense the pins through links that carry no string current,
* so the end taps sit exactly at vrefl and vrefh.
xlink0  r0    vrefl vssa sky130_fd_pr__res_high_po w=5.73 l=0.50
xlink24 r24   vrefh vssa sky130_fd_pr__res_high_po w=5.73 l=0.50

.ends refladder
