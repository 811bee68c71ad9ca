Lynx-rail window margin at every in-range frozen code

.include $ROOT/circuits/lynx_core.spice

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
xbias vdd 0 ib_amp ib_replica ib_clamp bias
xdivider vdd 0 vout trim0 trim1 trim2 trim3 trim4 vfb vhi vlo divider
cw_vfb vfb 0 20f
xcore vdd 0 vout vg vg vint vfb vref ib_amp ib_replica ib_clamp ceil floor bottom
+ d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 lynx_core

* WINDOW
* The clock starts at 5 ns, so that the first decisions come after the latches have
* left whatever state the operating point gave them.
vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclk clk_src clk 50
xclock vdd 0 clk clk_int clock_buffer
cw_clk clk_int 0 50f
xlow vdd 0 vref vlo clk_int low window_comparator
xhigh vdd 0 vhi vref clk_int high window_comparator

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
option noinit
save v(vdd) v(vout) v(vref) v(vlo) v(vhi) v(ceil) v(floor) v(low) v(high)
op
let supply = v(vdd)
set supply_level = "$&supply"
let threshold = supply / 2
set threshold_level = "$&threshold"
set in_range = 0
set window_flags = 0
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
  if ceil_level < $threshold_level and floor_level < $threshold_level
    set in_range = 1
    let low_margin_mv = (v(vlo) - v(vref)) * 1000
    let high_margin_mv = (v(vref) - v(vhi)) * 1000
    set low_margin = "$&low_margin_mv"
    set high_margin = "$&high_margin_mv"

    * SAMPLED DECISIONS
    * The SR latch holds each decision through the precharge phase, so cycle n is read
    * 8 ns after its rising edge. Cycles 0 to 2 are start-up and are not counted.
    tran 0.5n 235n
    let low_cycles = 0
    let high_cycles = 0
    foreach cycle 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22
      let sample_time = 13e-9 + 10e-9 * $cycle
      meas tran low_level find v(low) at = $&sample_time
      meas tran high_level find v(high) at = $&sample_time
      if low_level > $threshold_level
        let low_cycles = low_cycles + 1
      end
      if high_level > $threshold_level
        let high_cycles = high_cycles + 1
      end
    end
    let flags = $window_flags + low_cycles + high_cycles
    set window_flags = "$&flags"
    echo "code $code low_cycles $&low_cycles high_cycles $&high_cycles low_margin_mv $low_margin high_margin_mv $high_margin"
  else
    echo "code $code out of range ceil $&ceil_level floor $&floor_level"
  end
end
if $in_range = 1
  echo "window_flags = $window_flags"
else
  echo "no code keeps M0 inside its range at this load"
end
rusage time
.endc
.end
