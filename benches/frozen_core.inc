* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
vref_src vref_src 0 1.2
rref vref_src vref 1k
cref vref 0 10p
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* BIAS, DIVIDER AND CORE
* The amplifier's output reaches VG through vinj, where the loop-gain bench breaks the
* loop for Middlebrook's double injection: vinj in series and iinj into the gate side.
* Both are idle until a bench alters them.
xbias vdd 0 ib_amp ib_replica ib_clamp bias
xdivider vdd 0 vout trim0 trim1 trim2 trim3 trim4 vfb vhi vlo divider
cw_vfb vfb 0 20f
xcore vdd 0 vout vg vg_amp vint vfb vref ib_amp ib_replica ib_clamp vdd ceil floor bottom
+ d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 lynx_core
xvclamp vdd 0 vint ib_replica vdd vint_clamp
vinj vg vg_amp dc 0 ac 0
iinj 0 vg dc 0 ac 0

* SEGMENT CODE
vd1 d1 0 0
vd2 d2 0 0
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
