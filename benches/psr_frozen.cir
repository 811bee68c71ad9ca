* Template: psr_bench.py fills @iload@ and @cload@; {vdd} is left to ngspice

* SUPPLY WITH AC RIPPLE, REFERENCE AND TRIM
vsupply vdd 0 dc {vdd} ac 1
vref_src vref_src 0 1.2
rref vref_src vref 1k
cref vref 0 10p
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* BIAS, DIVIDER AND CORE
xbias vdd 0 ib_amp ib_replica ib_clamp bias
xdivider vdd 0 vout trim0 trim1 trim2 trim3 trim4 vfb vhi vlo divider
cw_vfb vfb 0 20f
xcore vdd 0 vout vg vg vint vfb vref ib_amp ib_replica ib_clamp ceil floor bottom
+ d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 lynx_core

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

* LOAD
iload vout 0 @iload@
cload vout 0 @cload@

.control
set num_threads=1
op
let supply = v(vdd)
set supply_level = "$&supply"
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
    if $k <= $code
      alter vd$k dc = $supply_level
    else
      alter vd$k dc = 0
    end
  end
  op
  let ceil_level = v(ceil)
  let floor_level = v(floor)
  let half = v(vdd) / 2
  if ceil_level < half and floor_level < half
    * ac lin 2 drops its last point, so each frequency has its own analysis
    ac lin 1 1meg 1meg
    let rejection_db = db(v(vout) / v(vdd))
    set low_db = "$&rejection_db"
    ac lin 1 10meg 10meg
    let rejection_db = db(v(vout) / v(vdd))
    set high_db = "$&rejection_db"
    echo "frozen code $code 1mhz_db $low_db 10mhz_db $high_db"
  else
    echo "frozen code $code out of range ceil $&ceil_level floor $&floor_level"
  end
end
.endc
.end
