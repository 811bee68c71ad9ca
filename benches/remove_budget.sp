Lynx-rail remove budget: ceiling less one segment against the floor flag

.include $ROOT/circuits/lynx_core.spice
.include $ROOT/benches/frozen_core.inc

* LOAD
iload vout 0 1m

.control
set num_threads=1
save v(vdd) v(ceil) v(floor) v(bottom) @m.xcore.xpower.xm0.msky130_fd_pr__pfet_01v8[id]

* Each trip is bracketed by a coarse sweep and then read on a fine one around it.

* CEIL trips where M0 carries the load alone at code 0; with one segment on, the load
* at the trip is larger by that segment's current at the same gate voltage.
dc iload 2m 7m 250u
meas dc coarse when v(ceil) = 0.9 rise = 1
let start = coarse - 300u
let stop = coarse + 300u
dc iload $&start $&stop 25u
meas dc ceil_code0 when v(ceil) = 0.9 rise = 1
set code0_plot = "$curplot"
let supply = v(vdd)[0]
alter vd1 dc = $&supply
dc iload 3m 10m 250u
meas dc coarse when v(ceil) = 0.9 rise = 1
let start = coarse - 300u
let stop = coarse + 300u
dc iload $&start $&stop 25u
meas dc ceil_code1 when v(ceil) = 0.9 rise = 1
set code1_plot = "$curplot"

* FLOOR is gated off at code 0, so it is read at code 1, as M0's own current. The
* kit's device is a subcircuit, so the current comes from its inner model instance.
dc iload 5m 0.5m -250u
meas dc coarse when v(floor) = 0.9 rise = 1
let start = coarse + 300u
let stop = coarse - 300u
dc iload $&start $&stop -25u
let m0_current = @m.xcore.xpower.xm0.msky130_fd_pr__pfet_01v8[id]
meas dc floor_code1 find m0_current when v(floor) = 0.9 rise = 1
set floor_plot = "$curplot"

* BOTTOM at code 0, where FLOOR must stay low
alter vd1 dc = 0
dc iload 0.8m 50u -50u
meas dc coarse when v(bottom) = 0.9 rise = 1
meas dc floor_code0_max max v(floor)
set bottom_plot = "$curplot"
let start = coarse + 60u
let stop = coarse - 60u
dc iload $&start $&stop -5u
let m0_current = @m.xcore.xpower.xm0.msky130_fd_pr__pfet_01v8[id]
meas dc bottom_code0 find m0_current when v(bottom) = 0.9 rise = 1

let ceiling_ma = {$code0_plot}.ceil_code0 * 1e3
let segment_ma = ({$code1_plot}.ceil_code1 - {$code0_plot}.ceil_code0) * 1e3
let floor_ma = {$floor_plot}.floor_code1 * 1e3
let bottom_ma = bottom_code0 * 1e3
let floor_code0_v = {$bottom_plot}.floor_code0_max
let remove_margin_ma = ceiling_ma - segment_ma - 1.125 * floor_ma
echo "ceiling_ma = $&ceiling_ma"
echo "segment_ma = $&segment_ma"
echo "floor_ma = $&floor_ma"
echo "bottom_ma = $&bottom_ma"
echo "floor_code0_v = $&floor_code0_v"
echo "remove_margin_ma = $&remove_margin_ma"
.endc
.end
