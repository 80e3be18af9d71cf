* ----------------------------------------------------------------------------
* logic.inc  LIZFA logic co-simulated through d_cosim
* ----------------------------------------------------------------------------
* Requires .param vdd and vddd, and the image from make logic.

* ============================================================================
* Inputs
* ============================================================================

alogic_in [ clk rst_n comp13 comp12 comp11 comp10 comp9 comp8 comp7 comp6
+ comp5 comp4 comp3 comp2 comp1 comp0 ]
+ [ logic_clk logic_rst_n logic_comp13 logic_comp12 logic_comp11 logic_comp10
+ logic_comp9 logic_comp8 logic_comp7 logic_comp6 logic_comp5 logic_comp4
+ logic_comp3 logic_comp2 logic_comp1 logic_comp0 ]
+ logic_in_bridge

.model logic_in_bridge adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=10p fall_delay=10p

* ============================================================================
* Logic
* ============================================================================

alogic [ logic_clk logic_rst_n logic_comp13 logic_comp12 logic_comp11
+ logic_comp10 logic_comp9 logic_comp8 logic_comp7 logic_comp6 logic_comp5
+ logic_comp4 logic_comp3 logic_comp2 logic_comp1 logic_comp0 ]
+ [ logic_trim69 logic_trim68 logic_trim67 logic_trim66 logic_trim65
+ logic_trim64 logic_trim63 logic_trim62 logic_trim61 logic_trim60
+ logic_trim59 logic_trim58 logic_trim57 logic_trim56 logic_trim55
+ logic_trim54 logic_trim53 logic_trim52 logic_trim51 logic_trim50
+ logic_trim49 logic_trim48 logic_trim47 logic_trim46 logic_trim45
+ logic_trim44 logic_trim43 logic_trim42 logic_trim41 logic_trim40
+ logic_trim39 logic_trim38 logic_trim37 logic_trim36 logic_trim35
+ logic_trim34 logic_trim33 logic_trim32 logic_trim31 logic_trim30
+ logic_trim29 logic_trim28 logic_trim27 logic_trim26 logic_trim25
+ logic_trim24 logic_trim23 logic_trim22 logic_trim21 logic_trim20
+ logic_trim19 logic_trim18 logic_trim17 logic_trim16 logic_trim15
+ logic_trim14 logic_trim13 logic_trim12 logic_trim11 logic_trim10 logic_trim9
+ logic_trim8 logic_trim7 logic_trim6 logic_trim5 logic_trim4 logic_trim3
+ logic_trim2 logic_trim1 logic_trim0 logic_cal logic_done logic_code5
+ logic_code4 logic_code3 logic_code2 logic_code1 logic_code0 ]
+ logic_core

* The delay stands for the clock-to-output time of the synthesised flops.
.model logic_core d_cosim simulation="ivlng" delay=300p
+ sim_args=["$ROOT/build/logic/lizfa_cosim.vvp"]

* ============================================================================
* Outputs
* ============================================================================

* The default bridge edges are 1 ns, far slower than a logic output, so the
* edges are set to 100 ps.
alogic_out [ logic_trim69 logic_trim68 logic_trim67 logic_trim66 logic_trim65
+ logic_trim64 logic_trim63 logic_trim62 logic_trim61 logic_trim60
+ logic_trim59 logic_trim58 logic_trim57 logic_trim56 logic_trim55
+ logic_trim54 logic_trim53 logic_trim52 logic_trim51 logic_trim50
+ logic_trim49 logic_trim48 logic_trim47 logic_trim46 logic_trim45
+ logic_trim44 logic_trim43 logic_trim42 logic_trim41 logic_trim40
+ logic_trim39 logic_trim38 logic_trim37 logic_trim36 logic_trim35
+ logic_trim34 logic_trim33 logic_trim32 logic_trim31 logic_trim30
+ logic_trim29 logic_trim28 logic_trim27 logic_trim26 logic_trim25
+ logic_trim24 logic_trim23 logic_trim22 logic_trim21 logic_trim20
+ logic_trim19 logic_trim18 logic_trim17 logic_trim16 logic_trim15
+ logic_trim14 logic_trim13 logic_trim12 logic_trim11 logic_trim10 logic_trim9
+ logic_trim8 logic_trim7 logic_trim6 logic_trim5 logic_trim4 logic_trim3
+ logic_trim2 logic_trim1 logic_trim0 logic_cal logic_done logic_code5
+ logic_code4 logic_code3 logic_code2 logic_code1 logic_code0 ]
+ [ trim69 trim68 trim67 trim66 trim65 trim64 trim63 trim62 trim61 trim60
+ trim59 trim58 trim57 trim56 trim55 trim54 trim53 trim52 trim51 trim50 trim49
+ trim48 trim47 trim46 trim45 trim44 trim43 trim42 trim41 trim40 trim39 trim38
+ trim37 trim36 trim35 trim34 trim33 trim32 trim31 trim30 trim29 trim28 trim27
+ trim26 trim25 trim24 trim23 trim22 trim21 trim20 trim19 trim18 trim17 trim16
+ trim15 trim14 trim13 trim12 trim11 trim10 trim9 trim8 trim7 trim6 trim5
+ trim4 trim3 trim2 trim1 trim0 cal done code5 code4 code3 code2 code1 code0 ]
+ logic_out_bridge

.model logic_out_bridge dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+ t_rise=100p t_fall=100p
