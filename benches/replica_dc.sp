Lynx-rail replica offset, VINT less VOUT, at every in-range frozen code

.include $ROOT/circuits/lynx_core.spice
.include $ROOT/benches/frozen_core.inc

* LOAD
iload vout 0 {iload}
cload vout 0 {cload}

.control
set num_threads=1
.endc

.include $ROOT/benches/frozen_codes.inc
.control
    let replica_offset_mv = (v(vint) - v(vout)) * 1000
    let vout_level = v(vout)
    echo "replica_offset_mv = $&replica_offset_mv"
    echo "code $code vout $&vout_level offset_mv $&replica_offset_mv"
.endc
.include $ROOT/benches/frozen_codes_end.inc
.end
