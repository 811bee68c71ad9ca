# Crossings

The specification allows any supply from 1.62 to 1.98 V at any temperature from -20 to 85 C, with any process and passive corner. The three locked corners pair slow devices with the low supply and the cold end, fast devices with the high supply and the hot end, and the passives with the devices (high with ss, low with ff). Before the corners count as closed, we run each block's shortest bench once at the four crossings that this pairing leaves out. These runs stay outside CI.

Every figure here is from the schematic, as no layout exists. All of them come from the netlists and benches of commit 93b9fa4, with no mismatch samples.

## Corners

| Corner | Process | Supply | Temperature | Resistors, capacitors | Crossing |
|---|---|---|---|---|---|
| ss_cold_high_supply | ss | 1.98 V | -20 C | high | slow and cold at the high supply |
| ff_hot_low_supply | ff | 1.62 V | 85 C | low | fast and hot at the low supply |
| ff_hot_high_passives | ff | 1.98 V | 85 C | high | passives high under fast devices |
| ss_cold_low_passives | ss | 1.62 V | -20 C | low | passives low under slow devices |

The two supply crossings keep the passives of their process's locked corner, so each moves only the supply against it. The two passive crossings take the supply and temperature of ff_hot and ss_cold.

## Running them

`crossings/lynx_rail_crossings.toml` includes `signoff/lynx_rail.toml`, which includes the locked limits. signoff adds the corners of included files together, so the crossings file holds the four `[[corner]]` entries and nothing else. Every bench deck and every row, with its limit, is the one that CI judges. `signoff validate` accepts the file, and it lives outside `signoff/` so that CI does not run it.

`make crossings` runs one bench at a time with `-j 2`, so that no more than two ngspice runs share the machine. Each bench has a time-out of one hour and its own folder under `build/crossings/`, with its printed output in `build/crossings/BENCH.log`. The command for each bench is

```
timeout 3600 signoff sim crossings/lynx_rail_crossings.toml BENCH \
  --corner ss_cold_high_supply,ff_hot_low_supply,ff_hot_high_passives,ss_cold_low_passives \
  --samples 0 -j 2 --out build/crossings/BENCH
```

with `--at iload=0.5m,10m --at cload=50p,2n` for loop_gain and `--at iload=0.5m,10m --at cload=500p` for psr_frozen. The netlists changed while the first pass of `make crossings` ran, so bias_startup, replica_dc and remove_budget were run again with the same commands. All six benches read the same cell netlists, and no circuit or bench file changed between the start of window_margin and the end of the second remove_budget run, so every figure below comes from one set of files.

Two rows are judged differently from the full sign-off run:

- `--at` replaces each row's own points. replica_drop_match is written for 10 mA and 500 pF, but here it was judged at 0.5 and 10 mA with 50 pF and 2 nF. Its figure comes from the operating point, where the load capacitor plays no part, so the 10 mA values stand for the row. signoff's "missed" for it comes from the 0.5 mA values alone.
- The locked psr_1mhz_frozen and psr_10mhz rows name the psr bench, which also runs the long loop transient. The psr_frozen bench runs `scripts/psr_bench.py --frozen-only`, and the only row that names it is a mismatch row at tt, which `--samples 0` leaves out. No row therefore judges psr_frozen at these corners. The table sets its figures beside the -25 dB and -20 dB of those rows, marked as not judged by signoff.

## Results

Codes are the frozen segment codes that keep M0 between its CEIL and FLOOR flags at that load. A range gives the least and greatest value over those codes.

| Bench | Crossing | Figure (schematic) | Row and limit | Result |
|---|---|---|---|---|
| bias_startup | ss_cold_high_supply | settle_us 0.048 us, amplifier bias 7.90 uA | bias_startup, at most 10 us | met |
| bias_startup | ff_hot_low_supply | 0.078 us, 13.88 uA | bias_startup, at most 10 us | met |
| bias_startup | ff_hot_high_passives | -0.002 us, 9.75 uA | bias_startup, at most 10 us | met |
| bias_startup | ss_cold_low_passives | 0.223 us, 11.14 uA | bias_startup, at most 10 us | met |
| replica_dc | ss_cold_high_supply | -202.0 mV at 0.5 mA (code 0), -11.5 to -11.7 mV at 5 mA, -7.8 to -7.9 mV at 10 mA | replica_offset_settled, within 10 mV | missed at 0.5 and 5 mA |
| replica_dc | ff_hot_low_supply | -242.1 mV at 0.5 mA (code 0), -44.9 to -46.0 mV at 5 mA, -20.7 to -22.5 mV at 10 mA | replica_offset_settled, within 10 mV | missed at every load |
| replica_dc | ff_hot_high_passives | -213.0 mV at 0.5 mA (code 0), -63.4 to -65.3 mV at 5 mA, -34.5 to -35.4 mV at 10 mA | replica_offset_settled, within 10 mV | missed at every load |
| replica_dc | ss_cold_low_passives | -308.3 mV at 0.5 mA (code 0), -1.0 to -1.2 mV at 5 mA, 2.2 to 2.3 mV at 10 mA | replica_offset_settled, within 10 mV | missed at 0.5 mA |
| remove_budget | ss_cold_high_supply | 0.947 mA (ceiling 2.92, segment 1.80, floor 0.18 mA) | remove_budget, at least 0 mA | met |
| remove_budget | ff_hot_low_supply | 3.231 mA (4.83, 1.25, 0.34 mA) | remove_budget, at least 0 mA | met |
| remove_budget | ff_hot_high_passives | 0.729 mA (3.37, 2.40, 0.25 mA) | remove_budget, at least 0 mA | met |
| remove_budget | ss_cold_low_passives | 2.833 mA (4.08, 1.00, 0.24 mA) | remove_budget, at least 0 mA | met |
| window_margin | ss_cold_high_supply | 0, 0 and 0 cycles at 0.5, 5 and 10 mA | window_flags_settled, at most 0 | met |
| window_margin | ff_hot_low_supply | 0, 0 and 0 cycles | window_flags_settled, at most 0 | met |
| window_margin | ff_hot_high_passives | 20, 40 and 36 cycles | window_flags_settled, at most 0 | missed at every load |
| window_margin | ss_cold_low_passives | 0, 3 and 3 cycles | window_flags_settled, at most 0 | missed at 5 and 10 mA |
| loop_gain | ss_cold_high_supply | 50.4 to 94.5 deg, worst at 50 pF 0.5 mA | enhancer_phase_margin, at least 45 deg | met |
| loop_gain | ff_hot_low_supply | 54.3 to 115.3 deg, worst at 50 pF 0.5 mA | enhancer_phase_margin, at least 45 deg | met |
| loop_gain | ff_hot_high_passives | 53.7 to 94.8 deg, worst at 50 pF 0.5 mA | enhancer_phase_margin, at least 45 deg | met |
| loop_gain | ss_cold_low_passives | 52.0 to 107.1 deg, worst at 50 pF 0.5 mA | enhancer_phase_margin, at least 45 deg | met |
| loop_gain | ss_cold_high_supply | -7.8 to -7.9 mV at 10 mA, -202.0 mV at 0.5 mA | replica_drop_match, within 40 mV at 10 mA | met at 10 mA |
| loop_gain | ff_hot_low_supply | -20.7 to -22.5 mV at 10 mA, -242.1 mV at 0.5 mA | replica_drop_match, within 40 mV at 10 mA | met at 10 mA |
| loop_gain | ff_hot_high_passives | -34.5 to -35.4 mV at 10 mA, -213.0 mV at 0.5 mA | replica_drop_match, within 40 mV at 10 mA | met at 10 mA |
| loop_gain | ss_cold_low_passives | 2.2 to 2.3 mV at 10 mA, -308.3 mV at 0.5 mA | replica_drop_match, within 40 mV at 10 mA | met at 10 mA |
| psr_frozen | ss_cold_high_supply | 1 MHz: -21.4 dB at 0.5 mA (code 0), -6.6 dB at 10 mA (codes 4 to 6). 10 MHz: -29.7 and -4.7 dB | psr_1mhz_frozen, at most -25 dB; psr_10mhz (stretch), at most -20 dB | not judged; 1 MHz over at both loads, 10 MHz over at 10 mA |
| psr_frozen | ff_hot_low_supply | 1 MHz: -15.2 dB at 0.5 mA (code 0), -1.3 dB at 10 mA (codes 5 to 12). 10 MHz: -27.7 and -0.6 dB | as above | not judged; 1 MHz over at both loads, 10 MHz over at 10 mA |
| psr_frozen | ff_hot_high_passives | 1 MHz: -18.1 dB at 0.5 mA (code 0), -6.9 dB at 10 mA (codes 3 and 4). 10 MHz: -28.1 and -4.9 dB | as above | not judged; 1 MHz over at both loads, 10 MHz over at 10 mA |
| psr_frozen | ss_cold_low_passives | 1 MHz: -17.7 dB at 0.5 mA (code 0), -3.1 dB at 10 mA (codes 6 to 16). 10 MHz: -29.6 and -0.1 dB | as above | not judged; 1 MHz over at both loads, 10 MHz over at 10 mA |

No run failed or timed out, and no simulator error voided a run. In some operating points of remove_budget, replica_dc, window_margin and loop_gain, gmin stepping failed and ngspice reached the solution by source stepping. signoff reported bias_startup, remove_budget and enhancer_phase_margin met, and replica_offset_settled, window_flags_settled and replica_drop_match missed, the last only at 0.5 mA as explained above. At ff_hot_high_passives the bias current settles within 5% before the supply ramp ends at 1 us, so the settling time, counted from the end of the ramp, is slightly negative.

## Where the blocks miss

- **Replica servo at code 0.** At 0.5 mA only code 0 keeps M0 in range at every crossing, and there VINT sits 202 to 308 mV below VOUT. The same miss stands at the locked corners (signoff/pending), so the crossings add no new failure here. At 5 and 10 mA the offset grows with the fast corner and the high passives, to -65.3 mV at ff_hot_high_passives and 5 mA, and -35.4 mV at 10 mA. It stays within the 40 mV of replica_drop_match at 10 mA but not within the 10 mV of replica_offset_settled.
- **Window at ff_hot_high_passives.** The analog point sits above the window's top at every in-range code and load, with VREF less VHI from -7.0 to -16.0 mV. HIGH is asserted in 16 to 20 of the 20 counted cycles at each code, so the loop would remove segments and hunt. The locked ff_hot corner misses the same way. At ff_hot_low_supply, with the same devices and 1.62 V, no cycle is asserted, although the top margin falls to -1.3 mV at 10 mA and code 12.
- **Window at ss_cold_low_passives.** At 5 and 10 mA the lowest in-range code (1 and 6) leaves VLO only 7.0 and 6.9 mV above VREF. LOW is asserted in 3 of the 20 counted cycles there, so the code would creep upwards. Every other code and load at this corner is clear.
- **Frozen supply rejection.** At 1 MHz no crossing reaches -25 dB at either load. The worst is -1.3 dB at ff_hot_low_supply and 10 mA. The locked corners miss the same row (-1.9 dB at 10 mA, signoff/pending), and the crossings do not change that picture.

The smallest remove budget is 0.73 mA at ff_hot_high_passives. There the amplifier's bias current is 9.75 uA against 13.88 uA at ff_hot_low_supply, CEIL trips at 3.37 mA against 4.83 mA, and one segment adds 2.40 mA. The row holds, with the least margin of the four. The worst phase margin, 50.4 deg at ss_cold_high_supply with 50 pF and 0.5 mA, also holds.

## Drawn core

ff_hot_low_supply is also a corner of `signoff/lynx_core.toml`, so CI runs the drawn core's frozen PSR and phase margin there with the present amplifier. The design notes (frozen rejection at fast, hot and low supply) give those results.

## Not run

- The whole-circuit transients function, load_step, light_step, quiescent and regulation, which take several CPU minutes each.
- The psr bench, whose loop-running transient is as long. Only its frozen AC part ran, as psr_frozen.
- loop_gain at 2 mA and at 200 pF and 500 pF, which enhancer_phase_margin also names.
- The trim bench and every mismatch row, as `--samples 0` leaves out samples.
- The shifter rows and model_psr_agreement, whose benches do not exist yet.
