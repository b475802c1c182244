=============================
robrail design review record
=============================

1 Findings
==========

The plan was reviewed twice before the first cut was built, by reading it
against the specification. The first round gave findings R1 to R12, which were
folded into the architecture before any circuit existed. A second reading gave
cases S1 to S6. The table below keeps each finding with the fix that was made,
the run that covers it and what that run gives now. Figures come from the
schematic (``signoff sim`` at the corner named) unless marked otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - #
     - Severity
     - Failing case
     - Fix
     - Covering run and result now
   * - R1
     - high
     - The top-plate reset dips OUT by 0.4 V; a trigger that keeps its own
       state flips in the dip, and a handover glitch larger than the
       hysteresis makes the followers hand back and forth.
     - The hysteresis state is the select latch; the trigger's threshold
       follows the selection (VH while ampp drives, VL while ampn drives);
       the latch listens only while TRK is high and changes at most once an
       update; VH - VL of 0.09 VDD (270 mV at 3.0 V).
     - ``handover`` bench at every corner: handover at code 139 going up
       and 115 going down at tt (140 / 116 at ff_hot), at most one latch
       change an update, no reversal, DNL at the handover 0.023 / 0.027 /
       0.062 LSB (tt / ss_cold / ff_hot). OUT dips 1.0 to 1.9 V in each
       reset, more than the plan's 0.4 V (listed as open).
   * - R2
     - high
     - Offset sigma of 2.2 mV a follower leaves 3.5% margin on the 0.75 LSB
       offset difference.
     - Long-L input pairs, degenerated weak-inversion mirrors, four-unit
       class-AB bias sources; systematic difference trimmed by mirror width.
     - ``offset`` at tt: 300 samples while designing gave sigma 0.135 LSB,
       mean -0.003 LSB, 3 sigma 0.41 LSB; the row's 50 samples give
       0.350 LSB (limit 0.75).
   * - R3
     - high
     - A class-A output stage slews at 3.9 V/us at ss_cold, so a full-scale
       step takes 1.03 us.
     - Class-AB output stages; slew set by I_tail/C_c (20 uA tail,
       0.95 / 0.8 pF).
     - ``step`` prints each leg's slew from 20% to 80% of VDD: ss_cold
       9.2 V/us rising, 7.7 V/us falling, settled in 0.40 / 0.37 us
       (limit 1 us). The block budget of 10 V/us is missed in the macro
       (listed in section 3).
   * - R4
     - high
     - ampp's output device as the power-down clamp must discharge its gate
       and C_c at wake (about 275 ns).
     - Separate NMOS clamp in select (about 1 kOhm); output stages parked in
       power-down.
     - ``wake`` prints the clamp release after EN: 27.7 ns at tt; wake to
       mid-scale 0.222 us at tt.
   * - R5
     - high
     - An EN pulse shorter than the synchroniser, or with CLK stopped, resets
       T but starts no wake update.
     - EN low sets the sleep flop asynchronously; its synchronous release
       always starts a wake update.
     - Icarus testbench (``make test-rtl``): EN pulses of 5, 12 and 30 ns at
       five CLK phases and with CLK stopped, all end in a wake update with
       the stored code (299 checks pass). ``wake`` bench: a 5 ns EN pulse at
       code 200 returns to its level within 0.008 LSB at tt.
   * - R6
     - medium
     - Bitwise synchronisation of D tears a code; LOAD with CLK stopped is
       lost.
     - D captured on LOAD's own edge, a toggle into the CLK domain, the
       request held through a stopped CLK.
     - Icarus testbench: D changing from 10 ns before to 10 ns after LOAD
       (outside the 2 ns window) and LOAD during a stopped CLK, all pass.
   * - R7
     - medium
     - VDD before VDDL: shifters start at random, PD may be low with both
       enables high.
     - vddlok forces every shifter to its power-down value while VDDL is
       under about 0.7 V.
     - ``powerup`` and ``powerup_b`` benches at tt: VDDL 50 us after VDD,
       every shifter and the select latch started one way and the other.
       Both ways PD stays at 3.30 V, both enables under 1 uV and OUT under
       1.2 uV while VDDL is missing; after VDDL, RSTN and a LOAD of 128 the
       output is 2.55 LSB under 128/256 VDD, the gain error of S3.
   * - R8
     - medium/high
     - The carry bench let the handover fall on 127/128.
     - Each carry window holds one follower through TSEL; 127/128 runs with
       each.
     - ``carry`` checks that the held follower drove every sample of its
       window and prints each window's DNL each way: worst -0.118 / -0.119 /
       -0.158 LSB (tt / ss_cold / ff_hot); 127/128 with ampp -0.028 and with
       ampn 0.006 LSB at tt.
   * - R9
     - medium
     - C_a = 16/15 C_u with parasitic at X adds 0.28 LSB at every carry.
     - C_a = (15 C_u + C_term + C_pX)/15 with C_pX estimated in the array
       cell.
     - ``carry`` at every corner on the schematic (figures under R8); the
       drawn array is not built yet.
   * - R10
     - medium/high
     - ampn ended 0.1 V below VDD, so codes 249 to 255 clipped.
     - Weak-inversion degenerated mirror in ampn, wide rail-side output
       devices; ampn tracks code 255 at every corner.
     - ``window`` at ss_cold: ampn tracks 0.58 to 3.00 V (VDD), ampp 0.00 to
       2.32 V; VL 1.316 V and VH 1.593 V leave 736 / 727 mV of margin.
       ``top`` bench at every corner (S6).
   * - R11
     - medium
     - Gate and inversion charge of the input pairs on the floating T bends
       INL.
     - C_u raised to 500 fF (8 pF on T) to dilute the charge; the model's
       input-charge term is not built yet.
     - ``charge`` bench (both followers on T through 8 pF): 550 / 505 /
       620 fC over the range, 99 / 88 / 111 fC of it not linear (tt /
       ss_cold / ff_hot), against a budget of 10 fC. ``major``: INL 0.59 /
       0.59 / 0.77 LSB (limit 1). Still open.
   * - R12
     - medium
     - Every-code sweeps are the longest runs in CI.
     - Two benches, each at tt, each run as five parts of about 52 codes in
       parallel single-threaded ngspice processes (``benches/sweep.py``),
       with a shared code between parts as a check; CLK as a sine without
       breakpoints (a clock inside d_cosim stops the run, see the failure
       notes); KLU and a 5 ns step limit.
     - ``sweep_up`` and ``sweep_down`` at tt (fresh-clone CI run of commit
       b2731cf): DNL -0.794 and -0.783 LSB (the step from code 0, where OUT
       stays 4 mV above VSS), shared codes agree within 0.028 LSB, 19 to 23
       min of CPU a part. CPU of each bench at one corner in section 2; the whole run
       is over the plan's 30 minutes (listed as open).
   * - S1
     - high
     - On wake the latch opens before the trigger is biased and can lock in
       ampn at code 16.
     - TRK rises 25 cycles after PD falls on wake; the trigger's divider
       rests at VDD in power-down so an unbiased trigger reads "below VH",
       which is no change for ampp.
     - ``wake`` bench, wakes at codes 16 and 240 (rows ``wake_low_high``,
       ``wake_high``): 0.174 / 0.603 us at tt.
   * - S2
     - high
     - TRK stays high through the hold, so droop can hand over in mid-hold.
     - TRK is high for ten cycles only; CLK must run until then.
     - ``droop`` bench at ff_hot: a 20 us hold at code 116 with ampn
       selected; no latch change in any hold, droop 0.032 LSB worst
       (code 248).
   * - S3
     - high
     - Capacitance on T lowers the gain; no row limits it.
     - C_u = 500 fF and C_term = C_u - 16 C_pT - C_pX (96 fF) compensate an
       estimated 24.5 fF on T; rows ``midscale_error`` (code 128 within
       0.5 LSB of 128/256 VDD) and ``fullscale_error`` (code 255 within
       1 LSB).
     - ``wake`` and ``top`` at every corner: code 128 is -2.56 / -2.20 /
       -3.22 LSB off and code 255 -5.62 / -5.11 / -6.51 LSB (tt / ss_cold /
       ff_hot). The ``charge`` bench shows why: 160 fF of follower input on T
       against the 24.5 fF estimate. Open, listed with its attempt.
   * - S4
     - high
     - Wake skips the update's full reset and idle cycle, so T can hold a
       wrong code.
     - On wake RST is held for three cycles after PD falls, one idle cycle,
       then the code.
     - Icarus testbench checks the wake reset (at least two cycles) and the
       idle cycle. ``wake`` compares the woken level with the LOADed one
       (row ``wake_vs_load``): 0.185 LSB at code 16 at tt.
   * - S5
     - medium
     - The offset difference is measured at VDD/2, where no handover
       happens.
     - The offset bench also measures at 0.44 VDD and 0.53 VDD, the
       thresholds.
     - Rows ``offset_difference_vl`` and ``offset_difference_vh``: 0.348 /
       0.352 LSB at 3 sigma of 50 samples at tt.
   * - S6
     - medium
     - ampn's budget let codes 249 to 255 clip at ss_cold.
     - ampn tracks code 255 at every corner.
     - ``top`` bench (codes 247 to 255) at every corner: DNL -0.230 /
       -0.227 / -0.182 LSB, no reversal, so ampn tracks the top codes; code
       255 carries the gain error of S3.
   * - F3
     - high
     - OUT leaves the span of its old and new levels in every update: at
       HOLD's release it rang +3 / -5 LSB for 50 ns, and at the latch's
       change it dipped 9 LSB as the new follower took over (handover bench:
       8.95 / 15.7 / 9.58 LSB at tt / ss_cold / ff_hot; step bench 3.31 /
       3.84 / 2.56 LSB).
     - The tails are no longer steered: a parked first stage drives its
       mirror diode instead of x, so its mirror and tail keep their
       operating points (Design failures, entry 49). The enable's edge
       capacitors return the large output gate's charge (entry 50); 10 fF
       from ampn's enable to OUT takes back the park of the triode PMOS at
       the top code (entry 51).
     - ``handover``: excursion 1.88 / 1.97 / 4.05 LSB and impulse 1.58 /
       1.03 / 4.83 nV s (tt / ss_cold / ff_hot); ``step``: 1.91 / 2.23 /
       1.55 LSB. The full-scale steps settle later, inside their 1 us rows
       (rise 0.563 / 0.659 / 0.512 us against 0.473 / 0.507 / 0.373 us;
       the cause is not isolated). Open at ss_cold
       and ff_hot: the edge capacitors return a fixed charge while the
       gate's charge follows the corner (entry 52).

2 Run time
==========

The table is from the fresh-clone ``bash .ci/run`` of commit b2731cf on 8
cores, which took 56 minutes (3385 s) in all. Every deck runs at
``reltol = 1e-4`` with trtol = 1, which ngspice sets whenever XSPICE devices
are present. ``signoff run`` kept eight benches going at once, and each sweep
bench ran its five parts at once, so up to 16 ngspice processes shared the 8
cores for about 40 minutes. The wall time of a run (from its deck's file
times) is therefore up to twice its CPU time; the sweeps' CPU time is each
part's own, printed by ``benches/sweep.py``. The benches not listed (loop,
startup, offset, window, step) take a minute or less at a corner. The CPU of
every bench on a later circuit, the levers tried and the whole CI's estimate
are in "Run time of the whole-macro benches".

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated time
     - At one corner in the CI run
   * - handover
     - 82 us
     - 41 to 42 min wall (about 35 min of CPU, read from the process list in an earlier whole run)
   * - carry
     - 58 us
     - 17 to 19 min wall
   * - sweep_up, sweep_down
     - 5 parts of 53 to 55 us each
     - 39 and 38 min wall; 18.7 to 22.9 min of CPU a part, 105 and 104 min
       of CPU a sweep
   * - major
     - 17 us
     - 13 to 14 min wall
   * - droop (ff_hot)
     - 88 us
     - 13 min wall
   * - powerup, powerup_b (tt)
     - 56 us
     - 11 and 10 min wall
   * - supply
     - 16 us
     - 4 (tt) and 9 (ff_hot) min wall
   * - top
     - 9.6 us
     - 7 to 8 min wall
   * - wake
     - 24 us
     - 4 min wall
