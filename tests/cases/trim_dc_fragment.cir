* Template: lynx_trim.py fills @trim0@ to @trim4@; {vdd} is left to ngspice

* SUPPLIES AND TRIM
Vsupply vdd 0 {vdd}
Vtrim0 t0 0 {vdd*@trim0@}
Vtrim1 t1 0 {vdd*@trim1@}
Vtrim2 t2 0 {vdd*@trim2@}
Vtrim3 t3 0 {vdd*@trim3@}
Vtrim4 t4 0 {vdd*@trim4@}

* PART AND LOAD
Xpart vdd 0 vout t0 t1 t2 t3 t4 trim_dc_standin
Rload vout 0 270
