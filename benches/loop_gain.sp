Lynx-rail enhancer loop gain, broken at VG, at every in-range code

.include $ROOT/circuits/lynx_core.spice
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/divider.spice
.include $ROOT/circuits/vint_clamp.spice
.include $ROOT/benches/frozen_core.inc

* LOAD
iload vout 0 {iload}
cload vout 0 {cload}

.control
set num_threads=1
* Only what the figures need is kept: on the extracted core the full vectors of every
* code ran ngspice out of memory.
save v(vdd) v(vout) v(vint) v(vg) v(vg_amp) v(ceil) v(floor) i(vinj)
.endc

.include $ROOT/benches/frozen_codes.inc
.control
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
.endc
.include $ROOT/benches/frozen_codes_end.inc
.end
