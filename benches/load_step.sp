Lynx-rail load step from 0.5 to 10 mA with a 1 us edge, then releases and a return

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
* From the end of the return the load stays at 10 mA for 1 us while the code settles,
* then is released to 0.5 mA in 100 ns and held there for 8 us.
iload vout 0 pwl(0 0.5m 1u 0.5m 2u 10m 3u 10m 3.1u 0.5m)
cload vout 0 {cload}

* RETURN AND SECOND RELEASE
* The ramp rises 1 V/us from the trigger, so it times the return (0 to 1), the hold at
* 10 mA (1 to 2), the release (2 to 2.1) and the hold at 0.5 mA (2.1 to 10.1).
bfire fire 0 v = (v(fire_held) > 0.5 || (time > 3.1u && v(xdut.d1) < 0.5 * {vdd})) ? 1 : 0
rfire fire fire_held 1k
cfire fire_held 0 1p
bramp 0 ramp i = 1m * v(fire_held)
cramp ramp 0 1n
rramp ramp 0 1g
breturn vout 0 i = 9.5m * (min(max(v(ramp), 0), 1) - min(max((v(ramp) - 2) / 0.1, 0), 1))

xdut vdd 0 vout vref clk rst_n freeze trim0 trim1 trim2 trim3 trim4 lynx_rail supply={vdd}

.control
set num_threads=1
save v(vout) v(vdd) v(rst_n) v(fire_held) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4)
+ v(xdut.d5) v(xdut.d6) v(xdut.d7) v(xdut.d8) v(xdut.d9) v(xdut.d10) v(xdut.d11) v(xdut.d12)
+ v(xdut.d13) v(xdut.d14) v(xdut.d15) v(xdut.d16)
tran 1n 14.5u
meas tran vout_min min v(vout) from=1u to=3u
meas tran vout_max max v(vout) from=1u to=3u
meas tran return_start when v(fire_held) = 0.5 rise=1
meas tran release_peak_vout max v(vout) from=3u to=$&return_start
* RST_N sits at the supply parameter, so it scales D1 to a fraction of the supply. The
* second release removes segments again, so the search ends at the trigger.
let segment_one = v(xdut.d1) / v(rst_n)
meas tran last_removal when segment_one = 0.5 fall=last to=$&return_start
let return_after_removal_ns = (return_start - last_removal) * 1e9
echo "return_after_removal_ns = $&return_after_removal_ns"
let return_end = return_start + 1.5u
meas tran return_vout_min min v(vout) from=$&return_start to=$&return_end

* HELD AT 0.5 MA
* The last 4 us of the 8 us hold; the second release ends 2.1 us after the trigger. A
* segment counts as on above half the supply, as in the function bench.
let held_start = return_start + 6.1u
let held_end = return_start + 10.1u
let code = 0 * v(vout)
foreach segment 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let code = code + (v(xdut.d$segment) gt 0.5 * v(vdd))
end
meas tran release_code_max max code from=$&held_start to=$&held_end
meas tran release_code_min min code from=$&held_start to=$&held_end
let release_code_span = release_code_max - release_code_min
echo "release_code_span = $&release_code_span"
meas tran release_vout_min min v(vout) from=$&held_start to=$&held_end
meas tran release_vout_max max v(vout) from=$&held_start to=$&held_end
rusage time
.endc
.end
