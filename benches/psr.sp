Lynx-rail supply rejection, loop running then frozen

.include $ROOT/circuits/lynx_core.spice
.include $ROOT/circuits/lynx_rail.spice
.model shifter_logic d_cosim simulation="$ROOT/build/shifter/lynx_shifter_cosim.so" delay=300p

.param settle=6u ripple=10m

* SUPPLY WITH RIPPLE
* 1 MHz from settle to settle+6u (FREEZE asserted at settle+3u), then 10 MHz for 1 us
bsupply vdd_src 0 v = {vdd} + (time > settle && time < settle + 6u ? ripple * sin(2 * pi * 1e6 * (time - settle)) : 0)
+ + (time >= settle + 6u ? ripple * sin(2 * pi * 1e7 * (time - settle - 6u)) : 0)
rsupply vdd_src vdd 0.5
vref_src vref_src 0 1.2
rref vref_src vref 1k
cref vref 0 10p

* CLOCK AND CONTROLS
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rclk clk_src clk 50
vrst_n rst_n 0 {vdd}
vfreeze freeze_src 0 pwl(0 0 {settle + 3u} 0 {settle + 3.01u} {vdd})
rfreeze freeze_src freeze 1k
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* LOAD
iload vout 0 {iload}
cload vout 0 {cload}

xdut vdd 0 vout vref clk rst_n freeze trim0 trim1 trim2 trim3 trim4 lynx_rail supply={vdd}

.control
set num_threads=1
save v(vout) v(vdd) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4) v(xdut.d5) v(xdut.d6) v(xdut.d7) v(xdut.d8)
+ v(xdut.d9) v(xdut.d10) v(xdut.d11) v(xdut.d12) v(xdut.d13) v(xdut.d14) v(xdut.d15) v(xdut.d16)
tran 1n 13u
let settle = 6u

* CODE DURING THE LOOP WINDOW
let code = (v(xdut.d1) + v(xdut.d2) + v(xdut.d3) + v(xdut.d4) + v(xdut.d5) + v(xdut.d6) + v(xdut.d7) + v(xdut.d8)
+ + v(xdut.d9) + v(xdut.d10) + v(xdut.d11) + v(xdut.d12) + v(xdut.d13) + v(xdut.d14) + v(xdut.d15) + v(xdut.d16)) / v(vdd)
meas tran code_low min code from=7u to=9u
meas tran code_high max code from=7u to=9u
let code_steps = code_high - code_low
echo "loop_code_span = $&code_steps"

* RIPPLE AMPLITUDES
* In-phase and quadrature sums over whole periods give each amplitude at the ripple frequency.
let sin1 = sin(2 * pi * 1e6 * (time - settle))
let cos1 = cos(2 * pi * 1e6 * (time - settle))
let sin10 = sin(2 * pi * 1e7 * (time - settle - 6u))
let cos10 = cos(2 * pi * 1e7 * (time - settle - 6u))
let out_sin1 = v(vout) * sin1
let out_cos1 = v(vout) * cos1
let in_sin1 = v(vdd) * sin1
let in_cos1 = v(vdd) * cos1
let out_sin10 = v(vout) * sin10
let out_cos10 = v(vout) * cos10
let in_sin10 = v(vdd) * sin10
let in_cos10 = v(vdd) * cos10
meas tran loop_out_s integ out_sin1 from=7u to=9u
meas tran loop_out_c integ out_cos1 from=7u to=9u
meas tran loop_in_s integ in_sin1 from=7u to=9u
meas tran loop_in_c integ in_cos1 from=7u to=9u
meas tran frozen_out_s integ out_sin1 from=10u to=12u
meas tran frozen_out_c integ out_cos1 from=10u to=12u
meas tran frozen_in_s integ in_sin1 from=10u to=12u
meas tran frozen_in_c integ in_cos1 from=10u to=12u
meas tran fast_out_s integ out_sin10 from=12.5u to=13u
meas tran fast_out_c integ out_cos10 from=12.5u to=13u
meas tran fast_in_s integ in_sin10 from=12.5u to=13u
meas tran fast_in_c integ in_cos10 from=12.5u to=13u
let loop_db = 10 * log10((loop_out_s^2 + loop_out_c^2) / (loop_in_s^2 + loop_in_c^2))
let frozen_db = 10 * log10((frozen_out_s^2 + frozen_out_c^2) / (frozen_in_s^2 + frozen_in_c^2))
let fast_db = 10 * log10((fast_out_s^2 + fast_out_c^2) / (fast_in_s^2 + fast_in_c^2))

* The loop-running figure stands only if the code held still over its window.
if code_steps < 0.5
  echo "loop_1mhz_db = $&loop_db"
else
  echo "code moved during the loop-running window, so loop_1mhz_db is not reported"
end
echo "frozen_1mhz_db = $&frozen_db"
echo "frozen_10mhz_db = $&fast_db"
rusage time
.endc
.end
