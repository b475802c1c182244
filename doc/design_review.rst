=============================
robrail design review record
=============================

1 Findings on the plan
======================

The plan was read twice before the first cut was built, against the
specification.  The first round gave findings R1 to R12, which were folded
into the architecture before any circuit existed; a second reading gave
cases S1 to S6.  The table keeps each finding with the fix that was made, the
run that covers it and what that run gives now.  Unless a figure names
another run, it is from the fresh-clone CI run of commit 341501b
(``signoff run signoff/robrail.toml``; followers, trigger, select, bias and
shifters as schematic, the array extracted from its drawn layout), at tt /
ss_cold / ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 5 8 27 30 30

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
       update; VH - VL of 0.09 VDD.  HOLD (F2) keeps OUT from dipping at all.
     - ``handover``: handover codes 136 up and
       112 down at tt (136 /
       112 at ss_cold, 137 /
       113 at ff_hot), at most one latch change an
       update, no reversal; ``handover_dnl`` 0.007 /
       -0.011 / 0.078 LSB (CI run of commit 419a0e5).
   * - R2
     - high
     - Offset sigma of 2.2 mV a follower leaves 3.5% margin on the 0.75 LSB
       offset difference.
     - Long-L input pairs, degenerated weak-inversion mirrors, four-unit
       class-AB bias sources; systematic difference trimmed by mirror width.
       The pairs were then cut to a third of their area for the charge on T
       (F1).
     - ``offset_difference`` (3 sigma of 50 samples at tt, the end
       of larger magnitude): -0.609 LSB, other end 0.527 (limit 0.75;
       CI run of commit 233a745).  A 300-sample run while
       designing is recorded with the pending row ``budget_offset_sigma``.
   * - R3
     - high
     - A class-A output stage slews at 3.9 V/us at ss_cold, so a full-scale
       step takes 1.03 us.
     - Class-AB output stages; slew set by I_tail/C_c (20 uA tail,
       0.95 / 0.8 pF).
     - ``step_rise`` / ``step_fall``: 0.562 / 0.527
       us at tt, 0.656 / 0.597 at
       ss_cold, 0.513 / 0.497 at ff_hot
       (limit 1); slew at ss_cold 6.91 /
       -7.55 V/us (block budget 10).
   * - R4
     - high
     - ampp's output device as the power-down clamp must discharge its gate
       and C_c at wake (about 275 ns).
     - Separate NMOS clamp in select (about 1 kOhm); output stages parked in
       power-down.
     - ``wake_time``: 0.297 / 0.324 /
       0.284 us (limit 1).
   * - R5
     - high
     - An EN pulse shorter than the synchroniser, or with CLK stopped, resets
       T but starts no wake update.
     - EN low sets the sleep flop asynchronously; its synchronous release
       always starts a wake update.
     - Icarus testbench (``make test-rtl``): EN pulses of 5, 12 and 30 ns at
       five CLK phases and with CLK stopped, all end in a wake update with
       the stored code (686 checks pass).  The ``wake`` bench wakes from a 5 ns
       EN pulse at code 200.  The ``logic`` bench compares every output with
       the reference model through the same cases, EN pulses of 1 to 400 ns
       and a fixed-seed mix (section 6), and its planted fault takes the
       sleep flop's asynchronous set away.
   * - R6
     - medium
     - Bitwise synchronisation of D tears a code; LOAD with CLK stopped is
       lost.
     - D captured on LOAD's own edge, a toggle into the CLK domain, the
       request held through a stopped CLK.
     - Icarus testbench: D changing from 10 ns before to 10 ns after LOAD
       (outside the 2 ns window) and LOAD during a stopped CLK, all pass;
       in the ``logic`` bench also LOAD to LOAD at 100 ns at every CLK
       phase 3 ns or more from a rising edge, against the reference model
       (section 6).
   * - R7
     - medium
     - VDD before VDDL: shifters start at random, PD may be low with both
       enables high.
     - vddlok forces every shifter to its power-down value while VDDL is
       under about 0.7 V.
     - ``powerup`` and ``powerup_b`` at tt (VDDL 50 us after VDD, every
       shifter and the select latch started one way and the other):
       ``powerup_pd`` 3.30 / 3.30 V,
       ``powerup_enables`` 0.000 /
       0.000 V.
   * - R8
     - medium/high
     - The carry bench let the handover fall on 127/128.
     - Each carry window holds one follower through TSEL; 127/128 runs with
       each.
     - ``carry_dnl`` (the held follower checked on every sample):
       -0.038 / -0.037 / -0.040
       LSB (limit 0.5), on the extracted array.
   * - R9
     - medium
     - C_a = 16/15 C_u with parasitic at X adds 0.28 LSB at every carry.
     - C_a = (15 C_u + C_term + C_pX)/15 with C_pX from the extraction
       (71.2 fF).
     - ``carry_dnl`` under R8; the array's own DNL on T at the multiples of
       16 (``array_dnl`` in ``signoff/array.toml``, extracted):
       -0.029 / -0.026 / -0.032 LSB.
   * - R10
     - medium/high
     - ampn ended 0.1 V below VDD, so codes 249 to 255 clipped.
     - Weak-inversion degenerated mirror in ampn, wide rail-side output
       devices.
     - ``window`` at ss_cold: margins 700 /
       698 mV; ``top_dnl`` -0.012 /
       -0.014 / -0.016 LSB (S6; CI run of commit 419a0e5, after the
       trigger's output NOR of failure note 64 let the top run at ss_cold
       through).
   * - R11
     - medium
     - Gate and inversion charge of the input pairs on the floating T bends
       INL.
     - C_u = 2 pF (32 pF on T) and one-third pairs (F1); the model's
       input-charge term is not built yet.
     - ``major_inl``: 0.043 / 0.033 /
       -0.073 LSB (limit 1; CI run of commit 419a0e5, the first in which the
       run at tt went through, failure note 64); the charge bench's
       residue under F1.
   * - R12
     - medium
     - Every-code sweeps are the longest runs in CI.
     - Two benches at tt, each as five parts run in parallel
       (``benches/sweep.py``), a shared code between parts as a check, CLK as
       a sine without breakpoints, KLU; 0.7 us a code.
     - ``sweep_up_dnl`` -0.182 and ``sweep_down_dnl``
       -0.224 LSB (limit 1).  Run time in section 5.
   * - S1
     - high
     - On wake the latch opens before the trigger is biased and can lock in
       ampn at code 16.
     - TRK rises 25 cycles after PD falls on wake; the trigger's divider
       rests at VDD in power-down.
     - ``wake_low_high`` 0.258 / 0.276
       / 0.239 us and ``wake_high``
       0.634 / 0.697 / 0.594
       us (limit 1).
   * - S2
     - high
     - TRK stays high through the hold, so droop can hand over in mid-hold.
     - TRK is high for ten cycles only.
     - ``hold_latch_changes`` at ff_hot: 0;
       ``hold_droop`` 0.010 LSB (limit 0.5).
   * - S3
     - high
     - Capacitance on T lowers the gain; no row limits it.
     - Rows ``midscale_error`` and ``fullscale_error``; the gain repaired
       under F1.
     - Under F1.
   * - S4
     - high
     - Wake skips the update's full reset and idle cycle, so T can hold a
       wrong code.
     - On wake RST is held for three cycles after PD falls, one idle cycle,
       then the code.
     - Icarus testbench checks the wake reset and the idle cycle;
       ``wake_vs_load`` 0.013 / 0.022 /
       0.037 LSB (limit 0.25).
   * - S5
     - medium
     - The offset difference is measured at VDD/2, where no handover
       happens.
     - The offset bench also measures at 0.44 VDD and 0.53 VDD.
     - ``offset_difference_vl`` / ``_vh``: -0.612 /
       -0.608 LSB at 3 sigma of 50 samples at tt, the end of larger
       magnitude (CI run of commit 233a745).
   * - S6
     - medium
     - ampn's budget let codes 249 to 255 clip at ss_cold.
     - ampn tracks code 255 at every corner.
     - ``top_dnl`` under R10, no reversal.

2 Second round, on the first cut
================================

The second reading of the first cut (every leaf at transistor level, the
sequencer under d_cosim) gave findings F1 to F11.  The table keeps each one
with the fix that was made and what its covering run gives now.  Unless a
figure names another run, it is from the fresh-clone CI run of commit
341501b (``signoff run signoff/robrail.toml``, schematic followers and
trigger, the array extracted from its drawn layout), at tt / ss_cold / ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 5 8 27 30 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covering run and result now
   * - F1
     - high
     - Code 128 landed 2.2 to 3.2 LSB and code 255 5.1 to 6.5 LSB under
       code/256 of VDD: the followers' inputs took about 160 fF from T, most
       of it from the follower that is not driving.
     - Input pairs cut to a third of their area (40 um2 a device, sized for
       the offset budget); C_u raised to 2 pF with drivers scaled for 20 ns;
       T's reset switch 10u/1u.  C_term = C_u - 16 C_pT - C_pX came out
       negative on the extracted array (C_pT 132 fF, C_pX 71.2 fF), so the
       smallest cap_cmim stands in (failure note 43).
     - ``midscale_error`` (wake, code 128): -0.156 /
       -0.060 / -0.312 LSB;
       ``fullscale_error`` (top, code 255): -0.185 /
       -0.062 / -0.330 LSB
       (limits 0.5 and 1; CI run of commit 419a0e5).  ``charge`` bench (signoff sim of commit 11036e0,
       schematic followers on an ideal 32 pF drive): straight-line
       capacitance 79.1 / 80.0 / 83.5 fF (the array's C_pT takes their mean
       of the earlier circuit, 80.6 fF), residue 40.6 / 33.4 / 48.3 fC
       (0.10 / 0.09 / 0.11 LSB), over the plan's 30 fC (open).
   * - F2
     - high
     - A code remembered the previous one: code 200 read -3.80, -4.07 and
       -4.02 LSB after 0, 199 and 255 (0.27 LSB spread).
     - HOLD, a sequencer output from the reset until the code has settled:
       both output stages parked, each feedback input on VSS, then
       precharged from a sampled copy of OUT (fbhold, select, both
       followers).  The sweeps'
       warm-up codes are gone.
     - ``history_spread`` (codes 60 and 200 from 0, both neighbours and 255;
       128 within each follower): 0.020 /
       0.025 / 0.031 LSB
       (limit 0.1).
   * - F3
     - high
     - OUT dipped 1.0 to 1.9 V in every update's reset.  Once HOLD held it,
       OUT still left the span of its old and new levels: at HOLD's release
       it rang +3 / -5 LSB for 50 ns, and at the latch's change it dipped 9
       LSB as the newly selected follower took over (handover bench on the
       first HOLD circuit: 8.95 / 15.7 / 9.58 LSB; step bench 3.31 / 3.84 /
       2.56 LSB, tt / ss_cold / ff_hot, signoff sim).
     - HOLD (F2); the Miller capacitor's OUT end opens in HOLD (failure note
       49).  The tails are no longer steered: a parked first stage drives its
       mirror diode instead of x, so its mirror and tail keep their operating
       points (note 57).  The enable's edge capacitors return the large
       output gate's charge (note 58); 10 fF from ampn's enable to OUT takes
       back the park of the triode PMOS at the top code (note 59).  Each
       follower's return capacitor has its far plate switched between the
       rail and a replica of the large output gate, so the charge follows
       the corner (260 fF in ampn, 100 fF in ampp; notes 65 and 66).
     - Fresh-clone CI run of commit d5dfa55: ``excursion_peak`` (handover
       windows) 2.03 / 2.25 / 2.49 LSB; ``excursion_peak_step`` 1.58 / 1.72
       LSB at tt / ss_cold (the run at ff_hot stopped, failure note 76;
       1.56 LSB with the earlier sequencer, note 66); sweeps at tt 2.61 up,
       1.67 down (limit 2).  Impulse 1.94 / 1.85 / 3.51 nV s (limit 5).  What
       is over 2 LSB is listed as open: ampp's release overshoot at tt and
       ss_cold, and ampn's park at ff_hot, which lowers the floating OUT by
       1.9 LSB (notes 74 and 75).  A variant of ampp (10 fF on y, 150 fF on
       x) gave 1.45 / 1.87 / 2.49 LSB and 1.43 LSB over codes 0 to 52, but
       its every-code sweep stopped at a handover decision, so it is not
       committed (note 74).  Before these changes (CI run of commit
       419a0e5): 1.88 / 2.29 / 4.14 LSB, the step 1.91 / 2.23 / 1.54 LSB.
   * - F4
     - high
     - The bias start-up figure divided a current by itself a little later,
       so a bias without its start-up branch passed.
     - The startup bench runs a second bias forced to its operating point and
       compares each unit current, after an EN step and on a 10 us supply
       ramp, with the forced one, bounded at 0.9 and 1.1.
     - ``bias_startup``: 1.00 / 1.00 /
       1.00.  The planted fault ``bias_no_startup``
       (start-up branch removed) fails the row at every corner
       (signoff's faults check passes: the row fails with the fault in place).
   * - F5
     - high
     - Loop and offset benches used ideal 2 uA bias; a meas with no crossing
       left a point out.
     - Both benches take their bias from the bias cell; the loop bench
       measures each follower at its range floor (code 1 for ampp), VL,
       mid-scale, VH and its range top, and fails on a missing crossing.
     - ``phase_margin_n`` / ``_p``: 78.7 /
       81.7 deg at tt, 82.7 /
       81.9 at ss_cold, 73.4 /
       76.3 at ff_hot (row 55, block budget 60); at
       the crossings in section 4.
   * - F6
     - medium/high
     - At ff_hot ampp had no loop gain at codes 1 and 2; DNL 0 to 1 was
       -0.89 LSB.  After the rail-side devices were doubled (note 39),
       ff_hot on the extracted array still gave -0.623 LSB: code 0 2.8 mV
       above VSS, codes 1 to 8 4.7 to 6.6 mV low.  Three parts: T itself
       0.18 LSB under code/256 of VDD (the array's charge), ampp's xm2 at the
       edge of saturation with its inputs at VSS (-3.8 mV systematic offset
       at code 1), and a class-AB floor of 26 uA through the NMOS in triode
       at code 0 (note 54).
     - ampp's mirror degenerated by 5 kOhm on 320 um2 (xm2 0.15 V over
       saturation at VSS), the floating pair's PMOS and its replica in
       strong inversion (floor 8 uA at ff_hot with OUT at VSS); a bench of
       codes 0 to 8 at every corner.
     - ``bottom_dnl``: -0.182 / -0.152 /
       -0.251 LSB (limit 0.5); ``bottom_error``:
       -0.144 / -0.102 /
       -0.221 LSB (limit 1).  ampp's loop gain at code 1
       (loop bench): 34.1 / 37.2 /
       27.9 dB against the block budget of 40 dB (open).
   * - F7
     - medium
     - The wake figure compared OUT with its own later level after a 2 us
       sleep.
     - The locked row reads against 128/256 of VDD; the sleep before the
       wake is long enough for the power-down operating point.
     - ``wake_time``: 0.297 / 0.324 /
       0.284 us (limit 1).
   * - F8
     - medium
     - rshunt = 1e12 added a resistor at every node of the macro decks.
     - A minimum tie on every node that power-down leaves between open
       devices, in its cell (note 51); no deck sets rshunt.  One tie, on the
       trigger's tail, made a 96 uA path in sleep with the first-stage tie
       and was taken out (note 53).
     - Every bench of this run, and every crossing run in section 4,
       finds its operating point without rshunt (``grep rshunt`` over
       ``benches/`` finds only the comments that say so); ``sleep_current``
       at ff_hot 0.198 uA (limit 2).
   * - F9
     - medium
     - A synthesised decode of RST, the code and TRK from a binary state can
       pulse RST between states.
     - Every sequencer output, HOLD included, leaves a flop (rtl/robrail_seq.sv).
     - The Icarus testbench (``make test-rtl``) checks HOLD's timing against
       the other outputs (686 checks pass), and the ``logic`` bench compares
       every output with the reference model at every CLK edge
       (``logic_bench``, section 6).  The routed netlist under the
       same bench with SDF delays at the typical, slow and fast Liberty
       corners and a glitch monitor (section 7, L5 and L6): ``gate_level_glitches``
       0 / 0 / 0, and 0 failed checks in both parts of the bench.
   * - F10
     - medium
     - CI took 56 minutes on 8 cores; an update cost about 20 s of CPU.
     - chgtol 5e-14 (a third fewer iterations), handover windows of eleven
       codes around the handover codes, sweeps at 0.7 us a code ("Run time of
       the whole-macro benches").
     - This run: 42 minutes 9 s on 8 cores, 318 CPU minutes in all
       (section 5); the run of commit 419a0e5, 37 minutes 59 s and 284.  The CPU is over the budget of about 200 minutes (open).
   * - F11
     - medium
     - The kit resistor model warned 'voltage is greater than specified by
       vmax' at ss_cold.
     - In the block benches the warnings came from the first Newton iterate
       of the operating point (noopiter, note 38) and, in the window bench,
       from the DC sweep's first point at Vin = 0 (the sweep now runs down
       from VDD); in the macro decks from the divider's floating nodes
       (note 51).
     - ``make check-warnings`` after the sign-off: four of the 50 offset samples at tt warn during the gmin stepping of their operating point, for ampn's nulling resistor, and the check reads them as the listed miss vmax_warnings; no other log of the run warns.

3 Reading of the revised plan
=============================

.. list-table::
   :header-rows: 1
   :widths: 5 8 27 30 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covering run and result now
   * - P1
     - high
     - In HOLD each pair switches fully once the code reaches T, and the
       first-stage nodes pull the floating OUT by 53 to 97 mV.
     - The output stages park one cycle before the plates move and the
       Miller capacitor's OUT end opens in HOLD (note 49).  The plan's tail
       steering into a dummy drain was built and then replaced: a steered
       stage lost its operating point and rang OUT at every release (note
       57), so a parked first stage now drives its own mirror diode.
     - Excursion rows under F3.
   * - P2
     - high
     - Reconnecting a feedback input from VSS takes its gate charge from OUT.
     - Each feedback input is precharged after the release from a copy of OUT
       sampled on a capacitor when HOLD rises (fbhold).
     - Excursion rows under F3, and over every step of the sweeps at tt.
   * - P3
     - high
     - C_u capped at 1 pF could not hold C_term positive once the drawn T
       route adds its capacitance.
     - C_u = 2 pF, drivers scaled with it; the extracted C_pT is 132 fF, over
       the plan's 110 fF, so C_term is still negative and a 2 fF stand-in is
       drawn (note 43).
     - ``fullscale_error`` on the extracted array, under F1; code 255 sits
       about 0.09 LSB low from the missing termination alone (schematic
       estimate from the extracted capacitances).
   * - P4
     - medium
     - Code 128 lies inside the hysteresis band, so its history spread holds
       the offset difference.
     - The history bench judges 128 within each follower: from 0 and 127 on
       ampp, from 255 and 129 on ampn.
     - ``history_spread`` under F2; the 128 spreads alone are
       0.008 (ampp) and 0.010
       (ampn) LSB at tt.

4 Crossings of the ranges
=========================

Each block's shortest bench ran once at the crossings that the
specification's ranges allow (``make crossings``: ``signoff sim
benches/crossings/crossings.toml``, one thread a run, two runs at once,
schematic followers and trigger, on commit 11036e0; the window column again
after the trigger's output stage changed, signoff sim of each crossing on a copy
of commit 1db2d31 with the change of failure note 64).  The loop gain is the
lowest over each follower's measured inputs, always at the end of its range
(ampp at code 1, ampn at its top); the offset difference is the systematic
one (nominal devices); the window margins are those of the locked rows; the
last column is the charge bench's straight-line capacitance and residue over
codes 0 to 255.

.. list-table::
   :header-rows: 1

   * - Corner
     - Conditions
     - Phase margin n / p (deg)
     - Lowest loop gain n / p (dB)
     - Offset difference at VL / VH (LSB)
     - Window margin low / high (mV)
     - bias_ratio
     - C_linear (fF) / residue (fC)
   * - ff_hot_3v0
     - ff, 3.0 V, 125 C, rppd and cap_cmim bcs
     - 71.0 / 71.1
     - 16.9 / 26.4
     - 0.069 / 0.077
     - stopped (timestep too small at 8.08 us, the VH decision)
     - 1.000
     - 97.7 / 32.5
   * - ss_cold_3v6
     - ss, 3.6 V, -40 C, wcs
     - 84.8 / 81.9
     - 32.3 / 38.5
     - -0.014 / -0.011
     - 948 / 954
     - 1.000
     - 69.6 / 44.2
   * - sf_cold
     - sf, 3.0 V, -40 C
     - 78.9 / 81.1
     - 30.5 / 34.3
     - -0.008 / -0.003
     - stopped (timestep too small at 8.08 us, the VH decision)
     - 1.000
     - 80.8 / 35.0
   * - sf_hot
     - sf, 3.0 V, 125 C
     - 77.1 / 76.7
     - 22.3 / 24.5
     - 0.008 / 0.018
     - 934 / 978
     - 1.000
     - 94.0 / 33.1
   * - fs_cold
     - fs, 3.0 V, -40 C
     - 77.6 / 81.0
     - 27.4 / 36.8
     - 0.004 / 0.010
     - 751 / 693
     - 1.000
     - 81.8 / 33.6
   * - fs_hot
     - fs, 3.0 V, 125 C
     - 76.3 / 75.3
     - 15.8 / 29.4
     - 0.020 / 0.024
     - 1004 / 913
     - 1.000
     - 94.6 / 31.0
   * - ss_cold_fastpass
     - ss, 3.0 V, -40 C, rppd and cap_cmim bcs
     - 72.5 / 78.1
     - 27.7 / 35.4
     - -0.017 / -0.012
     - 667 / 649
     - 1.000
     - 86.4 / 31.8
   * - ff_hot_slowpass
     - ff, 3.6 V, 125 C, rppd and cap_cmim wcs
     - 82.7 / 83.5
     - 25.8 / 30.0
     - 0.041 / 0.041
     - 1242 / 1317
     - 1.000
     - 75.1 / 50.1

Where it ran, every crossing keeps phase margin over 71 deg, the window
margins over 640 mV, the systematic offset difference under 0.08 LSB and the
start-up ratio at 1.000.  The window bench stopped at ff_hot_3v0 and sf_cold
with "timestep too small" (named node vdd) at the trigger's decision on VH; on
the trigger before that change it had run there and stopped at
ff_hot_slowpass instead.  With ``set ngdebug`` every node is NaN at such a
stop: one Newton iteration at the decision leaves the solution NaN and every
retry fails from it.  A copy of the kit's MOS model compiled with a print of
every terminal voltage over 10 V shows the iterates that lead there: at the
decision they reach hundreds of volts, first on the series node of the
trigger's output NOR, which only leakage held, then kilovolts in select's
gates.  The kit's model through OSDI has no limiting of a Newton step, which
SPICE's own MOS models have, so a node that switches hard from rest within
one time step takes an iterate far past the rails (failure notes 63 and 64).
Swapping the NOR's series devices, so that the power-down input's device sits
at VDD and holds that node, took the stops of 16 window runs with the step
placement moved from 4 to 0 at ff_hot_slowpass and from 4 to 1 at tt, and
ran major at tt and top at ss_cold through; the stops at other step
placements remain, and are listed in ``signoff/pending``
(``crossing_window``).  An earlier run of the same benches, before the
power-down ties replaced rshunt, had stopped in the window bench at sf_cold
and ss_cold_fastpass.

Three figures miss a block budget, not a row: ampp's loop gain at code 1 is
26.4 dB at ff_hot_3v0 and 24.5 dB at sf_hot (budget 40 dB at ff_hot); the
charge residue is 31 to 50 fC, over the budget of 30 fC at every crossing;
and one run, loop at sf_cold, logs the kit resistor model's vmax warning for
both followers' degeneration and nulling resistors during the gmin stepping
of its operating point, before it converges.  All three are listed in
``signoff/pending`` (``budget_loop_gain_bottom``, ``budget_charge_residue``,
``crossing_vmax``).

5 Run time
==========

The fresh-clone CI run of commit 341501b on 8 cores with an empty HOME
took 42 minutes 9 s and 318 CPU minutes in all (user plus system of
``/usr/bin/time -v`` around ``bash .ci/run``).  The table gives each bench's
wall time at each corner in that run, from its deck's file times; up to
eight benches and the ten sweep parts shared the 8 cores, so a wall time is
at least its CPU time and up to about twice it.  The CPU of every bench on
one core, the levers tried and their figures are in "Run time of the
whole-macro benches".

.. list-table::
   :header-rows: 1

   * - Bench
     - tt (min)
     - ss_cold (min)
     - ff_hot (min)
   * - sweep_up
     - 31.2
     - 
     - 
   * - sweep_down
     - 30.9
     - 
     - 
   * - carry
     - 23.8
     - 23.9
     - 24.1
   * - history
     - 13.0
     - 12.2
     - 11.1
   * - major
     - 6.9
     - 11.1
     - 10.8
   * - supply
     - 8.7
     - 
     - 9.0
   * - droop
     - 
     - 
     - 7.9
   * - handover
     - 6.5
     - 6.7
     - 6.8
   * - top
     - 6.5
     - 1.3
     - 6.5
   * - bottom
     - 5.3
     - 5.3
     - 5.4
   * - powerup
     - 4.2
     - 
     - 
   * - powerup_b
     - 4.1
     - 
     - 
   * - wake
     - 2.8
     - 3.3
     - 2.9
   * - step
     - 1.4
     - 1.5
     - 1.7
   * - window
     - 
     - 1.3
     - 
   * - offset
     - 0.5
     - 
     - 
   * - startup
     - 0.2
     - 0.2
     - 0.2
   * - loop
     - 0.0
     - 0.1
     - 0.0

The fresh-clone CI run of commit 419a0e5, after the trigger's output NOR of
failure note 64, took 37 minutes 59 s and 284 CPU minutes (user 16,964 s,
system 57 s), with no run stopped.  Its bench files were not timed one by
one.  The CPU total is over the budget of about 200 CPU minutes (CI's machine
may have 2 cores and CI has 120 minutes), and is listed in
``signoff/pending`` (``budget_run_time``) with its attempts.

The fresh-clone CI run of commit d5dfa55, with the model, logic and flow
benches and four planted faults, took 48 minutes 33 s and 316 CPU minutes
(user 18,878 s, system 79 s), over the 45 minutes that CI must stay under.
signoff starts the benches in the order of the rows: the handover, carry and
offset runs at once, the sweeps 8 minutes in (they then ran 30 minutes), the
model bench 22 minutes in and history, a project row, 32 minutes in; the
planted faults run after every row (313 s, most of it the top bench at three
corners for the termination fault).  Its only run that stopped was the step
bench at ff_hot (failure note 76).  The run is listed in ``signoff/pending``
(``budget_run_time``); it is the first thing to mend.  The fresh-clone run
of commit c1a4c69, with the step rows listed, took 43 minutes 54 s and 314
CPU minutes and gave the same figures; one planted fault's rebuild of the
array failed there, in a race in the kit's PCell library (failure note 77),
so its verdict was SIGNOFF FAIL.  The Makefile now draws under a lock.

The fresh-clone CI run of commit 233a745 (the sequencer split, its rail and
the power-down run of the supply bench on kit cells, the ties of failure note
76) took 74 minutes 50 s on 8 cores and 493 CPU minutes (user 29,415 s,
system 152 s), with SIGNOFF OPEN for the macro (only the two excursion rows
open) and SIGNOFF PASS for the array; no run stopped, and the four planted
faults were caught (446 s).  That is far over the limits of 35 minutes on 8
cores and 180 CPU minutes, and is the first thing to mend
(``budget_run_time`` in ``signoff/pending``).  From the run logs' creation and
last change: the ten sweep parts started 12 minutes into the sign-off, all at
once beside six other benches, and each ran 46 minutes; carry ran 30 to 32
minutes from the start, the model bench 15 minutes at each corner, major 15
to 16, history 14 to 17 minutes from 47 minutes in, supply at ff_hot 13, top,
bottom, handover and droop 9 to 10 each.  "Run time of the whole-macro
benches", section 9, has the sweep part's CPU alone.  The fresh-clone run of commit 3e648b8
(records only after 233a745) gave every value and verdict the same, and took
88 minutes 59 s and 575 CPU minutes (user 34,354 s, system 176 s) on the same
machine later the same night: the run time also moves by about a fifth with
the machine's speed.

The fresh-clone CI run of commit 75024c5 (chgtol 1e-13 in the whole-macro
decks; "Run time of the whole-macro benches", section 10) took 90 minutes
38 s and 588 CPU minutes (user 35,057 s, system 196 s), with the same
verdicts and the four faults caught (560 s).  Its whole-macro runs took
16.5% fewer solver points than those of commit 233a745, and every bench ran
about a fifth longer from its log's creation to its last change (the sweeps
55 minutes, carry 37 to 41), so the machine ran slower per point that
evening.

6 Sequencer against its reference model
=======================================

``tests/rtl/robrail_ref.sv`` is a cycle-level model of the sequencer, written
from the ports table and the Update, Sleep and wake paragraphs of the
architecture as a schedule of CLK edges from each update's start.  The
``logic`` bench (``benches/logic.py``) runs it beside the sequencer on the
same inputs and compares all seven outputs at every falling CLK edge and
5 ns after each fall of EN or RSTN (in place of a falling edge within those 5 ns,
L6): every code once in a seeded order, LOAD
to LOAD at 100 ns at every phase 3 to 17 ns after a rising CLK edge and at
100 to 700 ns at three phases, D changing 3 to 10 ns
either side of LOAD, LOAD and EN pulses with CLK stopped, EN pulses of 5, 12
and 30 ns at every phase that keeps both edges 3 ns from a rising CLK edge
and of 1 to 160 ns drawn, an EN pulse at every cycle of an update and a LOAD
at every cycle of a wake, stepping both ways with saturation at 0 and 255,
presets, TSEL 00, 01, 10 and 11 and its change in mid-update, RSTN at every
third cycle of an update, and a mix of 3,000 events drawn with a fixed seed.
Since the sequencer was split into an always-on part and a core on a
switched rail, the benches also drive rail_ok from a rail model (it rises 20
to 100 ns after PD falls, drawn with a fixed seed and at both ends, and
falls with PD), and add a LOAD and a TCK while asleep and during the rail's
start (ignored), a wake after an odd number of LOADs, the code kept through
power-down and CLK running and stopped in power-down.
The hand-written testbench runs in the same bench.  ``tb_robrail_reset``
starts with every flop unknown, pulses RSTN and counts the output bits that
are unknown at any falling CLK edge of the operation that follows.  Figures
from ``signoff sim signoff/robrail.toml logic --corner tt`` on commit
34d2934, the RTL in Icarus 13.

Where the architecture leaves a count open or differs from the RTL, the
model follows the sequencer's parameters and the earlier testbench: RSTN and
EN are released at the second CLK edge, LOAD, TCK, TM and TSEL cross on two
flops; the update's reset lasts three cycles (RESET_CYCLES; the Update
paragraph says two) after one cycle of park; the wake's reset is PD's fall
cycle and three more; TSEL is taken where the update starts (the park, with
HOLD already high) and on the first edge after PD falls; a LOAD and a TCK
step seen on the same edge take the step's code.  The model's capture of D at
LOAD and its TCK counter are written as the architecture words them, a flag
toggled in the strobe's own domain, and have the same structure as the
sequencer's (a search for repeated code pairs them); a slip shared by both
there would pass, so the hand-written checks of the codes on the plates
(every code, both saturations, presets) stand beside the model for them.

.. list-table::
   :header-rows: 1
   :widths: 5 8 27 30 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covering run and result now
   * - L1
     - medium
     - A LOAD (or TCK step) seen during a wake's HOLD restarted it as an
       update and dropped the wake's wait: TRK rose 16 to 24 cycles after PD
       fell instead of 25, so the latch could listen before the trigger is
       biased (the case of the wake_low_high row).  Found by the reference
       model: 1,267 failed checks, 141 in the cases of a LOAD at every cycle
       of a wake and 1,126 in the drawn mix (``benches/logic.py`` of commit
       34d2934 on the sequencer of commit 002f821).
     - A count from PD's fall holds TRK back until WAKE_DELAY edges have
       passed, whatever restarted the update; the wake's own timing and
       every update's are unchanged (failure note 67).  The first LOAD of
       every whole-macro tester, at 0.3 us, met the case: that update's TRK
       now rises 20 ns later.  The step bench at tt gives the same figures
       with either sequencer (failure note 67); the other whole-macro
       benches have not been rerun since.
     - ``logic_bench``: 0 failures in 715,981 checks (715,295 against the
       model, 686 hand-written), with the direct check that TRK never rises
       before 25 cycles after PD fell; 0 in 713,677 (712,991 and 686) with
       the compares of L6, in the fresh-clone CI run of commit d5dfa55.
   * - L2
     - high
     - Planted fault ``sleep_no_async_set`` (``tests/faults``): the sleep
       flop without its asynchronous set, so an EN pulse between CLK edges or
       with CLK stopped never raises PD, while the state flops still reset T.
     - A test of the bench, not a change of the design.
     - ``logic_bench`` on a copy with the patch: 2,237 failed checks (2,218
       against the model, 19 hand-written), the row missed
       (``signoff sim`` of the copy); signoff's faults check passes with it.
       ``logic_reset``: 0 of 14 output bits unknown in 1,328 samples.

7 The routed sequencer
======================

The sequencer RTL goes through the kit's stock OpenROAD flow by
``flow/flow.py`` (the bench flow; ``make flow``), to the routed layout with
the flow's SPEF extraction at nominal RC.  OpenSTA times it with one Liberty
corner loaded a session (slow 1.08 V 125 C, fast 1.32 V -40 C) and a 5%
derate, early and late.  Each figure below is from ``signoff sim
signoff/robrail.toml flow --corner tt`` of commit 0c1c465 on the routed
layout; a run of ``flow/flow.py`` on the same code and the signoff sim of
commit bd7502d (comments changed only) gave the same figures.  The flow bench
takes about 2 minutes 15 s and 3 CPU minutes on 2 cores.

.. list-table::
   :header-rows: 1
   :widths: 5 8 27 30 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covering run and result now
   * - L3
     - medium
     - The stock flow repairs one Liberty corner, so the routed block can
       miss setup at the slow corner or hold at the fast one.  Asynchronous
       inputs timed against CLK give a slack that means nothing; left
       unconstrained, they give no bound at all.
     - CORNERS = slow fast with a hold margin of 0.1 ns.  The SDC: CLK at
       50 MHz, LOAD and TCK as clocks of their own (100 ns), D 2 ns around
       LOAD and TCK (the specification's window), TM and TDIR 10 ns before
       TCK, synchroniser inputs and resets bounded by set_max_delay with no
       hold check, and the LOAD and TCK domains into CLK bounded by one CLK
       period.  The reason for each is beside it in the SDC.
     - ``flow_setup``: 1.445 ns at slow (D into the step counter at TCK),
       1.662 ns at fast.  ``flow_hold``: 0.305 ns at slow, 0.099 ns at fast
       (LOAD's toggle flop into itself).  On the RTL of commit a7bd29f, with
       the wake fix of L1 (``flow/flow.py``): setup 1.602 / 1.727 ns, hold
       0.306 / 0.100 ns.
   * - L4
     - medium
     - The router leaves spacing or antenna violations in the block.
     - Routing tracks on the cells' grid (0.48 um across, 0.42 um up), a
       global-route layer adjustment of 0.3, fillers without decaps.
     - ``flow_route``: 0, the router's final count (it agrees with its
       report) and check_antennas on the final database (0 nets, 0 pins).
   * - L5
     - medium
     - F9 on the routed netlist: a decoded output pulses between states, or
       changes away from a CLK edge, where the RTL cannot show it.
     - Every output leaves a flop (F9).  The routed netlist runs under the
       sequencer bench with the flow's SDF delays (each flop's reset-to-Q
       arc from OpenSTA's delay calculation, failure note 71), and a monitor
       allows each output bit one change in the 5 ns after a CLK rise, or
       after EN or RSTN falls, and none elsewhere.
     - ``gate_level_glitches``: 0 at the typical, slow and fast corners'
       delays, in 675 output changes each in the hand-written bench and
       26,630 in the reference bench; the latest change comes 2.13 / 3.43 /
       1.44 ns after its edge (``flow/flow.py`` on the RTL of commit
       a7bd29f, after the wake fix of L1; 1.77 / 2.84 / 1.19 ns on the
       earlier RTL).  The monitor's own tests (a pulse and
       a late change counted, EN's fall allowed) are in ``tests/``.  A trial
       copy with RST decoded from the state register (not committed) passed
       the RTL bench and gave no glitch either: synthesis recodes the state
       one-hot, and with its binary code kept, the state bits' skew is
       narrower than the decode gates' delay.  So F9 holds on this netlist,
       and no planted fault shows the monitor catching it in the flow.
   * - L6
     - low
     - The bench checks the power-down state 2 ns after RSTN falls at the
       start and 1 ns after in mid-update; the routed netlist needs up to
       2.84 ns at the slow corner (two reset-to-Q arcs in series, the reset
       synchroniser and then every output flop, and the output buffers).
       The specification gives RSTN no time.
     - The asynchronous power-down gets a response time: 5 ns from RSTN's
       or EN's fall to every output at its power-down value (ASYNC_NS in
       both benches; the datasheet's pin timing).  The reference bench runs
       on the routed netlist as well, and compares 5 ns after such a fall in
       place of a falling CLK edge that comes sooner (failure note 72).
     - ``gate_level_bench``: 0 failed checks at the typical, slow and fast
       corners' delays, in the hand-written bench (686 checks) and the
       reference bench (712,991), ``flow/flow.py`` on the RTL of commit
       a7bd29f; the latest output change 3.43 ns after its edge at slow.

8 Model and its planted fault
=============================

The model (``model/robrail_model.py``) solves the charge equations of T and X
from the extracted array's capacitors, with the followers' input charge on T,
their offsets, the trigger's thresholds and T after the reset's release, each
from a block run that the model bench makes at the corner.  The table keeps
the cases found while it was built.  Its figures are from ``signoff sim
signoff/robrail.toml model`` (and ``model_alone``) at tt / ss_cold / ff_hot of
commit 35fcff2: model figures from the extracted array's capacitors and the
schematic followers and trigger, transistor figures from the macro with the
extracted array.

.. list-table::
   :header-rows: 1
   :widths: 5 8 27 30 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covering run and result now
   * - M1
     - high
     - The followers' input charge on T departs from its straight line by
       41 / 33 / 48 fC (charge bench), about 0.1 LSB of INL, which a model of
       the capacitors alone cannot give.
     - q_f(T) from the charge deck at the corner enters the charge equation
       of T; the straight-line part is printed as the followers' share of
       C_pT (79.3 / 79.9 / 84.1 fF).
     - ``model_agreement``: 0.010 / 0.008 / 0.017 LSB (limit 0.2) over
       codes 8, 24 to 248; model INL 0.053 / 0.038 / 0.078 LSB against
       the transistors' 0.043 / 0.033 / -0.073 LSB.  With the followers of
       notes 65 and 66, in the fresh-clone CI run of commit d5dfa55: 0.010 /
       0.011 / 0.027 LSB.
   * - M2
     - medium
     - ampp's OUT at code 136 lies within 3 mV of VH at ff_hot, so a
       threshold taken on a ramp (the window bench's comes out up to 6 mV
       late, by its own deck's account) or a T that starts at VSS puts the
       handover on the wrong code (failure note 73).
     - The trigger's switching points come from a DC sweep with SELN held
       low (VH) and high (VL); T starts from the reset's release, a block run
       of the extracted array through the level shifter (-1.99 / -1.52 /
       -2.59 mV).
     - Model bench: handover at code 136 / 136 / 137 on the way up, the
       handover bench's codes; VH 1.750 / 1.590 / 1.910 V.
   * - M3
     - high
     - C_term drawn as a whole unit, the textbook termination (planted fault
       ``cterm_whole_unit``): X carries 2 pF more, each carry into a multiple
       of 16 steps about 0.9 LSB too far and code 255 sits about 0.9 LSB
       lower.  The major deck's codes (16 k + 8) do not see it, nor do the
       top and bottom windows, which hold no carry.
     - None in the design (a planted fault); C_term stays the smallest MIM.
     - Faults ``cterm_whole_unit_model`` (``model_dnl`` 0.877 / 0.874 /
       0.881 LSB, limit 0.5) and ``cterm_whole_unit_top``
       (``fullscale_error`` -1.105 / -0.981 / -1.246 LSB, limit 1; caught at
       tt and ff_hot), each from ``signoff sim`` on a copy of that commit's
       circuits with the patch and the array drawn and extracted again;
       ``tests/test_model.py`` checks the carry DNL of a known C_a error.
   * - M4
     - medium
     - The every-code sweeps run at tt alone and the carry bench holds a
       follower at the multiples of 16, so no transistor run covers every
       step at ss_cold and ff_hot.
     - The project's own row ``model_dnl``: the model's DNL of every step
       from 0 up to 255 without mismatch, handover excluded.
     - ``model_dnl`` -0.070 / -0.051 / -0.123 LSB (limit 0.5), the step from
       code 0, where ampp's offset rises near VSS.  ``array_dnl_mismatch``,
       the same with cap_cmim mismatch (worst of 400 samples, seed 1):
       0.076 / 0.076 / 0.123 LSB (stretch limit 0.25), 0.006 / 0.025 /
       0.001 LSB past the nominal worst step.
   * - M5
     - low
     - ngspice's devices are silent in transient, so no run shows the
       reset's kT/C noise.
     - An estimate, sqrt(kT [C^-1]_TT) from the capacitance matrix of T and
       X, printed and kept out of the INL.
     - Model bench: 11.3 / 9.5 / 13.8 uV, under 0.001 LSB.

The model bench costs about 4 CPU minutes a corner, 229 s of it the macro at
the 16 codes; ``model_alone`` about 8 s.  The two fault entries each draw and
extract the array again and rerun their row at every corner.

9 Third round, on the landed macro
==================================

.. list-table::
   :header-rows: 1
   :widths: 5 8 27 30 30

   * - #
     - Severity
     - Failing case
     - Fix
     - Covering run and result now
   * - G1
     - high
     - Power-down counted VDD and VREF only; the sequencer leaked 9.1 uA at
       ff_hot, 61 uA with CLK running.
     - Core on a switched 1.2 V rail, CLK gated, the code kept always-on
       (failure note 78).
     - ``sleep_current``: 1.26 uA at ff_hot (signoff sim).
   * - G2
     - low
     - Four datasheet statements read wider than their runs.
     - Offset rows print both ends; active current, excursion and
       settling statements name their pattern, steps and nominal devices.
     - ``tests/test_results_table.py``; datasheet sections 1 to 3, 5, 9.

10 Open
=======

What is not met, not built or over a block budget is in ``signoff/pending``,
each with its best figure and the attempts made.  Every row of the
specification is now built and measured.  Open are the excursion at the
handover (``excursion_peak`` at every corner and ``excursion_peak_sweep_up``,
six attempts, notes 49 to 60 and 65 to 75), the run time (section 5), six
block budgets whose rows hold, the window bench's stops at two crossings
(section 4) and the resistor model's range warning in four offset samples.
chgtol 1e-13 ran every whole-macro bench at its corners through with 16.5%
fewer points and is committed ("Run time of the whole-macro benches",
section 10); the rest of the cut must come from fewer 3.3 V edges an update.
