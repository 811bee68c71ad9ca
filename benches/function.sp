Lynx-rail power-up and load sequence

.include $ROOT/circuits/lynx_core.spice
.include $ROOT/circuits/lynx_rail.spice
.include $ROOT/circuits/shifter_cosim.spice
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
* The settled 10 mA load is released to 0.5 mA with the specification's 1 us edge.
iload vout 0 pwl(0 0 3u 0 3.5u 0.5m 6.5u 0.5m 6.7u 5m 11.5u 5m 11.7u 10m 16.5u 10m 17.5u 0.5m)
cload vout 0 500p

xdut vdd 0 vout vref clk rst_n freeze trim0 trim1 trim2 trim3 trim4 lynx_rail supply={vdd}

.control
set num_threads=1
save v(vout) v(vdd) v(xdut.vg) v(xdut.vint) v(xdut.ceil) v(xdut.floor) v(xdut.low) v(xdut.high)
save v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4) v(xdut.d5) v(xdut.d6) v(xdut.d7) v(xdut.d8)
save v(xdut.d9) v(xdut.d10) v(xdut.d11) v(xdut.d12) v(xdut.d13) v(xdut.d14) v(xdut.d15) v(xdut.d16)
tran 1n 18.5u

* SETTLED OUTPUT
meas tran vout_light avg v(vout) from=5.5u to=6.5u
meas tran vout_mid avg v(vout) from=10.5u to=11.5u
meas tran vout_heavy avg v(vout) from=15.5u to=16.5u
echo "vout_settled = $&vout_light"
echo "vout_settled = $&vout_mid"
echo "vout_settled = $&vout_heavy"

* POWER-UP PEAK
* From t = 0 to the start of the first settled window at 5.5 us, which takes in the
* supply ramp, the reset release and the first 0.5 mA load.
meas tran powerup_vout_max max v(vout) from=0 to=5.5u

* SEGMENT CODE
* A segment counts as on above half the supply. The span is taken over the last 2 us
* of each load, before the next step.
let code = 0 * v(vout)
foreach segment 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let code = code + (v(xdut.d$segment) gt 0.5 * v(vdd))
end
meas tran code_light_max max code from=4.5u to=6.5u
meas tran code_light_min min code from=4.5u to=6.5u
meas tran code_mid_max max code from=9.5u to=11.5u
meas tran code_mid_min min code from=9.5u to=11.5u
meas tran code_heavy_max max code from=14.5u to=16.5u
meas tran code_heavy_min min code from=14.5u to=16.5u
let span_light = code_light_max - code_light_min
let span_mid = code_mid_max - code_mid_min
let span_heavy = code_heavy_max - code_heavy_min
echo "code_span = $&span_light"
echo "code_span = $&span_mid"
echo "code_span = $&span_heavy"

* RELEASE WITH A 1 US EDGE
meas tran release_slow_vout_max max v(vout) from=16.5u to=18.5u
rusage time
.endc
.end
