Lynx-rail load step from 0.5 to 10 mA with a 1 us edge, then a release and a return

.include $ROOT/circuits/lynx_core.spice
.include $ROOT/circuits/lynx_rail.spice
.model shifter_logic d_cosim simulation="$ROOT/build/shifter/lynx_shifter_cosim.so" delay=300p

* SUPPLY AND REFERENCE
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 0.5
vref_src vref_src 0 1.2
rref vref_src vref 1k
cref vref 0 10p

* CLOCK AND CONTROLS
* The run starts from the operating point at 0.5 mA, where code 0 is the settled code.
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
* After the step the load is released to 0.5 mA in 100 ns, and it returns to 10 mA with
* a 1 us edge from the first moment, once the release is complete, that the code
* stands at 0. The fast release leaves the shifter removing segments after the load has
* gone, so code 0 is its last removal and the return starts within that hold-off.
iload vout 0 pwl(0 0.5m 1u 0.5m 2u 10m 3u 10m 3.1u 0.5m)
cload vout 0 {cload}

* RETURN TRIGGER
bfire fire 0 v = (v(fire_held) > 0.5 || (time > 3.1u && v(xdut.d1) < 0.5 * {vdd})) ? 1 : 0
rfire fire fire_held 1k
cfire fire_held 0 1p
bramp 0 ramp i = 1m * v(fire_held)
cramp ramp 0 1n
rramp ramp 0 1g
breturn vout 0 i = 9.5m * min(max(v(ramp), 0), 1)

xdut vdd 0 vout vref clk rst_n freeze trim0 trim1 trim2 trim3 trim4 lynx_rail supply={vdd}

.control
set num_threads=1
save v(vout) v(rst_n) v(xdut.d1) v(fire_held)
tran 1n 5.4u
meas tran vout_min min v(vout) from=1u to=3u
meas tran vout_max max v(vout) from=1u to=3u
meas tran return_start when v(fire_held) = 0.5 rise=1
meas tran release_vout_max max v(vout) from=3u to=$&return_start
* RST_N sits at the supply parameter, so it scales D1 to a fraction of the supply.
let segment_one = v(xdut.d1) / v(rst_n)
meas tran last_removal when segment_one = 0.5 fall=last
let return_after_removal_ns = (return_start - last_removal) * 1e9
echo "return_after_removal_ns = $&return_after_removal_ns"
let return_end = return_start + 1.5u
meas tran return_vout_min min v(vout) from=$&return_start to=$&return_end
rusage time
.endc
.end
