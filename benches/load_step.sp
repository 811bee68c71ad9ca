Lynx-rail from power-up at 0.5 mA with supply ripple, the step to 10 mA, releases and a return, then a last step with ripple

.include $ROOT/circuits/lynx_core.spice
.include $ROOT/circuits/lynx_rail.spice
.include $ROOT/circuits/shifter_cosim.spice
.model shifter_logic d_cosim simulation="$ROOT/build/shifter/lynx_shifter_cosim.so" delay=300p

* SUPPLY AND REFERENCE
* The supply ramps in 1 us. Once the light load has had 3 us to settle after reset,
* 10 mV of 1 MHz ripple runs on it for three periods, 5 to 8 us. The same ripple runs
* again for three periods from 1 us after the last step's edge, timed by the ramp below.
bsupply vdd_src 0 v = {vdd} * min(time / 1u, 1) + (time > 5u && time < 8u ? 10m * sin(2 * pi * 1e6 * (time - 5u)) : 0)
+ + (v(ramp) > 12.1 && v(ramp) < 15.1 ? 10m * sin(2 * pi * (v(ramp) - 12.1)) : 0)
rsupply vdd_src vdd 0.5
vref_src vref_src 0 pwl(0 0 1u 1.2)
rref vref_src vref 1k
cref vref 0 10p

* CLOCK AND CONTROLS
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rclk clk_src clk 50
vrst_n rst_n 0 pwl(0 0 2u 0 2.01u {vdd})
vlevel level 0 {vdd}
vfreeze freeze 0 0
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* LOAD
* The light load starts once the supply is up and is held from 1.5 us, through reset
* release at 2 us and the ripple record, to the step at 8.5 us. After the step the load
* is released to 0.5 mA in 100 ns, and it returns to 10 mA with a 1 us edge from the
* first moment, once the release is complete, that the code stands at 0. The fast
* release leaves the shifter removing segments after the load has gone, so code 0 is its
* last removal and the return starts within that hold-off. From the end of the return
* the load stays at 10 mA for 1 us while the code settles, then is released to 0.5 mA in
* 100 ns and held there for 8 us. It then steps to 10 mA again with a 1 us edge, from
* that settled light load, and stays there for the ripple.
iload vout 0 pwl(0 0 1u 0 1.5u 0.5m 8.5u 0.5m 9.5u 10m 10.5u 10m 10.6u 0.5m)
cload vout 0 {cload}

* RETURN AND SECOND RELEASE
* The ramp rises 1 V/us from the trigger, so it times the return (0 to 1), the hold at
* 10 mA (1 to 2), the release (2 to 2.1), the hold at 0.5 mA (2.1 to 10.1), the last
* step (10.1 to 11.1) and the hold at 10 mA with the ripple from 12.1 to 15.1.
bfire fire 0 v = (v(fire_held) > 0.5 || (time > 10.6u && v(xdut.d1) < 0.5 * {vdd})) ? 1 : 0
rfire fire fire_held 1k
cfire fire_held 0 1p
bramp 0 ramp i = 1m * v(fire_held)
cramp ramp 0 1n
rramp ramp 0 1g
breturn vout 0 i = 9.5m * (min(max(v(ramp), 0), 1) - min(max((v(ramp) - 2) / 0.1, 0), 1) + min(max(v(ramp) - 10.1, 0), 1))

xdut vdd 0 vout vref clk rst_n freeze trim0 trim1 trim2 trim3 trim4 lynx_rail supply={vdd}

.control
set num_threads=1
save v(vout) v(vdd) v(level) v(fire_held) v(ramp) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4)
+ v(xdut.d5) v(xdut.d6) v(xdut.d7) v(xdut.d8) v(xdut.d9) v(xdut.d10) v(xdut.d11) v(xdut.d12)
+ v(xdut.d13) v(xdut.d14) v(xdut.d15) v(xdut.d16)
tran 1n 27u

* SEGMENT CODE
* LEVEL sits at the supply parameter, the dac's high level, and carries none of the
* ripple. A segment counts as on above half of it.
let code = 0 * v(vout)
foreach segment 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let code = code + (v(xdut.d$segment) gt 0.5 * v(level))
end

* LIGHT LOAD AFTER POWER-UP
* The last two ripple periods, 6 to 8 us. The in-phase and quadrature sums over whole
* periods hold each amplitude at the ripple frequency alone.
meas tran light_code_max max code from=6u to=8u
meas tran light_code_min min code from=6u to=8u
let light_code_span = light_code_max - light_code_min
echo "light_code_span = $&light_code_span"
meas tran light_vout_min min v(vout) from=6u to=8u
meas tran light_vout_max max v(vout) from=6u to=8u
let phase = 2 * pi * 1e6 * (time - 5u)
let out_sin = v(vout) * sin(phase)
let out_cos = v(vout) * cos(phase)
let in_sin = v(vdd) * sin(phase)
let in_cos = v(vdd) * cos(phase)
meas tran light_out_sin integ out_sin from=6u to=8u
meas tran light_out_cos integ out_cos from=6u to=8u
meas tran light_in_sin integ in_sin from=6u to=8u
meas tran light_in_cos integ in_cos from=6u to=8u
let light_psr_1mhz_db = 10 * log10((light_out_sin^2 + light_out_cos^2) / (light_in_sin^2 + light_in_cos^2))
echo "light_psr_1mhz_db = $&light_psr_1mhz_db"

* STEP
meas tran vout_min min v(vout) from=8.5u to=10.5u
meas tran vout_max max v(vout) from=8.5u to=10.5u

* RELEASE AND RETURN
meas tran return_start when v(fire_held) = 0.5 rise=1
meas tran release_peak_vout max v(vout) from=10.5u to=$&return_start
* The second release removes segments again, so the search ends at the trigger.
let segment_one = v(xdut.d1) / v(level)
meas tran last_removal when segment_one = 0.5 fall=last from=10.5u to=$&return_start
let return_after_removal_ns = (return_start - last_removal) * 1e9
echo "return_after_removal_ns = $&return_after_removal_ns"
let return_end = return_start + 1.5u
meas tran return_vout_min min v(vout) from=$&return_start to=$&return_end

* HELD AT 0.5 MA
* The last 4 us of the 8 us hold; the second release ends 2.1 us after the trigger.
let held_start = return_start + 6.1u
let held_end = return_start + 10.1u
meas tran release_code_max max code from=$&held_start to=$&held_end
meas tran release_code_min min code from=$&held_start to=$&held_end
let release_code_span = release_code_max - release_code_min
echo "release_code_span = $&release_code_span"
meas tran release_vout_min min v(vout) from=$&held_start to=$&held_end
meas tran release_vout_max max v(vout) from=$&held_start to=$&held_end

* 10 MA AFTER THE LAST STEP
* The last two ripple periods, 2 to 4 us after the step's edge has ended.
let step_start = return_start + 13.1u
let step_end = return_start + 15.1u
meas tran step_code_max max code from=$&step_start to=$&step_end
meas tran step_code_min min code from=$&step_start to=$&step_end
let step_code_span = step_code_max - step_code_min
echo "step_code_span = $&step_code_span"
let step_phase = 2 * pi * (v(ramp) - 12.1)
let step_out_sin = v(vout) * sin(step_phase)
let step_out_cos = v(vout) * cos(step_phase)
let step_in_sin = v(vdd) * sin(step_phase)
let step_in_cos = v(vdd) * cos(step_phase)
meas tran step_osin integ step_out_sin from=$&step_start to=$&step_end
meas tran step_ocos integ step_out_cos from=$&step_start to=$&step_end
meas tran step_isin integ step_in_sin from=$&step_start to=$&step_end
meas tran step_icos integ step_in_cos from=$&step_start to=$&step_end
let step_psr_1mhz_db = 10 * log10((step_osin^2 + step_ocos^2) / (step_isin^2 + step_icos^2))
echo "step_psr_1mhz_db = $&step_psr_1mhz_db"
rusage time
.endc
.end
