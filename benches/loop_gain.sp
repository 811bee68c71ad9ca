Lynx-rail enhancer loop gain, broken at VG, at every in-range code

.include $ROOT/circuits/lynx_core.spice
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/divider.spice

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

* BIAS, DIVIDER AND CORE WITH THE BREAK
* Middlebrook's double injection between the amplifier's output and VG: a voltage source
* in series and a current source into the gate side, one at a time.
xbias vdd 0 ib_amp ib_replica ib_clamp bias
xdivider vdd 0 vout trim0 trim1 trim2 trim3 trim4 vfb vhi vlo divider
cw_vfb vfb 0 20f
xcore vdd 0 vout vg vg_amp vint vfb vref ib_amp ib_replica ib_clamp ceil floor bottom
+ d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 lynx_core
vinj vg vg_amp dc 0 ac 1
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

* LOAD
iload vout 0 {iload}
cload vout 0 {cload}

.control
set num_threads=1
* Only what the figures need is kept, and each code's plots are dropped once read: on
* the extracted core the full vectors of every code ran ngspice out of memory.
save v(vdd) v(vout) v(vint) v(vg) v(vg_amp) v(ceil) v(floor) i(vinj)
op
let supply = v(vdd)
set supply_level = "$&supply"
set in_range = 0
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
    set in_range = 1
    let replica_offset_mv = (v(vint) - v(vout)) * 1000
    echo "replica_offset_mv = $&replica_offset_mv"
    alter vinj ac = 1
    alter iinj ac = 0
    ac dec 20 10k 1g
    let tv = -v(vg_amp) / v(vg)
    set voltage_plot = "$curplot"
    alter vinj ac = 0
    alter iinj ac = 1
    ac dec 20 10k 1g
    let ti = i(vinj) / (1 - i(vinj))
    let t = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)
    let gain_db = db(t)
    let phase_deg = 180 + 180 / pi * cph(t)

    * a failed measure keeps its old value, so each starts from a sentinel
    let crossing = -1
    let margin = -999
    meas ac crossing when gain_db = 0 fall = 1
    meas ac margin find phase_deg when gain_db = 0 fall = 1
    if crossing > 0
      echo "pm_deg = $&margin"
      echo "code $code crossover at $&crossing Hz"
    else
      echo "code $code has no gain crossover"
    end
  end
  destroy all
end
if $in_range = 0
  echo "no code keeps M0 inside its range at this load"
end
.endc
.end
