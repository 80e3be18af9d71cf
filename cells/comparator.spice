* ----------------------------------------------------------------------------
* comparator.spice  PMOS-input StrongARM comparator with signed trim
* ----------------------------------------------------------------------------

.subckt comparator inp inn cm clk cal trim0 trim1 trim2 trim3 trim4 out nbias vdda vssa

* ============================================================================
* Clock
* ============================================================================
* The integrating nodes are released about 0.6 ns (tt) after the tail switch
* closes. The tail step kicks both gates by some 0.4 V, and holding da and db
* at ground until the gates settle keeps that kick out of the decision, so the
* offset does not depend on which path (series or shunt) feeds the gates.

xclkp     clkb   clk    vdda   vdda  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; drives the tail switch, the output resets and the delay
xclkn     clkb   clk    vssa   vssa  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdly1p    clkd   clkb   vdda   vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; long channel sets the release delay
xdly1n    clkd   clkb   vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdly2p    clkbd  clkd   vdda   vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; minimum inverter
xdly2n    clkbd  clkd   vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ============================================================================
* Cal and trim buffers
* ============================================================================

xcalp1    calb   cal    vdda   vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; minimum
xcaln1    calb   cal    vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcalp2    calx   calb   vdda   vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcaln2    calx   calb   vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrim0p1  t0b    trim0  vdda   vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; minimum
xtrim0n1  t0b    trim0  vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrim0p2  t0     t0b    vdda   vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtrim0n2  t0     t0b    vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrim1p1  t1b    trim1  vdda   vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtrim1n1  t1b    trim1  vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrim1p2  t1     t1b    vdda   vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtrim1n2  t1     t1b    vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrim2p1  t2b    trim2  vdda   vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtrim2n1  t2b    trim2  vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrim2p2  t2     t2b    vdda   vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtrim2n2  t2     t2b    vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrim3p1  t3b    trim3  vdda   vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtrim3n1  t3b    trim3  vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrim3p2  t3     t3b    vdda   vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtrim3n2  t3     t3b    vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrim4p1  t4b    trim4  vdda   vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtrim4n1  t4b    trim4  vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrim4p2  t4     t4b    vdda   vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtrim4n2  t4     t4b    vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ============================================================================
* Input switches
* ============================================================================
* While cal is high the series gates open and each input goes to cm through
* its own resistor, so the gates see about the same source resistance in
* both modes.

xsera     ip     calb   inp    vssa  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; wide, so its own mismatch moves little of the kickback current
xserap    ip     calx   inp    vdda  sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsha      ip     calx   sa     vssa  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xshap     ip     calb   sa     vdda  sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrsha     sa     cm     vssa         sky130_fd_pr__res_high_po w=2 l=5.9  ; about 1.1 kOhm like a ring tap, wide for matching
xserb     in     calb   inn    vssa  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xserbp    in     calx   inn    vdda  sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xshb      in     calx   sb     vssa  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xshbp     in     calb   sb     vdda  sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrshb     sb     cm     vssa         sky130_fd_pr__res_high_po w=2 l=5.9
xccm      cm     vssa   sky130_fd_pr__cap_mim_m3_1 w=22 l=22  ; about 1 pF holds cm against kickback

* ============================================================================
* Tail
* ============================================================================

xsink     pbias  nbias  vssa   vssa  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; unit sink, 10 uA
xdio      pbias  pbias  vdda   vdda  sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; vsg about 1 V at 10 uA
xtail     tsw    pbias  vdda   vdda  sky130_fd_pr__pfet_01v8 w=128 l=0.3 nf=32 ad=37.12 as=37.12 pd=274.56 ps=274.56  ; 32 unit fingers, about 0.3 mA while clk is high
xsw       tail   clkb   tsw    vdda  sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; drops under 0.1 V at full tail current

* ============================================================================
* StrongARM core
* ============================================================================
* The pair and the latch PMOS sit in their own wells tied to source, which
* lowers their threshold for headroom at 1.71 V.

* input pair
xina      da     ip     tail   tail  sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; about 2.4 um2 each for matching
xinb      db     in     tail   tail  sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* latch
xlpa      qa     qb     da     da    sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlpb      qb     qa     db     db    sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlna      qa     qb     vssa   vssa  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlnb      qb     qa     vssa   vssa  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset
xrda      da     clkbd  vssa   vssa  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; holds da and db near ground against the full tail current
xrdb      db     clkbd  vssa   vssa  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrqa      qa     clkb   vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum
xrqb      qb     clkb   vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ============================================================================
* SR latch and output
* ============================================================================
* Inverters isolate qa and qb from the latch, whose input load depends on
* the stored state and otherwise adds a few mV of hysteresis.

xbufap    ia     qa     vdda   vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; minimum
xbufan    ia     qa     vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbufbp    ib     qb     vdda   vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbufbn    ib     qb     vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp1      q      ia     vdda   vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsp2      q      qn     vdda   vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsn1      q      ia     sm     vssa  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsn2      sm     qn     vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrp1      qn     ib     vdda   vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrp2      qn     q      vdda   vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrn1      qn     ib     rm     vssa  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrn2      rm     q      vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoutp     out    q      vdda   vdda  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; drives the logic input and its wire
xoutn     out    q      vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ============================================================================
* Trim
* ============================================================================
* Offset-binary steering: every bit puts its capacitance on da or on db, so
* the total load on the integrating nodes is the same at every code and the
* step stays even across the sign change (a code 0 to 1 step of 5.1 mV and a
* -1 to 0 step of 6.4 mV at fast with the load on one side only). The sign
* bit steers with the inverted trim4, and a fixed half unit on db re-centres
* the range on code 0.
*
* A unit (one code) is a difference of half a 1.1 x 1.1 um MIM (about
* 1.6 fF): one MIM to ground with its switch on against the same MIM in
* series with the rest of its cell with the switch off. Each bit's half on
* da and half on db differ by half its weight, so a code moves da - db by
* one unit. The step is near 2.7 mV at slow and 4.6 mV at fast. A 1 um MIM
* gave 2.6 and 4.4 mV but only 34 mV of reach with ss transistors and low
* capacitors (0 C, 1.71 V), where this one reaches 36 mV.
*
* The bits are made of two cells, each with its own minimum switch. A
* quarter cell (one MIM over three in series) weighs a quarter MIM and a
* full cell (two over two) one MIM. Both put four MIMs behind the switch,
* so its junction takes the same fraction off every weight and the bits stay
* binary. A single MIM over one MIM for bit 1 lost twice that fraction, and
* the sign change then collected the shortfall of the lower bits (5.2 mV
* against 4.6 mV at fast and 0.475 V).

* bit 0, one quarter cell a side
xc0a1t1   da     c0a1   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc0a1s1   c0a1   vssa   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc0a1s2   c0a1   vssa   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc0a1s3   c0a1   vssa   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc0a1w    c0a1   t0     vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc0b1t1   db     c0b1   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc0b1s1   c0b1   vssa   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc0b1s2   c0b1   vssa   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc0b1s3   c0b1   vssa   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc0b1w    c0b1   t0b    vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 1, two quarter cells a side
xc1a1t1   da     c1a1   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc1a1s1   c1a1   vssa   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc1a1s2   c1a1   vssa   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc1a1s3   c1a1   vssa   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc1a1w    c1a1   t1     vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1a2t1   da     c1a2   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc1a2s1   c1a2   vssa   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc1a2s2   c1a2   vssa   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc1a2s3   c1a2   vssa   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc1a2w    c1a2   t1     vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1b1t1   db     c1b1   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc1b1s1   c1b1   vssa   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc1b1s2   c1b1   vssa   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc1b1s3   c1b1   vssa   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc1b1w    c1b1   t1b    vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1b2t1   db     c1b2   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc1b2s1   c1b2   vssa   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc1b2s2   c1b2   vssa   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc1b2s3   c1b2   vssa   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc1b2w    c1b2   t1b    vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 2, one full cell a side
xc2a1t1   da     c2a1   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc2a1t2   da     c2a1   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc2a1s1   c2a1   vssa   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc2a1s2   c2a1   vssa   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc2a1w    c2a1   t2     vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2b1t1   db     c2b1   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc2b1t2   db     c2b1   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc2b1s1   c2b1   vssa   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc2b1s2   c2b1   vssa   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc2b1w    c2b1   t2b    vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 3, two full cells a side
xc3a1t1   da     c3a1   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc3a1t2   da     c3a1   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc3a1s1   c3a1   vssa   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc3a1s2   c3a1   vssa   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc3a1w    c3a1   t3     vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc3a2t1   da     c3a2   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc3a2t2   da     c3a2   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc3a2s1   c3a2   vssa   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc3a2s2   c3a2   vssa   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc3a2w    c3a2   t3     vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc3b1t1   db     c3b1   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc3b1t2   db     c3b1   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc3b1s1   c3b1   vssa   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc3b1s2   c3b1   vssa   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc3b1w    c3b1   t3b    vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc3b2t1   db     c3b2   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc3b2t2   db     c3b2   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc3b2s1   c3b2   vssa   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc3b2s2   c3b2   vssa   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc3b2w    c3b2   t3b    vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 4, four full cells a side, on da while trim4 is low
xc4a1t1   da     c4a1   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc4a1t2   da     c4a1   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc4a1s1   c4a1   vssa   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc4a1s2   c4a1   vssa   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc4a1w    c4a1   t4b    vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc4a2t1   da     c4a2   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc4a2t2   da     c4a2   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc4a2s1   c4a2   vssa   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc4a2s2   c4a2   vssa   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc4a2w    c4a2   t4b    vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc4a3t1   da     c4a3   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc4a3t2   da     c4a3   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc4a3s1   c4a3   vssa   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc4a3s2   c4a3   vssa   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc4a3w    c4a3   t4b    vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc4a4t1   da     c4a4   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc4a4t2   da     c4a4   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc4a4s1   c4a4   vssa   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc4a4s2   c4a4   vssa   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc4a4w    c4a4   t4b    vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc4b1t1   db     c4b1   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc4b1t2   db     c4b1   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc4b1s1   c4b1   vssa   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc4b1s2   c4b1   vssa   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc4b1w    c4b1   t4     vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc4b2t1   db     c4b2   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc4b2t2   db     c4b2   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc4b2s1   c4b2   vssa   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc4b2s2   c4b2   vssa   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc4b2w    c4b2   t4     vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc4b3t1   db     c4b3   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc4b3t2   db     c4b3   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc4b3s1   c4b3   vssa   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc4b3s2   c4b3   vssa   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc4b3w    c4b3   t4     vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc4b4t1   db     c4b4   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc4b4t2   db     c4b4   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc4b4s1   c4b4   vssa   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc4b4s2   c4b4   vssa   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xc4b4w    c4b4   t4     vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* fixed half unit on db
xcfat1    da     cfa    sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xcfas1    cfa    vssa   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xcfas2    cfa    vssa   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xcfas3    cfa    vssa   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xcfaw     cfa    vssa   vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcfbt1    db     cfb    sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xcfbs1    cfb    vssa   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xcfbs2    cfb    vssa   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xcfbs3    cfb    vssa   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xcfbw     cfb    vdda   vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Trial capacitor, half a unit on db while cal is high
xchat1    db     cha    sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xchas1    cha    vssa   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xchas2    cha    vssa   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xchas3    cha    vssa   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xchaw     cha    calx   vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* dummy on da for the off trial capacitor
xchdt1    da     chd    sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xchds1    chd    vssa   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xchds2    chd    vssa   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xchds3    chd    vssa   sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1
xchdw     chd    vssa   vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends comparator
