* Lynx-rail stand-in tester deck, trim procedure test
* Template: lynx_trim.py fills @kit@ and @trim0@ to @trim4@

.lib @kit@ tt
.include ../../circuits/divider.spice
.temp 27
.option seed=1

* SUPPLIES AND TRIM
Vsupply vdd 0 1.8
Vtrim0 t0 0 {1.8*@trim0@}
Vtrim1 t1 0 {1.8*@trim1@}
Vtrim2 t2 0 {1.8*@trim2@}
Vtrim3 t3 0 {1.8*@trim3@}
Vtrim4 t4 0 {1.8*@trim4@}

* STAND-IN REGULATOR
* The amplifier is an ideal gain stage with a 9 mV input offset, so the part reads
* 1.3612 V at code 16 and must trim to code 18. The 10 MHz term averages out over 2 us.
Vref vref 0 1.2
Voffset vtarget vref dc 9m sin(9m 2m 10meg)
Eamp vdrive 0 vtarget vfb 1e5
Rsource vdrive vout 1
Xdivider vdd 0 vout t0 t1 t2 t3 t4 vfb vhi vlo divider
Ramp vfb 0 1e12

* LOAD
Rload vout 0 270
Cload vout 0 500p

.tran 5n 4u
.meas tran vout_avg avg v(vout) from=2u to=4u
.end
