* Template: psr_bench.py fills @iload@, @cload@ and @root@; {vdd} is left to ngspice

* SUPPLY WITH RIPPLE AND REFERENCE
* 10 mV at 1 MHz through 0.5 Ohm, from 3 us. From the operating point the code settles
* within 1.5 us at 10 mA at every corner, and the window below checks that it stays.
bsupply vdd_src 0 v = {vdd} + (time > 3u ? 10m * sin(2 * pi * 1e6 * (time - 3u)) : 0)
rsupply vdd_src vdd 0.5
vref_src vref_src 0 1.2
rref vref_src vref 1k
cref vref 0 10p

* CLOCK AND CONTROLS
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rclk clk_src clk 50
* The latches start from an arbitrary operating-point state, so the shifter is held in
* reset for ten clock cycles until their decisions are real.
vrst_n rst_n 0 pwl(0 0 100n 0 100.1n {vdd})
vlevel level 0 {vdd}
vfreeze freeze 0 0
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* LOAD
iload vout 0 @iload@
cload vout 0 @cload@

.model shifter_logic d_cosim simulation="@root@/build/shifter/lynx_shifter_cosim.so" delay=300p
xdut vdd 0 vout vref clk rst_n freeze trim0 trim1 trim2 trim3 trim4 lynx_rail supply={vdd}

.control
set num_threads=1
option klu xtrtol=7
save v(vout) v(vdd) v(level) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.d4) v(xdut.d5) v(xdut.d6)
+ v(xdut.d7) v(xdut.d8) v(xdut.d9) v(xdut.d10) v(xdut.d11) v(xdut.d12) v(xdut.d13) v(xdut.d14)
+ v(xdut.d15) v(xdut.d16)
tran 1n 6u

* CODE OVER THE WINDOW
* LEVEL sits at the supply parameter, the dac's high level, so it scales the code
* without the ripple that VDD carries.
let code = (v(xdut.d1) + v(xdut.d2) + v(xdut.d3) + v(xdut.d4) + v(xdut.d5) + v(xdut.d6)
+ + v(xdut.d7) + v(xdut.d8) + v(xdut.d9) + v(xdut.d10) + v(xdut.d11) + v(xdut.d12)
+ + v(xdut.d13) + v(xdut.d14) + v(xdut.d15) + v(xdut.d16)) / v(level)
meas tran loop_code_low min code from=4u to=6u
meas tran loop_code_high max code from=4u to=6u

* IN-PHASE AND QUADRATURE SUMS
* Taken over whole periods, they hold each amplitude at the ripple frequency alone.
let phase = 2 * pi * 1e6 * (time - 3u)
let out_sin = v(vout) * sin(phase)
let out_cos = v(vout) * cos(phase)
let in_sin = v(vdd) * sin(phase)
let in_cos = v(vdd) * cos(phase)
meas tran loop_out_sin integ out_sin from=4u to=6u
meas tran loop_out_cos integ out_cos from=4u to=6u
meas tran loop_in_sin integ in_sin from=4u to=6u
meas tran loop_in_cos integ in_cos from=4u to=6u
rusage time
.endc
.end
