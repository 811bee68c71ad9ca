Lynx-rail window margin at every in-range frozen code

.include $ROOT/circuits/lynx_core.spice
.include $ROOT/benches/frozen_core.inc

* WINDOW
* The clock starts at 5 ns, so that the first decisions come after the latches have
* left whatever state the operating point gave them.
vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclk clk_src clk 50
xclock vdd 0 clk clk_int clock_buffer
cw_clk clk_int 0 50f
xlow vdd 0 vref vlo clk_int low window_comparator
xhigh vdd 0 vhi vref clk_int high window_comparator

* LOAD
iload vout 0 {iload}
cload vout 0 {cload}

.control
set num_threads=1
option noinit
save v(vdd) v(vout) v(vref) v(vlo) v(vhi) v(ceil) v(floor) v(low) v(high)
set window_flags = 0
.endc

.include $ROOT/benches/frozen_codes.inc
.control
    set threshold_level = "$&half"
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
.endc
.include $ROOT/benches/frozen_codes_end.inc
.control
if $in_range = 1
  echo "window_flags = $window_flags"
end
rusage time
.endc
.end
