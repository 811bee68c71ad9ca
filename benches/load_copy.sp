Lynx-rail load copy, diode current against the pass current at every in-range frozen code

.include $ROOT/circuits/lynx_core.spice
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/divider.spice
.include $ROOT/circuits/load_copy.spice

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

* BIAS, DIVIDER, CORE AND LOAD COPY
* The pass current is read where it leaves the core. The clamp's cascode bias, hung from
* VOUT inside the core, is the only pass current that this sense misses.
xbias vdd 0 ib_amp ib_replica ib_clamp bias
xdivider vdd 0 vout trim0 trim1 trim2 trim3 trim4 vfb vhi vlo divider
cw_vfb vfb 0 20f
xcore vdd 0 vout_core vg vg vint vfb vref ib_amp ib_replica ib_clamp ceil floor
+ d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 lynx_core
vpass vout_core vout 0
xcopy vdd 0 vout vg vln d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 load_copy

* DIODE CURRENT PROBE
* A twin of the output diode with its drain held at VLN carries the diode's own current
eprobe probe_drive 0 vln 0 1
vprobe probe_drive probe_drain 0
xprobe probe_drain vln 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16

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
op
let supply = v(vdd)
set supply_level = "$&supply"
set in_range = 0
set worst = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
    if $k <= $code
      alter vd$k dc = $supply_level
    else
      alter vd$k dc = 0
    end
  end

  * The VINT servo integrates, so the operating point is its settled state.
  op
  let ceil_level = v(ceil)
  let floor_level = v(floor)
  let half = v(vdd) / 2
  if ceil_level < half and floor_level < half
    set in_range = 1
    let pass_ma = i(vpass) * 1000
    let copy_ratio = i(vprobe) * 100 / i(vpass)
    let error_pct = (copy_ratio - 1) * 100
    if abs(error_pct) > abs($worst)
      set worst = "$&error_pct"
    end
    echo "code $code pass_ma $&pass_ma copy_ratio $&copy_ratio error_pct $&error_pct"
  else
    echo "code $code out of range ceil $&ceil_level floor $&floor_level"
  end
end
if $in_range = 0
  echo "no code keeps M0 inside its range at this load"
else
  echo "copy_error_pct = $worst"
end
.endc
.end
