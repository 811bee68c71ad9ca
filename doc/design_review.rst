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
     - One decoded level of transmission gates, and 0.4 pF from VOUT to VFB so the
       tap follows VOUT by capacitive division above the string's corner.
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
alone. S4 was not simulated, and the plan's 0.8 mA option of S5 was never built.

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
     - HIGH together with FLOOR overrides the hold-off in the shifter, and a window
       request wins over the opposite clamp flag.
     - shifter co-simulation test (pytest); project row ``light_step_vout_max``
       (``regulation`` steps 0.5 to 1 mA in 10 ns at every corner)
   * - S3
     - A load that returns just after its release finds adds blocked by the hold-off,
       and VOUT collapses before the ceiling is passed by much.
     - breaks the load-step row in a sequence the bench did not run
     - LOW together with CEIL overrides the hold-off in the shifter.
     - shifter co-simulation test (pytest); the whole-circuit case is listed in
       ``signoff/pending``
   * - S4
     - Several codes are stable at one load, and the PSR bench measures only the one
       that the loop settles at, where the gain may be highest.
     - PSR row passed on the best code only
     - Not built. PSR is to be measured at the lowest and highest in-range codes.
     - listed in ``signoff/pending``
   * - S5
     - Raising the remove request to 0.8 mA of M0 makes the code toggle at ff_hot
       when the ceiling less one segment falls under it.
     - endless code toggling
     - The design never took the 0.8 mA option: the remove request is the floor flag
       near 0.3 mA.
     - project row ``remove_budget``: the ceiling trip less one segment less the floor
       trip, from DC sweeps at every corner
