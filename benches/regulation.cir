* Template: regulation_bench.py fills @trim0@ to @trim4@ and @root@; {vdd} is left to ngspice

* SUPPLY AND REFERENCE
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 0.5
vref_src vref_src 0 1.2
rref vref_src vref 1k
cref vref 0 10p

* CLOCK AND CONTROLS
* From the operating point at 0.5 mA, code 0 is the settled code.
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rclk clk_src clk 50
vrst_n rst_n 0 {vdd}
vfreeze freeze 0 0
vtrim0 trim0 0 {vdd*@trim0@}
vtrim1 trim1 0 {vdd*@trim1@}
vtrim2 trim2 0 {vdd*@trim2@}
vtrim3 trim3 0 {vdd*@trim3@}
vtrim4 trim4 0 {vdd*@trim4@}

* LOAD
* A fast 0.5 to 1 mA step at light load comes first, where one segment carries more than
* the load and the window must not let VOUT run away.
iload vout 0 pwl(0 0.5m 1.5u 0.5m 1.51u 1m 3u 1m 3.2u 5m 6u 5m 6.2u 10m)
cload vout 0 500p

.model shifter_logic d_cosim simulation="@root@/build/shifter/lynx_shifter_cosim.so" delay=300p
xdut vdd 0 vout vref clk rst_n freeze trim0 trim1 trim2 trim3 trim4 lynx_rail supply={vdd}

.control
set num_threads=1
option klu xtrtol=7
save v(vout)
tran 1n 9.2u
meas tran vout_light avg v(vout) from=0.5u to=1.5u
meas tran step_vout_max max v(vout) from=1.5u to=3u
meas tran vout_mid avg v(vout) from=5u to=6u
meas tran vout_heavy avg v(vout) from=8.2u to=9.2u
rusage time
.endc
.end
