Lynx-rail design review
=======================

The plan was broken on concrete cases before any circuit was drawn, and again in a
second pass over the plan and the specification. Each row below is a case that held,
its severity, what the design does about it and the run that covers it. A run named
in the last column is a bench of ``signoff/lynx_rail.toml`` unless it says otherwise.
Rows whose cover is not built yet stand in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A single fixed replica (one segment copy with its triode copy always on) cannot
       hold the ratio of the reference paper's condition (10) at every code, so the
       residual ripple term of its equation (12) leaves -3 to -11 dB at 1 MHz.
     - breaks the PSR rows and the model agreement
     - The replica is sliced with the code. An always-on copy of M0 and one M4/M5/M6
       slice for each segment at the same 1:25 ratio, gated by the same D[k].
     - ``psr`` at 0.5 and 10 mA
   * - R2
     - Without a ceiling M0 runs into triode at ss_cold and to 15 mA at ff_hot, so the
       code stays at 0 at 10 mA and the margin collapses at 50 pF.
     - breaks PSR at 10 mA and the phase margin
     - ``vg_clamp`` limits M0 with a 1:200 copy of M0 under a cascode biased from
       VOUT, so the copy sees M0's own drop.
     - ``loop_gain`` at 10 mA; ``function``
   * - R3
     - With M0 clamped, VOUT must still drift 20 mV before a comparator fires, and in
       that band the loop gain is zero.
     - breaks PSR at 10 mA
     - CEIL and FLOOR are requests to the shifter, which adds or removes a segment
       as soon as M0 reaches either end of its range.
     - ``function``; shifter co-simulation test (pytest)
   * - R4
     - VINT follows M0's current, so the replica leaves saturation above about
       2.7 mA and the internal gain collapses.
     - breaks the phase margin at ss_cold
     - A slow NMOS sink holds VINT's DC level (at VOUT, see case S1).
     - ``loop_gain`` at every in-range code
   * - R5
     - The internal gain follows M0's transconductance, so the crossover can reach
       70 MHz and the margin falls to 22 degrees.
     - breaks the phase margin
     - The amplifier's unity gain is set for M0 at its ceiling, and the non-dominant
       poles (VINT, V1, VFB) are kept high.
     - ``loop_gain`` prints the margin at every in-range code
   * - R6
     - At 0.5 mA and code 0, M0 passes supply ripple through its gm unless VG follows
       VDD.
     - breaks PSR at 0.5 mA
     - The compensation capacitor and the gain stage's PMOS return to VDD.
     - ``psr`` at 0.5 mA
   * - R7
     - A divider of 40 units gives 38 mV a step instead of 5 mV.
     - breaks the trim row and the window
     - 304 equal res_high_po units, VFB at unit 254 + code, window taps four units
       either side, 2 pF on each window tap behind 190 kOhm.
     - ``trim``; a DC run of the divider schematic alone at tt, ss_cold and ff_hot (taps within
       3 uV of the ideal ratio at codes 0, 16 and 31), not kept as a bench
   * - R8
     - A five-deep gate tree on the VFB tap puts a pole inside the crossover at
       ss_cold.
     - can break the phase margin at ss_cold
     - One decoded level of transmission gates at first. The divider now trims by series
       groups at the string's ends, so VFB sits on a fixed node with no switch, and 0.4 pF
       from VOUT to VFB makes the tap follow VOUT by capacitive division above the string's
       corner.
     - ``loop_gain`` at ss_cold
   * - R9
     - Start-up settles from above, so a separate DC search finds another code than
       the running loop does.
     - frozen PSR measured at the wrong code
     - The frozen figures come from the same run as the loop-running figure, after
       FREEZE is asserted on the settled code.
     - ``psr``
   * - R10
     - Whole-circuit transients long enough to settle would take CI past an hour.
     - misses the CI time target
     - One ``psr`` run gives all three PSR figures. Benches other than ``function``
       start from the operating point at light load, where code 0 is the settled
       code. Each transient bench prints its CPU time.
     - CPU time printed by each transient bench

Second review
-------------

These cases came from reading the plan, with nothing simulated. S1, S2 and S5 were then
run on the schematic as rows of the project's own configuration, and S3 on the shifter
alone. S4 was covered later by the frozen-code PSR at every in-range code, and the plan's
0.8 mA option of S5 was built after the fourth review (X1).

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With VINT servoed to about 1.0 V, M5 sees 0.62 V where M2 sees 0.27 V at
       ss_cold and 1.62 V, so the triode copy no longer matches and the ripple
       cancellation fails at 10 mA.
     - breaks PSR at 10 mA, ss_cold
     - The servo compares VINT with VOUT, so M4 to M6 see the drop of the devices
       they copy.
     - project row ``replica_drop_match`` (``loop_gain`` prints VINT minus VOUT at every
       in-range code at 10 mA)
   * - S2
     - At ff_hot and light load a small fast step trips LOW, one segment adds more
       than the load, and HIGH is ignored during the hold-off, so VOUT heads for VDD.
     - VOUT far above its window
     - HIGH together with the floor flag overrides the hold-off in the shifter, and a
       window request wins over the opposite clamp flag. Since the fourth review the
       override takes BOTTOM, the flag at the floor clamp (X4).
     - shifter co-simulation test (pytest); project row ``light_step_vout_max``
       (``regulation`` steps 0.5 to 1 mA in 10 ns at every corner)
   * - S3
     - A load that returns just after its release finds adds blocked by the hold-off,
       and VOUT collapses before the ceiling is passed by much.
     - breaks the load-step row in a sequence the bench did not run
     - LOW together with CEIL overrides the hold-off in the shifter.
     - shifter co-simulation test (pytest); project row ``load_return_vout_min``
       (``load_step`` at every corner, C3)
   * - S4
     - Several codes are stable at one load, and the PSR bench measures only the one
       that the loop settles at, where the gain may be highest.
     - PSR row passed on the best code only
     - The frozen PSR is taken by AC at every code that keeps M0 between its flags, and
       the worst is reported.
     - ``psr`` prints every in-range code's figure and the worst
   * - S5
     - Raising the remove request to 0.8 mA of M0 makes the code toggle at ff_hot
       when the ceiling less one segment falls under it.
     - endless code toggling
     - The first cut kept the remove request at the floor flag near 0.3 mA. The fourth
       review raised it for codes of 1 and above (X1), with the budget below.
     - project row ``remove_budget``: the ceiling trip less one segment less 1.125 times
       the FLOOR trip, at least 0.3 mA, from DC sweeps at every corner

Third review
------------

The third review ran the first cut across corners and found the cases below. A second
core revision answered most of them on the schematic and was then set aside, because its
amplifier lost the VFB-only loop's margin and the regulator limit-cycled at ff_hot (design
notes, "Second core revision, set aside"). The netlists are still the first cut's, so
the fixes in the table are the plan for the next revision. The rows that judge each case
are built and run on the first cut, and every one that misses stands in ``signoff/pending``
with its figure.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - At 10 mA and the worst in-range code the frozen PSR at 1 MHz is -1.9 dB. The
       amplifier's loop gain at 1 MHz is about 20 times short, and the 2 MHz high-pass
       costs about 7 dB.
     - breaks the PSR rows
     - Amplifier modules joining with the segment groups, and the high-pass at 0.3 MHz
       with a fast corner after each move. Tried in the second revision (-17 to -20 dB at
       10 mA on its schematic) and in a third attempt that limit-cycled at ff_hot (design
       notes, "Third attempt at the replica loop in transients"), not in the netlists.
       The rows stay open after three attempts. A fourth, a cascoded amplifier with a
       class-AB VFB tail, gave -6.2 dB at tt and -1.3 dB at ss_cold at 10 mA and broke the
       500 pF light step, so it was set aside (design notes, "Class-AB amplifier, fourth
       attempt").
     - ``psr`` and ``psr_frozen`` at every in-range frozen code (AC), ``loop_gain``
   * - W1
     - At ff_hot the analog point sits above the window, HIGH stays asserted and the code
       cycles.
     - breaks function_corners and the loop-running PSR
     - DC gain of 60 dB or more and offsets of 3 mV or less at VFB, window kept on VREF.
       The fourth amplifier attempt reached 61.5 to 63.6 dB and 5.5 mV, cleared the flags
       at every corner and was set aside for the 500 pF light step (design notes).
     - project rows ``window_flags_settled`` at every corner and
       ``window_flags_settled_mismatch`` over 10 samples at tt (``window_margin``)
   * - W2
     - A fast 0.5 to 1 mA step into 50 pF at ff_hot adds a segment that M0 cannot absorb.
     - VOUT far above its window
     - Graded first segments (V4).
     - project row ``light_step_vout_max_50p`` at every corner (``light_step``)
   * - W3
     - VINT less VOUT reaches -34 mV at 10 mA and about -60 mV at 5 mA at ff_hot, where no
       row looked.
     - PSR residual grows
     - A two-sided servo that reaches the sink with headroom. One with a fixed PMOS
       source and an integrator on the sink met both offset rows, but with VINT at VOUT
       the margin over mismatch samples fell to 44.5 degrees and the 500 pF light step at
       ff_hot rose to 1.463 V, so it was set aside (design notes).
     - project rows ``replica_offset_settled`` at 0.5, 5 and 10 mA at every corner and
       ``replica_offset_settled_mismatch`` over 10 samples (``replica_dc``), missed and
       listed in ``signoff/pending``
   * - V1
     - Within one module count the replica gain moves 2 to 5 times with M0's place, and
       the margin must hold at the highest and lowest in-range code of each count.
     - breaks the phase margin or the PSR margin
     - Modules with a lead-lag pair near 1 MHz, judged at every in-range code.
     - ``loop_gain`` at every in-range code, 50 pF to 2 nF; project row
       ``enhancer_phase_margin_mismatch`` over 10 samples
   * - V2
     - A window referenced to a low-passed VFB starts at 0 V and blocks the CEIL add after
       power-up.
     - breaks the function rows
     - Dropped. The window stays on VREF.
     - ``function`` from the all-zero state
   * - V3
     - The servo's ramp reaches VOUT through the high-pass, and a switch across the
       high-pass resistor loads Rint above the corner.
     - breaks load_step and the phase margin
     - High-pass driven from a follower on VINT, slew-limited servo. In the second
       revision, holding the high-pass during MOVED left the VFB-only loop unstable. The
       third attempt showed that a nanoamp servo leaves VINT near the supply after every
       load change, and a 0.1 V/us servo needs the high-pass at 1 MHz.
     - ``load_step``; project row ``replica_offset_settled``
   * - V4
     - At code 0 the window trips for tens of microamps, and at ff_hot one segment leaves
       1.45 mA of surplus.
     - breaks the light-step bound at 50 pF
     - First four segments about 0.3 mA at ff_hot, the others widened.
     - project row ``light_step_vout_max_50p``
   * - V5
     - Whole-circuit transients take 12 to 14 CPU minutes, and CI 30 minutes on 8 cores.
     - misses the CI time target
     - Presets from an operating point, 50 pF and 2 nF on ``loop_gain``, at most 16
       whole-circuit transients of 5 CPU minutes.
     - ``cpu_s`` printed by each transient bench; CI wall time
   * - C1
     - The settled code hunts for 2 to 4 us after each load change and toggles between 0
       and 1 at 5 mA.
     - PSR measured on a moving code
     - A project row: the code span over the last 2 us of each settled load is zero at
       every corner.
     - project row ``code_still`` (``function``), missed and listed in ``signoff/pending``
   * - C2
     - From the all-zero state VOUT reaches 1.63 V at tt before the loop takes hold.
     - stresses the receiver's front end
     - A project row: VOUT at most 1.45 V from power-up at every corner. The second
       revision turned the floor clamp on only with a segment on.
     - project row ``powerup_vout_max`` (``function``), missed and listed in
       ``signoff/pending``
   * - C3
     - The whole-circuit load step right after a release (S3) is not run.
     - breaks the load-step row in a sequence the bench did not run
     - A load-return case at every corner. After the 0.5 to 10 mA step the load is
       released to 0.5 mA, and it returns to 10 mA with a 1 us edge from the moment the
       release takes the code to 0, while that removal's hold-off still runs.
     - project row ``load_return_vout_min`` (``load_step``), missed and listed in
       ``signoff/pending``
   * - C4
     - Simulator output was committed, tests named the kit's path, and the regulation and
       plot scripts borrowed the ngspice runner from the trim program.
     - house
     - The output file is gone and ignored, tests take the kit from ``$PDK_ROOT``, and
       ``scripts/ngspice_run.py`` holds the runner and the kit lookup. ``lynx_core`` holds
       exactly the drawn core, with the amplifier inside and the bias and divider in
       ``lynx_rail``.
     - ``tests/test_ngspice_run.py`` (pytest)

Fourth review
-------------

The landed circuit was measured with the amplifier alone replaced by a behavioural
transconductor in a scratch copy (D1 to D4), the second revision of the plan was read
against the specification (X1 to X5), and the house and CI were read (H1 to H3, C1).
The amplifier, its load copy, the split floor flags and the house repairs below answer
them. Figures are schematic unless marked, from ``signoff sim`` of the bench named, and
the design notes ("Load-scaled amplifier" and the sections after it) hold the tables.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Frozen PSR at 1 MHz and 10 mA is -1.9 dB with the first cut's 79 uS into VG. A
       stand-in of 0.3 mS + 0.12 mS per mA, 10 MOhm and one 300 MHz pole gives -29.0 dB
       at worst.
     - breaks the PSR rows
     - Folded-cascode amplifier whose tails follow the load copy: gm within -18 and +18 %
       of the stand-in's from 0.5 to 10 mA, at most 13.7 degrees of excess phase at
       80 MHz. Worst frozen PSR -31.3 dB (ss_cold, 5 mA), loop running -31.3 dB.
     - ``psr`` and ``psr_frozen`` rows; project rows ``amplifier_dc_gain`` and
       ``amplifier_excess_phase`` (``error_amp``)
   * - D2
     - With M0 near a 0.24 mA flag at a high code every M1 follows it down, and the
       stand-in still gives -19.1 dB at ss_cold and 2 mA.
     - breaks the frozen PSR between the rows' loads
     - FLOOR raised for codes of 1 and above (X1).
     - ``psr_frozen`` at 0.5, 2, 5 and 10 mA (design notes); ``remove_budget``
   * - D3
     - Without the replica's M0 copy the margin at code 0 falls to 2 to 11 degrees.
     - would break the margin
     - M4.0 stays (renamed xm4_0, H3).
     - ``loop_gain``
   * - D4
     - A high-pass of 0.5 pF and 160 kOhm, as a follower would need, loses 2 to 19
       degrees.
     - would break the margin
     - The first cut's high-pass (5 pF, 16 kOhm) stays, with no follower.
     - ``loop_gain``
   * - X1
     - A bias-referenced flag spreads about two to one over the corners, so a flag sized
       for 0.8 mA at tt trips near 0.43 mA at ss_cold.
     - thin PSR margin at ss_cold
     - FLOOR is a 1:200 M0 copy against a 6 um sink, gated off at code 0 by D1: 0.94,
       1.23 and 1.75 mA at ss_cold, tt and ff_hot, and a remove margin of 0.44 mA at
       worst (ff_hot). The plan's 7.5 um sink left about -0.1 mA at ff_hot.
     - project row ``remove_budget`` (at least 0.3 mA)
   * - X2
     - The stand-in's 49.6 degrees leave nothing for the amplifier's own poles or the
       drawn VINT.
     - breaks the margin on the drawn core
     - The folded cascode keeps its inner nodes near 1 GHz; 53.1 degrees at worst on
       the schematic. The drawn core, with the new blocks placed by the old script,
       gives 30.6 degrees (extracted, ff_hot, 50 pF, 10 mA), so the core must be drawn
       again.
     - ``loop_gain`` in both configurations; the extracted miss stands in
       ``signoff/pending``
   * - X3
     - A bias copied from the servo's sink is zero at light load and lags a release by
       microseconds.
     - breaks the margin after a release
     - ``load_copy``: a VG-gated M0 copy split into M1 shares and D-gated M2 copies
       under self-biased cascodes held at VOUT, within -2.2 to +3.2 % of the pass
       current over 100, settling within 16 ns.
     - project row ``load_copy_error``; project rows ``release_code_still``,
       ``release_vout_min`` and ``release_vout_max`` (``load_step``), missed and listed
   * - X4
     - HIGH with a raised FLOOR would open the reversal hold-off while M0 still has
       0.6 mA to give.
     - breaks load_step
     - A separate BOTTOM flag at the 0.2 mA floor clamp takes the override.
     - shifter co-simulation tests (pytest)
   * - X5
     - The amplifier's output legs at 0.5 mA risk the quiescent row.
     - breaks quiescent_current
     - 127.8 uA at 0.5 mA (tt), and the regulator draws 294.2 uA.
     - project row ``amplifier_current``; ``quiescent``
   * - H1
     - The frozen-code setup is copied into five benches.
     - house
     - ``benches/frozen_core.inc`` holds the netlist part, and ``frozen_codes.inc`` and
       ``frozen_codes_end.inc`` open and close the loop over codes around each bench's
       own measurement. Every figure at tt came out the same before and after, except
       the comparator levels that ``window_margin`` samples, which moved in the third
       digit and are only compared with half the supply.
     - every frozen-code bench
   * - H2
     - ``{name}`` meant text filled by Python in the templates and an ngspice parameter
       in the decks.
     - house
     - The templates take ``@name@``, named in each template's header comment.
     - ``tests/test_psr_bench.py``, ``tests/test_lynx_trim.py`` (pytest)
   * - H3
     - Two devices named xm4 in the replica.
     - house
     - The M0 copy is xm4_0.
     - ``make layout``
   * - C1
     - CI took 309 CPU minutes at its worst.
     - misses the CI time target
     - The new blocks first took CI to 349 CPU minutes. The divider's static decoder,
       about two thirds of the transistors, gave way to series trim groups, the
       frozen-code loop stops at the first code above FLOOR, the loop-running PSR starts
       its ripple at 3 us and the remove budget reads its trips on coarse and fine
       sweeps. The clean-clone CI run of cb42f73 took 187 CPU minutes (25 min 38 s on 8
       cores). The 5-minute budget of each whole-circuit transient is still missed
       (``signoff/pending``, cpu_budget).
     - CI wall and CPU time

Load-step review
----------------

The fourth review's load-step runs (T0 to T8 with a behavioural amplifier, V1 to V5 with
candidate replica and shifter changes) found that no balance of the amplifier's two
inputs meets the step at both ends of the corners, and that the replica's answer to a
code move and to a load ramp has to change. The cases below were then measured on the
landed transistors in scratch copies, and the fixes are built. Figures are schematic,
from the runs that the design notes ("Load step with the rejecting enhancer") list.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Each added slice lifts VINT by about 0.3 V, and through the VHP input M0 hands
       the segment back for longer than the high-pass time constant. A removal drops
       VINT as far the other way.
     - breaks load_step
     - ``vint_clamp`` holds VINT within about 40 mV of its own 1 us average, sinking or
       sourcing up to about 80 uA, and is off while VINT is settled. The step rose from
       1.123 to 1.310 V at tt.
     - ``load_step_vout_min``
   * - T2
     - At code 0 VINT rises about 1.5 V per mA of M0 while the load ramps, so the
       VHP input cancels most of what VFB asks of M0.
     - breaks load_step
     - The same clamp stops VINT within its band. At ff_hot M0 still follows only the
       first 0.15 mA of the ramp, LOW adds a 2.1 mA segment at 1.2 mA of load, and
       HIGH with BOTTOM takes it back. The minimum stays at 1.18 V there.
     - ``load_step_vout_min``, missed at ff_hot and listed
   * - X4
     - The reversal hold-off override on a remove.
     - breaks load_step
     - It takes BOTTOM, as built before. Without it the ff_hot step gained 21 mV and the
       500 pF light step at ff_hot rose to 1.577 V, so it stays.
     - ``light_step_vout_max`` (``regulation``); shifter co-simulation tests
   * - W1
     - After a fast release the amplifier winds VG past M0's cut-off (1.57 V at
       ss_cold, 1.7 V at tt) against the floor clamp's gain of 20, and M0 takes 60 to
       100 ns to come back when the load returns.
     - breaks load_return
     - Floor clamp gain 100. In the CI run of 3745878 the return is 1.278 V at tt and
       1.258 V at ff_hot. ss_cold stays at 1.17 V because the release still leaves VOUT
       near 1.5 V when the return begins.
     - ``load_return_vout_min``, missed at ss_cold and listed
   * - W2
     - The code kept toggling 4 us after a release (span 1 to 2).
     - breaks the release rows
     - The clamp and the floor gain together: span 0 and VOUT within 1.346 to 1.352 V at
       every corner in the CI run of 3745878.
     - ``release_code_still``, ``release_vout_min``, ``release_vout_max``
   * - V2
     - A faster window walk (stride 2, or removes every 2 cycles) lowers the release
       peak but breaks the step at tt (1.105 V) or the return at ss_cold (0.939 V).
     - breaks load_step or load_return
     - Stride 4 stays for both directions.
     - ``load_step``; the release peaks are printed as stretch rows
       ``release_fast_vout_max`` and ``release_slow_vout_max``
   * - P1
     - From the all-zero state the bias kicked only at about 1.57 V of supply, VINT fell
       after the start-up surge and held VG back through the high-pass input, and the
       floor clamp then charged VOUT with no load: 1.536 to 1.617 V.
     - breaks powerup_vout_max
     - VINT is tied to VOUT and the floor clamp and the VINT clamp are open while RST_N
       is low, and the bias start-up pull-up is an LVT device. The peak is 1.446 V at
       ff_hot. At tt (1.49 V) the peak comes within 0.3 us after reset is released,
       before the first add (function plot at tt); ss_cold gives 1.47 V.
     - ``powerup_vout_max``, missed at tt and ss_cold and listed; ``bias_startup``
   * - L1
     - From power-up at 0.5 mA, HIGH with BOTTOM took back each add of a segment larger
       than the load, and the code cycled.
     - breaks loop-running PSR at light load
     - Adds wait 128 cycles after a take-back.
     - ``load_step`` light-load rows
   * - L2
     - After a step from light load the slow servo holds VINT near the supply for
       microseconds.
     - breaks loop-running PSR after a step
     - Three integrator boosts broke the return at tt, so none is built.
     - ``step_psr_1mhz_loop`` and ``step_code_still``, listed
   * - L3
     - With fast devices at 85 C and 1.62 V, M0 nears triode before CEIL rises, and the
       drawing costs 2 dB (extracted, design notes).
     - breaks frozen PSR on the drawn core
     - Run as a core corner. Three attempts cost margin or the return, so none is built.
     - ``psr_1mhz_frozen`` in ``signoff/lynx_core.toml``, listed
   * - L4
     - On the kit's cells the shifter drew 37.8 uA idle at 100 MHz (schematic, design
       notes), so the quiescent current passes 320 uA.
     - breaks quiescent_current
     - A latch clock gate stops the clock while no register can change.
     - ``quiescent``, with the shifter on cells
