.subckt lynx_rail VDD VSS VOUT VREF CLK RST_N FREEZE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 params: supply=1.8

* BIAS AND DIVIDER
xbias VDD VSS IB_AMP IB_REPLICA IB_CLAMP bias
xdivider VDD VSS VOUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VFB VHI VLO divider
cw_vfb VFB VSS 20f

* ANALOG CORE
xcore VDD VSS VOUT VG VG VINT VFB VREF IB_AMP IB_REPLICA IB_CLAMP RST_N CEIL FLOOR BOTTOM
+ D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16 lynx_core

* VINT CLAMP
* Not drawn with the core yet, so it sits at this level beside the bias.
xvclamp VDD VSS VINT IB_REPLICA RST_N vint_clamp

* WINDOW
xclock VDD VSS CLK CLK_INT clock_buffer
xlow VDD VSS VREF VLO CLK_INT LOW window_comparator
xhigh VDD VSS VHI VREF CLK_INT HIGH window_comparator

* SHIFTER
* The d_cosim model (shifter_logic) is declared in the deck, which knows where the
* build put the shared object. The dac levels follow the supply parameter.
abridge_in [BOTTOM FLOOR CEIL HIGH LOW FREEZE RST_N CLK_INT]
+ [bottom_d floor_d ceil_d high_d low_d freeze_d rst_n_d clk_d] shifter_adc
* d_cosim maps the first element of a vector to its most significant bit, here MOVED.
* This core does not use MOVED, so it stays a digital node.
ashifter [bottom_d floor_d ceil_d high_d low_d freeze_d rst_n_d clk_d]
+ [moved_d c16 c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1] shifter_logic
abridge_out [c16 c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1] [D16 D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1] shifter_dac
.model shifter_adc adc_bridge in_low={supply/2} in_high={supply/2} rise_delay=50p fall_delay=50p
.model shifter_dac dac_bridge out_low=0 out_high={supply} out_undef={supply/2} t_rise=100p t_fall=100p

* ESTIMATED WIRE LOADS
cw_clk CLK_INT VSS 50f
cw_d1 D1 VSS 30f
cw_d2 D2 VSS 30f
cw_d3 D3 VSS 30f
cw_d4 D4 VSS 30f
cw_d5 D5 VSS 30f
cw_d6 D6 VSS 30f
cw_d7 D7 VSS 30f
cw_d8 D8 VSS 30f
cw_d9 D9 VSS 30f
cw_d10 D10 VSS 30f
cw_d11 D11 VSS 30f
cw_d12 D12 VSS 30f
cw_d13 D13 VSS 30f
cw_d14 D14 VSS 30f
cw_d15 D15 VSS 30f
cw_d16 D16 VSS 30f

.ends lynx_rail
