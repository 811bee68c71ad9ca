Lynx-rail production trim, one tester insertion
* Template: lynx_trim.py fills @kit@ and @trim0@ to @trim4@; {vdd} is left to ngspice

.lib @kit@ tt
.temp 27
.param vdd=1.8
.include ../circuits/power_stage.spice
.include ../circuits/replica.spice
.include ../circuits/error_amp.spice
.include ../circuits/vg_clamp.spice
.include ../circuits/divider.spice
.include ../circuits/window_comparator.spice
.include ../circuits/bias.spice
.include ../circuits/clock_buffer.spice
.include ../circuits/vint_clamp.spice
.include ../circuits/lynx_core.spice
.include ../circuits/lynx_rail.spice
.include ../circuits/shifter_cosim.spice
.model shifter_logic d_cosim simulation="../build/shifter/lynx_shifter_cosim.so" delay=300p

* TESTER SUPPLY, REFERENCE AND CLOCK
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 0.5
vref_src vref_src 0 1.2
rref vref_src vref 1k
cref vref 0 10p
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rclk clk_src clk 50
vrst_n rst_n 0 {vdd}
vfreeze freeze 0 0
vtrim0 trim0 0 {vdd*@trim0@}
vtrim1 trim1 0 {vdd*@trim1@}
vtrim2 trim2 0 {vdd*@trim2@}
vtrim3 trim3 0 {vdd*@trim3@}
vtrim4 trim4 0 {vdd*@trim4@}

* 5 MA LOAD
iload vout 0 5m
cload vout 0 500p

xdut vdd 0 vout vref clk rst_n freeze trim0 trim1 trim2 trim3 trim4 lynx_rail supply={vdd}

.control
set num_threads=1
option klu xtrtol=7
save v(vout)
tran 1n 8u
meas tran vout_avg avg v(vout) from=6u to=8u
.endc
.end
