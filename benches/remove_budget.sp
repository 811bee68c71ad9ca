Lynx-rail remove budget: ceiling less one segment against the floor flag

.include $ROOT/circuits/lynx_core.spice

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
vref_src vref_src 0 1.2
rref vref_src vref 1k
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* BIAS, DIVIDER AND CORE AT A FROZEN CODE
xbias vdd 0 ib_amp ib_replica ib_clamp bias
xdivider vdd 0 vout trim0 trim1 trim2 trim3 trim4 vfb vhi vlo divider
cw_vfb vfb 0 20f
xcore vdd 0 vout vg vg vint vfb vref ib_amp ib_replica ib_clamp ceil floor
+ d1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 lynx_core
vd1 d1 0 0
iload vout 0 1m

.control
set num_threads=1

* CEIL trips where M0 carries the load alone at code 0; with one segment on, the load
* at the trip is larger by that segment's current at the same gate voltage.
dc iload 2m 7m 50u
meas dc ceil_code0 when v(ceil) = 0.9 rise = 1
set code0_plot = "$curplot"
let supply = v(vdd)[0]
alter vd1 dc = $&supply
dc iload 3m 10m 50u
meas dc ceil_code1 when v(ceil) = 0.9 rise = 1
set code1_plot = "$curplot"
alter vd1 dc = 0
dc iload 0.8m 50u -10u
meas dc floor_code0 when v(floor) = 0.9 rise = 1

let ceiling_ma = {$code0_plot}.ceil_code0 * 1e3
let segment_ma = ({$code1_plot}.ceil_code1 - {$code0_plot}.ceil_code0) * 1e3
let floor_ma = floor_code0 * 1e3
let remove_margin_ma = ceiling_ma - segment_ma - floor_ma
echo "ceiling_ma = $&ceiling_ma"
echo "segment_ma = $&segment_ma"
echo "floor_ma = $&floor_ma"
echo "remove_margin_ma = $&remove_margin_ma"
.endc
.end
