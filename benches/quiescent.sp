Lynx-rail quiescent current at light load

.include $ROOT/circuits/lynx_core.spice
.include $ROOT/circuits/lynx_rail.spice

* The shifter runs on the kit's standard cells, so that its own supply current counts.
.include $ROOT/circuits/shifter_cells.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLY AND REFERENCE
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 0.5
vref_src vref_src 0 1.2
rref vref_src vref 1k
cref vref 0 10p

* CLOCK AND CONTROLS
* From the operating point code 0 is the settled code at 0.5 mA. The operating point
* leaves the flip-flops in any state, so a 1 ns reset pulse clears them. A longer reset
* ties VINT to VOUT long enough to move the analog point for microseconds.
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rclk clk_src clk 50
vrst_n rst_n 0 pwl(0 {vdd} 0.2n {vdd} 0.3n 0 1.2n 0 1.3n {vdd})
vfreeze freeze 0 0
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* LOAD
iload vout 0 0.5m
cload vout 0 500p

xdut vdd 0 vout vref clk rst_n freeze trim0 trim1 trim2 trim3 trim4 lynx_rail supply={vdd}

.control
set num_threads=1
save v(vout) i(vsupply) v(xdut.d1)
tran 1n 3u
meas tran isupply avg i(vsupply) from=1u to=3u
meas tran vout_mean avg v(vout) from=1u to=3u
meas tran code_max max v(xdut.d1) from=1u to=3u
let iq = (-isupply - 0.5e-3) * 1e6
echo "iq_ua = $&iq"
rusage time
.endc
.end
