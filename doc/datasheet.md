# Lynx-rail datasheet (first cut)

Lynx-rail supplies 1.35 V to an optical receiver's transimpedance front end from a 1.62 to 1.98 V input, with no external capacitor. Every figure below is from the schematic, from `signoff sim` of the named bench of `signoff/lynx_rail.toml` at tt, ss_cold and ff_hot, unless it is marked extracted, in which case it comes from `signoff run signoff/lynx_core.toml` on the drawn core. The table of every row at every corner is in the README.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Input supply VDD | 1.62 | 1.8 | 1.98 | V |
| Load current | 0.5 | | 10 | mA |
| Load capacitance | 0.05 | 0.5 | 2 | nF |
| Junction temperature | -20 | 27 | 85 | C |
| Reference VREF | | 1.2 | | V |
| Clock CLK | | 100 | | MHz |

## Characteristics

| Parameter | Condition | Best or min | Typ (tt) | Worst or max | Unit | Source |
|---|---|---|---|---|---|---|
| Output voltage, settled | 0.5 to 10 mA, code kept from 1.8 V and 27 C | 1.340 | 1.355 to 1.362 | 1.377 | V | schematic, `regulation` |
| Setpoint error before trim | code 16, 20 mismatch samples, tt | -37.9 | | +24.2 | mV | schematic, `trim` |
| Setpoint error after trim | procedure's rule, same samples | -2.0 | | +1.5 | mV | schematic, `trim` |
| Trim step | one code | | 5 | | mV | divider ratio |
| Quiescent current | 0.5 mA load | | 191.8 | | uA | schematic, `quiescent` |
| PSR at 1 MHz, code frozen | 0.5 mA, worst in-range code | -19.3 | -18.7 | -16.8 | dB | schematic, `psr` |
| PSR at 1 MHz, code frozen | 10 mA, worst in-range code | -8.2 | -1.9 | -1.9 | dB | schematic, `psr` |
| PSR at 1 MHz, loop running | 10 mA, tt and ss_cold (at ff_hot the code moved) | -7.1 | -7.1 | -5.7 | dB | schematic, `psr` |
| Enhancer phase margin | every in-range code | 50.7 | | | deg | schematic, `loop_gain` |
| PSR at 1 MHz, code frozen | 0.5 mA, worst in-range code, drawn core | -19.1 | -18.4 | -16.5 | dB | extracted, `psr_frozen` |
| PSR at 1 MHz, code frozen | 10 mA, worst in-range code, drawn core | -6.9 | -1.2 | -1.2 | dB | extracted, `psr_frozen` |
| Enhancer phase margin | every in-range code, drawn core | 46.2 | 46.7 | | deg | extracted, `loop_gain` |
| Minimum output, load step | 0.5 to 10 mA in 1 us, 500 pF | 1.300 | 1.014 | 1.014 | V | schematic, `load_step` |
| Minimum output, load returning | 10 mA again in 1 us, right after a 100 ns release to 0.5 mA | 1.208 | 1.190 | 1.162 | V | schematic, `load_step` |
| Peak output after that release | | 1.604 | 1.740 | 1.740 | V | schematic, `load_step` |
| Bias start-up | from all-zero | | 0.06 | 0.23 | us | schematic, `bias_startup` |

The PSR rows of the specification (-25 dB at 1 MHz) and the load-step row (at least 1.25 V) are not met by this cut, and neither is the load return (also held to 1.25 V). No row bounds the peak after a fast release.

## Area

The drawn core (power stage with M0, replica with Rint, error amplifier and clamps) measures 641.8 um x 508.5 um, 0.326 mm2, from `make layout`. The bias, divider, window comparators, clock buffer and shifter are not drawn yet, so the macro's area is not known.

![Drawn core](lynx_core_layout.png)

## Trim procedure

At 5 mA the tester sets code 16, averages VOUT over 2 us and applies the code c = round(270 x V16 / 1.35 - 254), then measures again and bins the part: pass within 10 mV of 1.35 V, reject for a code outside 0 to 31 or a failed verification. `scripts/lynx_trim.py tester` runs it against a tester deck.
