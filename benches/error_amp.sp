Lynx-rail error amplifier alone: transconductance into VG, excess phase, DC gain, offset and current at four loads

.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/error_amp.spice

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
vamp vdd vdd_amp 0
vref_src vref_src 0 1.2
rref vref_src vref 1k
cref vref 0 10p

* BIAS
xbias vdd 0 ib_amp ib_replica ib_clamp bias
xreplica_load ib_replica ib_replica 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xclamp_load ib_clamp ib_clamp 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* LOAD COPY
* The load copy follows the power stage's gate, which this bench does not hold, so its
* output diode (w = 10, l = 1) is fed here with the pass current over 100 that it
* carries at each load, (load + 10 uA) / 100.
iload_copy vdd vln 5.1u
xload_copy vln vln 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* AMPLIFIER
* VG is held by a source, so the current in vvg is the short-circuit output current.
* VINT drives VHP through the amplifier's own high-pass, and the VHP figures divide by
* the voltage on VHP itself.
vfb_src vfb vref dc 0 ac 0
vint_src vint 0 dc 1.35 ac 0
vvg vg 0 {vdd / 2} ac 0
xamp vdd_amp 0 vref vfb vint vg ib_amp vln error_amp

.control
set num_threads=1
* Each tag is read as a number too (0m5 as 0), which picks its load.
foreach tag 0m5 2m 5m 10m
  let load = 0.5m
  if $tag > 0
    let load = $tag
  end
  let copy_level = (load + 10u) / 100
  alter iload_copy dc = $&copy_level
  alter vfb_src dc = 0
  op
  let supply_ua = i(vamp) * 1e6
  echo "supply_ua_$tag = $&supply_ua"
  if load < 1m
    echo "supply_light_ua = $&supply_ua"
  end
  let short_na = i(vvg) * 1e9
  set short_level = "$&short_na"

  * VFB PATH
  alter vfb_src ac = 1
  ac lin 1 10 10
  let gm_us = real(i(vvg)) * 1e6
  set gm_level = "$&gm_us"
  echo "gm_vfb_us_$tag = $&gm_us"
  ac lin 1 80meg 80meg
  let lag = -180 / pi * cph(i(vvg))
  echo "phase_vfb_80mhz_deg_$tag = $&lag"
  echo "phase_80mhz_deg = $&lag"
  alter vfb_src ac = 0

  * VHP PATH
  alter vint_src ac = 1
  ac lin 1 10k 10k
  let gm_us = real(i(vvg) / (v(xamp.vhp) - v(vref))) * 1e6
  echo "gm_vhp_us_$tag = $&gm_us"
  ac lin 1 80meg 80meg
  let lag = -180 / pi * cph(i(vvg) / (v(xamp.vhp) - v(vref)))
  echo "phase_vhp_80mhz_deg_$tag = $&lag"
  echo "phase_80mhz_deg = $&lag"
  alter vint_src ac = 0

  * OUTPUT CONDUCTANCE AND DC GAIN
  alter vvg ac = 1
  ac lin 1 10 10
  let gain = db($gm_level / -real(i(vvg)) * 1e-6)
  echo "gain_vfb_db_$tag = $&gain"
  echo "gain_vfb_db = $&gain"
  alter vvg ac = 0

  * OFFSET AT VFB
  * the short-circuit current over the gm, the input that brings it to zero
  let offset = -$short_level * 1e-9 / ($gm_level * 1e-6) * 1000
  echo "offset_mv_$tag = $&offset"

  * SLEW CURRENTS, VFB 200 MV FROM VREF
  alter vfb_src dc = 0.2
  op
  let slew = i(vvg) * 1e6
  echo "slew_into_vg_ua_$tag = $&slew"
  alter vfb_src dc = -0.2
  op
  let slew = -i(vvg) * 1e6
  echo "slew_out_of_vg_ua_$tag = $&slew"
  alter vfb_src dc = 0
  destroy all
end

* GAIN AT THE ENDS OF VG
* 0.5 V is VG at ss_cold with M0 near its ceiling, VDD - 0.45 V at ff_hot with M0 near
* 0.8 mA, and the regulator's own VG at ff_hot, code 0, 0.5 mA is VDD - 0.50 V.
foreach tag 0m5 10m
  let load = 0.5m
  if $tag > 0
    let load = $tag
  end
  let copy_level = (load + 10u) / 100
  alter iload_copy dc = $&copy_level
  foreach point 1 2 3
    op
    let level = 0.5
    set label = gain_vg_low_db_
    if $point = 2
      let level = v(vdd) - 0.45
      set label = gain_vg_high_db_
    end
    if $point = 3
      let level = v(vdd) - 0.5
      set label = gain_vg_high50_db_
    end
    alter vvg dc = $&level
    alter vfb_src ac = 1
    ac lin 1 10 10
    let gm_us = real(i(vvg)) * 1e6
    set gm_level = "$&gm_us"
    alter vfb_src ac = 0
    alter vvg ac = 1
    ac lin 1 10 10
    let gain = db($gm_level / -real(i(vvg)) * 1e-6)
    echo "$label$tag = $&gain"
    alter vvg ac = 0
    destroy all
  end
end
.endc
.end
