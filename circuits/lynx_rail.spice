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
* circuits/shifter_cosim.spice runs the RTL through d_cosim, and circuits/shifter_cells.spice
* holds it on the kit's standard cells; the deck includes one of them.
xshifter VDD VSS CLK_INT RST_N FREEZE LOW HIGH CEIL FLOOR BOTTOM
+ D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16 lynx_shifter supply={supply}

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
