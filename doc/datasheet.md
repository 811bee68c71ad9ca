# Lynx-rail datasheet (preliminary)

Lynx-rail supplies 1.35 V to an optical receiver's transimpedance front end from a 1.62 to 1.98 V input, with no external capacitor. Every figure below is from the schematic, from the named bench of `signoff/lynx_rail.toml` at tt, ss_cold and ff_hot in the clean-clone CI run of commit 3745878, unless it is marked extracted, in which case it comes from `signoff/lynx_core.toml` on the drawn core in the same run. The table of every row at every corner is in the README.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Input supply VDD | 1.62 | 1.8 | 1.98 | V |
| Load current | 0.5 | | 10 | mA |
| Load capacitance | 0.05 | 0.5 | 2 | nF |
| Junction temperature | -20 | 27 | 85 | C |
| Reference VREF, 1.2 V through 1 kOhm or less, with 10 pF or more to ground at the pin; the window fails without the capacitor | | 1.2 | | V |
| Clock CLK | | 100 | | MHz |

## Characteristics

| Parameter | Condition | Best or min | Typ (tt) | Worst or max | Unit | Source |
|---|---|---|---|---|---|---|
| Output voltage, settled | 0.5 to 10 mA, code kept from 1.8 V and 27 C | 1.352 | 1.352 to 1.359 | 1.364 | V | schematic, `regulation` |
| Setpoint error before trim | code 16, 20 mismatch samples, tt | -2.0 | | +7.3 | mV | schematic, `trim` |
| Setpoint error after trim | procedure's rule, same samples | -2.1 | | +2.4 | mV | schematic, `trim` |
| Trim step | one code | | 5 | | mV | divider ratio |
| Quiescent current | 0.5 mA load, shifter on the kit's standard cells, 100 MHz | | 312.2 | | uA | schematic, `quiescent`, signoff sim on the netlists of 9b97d83 |
| PSR at 1 MHz, code frozen | 0.5 mA, worst in-range code | -31.0 | -31.0 | -29.3 | dB | schematic, `psr` |
| PSR at 1 MHz, code frozen | 10 mA, worst in-range code | -35.3 | -34.4 | -31.9 | dB | schematic, `psr` |
| PSR at 1 MHz, loop running | 0.5 and 10 mA, from the operating point | -41.7 | -25.9 to -37.3 | -25.9 | dB | schematic, `psr` |
| PSR at 1 MHz, loop running | 0.5 mA, the code reached from power-up | -31.1 | -30.7 | -25.9 | dB | schematic, `load_step` |
| PSR at 1 MHz, loop running | 10 mA, 2 to 4 us after a step from the settled 0.5 mA load with a 1 us edge | -14.1 | -14.1 | -8.9 | dB | schematic, `load_step`, signoff sim on the netlists of 500085b |
| PSR at 10 MHz, code frozen | 0.5 and 10 mA | -35.6 | -19.4 to -35.6 | -14.7 | dB | schematic, `psr` |
| Enhancer phase margin | every in-range code, 50 pF to 2 nF | | 54.7 | 52.4 | deg | schematic, `loop_gain` |
| PSR at 1 MHz, code frozen | 0.5 and 10 mA, worst in-range code, drawn core | -33.1 | -31.3 to -33.1 | -29.8 | dB | extracted, `psr_frozen` |
| PSR at 1 MHz, code frozen | 10 mA, worst in-range code, drawn core, ff, 1.62 V, 85 C | | | -24.3 | dB | extracted, `psr_frozen` in `signoff/lynx_core.toml`, signoff sim on the netlists of 1f34d31 |
| Enhancer phase margin | every in-range code, drawn core | | 36.1 | 32.1 | deg | extracted, `loop_gain` |
| Minimum output, load step | 0.5 to 10 mA in 1 us, 500 pF, from 0.5 mA after power-up | 1.317 | 1.308 | 1.179 | V | schematic, `load_step` |
| Minimum output, load returning | 10 mA again in 1 us, right after a 100 ns release to 0.5 mA | 1.278 | 1.278 | 1.170 | V | schematic, `load_step` |
| Peak output after that release | | 1.585 | 1.687 | 1.687 | V | schematic, `load_step` |
| Peak output after a release from 10 to 0.5 mA with a 1 us edge | | 1.450 | 1.505 | 1.578 | V | schematic, `function` |
| Peak output from power-up until the first 0.5 mA load settles | supply and reference ramped over 2 us, RST_N held low until 1 us after the ramp; released with the supply, the peak is higher (1.749 V at tt in the `function` deck cut at 6 us, on the netlists of 041ea7c) | 1.446 | 1.492 | 1.492 | V | schematic, `function` |
| Bias start-up | from all-zero, from the start of the 1 us supply ramp | | 0.74 | 0.92 | us | schematic, `bias_startup` |

The frozen PSR rows of the specification (-25 dB at 1 MHz) are met on the schematic at every corner and on the drawn core at tt, ss_cold and ff_hot. With fast devices at 85 C and 1.62 V the drawn core gives -24.3 dB at 10 mA, where M0 reaches the edge of saturation before CEIL is raised. The loop-running PSR row is met on the schematic with the load applied from the operating point, and at 0.5 mA from power-up; at 10 mA after a 0.5 to 10 mA step it fails at every corner; not run on the drawn core. After that step the VINT servo holds VINT near the supply for microseconds, and the rejection at 10 mA is only -8.9 to -14.1 dB 2 to 4 us after the edge. The drawn core's phase margin (at least 45 degrees) is not met until the core is drawn again. The load-step row (at least 1.25 V), with the step starting from the light-load state that follows power-up, is met at tt and ss_cold and missed at ff_hot (1.179 V), and the load return (also held to 1.25 V) is missed at ss_cold (1.170 V). At 0.5 mA after power-up the code settles and stays still at every corner. No row of the specification bounds the peak after a release, and the project prints it against 1.45 V. The power-up peak is held to 1.45 V by a project row and is met only at ff_hot.

## Area

The drawn core (power stage with M0, replica with Rint, error amplifier with its load copy, and clamps) measures 694.7 um x 761.5 um, 0.529 mm2, from `make layout`. This drawing places the new amplifier with the first drawing's script and is not final. The bias, divider, VINT clamp, window comparators, clock buffer and shifter are not drawn yet, so the macro's area is not known.

![Drawn core](lynx_core_layout.png)

## Trim procedure

At 5 mA the tester sets code 16, averages VOUT over 2 us and applies the code c = round(270 x V16 / 1.35 - 254), then measures again and bins the part: pass within 10 mV of 1.35 V, reject for a code outside 0 to 31 or a failed verification. `scripts/lynx_trim.py tester` runs it against a tester deck.
