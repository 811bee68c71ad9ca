# Design notes

Each entry is a failure met while building the first cut, with its cause and the fix. Figures come from schematic simulations at tt unless the entry says otherwise.

## Clamp copies ran at twice their ratio

The ceiling clamp engaged with M0 at 1.8 mA instead of 4 mA, and the loop gain at 1 kHz fell to 2 dB. The 1:200 copies of M0 sat with about 1.2 V across them while M0 has 0.45 V, and at L = 0.15 um the drain-induced barrier lowering doubled their current. Each copy now sits under a PMOS cascode whose gate is a diode-connected PMOS hung from VOUT, so the copy's drain is held near VOUT. The loop gain at 1 kHz rose to 43 dB.

## VINT servo could not reach VOUT

With 10 um of sink, VINT stayed at 1.47 V against 1.34 V at VOUT with the integrator at its top rail. The sink now has 60 um, with a diode-connected NMOS under it so that the integrator's lowest output (about 0.9 V, set by the NMOS pair's tail) still turns it off.

## Kit multipliers

The kit's `mult` parameter on a transistor or a MIM capacitor scales only the mismatch term, not the current or the capacitance. Wide devices use `nf`, and repeated capacitor plates are separate instances.

## Whole-circuit transient speed

The first whole-circuit run took 68 s of CPU for each microsecond at tt: 4,500 equations, 54 time points a clock cycle and the XSPICE bridges forcing a truncation tolerance of 1. KLU and an XSPICE truncation tolerance of 7 (`klu xtrtol=7` in the sign-off options) bring it to 37 s a microsecond. Most of the remaining time is device evaluation, and the divider's static decoder holds about half of the transistors.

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
