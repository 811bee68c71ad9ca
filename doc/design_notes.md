# Design notes

Each entry is a failure met while building the first cut, with its cause and the fix. Figures come from schematic runs at tt of the bench that the entry names (`signoff sim`, or the same deck run alone in ngspice to keep its waveforms), unless the entry says otherwise.

## Clamp copies ran at twice their ratio

The ceiling clamp engaged with M0 at 1.8 mA instead of 4 mA, and the loop gain at 1 kHz fell to 2 dB. The 1:200 copies of M0 sat with about 1.2 V across them while M0 has 0.45 V, and at L = 0.15 um the drain-induced barrier lowering doubled their current. Each copy now sits under a PMOS cascode whose gate is a diode-connected PMOS hung from VOUT, so the copy's drain is held near VOUT. The loop gain at 1 kHz rose to 43 dB.

## VINT servo could not reach VOUT

With 10 um of sink, VINT stayed at 1.47 V against 1.34 V at VOUT with the integrator at its top rail. The servo now drives a 60 um sink at l = 1 um straight from the integrator's output, with no device under it, and the integrator's lowest output, near 0.35 V, turns it off. That servo can only pull VINT down. At code 0 the sink is off, with its gate at 0.39 V (tt, 0.5 mA), and VINT sits 187 to 259 mV below VOUT. At ff_hot and 10 mA the five-transistor integrator needs 32 mV at its input to hold the sink's gate at 0.77 V. These figures are schematic, from `replica_dc` and from the same decks rerun in ngspice with the servo's nodes printed. A two-sided servo was built and set aside (below, "Two-sided VINT servo").

## Kit multipliers

The kit's `mult` parameter on a transistor or a MIM capacitor scales only the mismatch term, not the current or the capacitance. Wide devices use `nf`, and repeated capacitor plates are separate instances.

## Whole-circuit transient speed

The first whole-circuit run took 68 s of CPU for each microsecond at tt: 4,500 equations, 54 time points a clock cycle and the XSPICE bridges forcing a truncation tolerance of 1. KLU and an XSPICE truncation tolerance of 7 (`klu xtrtol=7` in the sign-off options) bring it to 37 s a microsecond. Most of the remaining time is device evaluation. The divider's static decoder held about two thirds of the transistors until the divider was rebuilt without it (trim divider without a decoder).

## Control loops in benches

A vector made with `let` belongs to the current plot, so it disappears when an analysis inside a loop opens a new plot. Loops over codes use `foreach` with shell variables, and a vector needed across two analyses is reached through the saved plot name.

## Divider tap bandwidth

The string's own poly capacitance put the VFB pole near 200 MHz at ss_cold with ideal switches, and 47 to 94 MHz with real transmission gates. 0.4 pF from VOUT to VFB sets the tap by capacitive division above the string's corner. The 2 pF window hold capacitors, four units from the VFB tap, pulled its pole to 4 MHz, so each sits behind about 190 kOhm.

## Comparator decision pulled by the SR latch

The NAND latch's state-dependent load on the StrongARM outputs made the latch lean towards its last decision and decide the wrong way at 2 mV. Two inverters on each side now isolate the SR latch.

## Model limits

A pfet_01v8 of w = 0.42 um and l = 20 um stops ngspice at ss with a negative Pclm, so long devices use w = 0.55 um. The standard pfet_01v8 threshold is near 1.1 V at ss and -20 C, so the bias mirror uses pfet_01v8_lvt.

## Shifter build

vlnggen only picks up source names ending in `.v` and exits 0 when Verilator fails. The Makefile links the wrapper under a `.v` name, deletes the old shared object first and treats a missing output as a failure.

## Load step collapsed VOUT

The first 0.5 to 10 mA step at tt drove VOUT below zero. Three causes stacked up:

- The window taps sat behind 190 kOhm and 2 pF, so LOW and HIGH saw VOUT 0.4 us late. The hold capacitance is now split between VOUT and VSS in the tap's own ratio, so the taps follow VOUT at once by capacitive division and the string sets only their DC level.
- The shifter added one segment every cycle while LOW stayed asserted, so a droop ended with eight segments too many, and the 320 ns hold-off that followed each removal then blocked the adds that the rising load needed. Window moves now come at most every 4 cycles (STRIDE), the hold-off is 16 cycles, and a window request wins over the opposite clamp flag (LOW with FLOOR adds).
- VG slewed at 0.3 V/us, so M0 never reached its ceiling within a droop. The gain stage now runs four times the load current, and the input pairs were made long and narrow (w 2 um, l 4 um) so that the extra current buys slew rate without raising the crossover past the margin. The worst margin at tt fell from 62 to 51 degrees.

## Replica step on a code change

Turning a slice on lifts VINT by the slice current times Rint in parallel with the slices, up to 0.4 V from code 0 to code 1, well before VOUT moves through its 500 pF. Through the high-pass input the amplifier reads this as VOUT being high and pushes M0 to its floor. With the corner at 0.3 MHz the offset took a microsecond to decay and VOUT fell to 0.9 V. The corner is now near 2 MHz, which shortens the decay to about 0.1 us at the cost of about 7 dB of the replica's gain at 1 MHz.

A VINT servo that slews fast makes the same error in another way: its ramp, differentiated by the high-pass input, offsets VOUT by the high-pass time constant times the ramp rate. With the corner at 1 MHz and the servo at 0.3 V/us this held VOUT 40 mV high at 5 mA, and the shifter removed the segments that the load needed. The servo integrator now slews at 0.1 V/us and the corner is at 2 MHz, which keeps that offset under 10 mV. VINT then takes a few microseconds to settle after a large code change, and during that time the replica path is partly lost and the loop runs on the VFB pair alone.

A longer reversal hold-off (40 cycles instead of 16) was tried against the code toggling between one and two segments at 5 mA, and changed the settled mean by less than 1 mV, so the hold-off stays at 16.

## Ceiling flag late

At 5 mA with code 0 the CEIL flag stayed low although M0 carried 5 mA. The cascode bias diode runs at 2 uA, and the ceiling cascodes of the same width ran at 20 uA, so their gate-source drop was 0.2 V larger and the copies' drains sat 0.2 V above VOUT. The copies then had only 0.2 V across them and tripped late. The two ceiling cascodes are now ten times wider, which matches the current density at the trip point, and CEIL now trips between 3.0 and 3.6 mA at tt.

## Start-up overshoot

From the all-zero state the loop takes hold only when the supply is nearly up, at 1.75 us at tt and 2.15 us at ss_cold in the function bench. VOUT then rises from 0 V at 2 to 3.5 V/us, with M0 carrying 1 to 1.75 mA into the 500 pF. When VOUT crosses VHI, VG must still rise by 0.04 to 0.13 V against the supply to bring M0 down to its floor. It rises at about 0.4 V/us at tt, while VINT falls through the amplifier's high-pass input, and VOUT runs on above the window. After that, with no load, M0's floor current less the divider's 10 uA keeps charging VOUT until the load starts at 3 us. `powerup_vout_max` is missed at every corner.

| Corner | VOUT when FLOOR is first asserted | Peak before the first load has settled |
|---|---|---|
| tt | 1.531 V at 2.40 us | 1.635 V at 3.05 us |
| ss_cold | 1.493 V at 3.15 us | 1.493 V at 3.15 us |
| ff_hot | 1.493 V at 2.00 us | 1.743 V at 3.07 us |

These figures are schematic, from the function deck run alone in ngspice on these netlists with its waveforms written out. `signoff sim signoff/lynx_rail.toml function --corner C` on the same netlists gives the row's figures, 1.633 V at tt, 1.466 V at ss_cold and 1.747 V at ff_hot. The run alone sets the solver options inside the deck's control section rather than before it, and lands 27 mV higher at ss_cold, so its waveforms are read for their sequence rather than to the millivolt.

We tried a pull-down on VOUT, sinking 0.48 to 0.59 mA through about 2.3 kOhm of res_high_po while HIGH and FLOOR were both asserted at code 0, and took it out again. It removed the slow climb, but it could not start before FLOOR, and it broke a met row. The figures are schematic, from `signoff sim` of each bench with the pull-down in place:

- The power-up peak fell to 1.545 V at tt, 1.466 V at ss_cold and 1.551 V at ff_hot, still above 1.45 V. FLOOR is the only flag that tells M0's current from a load's, and M0 really is above its floor while VOUT overshoots.
- In the 500 pF light step at ff_hot (`regulation`) the peak rose from 1.435 to 1.462 V. Right after the window removed the first segment, M0 sat at its floor and HIGH was still asserted, so the pull-down added its current to the 1 mA load for 20 to 30 ns. VOUT dipped to 1.292 V instead of 1.306 V, and the segment added next overshot further (a 3 us cut of the same deck, run alone with its waveforms).
- The 50 pF light step (1.562, 1.439 and 1.712 V at tt, ss_cold and ff_hot, against 1.571 V at tt before) and the quiescent current (192.5 against 191.8 uA) did not get worse.

Two other enables were judged on the first-cut waveforms. HIGH alone at code 0 would catch the surge, but at ff_hot HIGH is asserted throughout the 0.5 and 5 mA loads at code 0, so the pull-down would run there as a shunt of about 0.6 mA. HIGH at code 0 during reset gave 1.447 V at tt with a 0.3 mA sink (deck cut at 4 us), but at ss_cold VOUT is already at 1.450 V when reset is released at 3.0 us, so the bound would hang on the system's reset timing.

The overshoot needs VG to recover faster after the start-up surge, which lies in the amplifier and the replica servo.

## Code still moving after a load change

The `code_still` row takes the span of the segment code over the last 2 us of each load in the function bench. `signoff sim` of that bench gives a span of 2 at tt and 5 mA, 2 at ss_cold and 0.5 mA, and 1 at ff_hot at 5 and 10 mA, and 0 in the other windows (schematic). The waveforms below come from the runs alone of the start-up table. Those move the code in the same windows except at tt 0.5 mA (span 1, where `signoff sim` gives 0) and ff_hot 5 mA (span 0), span only 1 at tt 5 mA, and settle at other codes at ss_cold (7 and 12 against 8 and 14):

| Corner | Load | Code | What the waveforms show |
|---|---|---|---|
| tt | 0.5 mA | 0 and 1 | hunts until 4.54 us, 1 us after the load ramp, then holds at 0 |
| tt | 5 mA | 0 and 1 | toggles every 230 ns for the whole load |
| ss_cold | 0.5 mA | 0 to 2 | cycles 0, 1, 2, 1, 0 every 290 ns for the whole load |
| ff_hot | 10 mA | 1 and 2 | toggles every 210 ns for the whole load |
| ff_hot | 0.5 and 5 mA | 0 | still, with HIGH asserted throughout |

The moves share one cause: after a code step the analog loop does not bring VOUT back inside the window before the shifter may move again.

- At tt and 5 mA, code 0 leaves M0 at its ceiling (CEIL asserted), VOUT falls below VLO and a segment is added. VOUT then peaks at 1.43 to 1.44 V and is still above VHI when the 16-cycle hold-off ends, about 170 ns later, so the window removes the segment. VG moves only 0.05 V in that time.
- At ss_cold and 0.5 mA, each removal (HIGH with FLOOR) leaves VG at 0.84 V with M0 short of the load. VG falls at 0.85 V/us, and VOUT falls from 1.41 to 1.31 V in 170 ns. LOW then adds a segment, is still asserted four cycles later and adds a second, and HIGH with FLOOR removes both.
- At ff_hot the analog point sits above the window at every load (the `window_flags_settled` miss). At 10 mA code 1 leaves M0 at its ceiling and LOW adds, while at code 2 VOUT stays above VHI (1.374 V at its lowest) until the window removes the segment 170 ns later.

A fix lies in the amplifier's slew and DC gain or in the shifter's hold-off. A reversal hold-off of 32 cycles (`make shifter HOLDOFF=32`, then `signoff sim signoff/lynx_rail.toml function --corner C` at tt and ss_cold) left the span at 2 at tt, 5 mA and at ss_cold, 0.5 mA, as with 16. The tt run, rerun in ngspice to 11.5 us with the flags and the code saved, shows why at 5 mA: code 1 still leaves VOUT at 1.374 to 1.379 V, above VHI, when the 32 cycles end, so HIGH removes the segment, and 60 ns later M0 reaches its ceiling at code 0 and LOW with CEIL adds it back through the override. The code toggles every 330 to 390 ns instead of every 230 ns. The hold-off stays at 16. A longer hold-off is also unlikely to help at ff_hot, where the frozen-code window bench already finds the settled point above the window.

## Load returning after a release

The `load_step` bench goes on after its 2 us record. The load is released from 10 to 0.5 mA in 100 ns, and it returns to 10 mA with a 1 us edge from the first moment after the release that the code stands at 0, which is the last removal a release can make. `signoff sim signoff/lynx_rail.toml load_step --corner C` gives (schematic):

| Corner | Return after the last removal | Minimum VOUT during the return | Peak VOUT after the release |
|---|---|---|---|
| tt | 0.7 ns | 1.190 V | 1.740 V |
| ss_cold | 0.7 ns | 1.162 V | 1.604 V |
| ff_hot | 20 ns | 1.208 V | 1.673 V |

At ff_hot the code reached 0 before the load had finished falling, so the return starts at the end of the release, 20 ns after that removal. The `load_return_vout_min` row (1.25 V) is missed at every corner. On the extracted core (below, "Whole circuit on the extracted core") the same bench gives 1.142, 1.165 and 1.186 V.

The waveforms at tt on the extracted core, from the same deck rerun in ngspice with VG, VINT, the flags and the code saved, show the sequence. The release leaves VOUT at 1.71 V when the code reaches 0, so LOW is asserted only 200 ns later, after the 160 ns hold-off has ended, and the first adds are not held back. Each add then lifts VINT, and through the amplifier's high-pass input VG rises to 1.27 V with M0 at its floor (the same mechanism as in "Replica step on a code change"). VOUT overshoots, HIGH with FLOOR removes a segment while the load is still rising, and the hold-off after that removal holds back the next add for 170 ns. CEIL is never asserted, so the LOW with CEIL override cannot act, and VOUT reaches its minimum just before that add. The fix lies with the replica's step on VG, as for `load_step_vout_min`.

The fast release also lifts VOUT to 1.60 to 1.74 V, because the window removes one segment every four cycles (the stride) while the load falls by 9.5 mA in 100 ns, and at tt the code takes 240 ns to walk from 7 to 0. No row bounds this peak, and the bench prints it as `release_vout_max`.

## PSR at 1 MHz, first attempt

The first cut misses the PSR rows by a wide margin at 10 mA: -7.0 dB at tt and -1.9 dB at ss_cold frozen, against -25 dB. At 0.5 mA it reaches -18.6 dB at tt. Two choices made for the transient behaviour cost PSR. The high-pass corner on the replica input moved up from 0.3 MHz, and between the two full runs (corner at 1 MHz, then at 2 MHz with the ceiling cascodes widened) the 0.5 mA figure at tt went from -22.7 to -18.6 dB. The amplifier is a single-pole stage whose unity gain is set by the worst phase margin (50.7 degrees at ss_cold, 50 pF, 0.5 mA), so by analysis, not yet measured, the loop gain at 1 MHz at 10 mA with M0 near its floor is far short of what the rows need. The next attempt shapes the amplifier with a pole-zero pair between 1 and 5 MHz, as the plan foresaw, and measures PSR at the lowest and highest in-range codes.

## Clamp trip points across corners

The remove budget bench sweeps the load at a frozen code. The CEIL flag trips at 2.73 mA at ss_cold, 3.58 mA at tt and 4.97 mA at ff_hot, against the plan's 4 mA within 15 %, and the FLOOR flag at 0.16, 0.24 and 0.36 mA. The copies are referenced to the bias current, which moves less over the corners than M0's own current at a given gate voltage. The margin that the remove budget needs still holds at every corner (1.66 mA at ss_cold), but the spread widens M0's range at ff_hot and narrows it at ss_cold.

## Bench slips

- The bias start-up deck set its own `.param vdd=1.8`, which overrode the corner's supply, so ss_cold and ff_hot would have run at 1.8 V. The line is gone and the supply comes from the corner.
- The quiescent row names no load, so `{iload}` was undefined there and the deck failed to parse. The deck now applies the row's 0.5 mA itself.
- The trim runner passed a relative deck path to ngspice while running it in another folder, so a relative `--workdir` failed. Deck paths are now absolute, with a test for that case.
- The regulation bench's pattern for `.param vdd` took the header's last newline with it; a test caught it and the pattern now stops at the end of the line.
- On the extracted core the loop-gain deck kept every node's vectors for every in-range code and reached 3.3 GB at ss_cold, 50 pF, 10 mA, where the kernel killed ngspice while the regulator's sign-off ran beside it. The deck now saves only the vectors that its figures use and drops each code's plots once read; the extracted margin there is unchanged (87.4 degrees, `signoff sim signoff/lynx_core.toml loop_gain --corner ss_cold`).

## Second core revision, set aside

A second revision of the core was built to close the PSR rows and then set aside, because it broke rows that the first cut meets. The netlists in circuits/ are still the first cut's. The revision had these parts:

- A two-stage amplifier whose tail and sink currents grow by a module with each of D5, D9 and D13, with a lead-lag pair (about 40 kOhm and 4 pF, zero near 1 MHz) on the first stage.
- The VINT high-pass at 0.3 MHz, driven from an NMOS follower on VINT, with the shifter's MOVED output raising the corner for 16 cycles after each code move.
- Four small first segments and twelve wider ones, each small segment with a slice at the slice ratio.
- A second M0 copy at 1:12.5 for the low codes, a PMOS source on VINT with a filtered gate, and a two-sided integrator of nanoamps for the servo.

All figures below are schematic, from `signoff sim signoff/lynx_rail.toml BENCH --corner C` on that revision or from the same decks run alone in ngspice to read their waveforms. The comparisons of fingers, sources and modules come from AC runs at a frozen code.

What it gained:

- Frozen PSR at 1 MHz at the worst in-range code, 10 mA: -17.2 dB at tt (codes 7 to 10), -20.4 dB at ss_cold (codes 12 to 16) and -19.3 dB at ff_hot (codes 6 and 7), against -1.9 dB for the first cut. At 0.5 mA, code 0 gave -28 to -30 dB at every corner, but code 1 or 2 also stays in range there and gave -14.5 dB at ss_cold. With the loop running, tt gave -29.7 dB at 0.5 mA and -16.5 dB at 10 mA.
- Phase margin at every in-range code, 50 pF to 2 nF: at least 47.6 degrees (ff_hot, 50 pF, 2 mA) with MOVED low.
- VINT less VOUT from the operating point: 1 to 4 mV at every corner and load.

What broke it:

- With MOVED holding the high-pass node, the loop runs on the VFB pair alone. Its margin at ff_hot and 500 pF was -5.6 degrees at 0.5 mA and about 10 degrees at 2 mA (`loop_gain` deck with MOVED high). MOVED is high for most of any load change, so the regulator limit-cycled at ff_hot. The code toggled between 4 and 5 with VOUT swinging from 0.2 to 1.8 V, and `regulation` gave a mean of 1.216 V at 5 mA.
- Through a 15 um resistor instead (a 5 MHz corner) the margin stayed but each slice's step on VINT still reached the pair. `regulation` gave a mean of 1.221 V at 5 mA at ff_hot and a light-step peak of 1.499 V at ss_cold. Both rows are met by the first cut.
- The first stage slews its 4 pF at a few microamps, so VG moved at about 3 V/us. The 0.5 to 10 mA step fell to 0.40 V at ff_hot, 1.09 V at ss_cold and 1.15 V at tt.
- The second M0 copy, gated by D1, stepped VINT by about 0.3 V at the first add and kicked VOUT to 1.47 V in the 50 pF light step at tt. Gated by D5, the peak was 1.352 V.

The next attempt needs a VFB-only loop that is stable on its own at 500 pF and light load, and a first stage that slews several times faster. Both come before the replica weight.

## Measurements on the second revision worth keeping

- The kit's models bin by the total width of an instance, so an nf = 25 device is not 25 copies of its one-finger slice. At ss_cold the M2 to M5 ratio came out 31.8 instead of 25. Each finger drawn as its own instance brought the worst 10 mA frozen PSR at ss_cold from -15.3 to -24.7 dB, but tripled the transient CPU time (743 s against 245 s for 1 us). The revision went back to nf.
- A PMOS current source on VINT passes supply ripple through its output conductance near triode and through its bias current. With an ideal source the 0.5 mA frozen PSR was -37 dB, with a plain mirror -22 dB.
- With the lead-lag zero at 4 MHz, the margin at 0.5 mA and 50 pF was 10.5 degrees.
- A loop gain from voltage injection alone overstated the gain, because VG's node is not low-impedance on either side of the break. `loop_gain` uses Middlebrook's double injection.
- A larger D13 module (three more units) gained 0.8 dB at ss_cold, code 16, and cost margin down to 45.1 degrees.
- The servo integrator with 1 by 4 um mirror devices gave a 5.5 mV sigma of VINT less VOUT over 10 samples (worst 14.1 mV). With 4 by 8 um mirrors and 3 by 6 um inputs, the sigma was 2.1 mV (worst 6.5 mV).
- An nfet_01v8 of w = 0.42 um and l = 20 um also stops ngspice at ss with a negative Pclm. Standard PMOS integrator loads left VINT 250 mV high at ss_cold, so LVT loads were used.
- A small segment's M3 in 1.17 um fingers gave a negative Vsat at ff and 85 C.
- The remove budget bench measured the ceiling at codes 0 and 1. With small first segments, code 1 added about 0.1 mA, the code-1 sweep began above the trip at ss_cold, and the measure failed. The revision's bench measured the CEIL trip at code 4 against the FLOOR trip at code 5, around the first full segment.
- A first layout of that core was drawn in Magic and passed DRC and LVS (0.41 mm2). On the extracted core, `loop_gain` at tt, 0.5 mA and 50 pF gave 40.7 degrees against about 50 on the schematic. The extracted wiring on VINT was 593 fF against the 100 fF estimate, and VG carried 649 fF against 200 fF. A second placement that cut VINT to 267 fF gave 33 to 36 degrees. It had lost 34 fF from VINT to VG_AMP and 33 fF from VINT to VFB, which had acted as a feedforward path.

## Third attempt at the replica loop in transients

The third attempt kept the second revision's leaves and changed one thing at a time against its two transient failures. Every figure is schematic, from `signoff sim signoff/lynx_rail.toml BENCH --corner C -j 1` on that netlist set, which is not in circuits/, with the waveforms read from the same decks rerun in ngspice with more vectors saved.

- MOVED for 3 cycles instead of 16 (`make shifter MOVED_CYCLES=3`), so the loop runs on the VFB pair alone for 30 ns after a move. The margin with MOVED low was unchanged (47.7 degrees worst at ff_hot, `loop_gain`). `regulation` at ff_hot gave 1.294 V at 5 mA (1.216 V with 16 cycles) and a light-step peak of 1.537 V, and `load_step` fell to 0.605 V. The waveforms show the cause, and it is not MOVED: VINT sits at 1.87 V while VOUT is at 1.35 V after every load change, because the nanoamp integrator moves the sink's gate by about 75 uV/us. The replica path is then saturated and the code cycles between 4 and 6 with VOUT swinging from 0.7 to 1.8 V.
- The servo tail back at 2 uA (0.1 V/us at the sink's gate) and the high-pass corner at 1 MHz, so that the ramp's offset stays near 16 mV. VINT now follows the load within a few microseconds, but `regulation` at ff_hot gave 1.216 V at 5 mA and `load_step` 0.443 V. The code cycles between 4 and 5. After D5 joins, VOUT rises 0.25 V in 0.15 us while VG moves 0.05 V, so M0 cannot give up a full segment (about 2 mA at ff_hot) before the window takes the segment out again. `psr` at tt gave -15.5 dB frozen at 10 mA and -13.5 dB at 0.5 mA (code 1), and -25.2 dB with the loop running at 0.5 mA.
- The gain stage on VG at four times its current (10 uA base, 7.5 uA for each module) to let VG follow a segment. The crossover moved from about 8 MHz to 25 to 50 MHz and the margin at ff_hot fell to -4.4 degrees at 50 pF and 0.5 mA (`loop_gain`), with `load_step` at 0.722 V.

The attempt is set aside. Its measurements place the limit in the amplifier's output stage: VG must slew several volts per microsecond in both directions while the small-signal gain of the stage stays where the lead-lag was tuned, which needs a class-AB stage on VG and its own compensation. With three recorded attempts the PSR rows stay open. The best worst-case frozen figure measured is the second revision's -14.5 dB (ss_cold, 0.5 mA, code 1 or 2), with -17.2 dB at 10 mA (tt), against the first cut's -1.9 dB that the netlists in circuits/ still give. The fourth attempt ("Class-AB amplifier, fourth attempt") tested the class-AB stage and found that VG's large-signal speed is not what the transient rows lack.

## Two-sided VINT servo

This revision of the servo sources as well as sinks. A PMOS source (xsrc) always feeds VINT from VDD, and an integrator drives an NMOS sink (xsink) that takes away whatever the source, M4 and the slices give beyond VOUT/Rint. The integrator is a three-mirror OTA with a standard NMOS input pair and 40 pF on its output SG. It can pull SG to within 0.07 V of either rail, so the sink turns off with the pair balanced, and its 2 uA tail slews SG at 0.05 V/us. This netlist breaks two rows that the first cut meets, so it is set aside and circuits/ keeps the first cut's one-sided servo (see the last part of this entry).

### Budget from an ideal servo

We first replaced the servo in a scratch netlist by an ideal integrator and transconductor that hold VINT at VOUT, and read the current it delivers at every in-range frozen code. The figures are schematic, from the `replica_dc` decks that `signoff sim signoff/lynx_rail.toml replica_dc --corner C` leaves, rerun in ngspice with the scratch netlist. A positive current flows into VINT.

| Corner | 0.5 mA | 5 mA | 10 mA |
|---|---|---|---|
| tt | +14.5 uA (code 0) | -165.5 to -165.8 uA (codes 1 to 4) | -365.5 to -365.7 uA (codes 5 to 8) |
| ss_cold | +11.2 uA (code 0) | -163.3 to -165.7 uA (codes 3 to 8) | -357.2 to -359.7 uA (codes 9 to 16) |
| ff_hot | +19.0 uA (code 0) | -163.0 to -163.8 uA (codes 1 and 2) | -365.0 to -366.9 uA (codes 2 to 4) |

Only code 0 needs a source. The sink must reach about 0.37 mA, the replica's share of the load less VOUT/Rint.

The same decks, with a finite integrator in the scratch servo and an AC source on VDD, set how fast the servo may be. The table gives the frozen PSR at 1 MHz, 0.5 mA, code 0, against the servo's transadmittance at 1 MHz (its current over VOUT less VINT):

| Corner | DC only | 2.6 uS | 7.7 uS | 25.6 uS (1/Rint) |
|---|---|---|---|---|
| tt | -18.61 dB | -18.40 dB | -17.96 dB | -16.06 dB |
| ss_cold | -19.67 dB | -19.47 dB | -19.03 dB | -17.00 dB |
| ff_hot | -16.84 dB | -16.66 dB | -16.26 dB | -14.74 dB |

At 5 and 10 mA the slices' triode copies load VINT, and the servo's speed moved the figure by less than 0.1 dB. The servo's loop must therefore cross near 100 kHz or below at code 0, where it costs about 0.2 dB. Note that the DC-only ideal servo gives about the first cut's figures, so holding VINT at VOUT buys no rejection at 0.5 mA by itself.

### Sizing

The figures below are schematic, from the same decks rerun with this netlist and the servo's nodes printed, unless a bench is named.

- The source is a 1:2 copy of a 10 uA diode and gives 14.1 uA at ss_cold, 20.3 uA at tt and 29.7 uA at ff_hot, so the sink carries 2.9 to 10.7 uA at code 0 and 0.5 mA. An earlier 1:1.6 source left sample 2 of `replica_dc` with `--samples 10` 26 mV low, because its current came out at 15.0 uA and the sink was already off.
- At ss_cold the source has 0.27 V across it and needs 0.13 V (operating point of the servo alone).
- SG spans 0.57 V (ff_hot, 0.5 mA) to 0.98 V (ss_cold, 10 mA, 0.37 mA in the sink). The integrator reaches 0.03 to 0.07 V and VDD less 0.02 to 0.06 V, which leaves at least 0.5 V on each side at both supply corners.
- An LVT input pair of 1.25 by 20 um gave a sigma of 3.5 mV of VINT less VOUT over the 10 samples of `replica_dc` at 5 mA. A standard pair of 2 by 8 um gives 2.1 mV, with the mirrors at 200 um2 (PMOS) and 80 um2 (NMOS).
- The servo's loop, broken at the sink's gate, crosses at 37 kHz (ss_cold, 0.5 mA) to 213 kHz (ff_hot, 5 mA, code 1) with at least 75 degrees of margin. At code 0 and 0.5 mA it crosses at 37, 76 and 132 kHz at ss_cold, tt and ff_hot, so ff_hot is faster than the budget asks.
- A 300 kOhm resistor in front of each input gate, tried to hide a larger pair from VINT, cost 1.7 degrees of enhancer margin at tt and was taken out.

### Results

Each figure is schematic, from `signoff sim signoff/lynx_rail.toml BENCH --corner C --samples 0 -j 1`, with `--samples 10` for the mismatch rows and `--at iload=0.5m --at cload=500p` (or 10m) for `psr_frozen`. The first cut's figures come from the same commands on the first cut's netlist, or from the README's results table where the table says so.

| Row | Corner | First cut | Two-sided servo |
|---|---|---|---|
| `replica_offset_settled` | tt | -216 mV | -0.59 to +0.95 mV |
| | ss_cold | -187 mV | -0.51 to +1.05 mV |
| | ff_hot | -259 mV | -0.83 to +0.82 mV |
| `replica_offset_settled_mismatch` | tt | -249 mV (README) | -3.9 to +4.5 mV |
| `replica_drop_match` | worst | -33.7 mV, ff_hot (README) | +1.05 mV, ss_cold |
| `enhancer_phase_margin`, worst | tt | 51.3 deg | 45.9 deg |
| | ss_cold | 50.7 deg (README) | 45.8 deg |
| | ff_hot | | 47.0 deg |
| `enhancer_phase_margin_mismatch` | tt | 50.6 deg (README) | 44.5 deg, missed |
| Frozen PSR at 1 MHz, 0.5 mA | tt | -18.70 dB | -22.57 dB |
| | ss_cold | -19.29 dB | -24.78 dB |
| | ff_hot | -16.85 dB | -19.69 dB |
| Frozen PSR at 1 MHz, 10 mA | tt | -1.91 dB | -1.98 dB |
| | ss_cold | -1.94 dB | -1.97 dB |
| | ff_hot | -8.20 dB | -8.60 dB |
| `vout_mean` | tt, ss_cold, ff_hot | 1.340 to 1.377 V (README) | 1.342 to 1.358, 1.337 to 1.340, 1.349 to 1.377 V |
| `light_step_vout_max` | tt, ss_cold | | 1.434 V, 1.430 V |
| | ff_hot | 1.435 V (README) | 1.463 V, missed |
| `load_step_vout_min` | tt, ss_cold, ff_hot | 1.014, 1.300, 1.071 V (README) | 1.055, 1.308, 1.107 V |
| `quiescent_current` | tt | 191.8 uA (README) | 215.4 uA |

The frozen PSR at 0.5 mA is 3 to 5 dB better than with the ideal servo. We take the gain to come from the source's output conductance, which carries supply ripple into VINT, but that is a guess until the ripple current is measured. It fits the trend with length (decks rerun at tt): a source at l = 1 um gave 1.7 dB more and cost 0.25 degrees of margin, and one at l = 4 um gave 0.6 dB less.

### What breaks

`enhancer_phase_margin_mismatch` misses at sample 2 (tt, 50 pF, 0.5 mA) with 44.5 degrees. Most of the loss comes with VINT at VOUT and not with this servo. The ideal servo of the budget, run on a scratch copy of the tree with `signoff sim signoff/lynx_rail.toml loop_gain --corner tt --samples 10 --at iload=0.5m --at cload=50p`, gives 46.7 degrees nominal and 45.5 degrees at sample 2 (schematic), against 51.3 and 50.6 degrees for the first cut, whose VINT sits 0.2 V low. This servo costs another 0.85 degrees. An ideal current in place of the source gave back 0.5 degrees of that, and a longer source gave nothing further. We have not found which part of the replica loop loses the 4.6 degrees when VINT rises to VOUT. Raising Rint by 40 % gave back only 0.8 degrees, so the lower impedance on VINT alone does not explain it. By analysis, not measured, the extracted core, at 46.2 degrees today, would fall below 45 degrees with any servo that holds VINT at VOUT. The amplifier needs that margin back before this servo can replace the first cut's.

`light_step_vout_max` misses at ff_hot with 1.463 V against the first cut's 1.435 V. We reran the first 3.4 us of the `regulation` deck at ff_hot in ngspice on both netlists with VINT, VG, SG and the code saved. Both move the code from 0 to 1 and back twice in the same clock cycles, except that the second removal comes one cycle (10 ns) later here, and the segment's extra cycle makes the peak. At that second add VINT stood 0.2 V above VOUT, because the servo was still taking up the 20 uA that the load step had added to M4 0.3 us earlier. In the first cut VINT sat 0.01 V below VOUT at the same moment. With one 20 pF plate instead of two, or with the source at l = 1 um, the same rerun peaked at 1.465 and 1.464 V, so the servo's speed and its source do not set it. Why VINT's higher level delays the removal by a cycle is not yet measured.

The servo's ramp at VINT misses its own aim at ff_hot. After the light step its integrator slews SG at 0.05 V/us, but once it settles linearly it moves VINT less VOUT at 0.14 to 0.23 V/us (line fits over 2.2 to 3.0 us of that rerun, the replica's own response included), which through the 80 ns high-pass time constant is 11 to 19 mV at VOUT against the 10 mV aim. The first cut moved it at 0.05 to 0.11 V/us there, 4 to 9 mV. The loop at code 0 crosses at 132 kHz at ff_hot. By analysis, a crossing near 60 kHz there, from a larger integrator capacitor or a smaller input gm, would meet the aim within the PSR budget. It was not tried.

The drawn core's sign-off was not run on this netlist.

## Class-AB amplifier, fourth attempt

The fourth attempt keeps the first cut's amplifier shape and changes its output stage and its tail. The two NMOS pairs (VFB and VHP, each against VREF) still share LVT diode loads, and the two mirror paths still drive VG push-pull. The VINT high-pass, the VINT servo and every other block are the first cut's. It breaks a row that the first cut meets, so it is set aside and circuits/ keeps the first cut's amplifier. What is new:

- Both mirror paths are cascoded, the NMOS one as a wide-swing mirror, which lifts the DC gain from VFB to VG from 26 to between 1,190 and 1,520 (61.5 to 63.6 dB).
- The VFB pair's tail is adaptive. A quarter-scale copy of the output current is rectified on each side, and the excess is mirrored into the VFB tail. The copies' sinks are 1.3 and 1.8 times their sources, so neither rectifier conducts at rest at any corner (both nodes sit at 0.05 to 0.12 V) and the small-signal path is the plain mirror stage. With the VFB pair fully steered the boost adds 27 to 51 uA to a tail of 4 to 8 uA.
- The VHP pair stays class A, so VINT moves VG with at most twice its tail (12 uA at tt).
- The compensation is 6 pF instead of 5 pF.

### Sizing from the need

Before sizing transistors we replaced the amplifier in a scratch copy of the project by a behavioural transconductor: a current into VG of Imax tanh(gm v / Imax) from each input, a resistor that sets the DC gain, and the same compensation and high-pass parts. Every figure in this subsection is schematic, from `signoff sim signoff/lynx_rail.toml BENCH --corner C -j 1` on that copy, with gm = 78 uS, the first cut's own value at tt.

| VG drive | DC gain | `load_step` vout_min, tt |
|---|---|---|
| ±13 uA | 20 | 1.017 V |
| ±13 uA | 1000 | 1.279 V |
| ±60 uA | 1000 | 1.065 V |
| ±60 uA from VFB, ±13 uA from VHP | 1000 | 1.280 V |
| ±150 uA from VFB, ±13 uA from VHP | 1000 | 1.280 V |

- The DC gain is what the 500 pF load step needs. At a gain of 20 the ideal stage repeats the first cut's miss (1.014 V), and at 1000 it meets the row.
- A strong VHP drive breaks the step. In the ±60 uA run's waveforms (the deck rerun in ngspice with more vectors saved), the first slice lifts VINT by 0.30 V at 1.05 us, VG rises by 0.23 V in 100 ns until FLOOR is asserted, HIGH removes the segment at 1.15 us, and VOUT falls to 1.08 V while LOW waits out the 16-cycle hold-off. The VHP drive must stay near the first cut's ±16 uA.
- More VFB current than the linear gm gives changed nothing in this step.
- The 50 pF light step at ff_hot gave 1.725 V with the ideal stage at a gain of 1000, against 1.712 V for the first cut.
- The phase margin at 50 pF and 0.5 mA was 61.3 degrees at tt and 60.7 at ss_cold, against 51.3 and 50.7 for the first cut (`loop_gain`). A gain of 20 instead of 1000 moved it by 0.6 degrees, and 0.1 pF more on VFB by 0.2 degrees. The first cut loses its 10 degrees in its own poles (9 degrees of excess phase in its gm at 7 MHz).

We drew this budget from the runs: a DC gain of at least 60 dB, a gm into VG near the first cut's with no more excess phase, a VHP drive held near ±15 uA, and a VFB drive of at least 45 uA for large errors (5 V/us into VG, whose capacitance we estimate at about 9 pF from the compensation and the gates it drives).

### The amplifier alone

These figures come from ngspice decks of the amplifier with the bias block, outside the sign-off benches (schematic). The gm and the output currents are taken with VG held at 0.9 V (1.0 V for the first cut's currents), the gain from a DC sweep with VG free, and the offset from separate runs with mismatch on at tt.

| Figure | tt | ss_cold | ff_hot | First cut, tt |
|---|---|---|---|---|
| gm, VFB to VG current | 96 uS | 72 uS | 125 uS | 79 uS |
| Excess phase of gm at 7 MHz | 10.7 deg | 11.2 deg | 10.2 deg | 9.1 deg |
| DC gain, VFB to VG | 1,387 (62.8 dB) | 1,192 (61.5 dB) | 1,523 (63.6 dB) | 26 (28.3 dB) |
| Current into VG, VFB 200 mV above VREF | 57 uA | 47 uA | 52 uA | 12 uA |
| Current out of VG, VFB 200 mV below VREF | 47 uA | 35 uA | 52 uA | 13 uA |
| Offset at VFB, 1 sigma | 5.5 mV, 12 samples | | | 8.8 mV, 8 of 10 samples |

Two of the first cut's ten samples lay outside the ±30 mV sweep, so its sigma is understated.

### Regulator

The figures below are schematic, from `signoff sim signoff/lynx_rail.toml BENCH --corner C -j 1` on this netlist. The first cut's figures come from the same command on the first cut's netlists where a run is named, and otherwise from signoff/pending and the sections above.

| Figure | Corner | First cut | Fourth attempt |
|---|---|---|---|
| Worst phase margin, every in-range code (`loop_gain`) | tt | 51.3 deg | 47.1 deg (50 pF, 2 mA) |
| | ss_cold | 50.7 deg (50 pF, 0.5 mA run only) | 48.2 deg (50 pF, 0.5 mA) |
| | ff_hot | 53.4 deg (50 pF, 0.5 mA run only) | 46.1 deg (50 pF, 2 mA) |
| Frozen PSR at 1 MHz, worst in-range code, 10 mA | tt | -1.9 dB (code 8) | -6.2 dB (codes 5 to 7) |
| | ss_cold | -1.9 dB (code 16) | -1.3 dB (code 16) |
| | ff_hot | -8.2 dB | -9.0 dB |
| Frozen PSR at 1 MHz, 0.5 mA (code 0) | tt | -18.7 dB | -20.4 dB |
| | ss_cold | -19.3 dB | -19.8 dB |
| | ff_hot | -16.8 dB | -19.5 dB |
| Window cycles asserted (`window_margin`) | tt, ss_cold | 0 | 0 |
| | ff_hot | 20 to 37 (pending list) | 0 |
| Quiescent current (`quiescent`) | tt | 191.8 uA (pending list) | 196.5 uA |
| Mean VOUT at 0.5, 5 and 10 mA (`regulation`) | tt | not rerun | 1.352 to 1.360 V |
| | ss_cold | not rerun | 1.351 to 1.352 V |
| | ff_hot | not rerun | 1.354 to 1.381 V |
| 500 pF light-step peak (`regulation`) | tt | met, not rerun | 1.491 V |
| | ss_cold | met, not rerun | 1.423 V |
| | ff_hot | 1.435 V | 1.459 V |
| `load_step` vout_min | tt | 1.014 V | 1.279 V |
| | ss_cold | 1.300 V | 1.310 V |
| | ff_hot | 1.071 V | 0.984 V |
| `light_step` peak, 50 pF | tt | 1.571 V | 1.663 V |
| | ss_cold | 1.439 V | 1.448 V |
| | ff_hot | 1.712 V | 1.728 V |

The frozen PSR comes from scripts/psr_bench.py with `--frozen-only`, run with each corner's sign-off header on both netlist sets, because the `psr_frozen` bench holds only a mismatch row. The first cut's margins at ss_cold and ff_hot come from runs at 50 pF and 0.5 mA alone. `function` was not run on this netlist.

### What failed

- The 500 pF light step misses at tt (1.491 V) and ff_hot (1.459 V), a row that the first cut meets. The revision is therefore set aside. The cause is not known yet. A run with the boost mirror at 2 um instead of 5 um gave 1.492 V at tt, so it is not the adaptive tail alone, and the waveforms of that run were not read.
- The 50 pF light step still misses at tt and ff_hot. In the tt waveforms the step adds a segment, HIGH removes it 50 ns later, VOUT falls to 0.86 V, the boost pulls VG down by 0.3 V in 70 ns, and VOUT then overshoots to 1.66 V at code 0. The code cycles between 0 and 1 every 220 ns for the rest of the record. With the boost mirror at 2 um the peak was 1.574 V and with no boost 1.583 V, against 1.663 V here and 1.571 V for the first cut (`light_step` on copies of this netlist). At ff_hot the regulator cycles between codes 0 and 1 before the step (VOUT from 1.15 to 1.83 V), because the first segment (2.1 mA) lands in 50 pF, as the graded segments of the plan's revision foresaw.
- The load step at ff_hot falls to 0.984 V. Its waveforms were not read.
- The offset is 5.5 mV, not 3 mV. By analysis, not yet confirmed device by device, a mirror-load stage refers each load's threshold spread to VFB through the ratio of load gm to input gm. The loads must be LVT and short for V1's headroom at ss_cold and for the V1 pole, so that ratio stays near 1. Long current-source loads in a folded cascode would allow 3 mV, at the cost of a second slew path.
- The frozen PSR at 10 mA is still set by the code with M0 near its floor (-1.3 dB at ss_cold, code 16), where the replica gain a is small whatever the amplifier does. The PSR rows remain out of reach.
- The margin is met with less room than before (46.1 degrees worst). The drawn core lost up to 5.6 degrees against its schematic, so a layout of this amplifier needs more margin first.

The slew that the adaptive tail buys was not measured on VG in the regulator. From the output currents above and the estimated 9 pF, it is about 5 V/us at tt and 4 to 5 V/us at ss_cold. The measurements say that VG's large-signal speed is not what the transient rows lack: the DC gain fixed the load step at tt, and the boost made the 50 pF light step worse.

## Core layout

The core is drawn in Magic by `layout/lynx_core.tcl`, which reads the core's netlists, flattens them and places every device from the kit's generators in rows. Each row has a channel of metal4 tracks below it, one for each net, and nets that leave a row run on metal3 trunks in the left margin. `make layout` writes build/layout/lynx_core.gds and the LVS schematic (the netlists less their cw_ estimates). The floorplan is as follows:

- M0 is placed in two halves with the M0 copy between them. The sixteen segments are placed in columns out from M0, odd ones to the left and even ones to the right, in four rows (M1, M3, M2, gate drivers). Each replica slice sits between the two halves of the segment device that it copies. A shorted dummy closes each end of the M1, M3 and M2 rows.
- Rint leads the servo row just below the array.
- The amplifier is one low row. Each input device is split into two single-finger halves in ABBA order, so each pair shares one centroid.
- The clamps take a PMOS row and an NMOS row, and the three MIM capacitors take a last row.
- VDD and VOUT run on 8 um metal4 tracks under 6.8 um metal5 straps, with 16 um metal3 trunks. At 47 and 29 mOhm/sq the worst route, from the VOUT port to the far end of the M2 row's track, is 1.46 Ohm. 10 mA drawn wholly at that end drops 14.6 mV, and the VDD route to the far end of the M0 row drops 13.0 mV. The figures come from the drawn lengths and widths, as the script's comment gives them.

`signoff run signoff/lynx_core.toml` gives zero DRC errors in both the KLayout deck and Magic's full rules, an LVS match (218 devices, 29 ports) and a capacitance-only extraction, and then runs `loop_gain` and the frozen-code PSR on the extracted core with the bias and divider schematics. The margin row is met, and the PSR row misses as it does on the schematic, so the run ends SIGNOFF OPEN. The core measures 641.8 um x 508.5 um, 0.326 mm2 (`scripts/plot_layout.py`, which drew doc/lynx_core_layout.png from the same GDS).

Phase margin of the replica loop, worst over the in-range codes, extracted layout from `signoff run signoff/lynx_core.toml` against the schematic from `signoff sim signoff/lynx_core.toml loop_gain --schematic`. That schematic is the LVS one, without the cw_ estimates. With them, `signoff sim signoff/lynx_rail.toml loop_gain --corner tt` gives 51.3 degrees at 50 pF and 0.5 mA.

| Corner | Load | 50 pF, schematic | 50 pF, extracted | 2 nF, schematic | 2 nF, extracted |
|---|---|---|---|---|---|
| tt | 0.5 mA | 52.3 deg | 46.7 deg | 93.9 deg | 89.3 deg |
| tt | 10 mA | 82.8 deg | 82.1 deg | 87.9 deg | 86.2 deg |
| ss_cold | 0.5 mA | 51.8 deg | 46.2 deg | 91.4 deg | 86.1 deg |
| ss_cold | 10 mA | 88.1 deg | 87.4 deg | 84.5 deg | 83.6 deg |
| ff_hot | 0.5 mA | 54.2 deg | 49.1 deg | 99.0 deg | 95.6 deg |
| ff_hot | 10 mA | 72.5 deg | 72.1 deg | 92.2 deg | 88.2 deg |

Wiring capacitance of the extracted core, summed over every capacitor on the net in the netlist that the same run leaves in build/signoff/lynx_core/netlists/lynx_core.spice:

| Net | Estimate (cw_) | Extracted | Largest parts |
|---|---|---|---|
| VINT | 100 fF | 711 fF | 221 fF to VHP along the edge of the high-pass MIM, 101 fF to VSS, 99 fF to VOUT |
| VG | 200 fF | 638 fF | 300 fF to VDD, 88 fF to VSS |
| VOUT | 1 pF | 2160 fF | 662 fF to VDD, 386 fF to VSS |
| VFB | none (20 fF in the bench, outside the core) | 93 fF | 22 fF each to VINT and VREF |
| V1, V1B, ND (amplifier) | none | 38, 39 and 29 fF | |

The margin is lost at the 50 pF, 0.5 mA points, where the crossover is highest (6 to 7 MHz). At 10 mA and at 2 nF the extracted figures stay within 6 degrees of the schematic.

Frozen PSR at the worst in-range code, extracted core, from `signoff sim signoff/lynx_core.toml psr_frozen --corner tt,ss_cold,ff_hot`, at 500 pF:

| Corner | 1 MHz, 0.5 mA | 1 MHz, 10 mA | 10 MHz, 0.5 mA | 10 MHz, 10 mA |
|---|---|---|---|---|
| tt | -18.4 dB | -1.2 dB | -27.9 dB | -2.7 dB |
| ss_cold | -19.1 dB | -1.7 dB | -28.0 dB | -0.1 dB |
| ff_hot | -16.5 dB | -6.9 dB | -27.7 dB | -4.8 dB |

The schematic gives -18.7 and -1.9 dB at tt, so the layout moves the rejection by under 1 dB and the miss at 10 mA is the circuit's.

### Margin lost on the amplifier's inner nodes

The first placement followed the set-aside revision's floorplan, with the amplifier in two rows and the capacitors together in a last row. `signoff sim signoff/lynx_core.toml loop_gain --corner tt --at iload=0.5m --at cload=50p` gave 45.1 degrees extracted against 52.3 on the schematic. We reran the run deck that the command left, in ngspice, with the extracted capacitors removed net by net:

- With no wiring capacitance the margin was 52.3 degrees, the figure of the schematic without estimates, so the extracted devices, one for each finger, cost nothing here.
- Keeping only the capacitors on the amplifier's inner nodes gave 45.3 degrees. Keeping only those on V1 (52 fF), V1B (66 fF), VHP or ND alone gave 49.3, 49.9, 50.7 and 51.3 degrees. These nodes carry no wire load in the schematic, and their poles sit near the crossover.
- Without VINT's wiring the margin rose to 47.8 degrees. Without the wiring on VG it fell to 42.9, and without that on VOUT to 43.7, so those loads help the margin.

V1, V1B and ND spanned both amplifier rows and ran through trunks. The amplifier's transistors and its high-pass resistor now form one row with the three nets in its own channel. A first version of that row also held the two 50 um MIM capacitors, whose height made every pin drop about 30 um to the channel, and V1 rose to 63 fF. With the capacitors in their own row, V1 fell to 38 fF, V1B to 39 fF and ND to 29 fF, and the margin at tt, 50 pF, 0.5 mA rose to 46.8 degrees (46.4 at ss_cold).

We also tried 1.5 um of extra space around the tracks of VINT and of the amplifier's inner nodes. The margin fell by 0.2 to 0.3 degrees, because VINT lost coupling to VG_AMP and VFB (15 and 9 fF left of 35 and 21 fF). Removing that coupling alone in the first placement cost 0.4 and 0.7 degrees, the same feedforward effect that the second revision's layout showed. The spacing was dropped.

Widening the supply tracks from 6 to 8 um and the trunks from 12 to 16 um, for the IR drop above, then cost 0.2 degrees and gave the figures in the table. The worst point keeps 1.2 degrees over the 45 degree row, at ss_cold, 50 pF, 0.5 mA. No circuit size was changed. VINT's wiring (490 fF without the MIM edge) is the next place to gain margin, by joining the M3 and M2 rows' VINT tracks in one channel.

### Whole circuit on the extracted core

A first trial listed lynx_core as a cell of a copy of signoff/lynx_rail.toml with its layout key, so that the sign-off's own extraction stood in for the schematic. `signoff sim CONFIG load_step --corner tt` then took 799 s of CPU against 199 s on the schematic in the same sitting, and the minimum VOUT fell from 1.014 to 0.885 V. Magic writes every finger as its own transistor, so the extracted core held 1616 transistors and 4012 capacitors where the schematic has about 200 instances with nf.

`make extract` now takes the sign-off's extraction (`signoff extract`) and merges each set of fingers that share their four nets, model, w and l into one instance with m (`scripts/merge_fingers.py`). The kit's models are linear in the junction areas and perimeters, so the merged instance takes their mean, and mult, which only the kit's mismatch term reads, carries the group's size. signoff/lynx_core.toml names the merged netlist as the core's extraction, and the sign-off checks that it matches the schematic and holds Magic's capacitance (15.05 pF of wiring, all of it). On the same run of `load_step` at tt:

| Core netlist | Transistors | CPU | Minimum VOUT |
|---|---|---|---|
| schematic with cw_ estimates | about 200 | 199 s | 1.0138 V |
| Magic's extraction | 1616 | 799 s | 0.88515 V |
| fingers merged with m, areas kept apart | 323 | 337 s | 0.88515 V |
| fingers merged with m, mean areas | 216 | 222 s | 0.88515 V |

The three extracted netlists agree within 3 uV, so the merge costs nothing in accuracy, and it brings the extracted core within about 10 % of the schematic's time. The drawn core's own sign-off fell from about 25 to 6 CPU minutes, with its figures unchanged (46.2 degrees at ss_cold, 50 pF, 0.5 mA, and -1.234 dB frozen at tt, 10 mA).

With the merged core listed in a copy of signoff/lynx_rail.toml, every bench ran at tt (`signoff sim CONFIG BENCH --corner tt`). Most figures moved little: trim, replica offset, window flags, remove budget (1.740 mA) and quiescent current (191.9 uA) were as on the schematic. Three did not:

- `load_step` fell from 1.014 to 0.885 V, and the load return gave 1.142 V.
- In `psr` at 10 mA the code moved during the loop-running window, so no loop figure came out.
- In `regulation` the 500 pF light step reached 1.561 V against 1.421 V on the schematic, which breaks the met `light_step_vout_max` row.

We reran the light step's first 3 us in ngspice with the extracted capacitors removed group by group (peaks 1.532 V with all of them and 1.408 V with none, against 1.423 V for the schematic in the same setting). Removing the wiring on VINT, VG, VOUT, the amplifier's inner nodes, the segment drivers, the D lines or the replica's nodes each changed the peak by under 13 mV. Removing the 129 capacitors on the floor flag's path (SF, FLOOR and the copy's source KT, 65, 100 and 15 fF) brought it to 1.464 V. SF is a current-mode node that moves by about 1 uA near the trip, so the wiring slows the FLOOR flag by tens of nanoseconds, and the removal that HIGH with FLOOR makes comes later. Even with that path free the peak stays above the bound, and the rest is spread over many nets. The regulator's configuration therefore keeps the core's schematic, and the layout_rail item stays open until the light step holds on the drawn core.

### Planted layout fault

`tests/faults/input_pair_gates_crossed.patch` gives the second halves of the VFB pair each other's gate track. `signoff run signoff/lynx_core.toml` reports it caught by LVS, with the layout's VFB and VREF each on one more lvt gate than the schematic's.

## Load-scaled amplifier

The four earlier attempts left the frozen PSR at 10 mA between -1.3 and -6.2 dB. Runs in which only the amplifier was replaced by a behavioural transconductor (gm into VG from each input of 0.3 mS + 0.12 mS per mA of load, 10 MOhm, one pole at 300 MHz, the FLOOR flag's sink at 7.5 um) gave -29.0 dB and 49.6 degrees at worst (plan, second revision). The amplifier is built to that budget. We first reran the stand-in on this tree at ff_hot and got the budget back (-29.08 dB at 0.5 mA, code 0, and 49.63 degrees at 10 mA, 50 pF), so the scratch setup was sound before any transistor was judged.

### Circuit

- Two matched NMOS pairs (VFB and VHP, each against VREF, w = 34 um, l = 0.35 um) share their drains and fold into long standard PMOS sources (w = 50 um, l = 1 um). PMOS cascodes drive VG, and a cascoded NMOS mirror closes the other side. NMOS cascodes with their gates at VDD sit on the pairs' drains and hide the pairs' capacitance from the folding nodes.
- The tails are 18 units of IBIAS and 70 units of NL, a fifth of the load copy's current mirrored into a low-density diode. The pairs' gm per unit of current falls as the load rises, hence the large load share. A source reference with a copy of the output cascode holds the cascode branches at 17 base units at any load.
- The 5 pF compensation to VDD and the VINT high-pass (5 pF, 16 kOhm) are the first cut's.

A mirror-loaded first sizing could not reach 3 mV of offset with fast inner nodes. At 8 uA an LVT diode load needs about 4 um of length for 1.5 mV, which puts its pole near 8 MHz (by analysis, not simulated). Folding moves the matching duty to the long PMOS sources, and the folding, pair and mirror nodes then sit between 0.9 and 1.2 GHz at ss_cold. The cascode branch current is the difference of two mirrors, and it fell to a few microamps at ss_cold until the source reference got its cascode copy and every copy used equal fingers.

Plain ngspice runs must set `ngbehavior=hsa`, as `signoff sim` does. Without it, the kit's nf is handled differently, and the amplifier's supply current read 13 % high, its gm 15 % high and its offset sigma 2.7 mV against 1.0 mV on the same samples. An nf = 2 copy of M0 in the load copy was off by 25 %.

### The amplifier alone

`benches/error_amp.sp` holds the amplifier with the bias block, and feeds the load copy's output diode with the pass current over 100 that it carries at each load. Figures are schematic, from `signoff sim signoff/lynx_rail.toml error_amp --corner C`; the offset comes from the same bench with `--samples 10` at tt, run with two seeds (1 and 7) and pooled.

| Figure | Load | tt | ss_cold | ff_hot | Budget |
|---|---|---|---|---|---|
| gm into VG from VFB (VHP the same to 4 digits) | 0.5 mA | 352 uS | 296 uS | 412 uS | 360 uS |
| | 2 mA | 584 uS | 518 uS | 638 uS | 540 uS |
| | 5 mA | 969 uS | 904 uS | 1003 uS | 900 uS |
| | 10 mA | 1482 uS | 1395 uS | 1486 uS | 1500 uS |
| Excess phase at 80 MHz | 0.5 to 10 mA | 7.2 to 10.8 deg | 9.6 to 13.7 deg | 6.2 to 8.8 deg | 15 deg (one pole at 300 MHz) |
| DC gain, VFB to VG, VG at VDD/2 | 0.5 to 10 mA | 62.9 to 69.3 dB | 61.6 to 69.3 dB | 62.4 to 66.2 dB | 72 dB (10 MOhm) |
| Supply current | 0.5 mA | 127.8 uA | 92 uA | 180 uA | |
| | 10 mA | 499 uA | 421 uA | 588 uA | |
| Current into and out of VG, VFB 200 mV off | 0.5 mA | 32 and 31 uA | 24 and 23 uA | 42 and 41 uA | |
| | 10 mA | 52 and 56 uA | 31 and 34 uA | 82 and 86 uA | |
| Offset at VFB, 1 sigma | 0.5 to 10 mA | 1.9 to 2.3 mV (20 samples) | | | 3 mV |

The gm stays within -18 % (ss_cold, 0.5 mA) and +18 % (ff_hot, 2 mA) of the budget. At the top of VG's swing the gain falls: at ff_hot and 0.5 mA it is 46.0 dB at VDD - 0.50 V, where the regulator puts VG at code 0, and 38.9 dB at VDD - 0.45 V, because the sources' and cascodes' saturation voltages (0.22 and 0.14 V) use up the headroom. The window bench still finds 17 to 18 mV of margin on each side there.

### In the regulator

The figures are schematic, from `signoff sim signoff/lynx_rail.toml psr_frozen --corner C --at iload=0.5m,2m,5m,10m --at cload=500p --samples 0` and `loop_gain` at its locked loads, with the load copy in the core.

| Corner | Worst frozen PSR at 1 MHz, 0.5 to 10 mA | Budget | Worst phase margin, 50 pF to 2 nF | Budget |
|---|---|---|---|---|
| tt | -33.2 dB (0.5 mA, code 0) | | 54.8 deg (2 mA, 50 pF) | |
| ss_cold | -31.3 dB (5 mA, codes 3 to 6) | -30.3 dB or better | 53.1 deg (2 mA, 50 pF) | |
| ff_hot | -31.9 dB (0.5 mA, code 0) | -29.0 dB (0.5 mA, code 0) | 56.5 deg (10 mA, 50 pF) | 49.6 deg (10 mA, 50 pF) |

The transistors do better than the stand-in. By analysis, not measured, the stand-in's single pole at 300 MHz carries more excess phase near the crossover than the folded cascode does (7 to 14 degrees at 80 MHz against 15). The frozen PSR at 10 MHz reaches only -15.4 dB at ss_cold and 10 mA (the stretch row asks for -20 dB).

## Load copy

The amplifier's bias follows the pass current through `load_copy`, whose output diode (nfet_01v8, w = 10 um, l = 1 um) carries the pass current over 100. Its bench (`benches/load_copy.sp`) compares that diode's current with the sum of M0 and every segment's M1 and M2, read from the kit's inner devices, at every in-range frozen code.

A 0.5 um copy of each segment's M1 ran 8 to 60 % high over M0's range, because the kit's narrow device does not track M1's 2 um fingers. We therefore copy M0 in its own 2 um fingers and split that current into shares of M0/800, one for each segment's M1, under a cascode whose gate is set by fingers hung from VOUT at the same current density. That holds the copy's drain at VOUT at any current, where 10 mV moves a short copy's current by about 2 %. The sixteen segment shares come from two switched M0 copies, for D1 to D8 and D9 to D16, which run into VOUT while their half of the code is idle, so light loads pay for no shares. The halves are switched on by D1 and D9, which relies on the shifter's thermometer code. The M2 copies (w = 0.5 um, l = 0.64 um, M2 over 80) share a second self-biased cascode. Without a trickle current at code 0 that cascode's gate drifted, and a first segment's copy took 35 ns to settle at ss_cold.

`signoff sim signoff/lynx_rail.toml load_copy --corner C --samples 0` gives a worst error of +0.72 % at tt (0.5 mA), -2.23 % at ss_cold (0.5 mA) and +3.19 % at ff_hot (0.5 mA), against the project row's 10 % (schematic). In a scratch deck with VOUT held at 1.35 V, every step of VG or of a D settles to 2 % within 16 ns (schematic). At 0.5 mA and tt the block costs 5.2 uA beside its own diode current, and at 10 mA 66 to 81 uA, most of it the triode cascode's gate reference. It loads VG with 13.9 fF, 1.1 % of the power stage's gate. Mismatch has not been run on this block.

## FLOOR raised, and a separate BOTTOM flag

The FLOOR flag tripped at 0.16 to 0.36 mA of M0. At a high code that let M0 settle where every M1 follows it down and the plant's gain collapses, which cost the budget runs 10 dB at ss_cold and 2 mA (design review, D2). The same flag also let HIGH remove a segment through the reversal hold-off right after an add (X4). We split it in two:

- FLOOR, the remove request, compares a 1:200 M0 copy under a cascode sized for 6 uA with a 6 um sink, and D1 gates it off at code 0, where there is nothing to remove.
- BOTTOM is the old 1.5 um flag. Only HIGH with BOTTOM overrides the hold-off of a removal.

The plan's 7.5 um sink tripped at 1.22, 1.60 and 2.23 mA (ss_cold, tt, ff_hot) in scratch decks, which left about -0.1 mA of remove margin at ff_hot, so the sink is 6 um. `signoff sim signoff/lynx_rail.toml remove_budget --corner C --samples 0` reads M0's own current at each trip, on the core with its load copy (schematic):

| Corner | FLOOR trip, code 1 | BOTTOM trip, code 0 | Ceiling | Segment | Ceiling less segment less 1.125 x FLOOR |
|---|---|---|---|---|---|
| ss_cold | 0.918 mA | 0.172 mA | 2.778 mA | 0.850 mA | 0.895 mA |
| tt | 1.248 mA | 0.252 mA | 3.625 mA | 1.557 mA | 0.664 mA |
| ff_hot | 1.754 mA | 0.376 mA | 5.026 mA | 2.596 mA | 0.458 mA |

Because FLOOR never rises at code 0, code 0 is in range in every frozen-code bench whenever CEIL is low.

## Transients with the new amplifier

The load step was left to the next revision, and every transient row was rerun on these netlists. The figures are schematic, from `signoff sim signoff/lynx_rail.toml BENCH --corner C --samples 0`.

| Row | tt | ss_cold | ff_hot | First cut, worst |
|---|---|---|---|---|
| `load_step_vout_min` | 1.045 V | 1.278 V | 1.098 V | 1.014 V (tt) |
| `load_return_vout_min` | 1.198 V | 1.062 V | 1.179 V | 1.162 V (ss_cold) |
| `light_step_vout_max` (500 pF, `regulation`) | 1.425 V | 1.393 V | 1.415 V | 1.435 V (ff_hot) |
| `light_step_vout_max_50p` | 1.484 V | 1.410 V | 1.690 V | 1.712 V (ff_hot) |
| `powerup_vout_max` | 1.559 V | 1.461 V | 1.614 V | 1.747 V (ff_hot) |
| `code_still` span | 2 | 2 | 1 | 2 |
| `function_corners` | 1.351 to 1.363 V | 1.340 to 1.353 V | 1.352 to 1.375 V | 1.392 V (ff_hot) |
| `vout_mean` | 1.352 to 1.363 V | 1.351 to 1.353 V | 1.352 to 1.358 V | 1.377 V (ff_hot) |
| `quiescent_current` | 294.2 uA | | | 191.8 uA |

The DC gain brought the analog point inside the window at ff_hot, so `function_corners` and `window_flags_settled` are now met. The stronger VHP path did not break the 500 pF light step. The load step and its return still miss, as the plan foresaw for a VINT path this strong (design review, T0 to T8).

The plot of the function bench at tt (`scripts/plot_function.py`, the same deck run alone in ngspice with VOUT and the code written out, doc/function_tt.png) shows where the code moves. At 0.5 mA it toggles between 0 and 1 about every 0.27 us for the whole load, with VOUT between about 1.32 and 1.41 V, so each added segment lifts VOUT past VHI and each removal lets it fall past VLO. At the 5 mA step VOUT falls below 1.0 V for about 0.1 us before the code climbs to 4 and 5 and settles at 2. At the 10 mA step it dips to about 1.29 V and the code settles at 6. Why the 0.5 mA load cannot settle at code 0 on these netlists is not measured yet.

### Release to light load

The `load_step` bench now goes on after the return: it holds 10 mA for 1 us, releases to 0.5 mA in 100 ns and holds 0.5 mA for 8 us, and the project rows look at the last 4 us. At tt the code span there is 1 and VOUT runs from 1.312 to 1.405 V, at ss_cold the span is 2 (1.287 to 1.395 V) and at ff_hot 1 (1.326 to 1.451 V), so the code is still toggling 4 us after the release. On the first cut at tt (the same bench) the code had settled at 0 by 7.99 us and VOUT stayed within 1.366 to 1.367 V over the window, after toggling between 0 and 1 for about 2.5 us. As a guess, not measured, the toggling is the VINT servo settling after the release, seen through the now stronger VHP path. The extended bench costs about 1,050 s of CPU a corner.

## Drawn core with the new amplifier

`layout/lynx_core.tcl` was not redrawn for the new blocks. The amplifier's pairs and folded cascode take the old amplifier's row, with each input device split into two halves in ABBA order, and the amplifier's bias devices and the load copy go into a PMOS row and an NMOS row each. Two faults in the script came to light: a device whose width does not divide evenly by its fingers was drawn with integer finger widths (W = 16 for W = 20 in 8 fingers), and an inline `$` comment in a netlist would have been read as nodes. Both are mended. `signoff run signoff/lynx_core.toml --only drc,lvs` passes both, and the core measures 508,900 um2 (about 693 x 734 um).

The extracted figures come from `signoff sim signoff/lynx_core.toml BENCH --corner tt,ss_cold,ff_hot` on the merged extraction. The frozen PSR at 1 MHz is met, at -32.1 dB at worst (ff_hot, 0.5 mA) against -31.9 dB on the schematic, and the 10 MHz stretch figure is -14.0 dB (ss_cold, 10 mA). The phase margin is not met:

| Corner | 50 pF, 0.5 mA | 50 pF, 10 mA | 2 nF, 0.5 mA | 2 nF, 10 mA |
|---|---|---|---|---|
| tt | 42.3 deg | 34.2 deg | 58.4 deg | 49.7 deg |
| ss_cold | 40.0 deg | 38.9 deg | 56.0 deg | 52.6 deg |
| ff_hot | 45.4 deg | 30.6 deg | 63.2 deg | 45.6 deg |

We reran the worst point's deck (ff_hot, 50 pF, 10 mA, worst code 30.6 degrees, next code 37.0) with the extracted capacitors removed group by group. With none of them the margin is 61.8 degrees, the schematic's without estimates. Removing those on VINT (747 fF, against 711 fF on the first drawing and the plan's 0.3 pF) gives 43.5 degrees, those on every amplifier node 38.7, on the folding and mirror nodes alone 36.4, on VHP alone 33.5, and on the amplifier's bias nodes 32.3. Removing the load copy's wiring changes nothing (30.9), and removing VG's wiring costs 2.5 degrees. No single group brings the margin back, so the core must be drawn again with VINT short and the amplifier beside the replica. The enhancer margin row of the drawn core stands in `signoff/pending` until then.

## Trim divider without a decoder

Every figure in this section is from the schematic. The first divider put VFB and the two window taps on one of 32 string nodes each, through a static 5-to-32 decoder and 96 tap switches: 418 transistors, about two thirds of the regulator's. A run of the function bench shortened to 5 us at tt (`signoff sim ... function --corner tt`, a scratch copy) took 260 s of CPU, and 92 s with an ideal divider in its place, so the static decoder cost more than the rest of the regulator. `option bypass=1` cut the same run by 18 %, but it gave wrong operating points in the frozen-code benches (every code reported in range at 0.5 mA), so it is not used.

The divider now trims by series groups instead of taps. VFB, VHI and VLO sit on fixed nodes, and five binary groups (1 to 16 units) at each end of the string set how many units lie below and above them. A high bit puts its lower group into the string and bypasses its upper group, so VFB always has 254 + c units below it and 304 in all, the same rule as before. The divider holds 30 transistors, and no switch is in the path from the string to VFB.

- With one bypass switch a group, the drop of the switches in use changed with the code. A DC run of the divider alone from an ideal 1.35 V (scratch deck, codes 0 to 31) gave a step of 0.26 units between codes 15 and 16 at ss_cold and an error of up to 0.33 units. Each group now sits either in series with one switch or behind its twin, so every bit has exactly one switch in the current path at each end, and the step fell to 0.06 units at its largest (ss_cold).
- The upper switches (PMOS, w = 160 um) still moved the ratio by about 0.26 units at tt. The lower switches (NMOS, w = 3 um, about 230 ohm at tt) are sized so that their drop cancels that at VFB. The error is then within -0.16 to +0.10 units over the 32 codes at tt, -0.28 to 0.00 at ss_cold and -0.09 to +0.15 at ff_hot, against 0.0003 units for the old tap switches, and the trim tests' stand-in parts trim to the same codes as before. One unit is about 5 mV at VOUT.
- With each upper switch's well on its own group end, the remove budget bench at ss_cold lost its operating point at 6.25 mA with a singular matrix at the switch's body node. The upper switches now share one well on VOUT, at most 31 units above any of them, and the bench converges at every corner.

The same 5 us function run takes 108 s with the new divider. The frozen PSR at 1 MHz moved from -31.4 to -29.5 dB at its worst (ss_cold, 0.5 mA; `signoff sim ... psr --corner ss_cold`), -30.2 dB of that with the wells still on the group ends. Which of the switches' capacitances passes the extra ripple is not measured. The worst margin at ss_cold is 54.8 degrees (50 pF, 2 mA; `signoff sim ... loop_gain --corner ss_cold`, and the same in the CI run below).

## Shorter sign-off runs

- The loop-running PSR bench started its ripple at 6 us. From the operating point the code settles within 1.5 us at 10 mA at every corner (the same deck with the code sampled every 0.5 us, run on the first form of the new divider, one switch a group), so the ripple now starts at 3 us and the record ends at 6 us.
- The shifter in that bench is held in reset for the first 100 ns. Without it, the first clock edge read the latches' arbitrary operating-point state: with the new divider, at tt and 0.5 mA, LOW was high at the first edge, a segment was added at 0.6 ns, and the code then toggled between 0 and 1 for the whole record, so no loop-running figure could be read.
- M0's current falls as the code rises, so once FLOOR is high at a code above 0 every higher code is out of range. The frozen-code loop now reports those codes without an operating point, which cuts most of the operating points at light load, each about 1.5 s of CPU because every one needs gmin stepping (a replica_dc deck rerun alone at tt).
- The first form of that report wrote "out of range," with a comma, which the PSR script's parser did not take, so every psr run failed with codes missing. The line now reads "code N out of range (not simulated, ...)", and a test in tests/test_psr_bench.py parses it.
- The remove budget bench found each trip on a 50 uA sweep of 400 points in all. It now brackets each trip on a coarse sweep and reads it on a fine one, 25 uA for the ceiling and the floor and 5 uA for BOTTOM, in about 170 points.

The clean-clone CI run of cb42f73 (`bash .ci/run`) took 187 CPU minutes and 25 min 38 s on 8 cores, against 349 minutes and 48 min 31 s before these changes. Every row that was met before is still met, and the 10 MHz stretch figure now misses at tt too (-19.4 dB at 10 mA, against -20.3 dB before). Most of what is left is the whole-circuit transients: `function` took 605 to 665 s of CPU a corner, `load_step` 587 to 664 s, `regulation` 395 to 439 s and the loop-running PSR 269 to 329 s a load. In the same run the drawn core's margin is 32.3 degrees at worst (extracted, ff_hot, 50 pF, 10 mA), and the load step at tt rose from 1.045 to 1.123 V, which we did not look into.

The function plot at tt (doc/function_tt.png, `scripts/plot_function.py`) was redrawn on these netlists. At 0.5 mA the code still toggles between 0 and 1 for the whole load, and VOUT still falls below 1.0 V at the 5 mA step. At 5 mA the code settles at 2 but falls to 1 at about 10.6 us and moves between 0 and 1 until the 10 mA step, where it settles at 6. Why the code leaves 2 is not measured.

## Load step with the rejecting enhancer

Every figure in this section is from the schematic. The scratch runs took the `load_step` deck and netlists that `signoff sim signoff/lynx_rail.toml load_step --corner C` leaves on the netlists of 8984033, edited them in a scratch copy and reran them in ngspice with VOUT, VG, VINT, VHP, SG, M0's current, the flags and the code written out. Behavioural parts appear only in those scratch copies.

The landed circuit gave 1.123 V at tt, 1.278 V at ss_cold and 1.096 V at ff_hot. Its ff_hot waveforms show the sequence. M0 follows the first 70 ns of the ramp only from 0.5 to 0.65 mA, because VINT rises with the M0 copy and the VHP input cancels most of what VFB asks for, so LOW adds the first segment (about 2.1 mA) when the load is 1.2 mA. The slice lifts VINT by about 0.3 V, VG rises to 1.85 V and M0 is cut off, VOUT rises above VHI and HIGH with BOTTOM removes the segment 50 ns later. The add hold-off then keeps the next segment out for 160 ns, and with M0 climbing back from zero VOUT falls to its minimum. At tt the same kick after each add, and the fall of VINT after each removal, repeat through the ramp.

### Candidates

The first group puts an ideal current on VINT in the replica, in a scratch copy. A sink or source "about VOUT" conducts 5 mS times the excess of VINT over VOUT plus 40 mV (or under VOUT less 40 mV); "about its average" compares VINT with its own 1 us low-pass instead. The code-0 offset (VINT about 0.25 V under VOUT, where the servo cannot source) was removed in E1 and E2 by an ideal slow source that integrates VOUT less VINT. Figures are VOUT's minimum in the step, in the return (after the release's last removal) and the code span in the last 4 us at 0.5 mA after the second release; a dash means not run.

| Case | Step tt | Step ss_cold | Step ff_hot | Return tt | Return ss_cold | Return ff_hot | Release span |
|---|---|---|---|---|---|---|---|
| landed circuit | 1.123 | 1.278 | 1.096 | 1.117 | 1.064 | 1.177 | 1, 2, 1 |
| A: sink about VOUT | 1.201 | 1.280 | 1.186 | - | - | - | - |
| B: as A, 10 mS above 20 mV | 1.201 | 1.281 | 1.189 | - | - | - | - |
| E1: A with the code-0 offset removed | 1.254 | 1.318 | 1.257 | - | - | - | - |
| E2: sink and source about VOUT, offset removed | 1.308 | - | 1.250 | 1.176 | - | 1.304 | 0 (tt, ff_hot) |
| F1: sink about its average | 1.124 | 1.314 | 1.220 | - | - | - | - |
| F2: sink and source about its average | 1.304 | 1.314 | 1.226 | 1.182 | - | 1.184 | 1 (tt), 0 (ff_hot) |
| F2 at 0.6 mS with a 3 ns lag | 1.309 | 1.300 | 1.206 | - | - | - | - |
| F2 at 0.6 mS and 3 ns, floor clamp gain 100 | 1.295 | 1.300 | 1.188 | 1.262 | 1.229 | 1.261 | 0, 0, 0 |
| as above, window stride 2 | 1.105 | - | 1.188 | 1.191 | - | 1.188 | 0 (tt, ff_hot) |
| floor clamp gain 100 alone | 1.166 | 1.278 | 1.063 | 1.188 | 1.083 | 1.172 | 1, 0, 1 |

E1 and E2 ran two integrators on VINT against each other (the ideal source and the servo's sink), so they show what holding VINT at VOUT is worth rather than a circuit. A clamp about VOUT needs that offset gone, since with VINT 0.25 V low the source side would conduct at code 0 and load VINT in the small-signal loop. A clamp about VINT's own average needs no change to the servo, and it is what we built.

The floor clamp's gain of 20 let the amplifier wind VG up to 1.57 V at ss_cold and 1.7 V at tt after a release (M0 at zero current), so when the load came back M0 took 60 to 100 ns to turn on. With a behavioural clamp about VINT's average the return was 1.182 V at tt and 1.184 V at ff_hot at a gain of 20 (F2), and 1.262 and 1.261 V at a gain of 100 (F2 at 0.6 mS, table above). By guess it does so by holding VG nearer the floor point over the return's first few hundred ns; at ss_cold the waveforms still show M0 at zero current and VG at 1.57 V for the whole 0.5 us release, so the guess is not confirmed there. It does not act within the tens of ns of the ff_hot step, because XF charges the wider gate from under 1 uA, and a gain of 500 gave 1.181 V at ff_hot and returns of 1.166 V at tt and 0.905 V at ss_cold (slower still).

### Circuit

`vint_clamp` compares VINT with its 1 us average (515 um of res_high_po and 2 pF) in an 8 uA NMOS pair. Each side's current is mirrored against 5.25 uA, and what exceeds it, 30 times over, sinks from VINT above the band or sources into it below, so the clamp is off while VINT is within about 40 mV of its average and can move about 80 uA, one slice's step at ff_hot. In a scratch deck with VINT driven through 11 kOhm (its impedance at the loop's crossover), a 0.4 V step up settles about 65 mV above the average within 25 ns, and one down settles within 5 ns. It rings for about 40 ns at 100 MHz after a large removal in the ff_hot step. The clamp sits beside the bias at the regulator's level, because the core's layout script drew it with DRC errors and an LVS mismatch when it was placed in the replica; the whole-circuit benches run the core's schematic in any case. It draws about 16 uA, and it is off while RST_N is low (below, power-up). With it the frozen PSR at 1 MHz moved from -32.1 to -30.9 dB at tt and 0.5 mA, and the worst margin at tt from 56.3 to 54.8 degrees (50 pF, 2 mA; `signoff sim ... psr_frozen` and `loop_gain` at tt on both netlists). A 1 MOhm and 1 pF average instead gave 54.0 degrees, so the 0.5 MOhm one stays.

The scratch runs with the transistor clamp in place (load_step, full record):

| Case | Step tt | Step ss_cold | Step ff_hot | Return tt | Return ss_cold | Return ff_hot | Release span |
|---|---|---|---|---|---|---|---|
| clamp alone | 1.306 | - | 1.200 | - | - | - | - |
| clamp, floor gain 100 | 1.304 | 1.304 | 1.183 | 1.279 | 1.204 | 1.257 | 0, 0, 0 |
| clamp, floor gain 100, removes every 2 cycles | 1.304 | 1.304 | 1.183 | 1.290 | 0.939 | 1.150 | 0, 0, 0 |
| clamp, floor gain 100, four cycles of LOW end the add hold-off | 1.305 | 1.304 | 1.184 | 1.279 | 1.219 | 1.257 | 0, 0, 0 |
| clamp, floor gain 500 | 1.313 | 1.304 | 1.181 | 1.166 | 0.905 | 1.255 | 0, 0, 0 |
| clamp, floor gain 100, no HIGH with BOTTOM override (`signoff sim`, a scratch shifter) | 1.303 | 1.304 | 1.204 | 1.279 | 1.204 | 1.280 | 0, 0, 0 |

Without the HIGH with BOTTOM override the ff_hot step gained 21 mV, but the 500 pF light step at ff_hot (`regulation`) rose to 1.577 V against its 1.45 V bound, so the override stays. The LOW run moved the next add at ff_hot from 1.29 to 1.20 us, and the minimum still came just before it, so it was not kept.

### Power-up

The function bench at tt, run alone with its waveforms written out, showed two parts to the power-up peak on the netlists of 8984033. The bias kicked only when the supply reached about 1.57 V, and VOUT then rose at about 2.3 V/us, crossed 1.35 V at 2.39 us and reached 1.50 V at 2.6 us. Over 2.4 to 3.0 us VINT fell from 1.26 to 0.65 V, VHP sat 0.05 to 0.11 V under VREF and VG rose at only 0.35 V/us. From 2.6 us BOTTOM was high and the floor clamp kept M0 at its floor with no load, so VOUT climbed on at 0.09 to 0.14 V/us to 1.564 V at 3.05 us. With the floor clamp alone held off in reset the peak was still 1.538 V, so the surge is the larger part. Why VINT holds VG back is by analysis only: its fall, seen through the 80 ns high-pass input, is about the overshoot.

Three changes answer it. A PMOS (w = 4 um) ties VINT to VOUT while RST_N is low, so the high-pass input follows VOUT's slope, and the VINT clamp is off in reset so that it does not pull against the tie. An NMOS in the floor clamp's source opens the clamp in reset. The bias start-up pull-up MS1 is an LVT device, which kicks the bias near 1 V of supply, so the bias start-up time now counts from the start of the supply ramp (it settled before the ramp ended). The core gains an RST_N port for the tie and the clamp's switch.

On the netlists before the VINT clamp these gave a power-up peak of 1.436 V at tt, 1.426 V at ss_cold and 1.451 V at ff_hot (`signoff sim ... function --corner C`, a scratch copy). With the clamp, the floor gain of 100 and the clamp off in reset, the function plot at tt (below) shows VOUT near 1.36 V in reset and its peak of about 1.49 V within 0.3 us after reset is released, before the first add, as the tie lets VINT go and the floor clamp closes with the load still ramping. Why the release kicks VOUT that far is not measured. The code then toggles between 0 and 1 at the 0.5 mA load.

### Release rows taken out of the pending list too early

The release rows were met at every corner in `signoff sim` on the circuit without the VINT clamp's reset switch, so they were taken out of `signoff/pending`. The clean-clone CI run of 794b756, with the switch in place, gave a span of 1 and 1.450 V at ff_hot, and the sign-off failed on two rows that were not listed. The switch is closed in that bench, so the cause is a sequence at ff_hot that turns on small changes, not the switch itself. The two rows went back into the list with the CI figures, and the run of ff50002 ended SIGNOFF OPEN. A row now leaves the list only on a CI run's figures.

### Where the load step stands

The clean-clone CI run of 794b756 (`bash .ci/run`), on the bench that then started the step from the operating point at code 0, gives a step minimum of 1.310 V at tt, 1.296 V at ss_cold and 1.179 V at ff_hot, and a return minimum of 1.276, 1.200 and 1.248 V. After the second release the code span is 0 at tt and ss_cold, with VOUT within 1.346 to 1.352 V, and 1 at ff_hot, where VOUT reaches 1.450 V. In `signoff sim` on the same circuit without the VINT clamp's reset switch (closed in this bench) the ff_hot figures were 1.184 V for the step, 1.257 V for the return and a span of 0, so at ff_hot the order of the shifter's moves still turns on small changes, as the earlier review found. The step at ff_hot, the return at ss_cold and ff_hot and the ff_hot release rows stand in `signoff/pending`.

At ff_hot the sequence is unchanged in kind. The amplifier at its light-load bias lets VOUT fall about 40 mV before M0 has followed the ramp, so LOW adds a 2.1 mA segment at 1.2 mA of load. The first segment's size is the larger part of that, as in the 50 pF light step, and graded first segments are the next attempt. At ss_cold the release leaves VOUT near 1.52 V with M0 off when the return begins. The release peaks are printed as stretch rows: 1.59 to 1.69 V after the 100 ns release and 1.45 to 1.58 V after a 1 us release (`function`).

The function plot at tt (doc/function_tt.png, `scripts/plot_function.py` on 794b756, schematic) was redrawn on these netlists and now runs on through the 1 us release. VOUT peaks near 1.49 V just after reset release, the code toggles between 0 and 1 for the whole 0.5 mA load, VOUT dips to about 1.14 V at the 5 mA step (a 0.2 us edge, which no row bounds) before the code settles at 2, the code settles at 6 at 10 mA, and the 1 us release peaks near 1.50 V.

Seen in the same run and not looked into: the loop-running PSR at 1 MHz at tt and 10 mA came out at -25.9 dB, against -29.4 dB at the worst point before the clamp, while the frozen figure there is -34.4 dB. By guess the code moves during that record, but the waveforms were not read. Every whole-circuit transient took longer (function 833 to 924 s of CPU, load_step 691 to 743 s), and CI took 227 CPU minutes against 187 before.

## Light load after power-up

The `load_step` bench now starts from power-up: the supply ramps in 1 us, reset is released at 2 us, 0.5 mA is held until 8.5 us with 10 mV of 1 MHz ripple on the supply from 5 to 8 us, and the step, the fast release and the return follow. Project rows hold the loop-running rejection, the code span and VOUT's range over the last 2 us of the ripple. On the netlists of 3f6e43e (`signoff sim signoff/lynx_rail.toml load_step --corner C`, schematic) the code never settled at 0.5 mA:

| Corner | Code span | VOUT over the record | PSR at 1 MHz | Step from this state |
|---|---|---|---|---|
| tt | 1 | 1.298 to 1.401 V | -17.1 dB | 1.149 V |
| ss_cold | 2 | 1.273 to 1.397 V | -4.2 dB | 1.206 V |
| ff_hot | 1 | 1.325 to 1.452 V | -15.9 dB | 1.175 V |

The loop-running PSR bench and the old load-step bench both start at their load from the operating point, where code 0 happens to stay still, so neither saw it.

### Cause

The deck was rerun alone in ngspice at each corner with VG, VINT, VHP, SG, the flags and the code written out. At tt, when reset is released, VINT falls from 1.33 to 0.99 V within 15 ns, VHP follows it to about 0.87 V, and VOUT rises to 1.61 V. M0 goes to its floor, and VOUT then falls through VLO with BOTTOM still asserted, so LOW adds the first segment at 2.58 us. Why VINT falls is not measured. By guess it is the VINT clamp's pair, which switches on with RST_N and sinks from VINT until its mirrors settle.

From then on the code cycles every 230 ns. The add lifts VINT by 0.2 V and VOUT past VHI, and HIGH with BOTTOM takes the segment back 50 to 70 ns later. VG is then at 1.20 to 1.29 V against 1.045 V at 0.5 mA, so M0 is nearly off, and VOUT falls to 1.28 to 1.30 V. LOW is asserted when the 16-cycle hold-off ends, and the window adds again. At ss_cold the cycle runs through codes 0, 1, 2, 1 and 0. The segment taken back is larger than the load (about 1.5 mA at tt), and M0 at code 0 and light load takes 0.4 us or more to climb back from its floor. In the scratch run with the short floor clamp mirror (below), VHP sat about 20 mV above VREF while VINT recovered, against about 22 mV of error at VFB, and VG moved only 30 mV in 300 ns, so the VHP input holds M0 back.

### Candidates

Each candidate was a scratch copy of the deck and netlists above, rerun in ngspice. Figures are the code span over the ripple record at tt, ss_cold and ff_hot.

| Case | Span | PSR at 1 MHz (dB) | Notes |
|---|---|---|---|
| Rint 100 kOhm, so that VINT reaches VOUT at code 0 | 1, 2, 0 | -18.3, -1.4, -19.4 | VINT still fell to 1.03 V at reset release |
| no window add while BOTTOM is asserted | 1, 2, - | -19.4, -6.3, - | BOTTOM clears 150 to 200 ns after the take-back, long before VOUT is back |
| floor clamp mirror at l = 0.15 um (XNDF 0.42 um, XPDF 42 um), about 16 times less gate on XF | 1, 2, 1 | -20.4, -16.0, -14.9 | after each take-back VG stayed within 45 mV of its 0.5 mA point, but VOUT still fell through VLO |
| high-pass corner raised four times for 16 cycles after each move (ideal switch on MOVED), with and without that clamp | 1, 2, - | -13.5 to -15.3, -3.5, - | by guess, the corner is back down long before M0 has climbed |
| add hold-off of 64 cycles after every remove with BOTTOM | 0, 0, 0 | -30.7, -26.0, -31.1 | settled here, but the function bench at ss_cold still moved at 0.5 mA, and the return after the fast release fell to 0.740 V at ss_cold |
| as above, with the short floor clamp mirror | 0, 0, 0 | -26.7, -26.0, -31.3 | step 1.305, 1.314 and 1.246 V |

The 64-cycle form was built and run through `signoff sim` on the load-step, function, regulation, light-step and PSR benches. Two things failed. In the function bench at ss_cold, VOUT rang about its settled point with a period of about 400 ns after each take-back, and LOW came back 650 ns after it, so the code still moved at 0.5 mA (span 1). In the return, the release's own removals all came with BOTTOM, so every add waited for CEIL while the load rose, and VOUT fell to 0.740 V at ss_cold.

### Fix

The shifter now tells a take-back from other removals. A remove that comes inside an add's hold-off, which only HIGH with BOTTOM can force, is a take-back, and adds then wait TAKEBACK_HOLDOFF cycles (128, 1.28 us) unless LOW comes with CEIL. Removes that follow a take-back do not cut the wait short. The removals of a release follow removals, not adds, so they keep the 16-cycle hold-off and the return is not held back. At ss_cold, scratch runs of the load-step and function decks gave the same figures with 96 and 128 cycles, and 128 is kept for the ring there.

In the load-step deck rerun alone with its waveforms written out, the code settles after one take-back at tt and ff_hot and two at ss_cold, by 2.73 us at the latest, and then holds still at 0.5 mA. VOUT dips to 1.256 V at tt and 1.214 V at ss_cold once while it settles, and the peak after reset release (1.61 V at tt in this deck) is unchanged. The table below is from `signoff sim` of 3745878 (schematic), and the clean-clone CI run of 3745878 (`bash .ci/run`, 26 min 47 s and 194 CPU minutes on 8 cores) gave the same figures. The shifter tests in `tests/test_shifter_cosim.py` cover the take-back, the removes after it and the LOW with CEIL override.

| Row | tt | ss_cold | ff_hot |
|---|---|---|---|
| code span at 0.5 mA after power-up | 0 | 0 | 0 |
| VOUT over that record | 1.347 to 1.352 V | 1.347 to 1.348 V | 1.351 to 1.352 V |
| loop-running PSR at 1 MHz there | -30.7 dB | -25.9 dB | -31.1 dB |
| load step from that state | 1.308 V | 1.317 V | 1.179 V |
| load return | 1.278 V | 1.170 V | 1.258 V |
| release code span, VOUT | 0, 1.346 to 1.352 V | 0, 1.351 V | 0, 1.350 to 1.352 V |
| function, code span at 0.5, 5 and 10 mA | 0, 2, 0 | 0, 0, 0 | 0, 0, 0 |

The step at ff_hot is unchanged because its minimum comes 90 ns after the take-back, before any hold-off matters. The fast floor clamp mirror lifted it to 1.246 V with the 64-cycle form, and it is left for the core's next drawing, since it changes the drawn core. The peak after reset release and the VINT fall behind it are left too; the power-up row's bench (`function`) is unchanged at 1.492 V at tt.

The function plot at tt (doc/function_tt.png, `scripts/plot_function.py` on 3745878, schematic) was redrawn. The code holds at 0 through the 0.5 mA load after one take-back at about 3.5 us. At 5 mA it settles at 2, runs up to 5 and back at about 8.3 us, and from about 10.9 us moves between 0 and 1 until the 10 mA step, where it settles at 5. Why the code leaves 2 at 5 mA is not measured.

## Rejection after a load step

The `load_step` bench now ends with one more step. After the 8 us hold at 0.5 mA that follows the second release, with the code still at 0, the load steps to 10 mA with a 1 us edge and stays there, and 10 mV of 1 MHz ripple runs on the supply from 1 us after the edge. Project rows hold the loop-running rejection and the code span over the last two ripple periods, 2 to 4 us after the edge. The earlier parts of the bench are unchanged, and their figures on the netlists of 500085b match the clean-clone CI run of 3745878. On those netlists (`signoff sim signoff/lynx_rail.toml load_step --corner C`, schematic, and the clean-clone CI run of 1f2431b with the same figures) the rejection fails at every corner:

| Corner | PSR at 1 MHz, 2 to 4 us after the step | Code span | Code |
|---|---|---|---|
| tt | -14.1 dB | 0 | 6 |
| ss_cold | -8.9 dB | 0 | 13 |
| ff_hot | -13.5 dB | 1 | 1 and 2 |

The loop-running PSR bench starts at 10 mA from the operating point, where the servo is already at its level, so it never saw this.

### Cause

A scratch copy of the deck started from the operating point at 0.5 mA, stepped the load over 1.5 to 2.5 us and ran the ripple from 3.5 us, with VINT, SG, VG, VHP and the code written out. At ss_cold VINT stood at 1.59 V (VDD 1.615 V, VOUT 1.35 V) from 0.5 us after the edge and was still at 1.54 V 4 us after it, while SG rose from 0.58 to 0.73 V at 0.03 to 0.04 V/us. The rejection over the record was -6.6 dB there, -18.5 dB at tt and -17.0 dB at ff_hot. An operating point of the same deck gives the integrator's tail as 1.23 uA at ss_cold (the replica's bias is 7.4 uA there), so at most 0.056 V/us into its 20 pF. By analysis the measured slope is lower still because 0.24 V across the long, narrow LVT pair does not steer the whole tail. From power-up SG sits at 0.21 V before the step, further from the 0.8 V that the sink needs at 10 mA. While VINT is near the supply the copies have almost no drop across them and the replica's signal is lost.

### Budget

The same scratch deck measured what the servo needs. An ideal current into SG, rising from zero at 60 mV of VINT over VOUT to its full value at 160 mV, gave:

| Case | tt | ss_cold | ff_hot |
|---|---|---|---|
| landed circuit | -18.5 dB | -6.6 dB | -17.0 dB |
| 5 uA into SG | | -38.1 dB | |
| 20 uA into SG | -29.1 dB | -35.6 dB | -33.1 dB |
| a 5 mS sink above VOUT plus 40 mV, a twentieth of it into SG | | -33.1 dB | |
| the integrator's tail five times wider, in transistors | | -5.9 dB | |

With 20 uA the code settled before the edge ended at ss_cold and VINT came within 60 mV of VOUT 0.25 us after it. The wider tail raised the slew only to about 0.045 V/us, so a few to 20 uA are needed only while VINT stands well above VOUT.

### Attempts

Each attempt changed only the servo in `circuits/replica.spice` and ran `signoff sim signoff/lynx_rail.toml BENCH --corner C` on the schematic. None is built.

1. A one-sided boost. An NMOS pair (w 1 um, l 1 um) compares VINT with VOUT, and the excess of the VINT side's current over three quarters of the tail is mirrored 20 times into the integrator's PMOS diode, so it charges SG through the integrator's own mirror. In a DC sweep of its first form it gives 1 uA at 70 mV at every corner. A first form drove SG from an LVT PMOS of its own, which leaked 69 nA at ff_hot and moved VINT less VOUT at 10 mA from -27.8 to -41.3 mV (`replica_dc`). Through the integrator's mirror the offset is back within 0.2 mV, but widening that mirror to 4 um, so that it passes more current, cost 7 mV of the same offset, so it stayed at 1 um. The worst phase margin fell by 0.2 to 0.4 degrees (`loop_gain`) and the quiescent current rose from 309.4 to 313.7 uA. The step's rejection was -28.0 dB at tt, -18.6 dB at ss_cold and -30.8 dB at ff_hot, but the return after the fast release fell to 1.152 V at tt and 1.222 V at ff_hot (1.226 V at ss_cold).
2. The same pair with a second copy on the VOUT side, which lowers SG through a 20 times NMOS once VINT stands about 60 mV below VOUT. The rejection was -34.9, -17.1 and -39.1 dB, and the return 1.182, 1.167 and 1.274 V at tt, ss_cold and ff_hot. In `function` the code at 5 mA moved by one at ss_cold (still before), and the quiescent current was 315.4 uA.
3. As 2 with a five-unit tail, raising SG from about 20 mV above VOUT and lowering it from about 80 mV below. The rejection was -36.4, -17.3 and -39.8 dB, the return 1.083, 1.147 and 1.263 V, and the code span in `function` 0 at every corner.

Why the return fails was read on the waveforms of attempt 1 in an earlier form of the bench, which held 10 mA for 4 us before the fast release. At tt the servo had caught up by the release (SG at 0.79 V), so the sink pulled VINT down to 0.24 V. When the load came back, VINT rose 0.56 V in 0.1 us, VHP followed it, VG went to 1.66 V with M0 off, and VOUT fell to 1.148 V. The landed circuit meets that row only because its servo has not caught up 1 us after the step, when the release comes. On the landed netlists that earlier bench form gave 1.184 V at tt and 1.207 V at ff_hot.

At ss_cold the rejection stays near -17 dB even once the replica is back on its operating point. In attempt 3's waveforms VINT is within 3 mV of VOUT and the code holds at 9 through the record, yet VINT carries 4.1 mV peak to peak of ripple, against 15.7 mV in attempt 1's run from the operating point, where VINT stood 12 mV above VOUT and the rejection was -35.5 dB. Why the replica's signal is four times smaller there is not measured.

Seen in these runs and not looked into: with attempts 2 and 3 the peak after the 1 us release in `function` fell from 1.45 to 1.58 V to 1.39 to 1.42 V, and the code at 5 mA at tt held still with the first form of attempt 1 and with attempts 2 and 3.

## Frozen rejection at fast, hot and low supply

`signoff/lynx_core.toml` now has a fourth corner, ff_hot_low_supply (ff, 85 C, 1.62 V, resistors and capacitors low), the crossing of doc/crossings.md that pairs fast devices with the low supply. Both rows of the drawn core run there. On the merged extraction of the netlists of 1f34d31 (`signoff sim signoff/lynx_core.toml psr_frozen --corner ff_hot_low_supply`) the frozen PSR at 1 MHz misses at 10 mA. The schematic columns run the same bench with `--schematic`, which drops the estimated wire loads, and `signoff/lynx_rail.toml psr_frozen` at ff_hot with `--at vdd=1.62`, which keeps them:

| Code at 10 mA | Extracted | Core schematic | Schematic with wire estimates |
|---|---|---|---|
| 4 | -24.30 dB | out of range (CEIL high) | out of range (CEIL high) |
| 5 | -25.07 dB | -26.94 dB | -26.64 dB |
| 6 | -25.90 dB | -27.91 dB | -27.57 dB |
| 7 | -26.63 dB | -28.64 dB | -28.24 dB |
| 8 | -26.42 dB | -28.39 dB | -27.98 dB |

At 0.5 mA the extracted core gives -26.77 dB (code 0), and the phase margin there is 47.1 deg at worst (50 pF, 0.5 mA), so only the 10 mA rejection misses. The 10 MHz stretch figure is -12.7 dB.

### Cause

These were measured in scratch copies of the run folders (operating point and AC at each code):

- M0 runs at the edge of saturation. On the core schematic at code 5 it carries 3.89 mA with 0.265 V across it against a vdsat of 0.257 V, so its gm/gds is 3.4. At code 4 it carries 4.8 mA below its vdsat (0.282 V). CEIL stays low at code 5, although its trip stands for 3.4 mA of M0 at tt. On the first cut the remove-budget bench put the trip at 4.83 mA of M0 at this crossing, where the bias is high (crossings note). That bench was not rerun.
- Here the VINT path adds to the ripple. With the high-pass capacitor disconnected the extracted core gives -30.6 dB at code 4 and -27.5 dB at code 8, and the core schematic -31.9 dB at code 5. At code 5 VINT carries 0.081 of the supply ripple on the extracted core, against 0.061 on the core schematic.
- The drawing costs about 2 dB at every code. Removing every extracted capacitor brings code 4 to -25.02 dB, and VG's 1.12 pF of wiring alone accounts for 0.58 dB of that. The remaining 1.1 dB (code 5, -25.83 dB without capacitors against -26.94 dB) comes with the drawn devices, each finger its own transistor. At the same gate voltage the drawn M0 passes 2 % more current than the schematic's 200-finger device. CEIL is low at code 4 on the extracted core (0.774 V on VG) and high on the schematic.

### Attempts

None is built. Attempts 1 and 2 ran in scratch copies of the extracted decks of this corner, of the locked corners, and of the loop-gain bench.

1. A fifth more load share in the amplifier (XLV 2.4 um wide, from 2 um) gave -24.63 dB at code 4 and cost the margin at ff_hot, 50 pF, 10 mA, from 32.1 to 30.0 deg.
2. Compensation of 3.2 pF (XCC 40 x 40 um, from 50 x 50 um) gave -25.14 dB, but the same margin fell to 26.3 deg, which worsens that listed miss by more than a tenth.
3. The VINT high-pass corner raised from about 2 to about 3.3 MHz (XRHP 10 um long, from 16.5 um). This was carried through the drawing (DRC and LVS pass) and run whole in a scratch clone of 1f34d31 (`signoff run` on both configurations). The extracted core gave -25.19 dB at code 4 here. Every extracted margin rose, by 2.9 deg at the worst point (35.0 deg), and the frozen PSR at the locked corners fell by 1 to 2 dB but stayed met (-28.1 dB at worst, extracted). On the schematic the loop-running PSR at tt and 10 mA improved from -25.9 to -26.9 dB, code_still and step_code_still were met at every corner, the load step at ff_hot rose from 1.179 to 1.216 V, and the rejection after a step improved to -15.4 to -19.3 dB (from -8.9 to -14.1 dB). But the return after the fast release fell from 1.258 V (met) to 1.153 V at ff_hot and from 1.170 to 1.151 V at ss_cold, and the power-up peak at ff_hot rose from 1.446 V (met) to 1.455 V (it fell to 1.474 V at tt and 1.402 V at ss_cold), so it is left out.

Extracted rejection and margin trade against each other through the compensation, the load share and the high-pass corner. The drawing's 2 dB and M0's saturation at this crossing are what a redrawn core and M0's ceiling must settle.

## Quiescent current with the shifter on cells

The macro's only supply is VDD, so the shifter's standard cells draw from it. The d_cosim model draws nothing, so the quiescent bench now runs the shifter on sky130_fd_sc_hd instead. `scripts/gen_shifter_cells.py` maps rtl/ onto the kit's cells with Yosys (tt liberty, the flow's DONT_USE cells left out) and writes circuits/shifter_cells.spice, and the bench includes it with the kit's cell netlists. Every other bench keeps the co-simulation (circuits/shifter_cosim.spice), which has the same ports.

A scratch deck of the cells alone (1.8 V, 27 C, 100 MHz clock through 50 Ohm, 35 fF on each output, reset for the first 20 ns, average from 1 to 3 us) measured:

| RTL | Cells | Flip-flops | Idle current | LOW held high for 1 us |
|---|---|---|---|---|
| without a clock gate | 153 | 38 | 37.8 uA | 61.9 uA |
| with the clock gate | 170 | 38 and one latch | 0.73 uA | 63.1 uA |

Without the gate the flip-flops' clock pins take almost all of it. A scratch copy of the quiescent bench with the ungated cells gave 353.0 uA against the 320 uA limit.

### Fix

A latch clock gate (rtl/lynx_clock_gate.sv, a latch open while the clock is low, and an AND) feeds both register blocks of the shifter. It opens when a move is due or when the hold-off, pace, stride or moved counter runs, or MOVED is high, which are the only cycles in which a register changes. An Icarus run of the gated and ungated RTL side by side over 250,000 random cycles (fixed seed, with idle runs and resets) gave no mismatch in the code or MOVED, with the gate closed on 77 % of the edges, and the co-simulation tests pass. On the cells the gate closes again once the code is full, although LOW is still high.

### Quiescent bench

The operating point leaves the flip-flops in any state, so the bench clears them with a 1 ns reset pulse. Holding reset for the first 20 ns tied VINT to VOUT long enough that VOUT was still 2.9 mV high over the 1 to 3 us average, and the current read 319.1 uA. With the 1 ns pulse the co-simulated shifter gives 309.4 uA, the same as with no reset, and the cells give 312.2 uA (`signoff sim signoff/lynx_rail.toml quiescent --corner tt` on the netlists of 9b97d83), so the shifter adds about 2.9 uA in the regulator. Why that is more than the 0.73 uA of the cells alone was not measured. In the regulator the clock buffer drives the gate's latch and AND, and the inputs come from the comparators' latches and the clamp flags rather than ideal sources. The figure has no wiring of the shifter, which is not laid out. The run took 794 s of CPU against 202 s with the co-simulation, because the cells add 1,915 transistors.
