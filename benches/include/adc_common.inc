* ----------------------------------------------------------------------------
* adc_common.inc  converter bench: sources, device and logic
* ----------------------------------------------------------------------------
* The deck that includes this file supplies vsup (the supply source before
* 0.5 Ohm and 1 nH) and the input sources vsigp and vsign.

.include $ROOT/cells/core.spice
.include $ROOT/cells/prearray.spice
.include $ROOT/cells/lizfa.spice
.include $ROOT/benches/include/logic.inc

* ============================================================================
* Supply, references, input and clock
* ============================================================================
rsup    vsup    vsupl   0.5
lsup    vsupl   vdda    1n
vrefhs  refhs   0       1.400
rrefh   refhs   vrefh   20
vrefls  refls   0       0.800
rrefl   refls   vrefl   20
rsigp   sigp    vinp    50
rsign   sign    vinn    50
vclk    clksrc  0       pulse(0 {vdd} 2.5n 100p 100p 4.9n 10n)
rclk    clksrc  clk     50
vrst    rst_n   0       pwl(0 0 50n 0 50.1n {vddd})

* ============================================================================
* Converter
* ============================================================================
xdut vinp vinn vrefh vrefl clk cal trim0 trim1 trim2 trim3 trim4 trim5 trim6
+ trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17
+ trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28
+ trim29 trim30 trim31 trim32 trim33 trim34 trim35 trim36 trim37 trim38 trim39
+ trim40 trim41 trim42 trim43 trim44 trim45 trim46 trim47 trim48 trim49 trim50
+ trim51 trim52 trim53 trim54 trim55 trim56 trim57 trim58 trim59 trim60 trim61
+ trim62 trim63 trim64 trim65 trim66 trim67 trim68 trim69 comp0 comp1 comp2
+ comp3 comp4 comp5 comp6 comp7 comp8 comp9 comp10 comp11 comp12 comp13 nbias
+ vdda 0 lizfa
