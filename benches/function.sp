Lynx-rail power-up and load sequence

.include $ROOT/circuits/lynx_core.spice
.include $ROOT/circuits/lynx_rail.spice
.model shifter_logic d_cosim simulation="$ROOT/build/shifter/lynx_shifter_cosim.so" delay=300p

* SUPPLY AND REFERENCE
vsupply vdd_src 0 pwl(0 0 2u {vdd})
rsupply vdd_src vdd 0.5
vref_src vref_src 0 pwl(0 0 2u 1.2)
rref vref_src vref 1k
cref vref 0 10p

* CLOCK AND CONTROLS
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 3u 0 3.01u {vdd})
rrst rst_src rst_n 1k
vfreeze freeze 0 0
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* LOAD
* The load draws nothing until the supply is up, as the receiver's front end would.
iload vout 0 pwl(0 0 3u 0 3.5u 0.5m 6.5u 0.5m 6.7u 5m 11.5u 5m 11.7u 10m)
cload vout 0 500p

xdut vdd 0 vout vref clk rst_n freeze trim0 trim1 trim2 trim3 trim4 lynx_rail supply={vdd}

.control
set num_threads=1
save v(vout) v(xdut.d1) v(xdut.d2) v(xdut.d4) v(xdut.d8) v(xdut.d12) v(xdut.d16) v(xdut.vg) v(xdut.vint) v(xdut.ceil) v(xdut.floor) v(xdut.low) v(xdut.high)
tran 1n 16.5u
meas tran vout_light avg v(vout) from=5.5u to=6.5u
meas tran vout_mid avg v(vout) from=10.5u to=11.5u
meas tran vout_heavy avg v(vout) from=15.5u to=16.5u
echo "vout_settled = $&vout_light"
echo "vout_settled = $&vout_mid"
echo "vout_settled = $&vout_heavy"
rusage time
.endc
.end
