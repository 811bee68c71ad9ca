Lynx-rail load copy, diode current against the pass current at every in-range frozen code

.include $ROOT/circuits/lynx_core.spice
.include $ROOT/benches/frozen_core.inc

* LOAD
iload vout 0 {iload}
cload vout 0 {cload}

.control
set num_threads=1
set worst = 0
.endc

* The pass current is the sum of M0 and every segment's M1 and M2, read from the kit's
* inner devices, and the copy's own diode current is read the same way.
.include $ROOT/benches/frozen_codes.inc
.control
    let pass = @m.xcore.xpower.xm0.msky130_fd_pr__pfet_01v8[id]
    foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
      let pass = pass + @m.xcore.xpower.xseg{$k}.xm1.msky130_fd_pr__pfet_01v8[id]
      let pass = pass + @m.xcore.xpower.xseg{$k}.xm2.msky130_fd_pr__pfet_01v8[id]
    end
    let pass_ma = pass * 1000
    let copy_ratio = @m.xcore.xcopy.xln.msky130_fd_pr__nfet_01v8[id] * 100 / pass
    let error_pct = (copy_ratio - 1) * 100
    if abs(error_pct) > abs($worst)
      set worst = "$&error_pct"
    end
    echo "code $code pass_ma $&pass_ma copy_ratio $&copy_ratio error_pct $&error_pct"
.endc
.include $ROOT/benches/frozen_codes_end.inc

.control
if $in_range = 1
  echo "copy_error_pct = $worst"
end
.endc
.end
