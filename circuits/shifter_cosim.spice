.subckt lynx_shifter VDD VSS CLK RST_N FREEZE LOW HIGH CEIL FLOOR BOTTOM
+ D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16 params: supply=1.8

* The d_cosim model (shifter_logic) is declared in the deck, which knows where the
* build put the shared object. VDD and VSS are unused here: the bridges draw no
* current, and their levels follow the supply parameter.
abridge_in [BOTTOM FLOOR CEIL HIGH LOW FREEZE RST_N CLK]
+ [bottom_d floor_d ceil_d high_d low_d freeze_d rst_n_d clk_d] shifter_adc
* d_cosim maps the first element of a vector to its most significant bit, here MOVED.
* This core does not use MOVED, so it stays a digital node.
ashifter [bottom_d floor_d ceil_d high_d low_d freeze_d rst_n_d clk_d]
+ [moved_d c16 c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1] shifter_logic
abridge_out [c16 c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1] [D16 D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1] shifter_dac
.model shifter_adc adc_bridge in_low={supply/2} in_high={supply/2} rise_delay=50p fall_delay=50p
.model shifter_dac dac_bridge out_low=0 out_high={supply} out_undef={supply/2} t_rise=100p t_fall=100p

.ends lynx_shifter
