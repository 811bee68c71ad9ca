* Template: psr_bench.py fills @root@, @iload@ and @cload@; {vdd} is left to ngspice

.include @root@/benches/frozen_core.inc

* LOAD
iload vout 0 @iload@
cload vout 0 @cload@

.control
set num_threads=1
* ripple on the supply
alter vsupply ac = 1
.endc

.include @root@/benches/frozen_codes.inc
.control
    * ac lin 2 drops its last point, so each frequency has its own analysis
    ac lin 1 1meg 1meg
    let rejection_db = db(v(vout) / v(vdd))
    set low_db = "$&rejection_db"
    ac lin 1 10meg 10meg
    let rejection_db = db(v(vout) / v(vdd))
    set high_db = "$&rejection_db"
    echo "frozen code $code 1mhz_db $low_db 10mhz_db $high_db"
.endc
.include @root@/benches/frozen_codes_end.inc
.end
