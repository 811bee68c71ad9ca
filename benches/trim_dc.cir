* Template: lynx_trim.py fills @trim0@ to @trim4@; {vdd} is left to ngspice

* SUPPLY, REFERENCE AND TRIM
vsupply vdd 0 {vdd}
vref_src vref_src 0 1.2
rref vref_src vref 1k
vtrim0 t0 0 {vdd*@trim0@}
vtrim1 t1 0 {vdd*@trim1@}
vtrim2 t2 0 {vdd*@trim2@}
vtrim3 t3 0 {vdd*@trim3@}
vtrim4 t4 0 {vdd*@trim4@}

* FROZEN CODE
* Two segments leave M0 near 2 mA at 5 mA, inside its range.
vd1 d1 0 {vdd}
vd2 d2 0 {vdd}
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 0
vd6 d6 0 0
vd7 d7 0 0
vd8 d8 0 0
vd9 d9 0 0
vd10 d10 0 0
vd11 d11 0 0
vd12 d12 0 0
vd13 d13 0 0
vd14 d14 0 0
vd15 d15 0 0
vd16 d16 0 0

* REGULATOR AND LOAD
xbias vdd 0 ib_amp ib_replica ib_clamp bias
xdivider vdd 0 vout t0 t1 t2 t3 t4 vfb vhi vlo divider
cw_vfb vfb 0 20f
xcore vdd 0 vout vg vg vint vfb vref ib_amp ib_replica ib_clamp vdd ceil floor bottom
+ d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 lynx_core
iload vout 0 5m
