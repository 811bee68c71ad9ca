Lynx-rail light load step from 0.5 to 1 mA with a 10 ns edge

.include $ROOT/circuits/lynx_core.spice
.include $ROOT/circuits/lynx_rail.spice
.include $ROOT/circuits/shifter_cosim.spice
.model shifter_logic d_cosim simulation="$ROOT/build/shifter/lynx_shifter_cosim.so" delay=300p

* SUPPLY AND REFERENCE
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 0.5
vref_src vref_src 0 1.2
rref vref_src vref 1k
cref vref 0 10p

* CLOCK AND CONTROLS
* Reset is released at once: from the operating point, code 0 is the settled code at 0.5 mA.
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rclk clk_src clk 50
vrst_n rst_n 0 {vdd}
vfreeze freeze 0 0
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* LOAD
iload vout 0 pwl(0 0.5m 1u 0.5m 1.01u 1m)
cload vout 0 {cload}

xdut vdd 0 vout vref clk rst_n freeze trim0 trim1 trim2 trim3 trim4 lynx_rail supply={vdd}

.control
set num_threads=1
save v(vout) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.ceil) v(xdut.floor) v(xdut.low) v(xdut.high)
tran 1n 3u
meas tran step_vout_max max v(vout) from=1u to=3u
meas tran step_vout_min min v(vout) from=1u to=3u
meas tran vout_before avg v(vout) from=0.5u to=1u
meas tran vout_end avg v(vout) from=2.5u to=3u
rusage time
.endc
.end
