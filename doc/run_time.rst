=====================================
Run time of the whole-macro benches
=====================================

The figures of sections 1 to 5 are from the schematic (every leaf at
transistor level, the sequencer RTL under d_cosim), at tt unless a row names
its corner; their runs are in ``/work/runs/h6/runs``, one folder each, named
in the tables.  Section 6 is from the later circuit with the array extracted
from its drawn layout, and from the fresh-clone CI run.

1 Method
========

CPU is user plus system time of ``/usr/bin/time -v`` around ``signoff sim
signoff/robrail.toml BENCH --corner C --samples 0 -j 1`` (folders
``base_*``, commit 491cc76), one bench at a time with at most two at once.
The sweep part (``base_sweep_up_2``) is the deck that ``benches/sweep.py``
writes for part 2 of ``sweep_up`` (codes 52 to 104), run by hand with
ngspice alone.  The lever runs (``e*``) are the bench's deck run by hand with
``rusage``, which also prints the solver's iterations.

The machine was shared with other runs the whole time.  The same deck took
106 s in one run and 124 s in a run with 1% more iterations (``e0_step``,
``e19_step_tmax49``), so CPU seconds carry about 15% of load noise; solver
iterations do not, and the levers are compared on them.

An update is one LOAD, one TCK step in test mode or one wake from EN; the
power-on reset and wake counts as one more, since it costs about as much.

2 Before: commit 491cc76
========================

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Updates
     - CPU (s)
     - CPU an update (s)
     - Run folder
   * - step
     - tt
     - 4
     - 115
     - 28.6
     - ``base_step``
   * - step
     - ss_cold
     - 4
     - 114
     - 28.5
     - ``base_step_ss``
   * - step
     - ff_hot
     - 4
     - 101
     - 25.2
     - ``base_step_ff``
   * - wake
     - tt
     - 9
     - 251
     - 27.9
     - ``base_wake``
   * - top
     - tt
     - 10
     - 275
     - 27.5
     - ``base_top``
   * - bottom
     - tt
     - 10
     - 242
     - 24.2
     - ``base_bottom``
   * - major
     - tt
     - 17
     - 455
     - 26.8
     - ``base_major``
   * - supply
     - tt
     - 11
     - 398
     - 36.2
     - ``base_supply``
   * - carry
     - tt
     - 49
     - 1440
     - 29.4
     - ``base_carry``
   * - history
     - tt
     - 25
     - 653
     - 26.1
     - ``base_history``
   * - handover
     - tt
     - 39
     - 1057
     - 27.1
     - ``base_handover``
   * - droop
     - ff_hot
     - 5
     - 247
     - 49.4
     - ``base_droop``
   * - powerup
     - tt
     - 2
     - 129
     - 64.7
     - ``base_powerup``
   * - powerup_b
     - tt
     - 2
     - 151
     - 75.3
     - ``base_powerup_b``
   * - sweep_up part 2 (codes 52 to 104)
     - tt
     - 54
     - 1372
     - 25.4
     - ``base_sweep_up_2``

The step bench at the other corners: 114 s at ss_cold (``base_step_ss``),
101 s at ff_hot (``base_step_ff``), so a bench costs about the same at every
corner (factors 0.99 and 0.88 of tt).  An update costs 24 to 29 s wherever
updates fill the bench; droop, supply and the power-up runs spend most of
their time waiting at the 5 ns step limit.

Where the time goes (``e0_step``, 27,675 iterations, 6,543 accepted and 1,888
rejected points): an update of the step bench holds about 1,900 points, of
which about 1,450 sit in seven clusters of a few nanoseconds, one at each
edge that reaches the 3.3 V shifters (PARK, RESET, the end of RESET, APPLY,
the release of HOLD, TRK's rise and fall; 160 to 320 points each, steps of 3
to 15 ps), about 75 at the tester's 1.2 V edges (D, LOAD rise and fall) and
about 260 in the idle wait at the 5 ns limit.  The sequencer's outputs that
switch in an update are HOLD, RST, TRK and the code bits; the bits that are
set in both codes fall at RESET and rise again at APPLY, because the array
resets with every plate at VSS, so they add devices to two clusters but no
cluster of their own.

3 Levers
========

Each lever is compared figure by figure with the unchanged deck (within 0.5%
or 0.05 LSB).  Moving the step placement alone moves the timing figures:
with tmax 4.9 ns in place of 5 ns and nothing else changed
(``e19_step_tmax49``) the rising step's excursion moved by 0.19 LSB (3.4%),
its impulse by 1.8% and the falling slew by 0.7%, because the input bridge
sees each CLK crossing only at a solver point.  Levels, DNL and settling
times are judged within the limits above; excursion, impulse and slew within
that placement noise.

.. list-table::
   :header-rows: 1

   * - Lever
     - Bench
     - Iterations
     - CPU (s)
     - Figures against the unchanged deck
     - Folder
   * - none (hand run of the step deck)
     - step
     - 27,675
     - 106
     - identical to ``base_step``
     - ``e0_step``
   * - a: CLK gated: the tester stops the sine between updates
     - step
     - 27,881 (+0.7%)
     - 103
     - levels within 0.0001 LSB; slew 2.3%, impulse 2.0% (placement)
     - ``e1_gate``
   * - a: LOAD's fall and the next code's D edges moved into the PARK cluster
     - step
     - 27,615 (-0.2%)
     - 114
     - levels within 0.0002 LSB; rising excursion +0.18 LSB (placement)
     - ``e3_merge``
   * - a: both
     - step
     - 27,761 (+0.3%)
     - 110
     - as above
     - ``e4_gatemerge``
   * - c: CLK gated, tmax 50 ns, the steps held near 5 ns while CLK runs by the truncation error of a 20 aF capacitor on the clock
     - step
     - 27,272 (-1.5%)
     - 126
     - levels within 0.0003 LSB; excursion +0.13 LSB
     - ``e2_gatelim50``
   * - c: with (a)
     - step
     - 27,164 (-1.8%)
     - 112
     - excursion -0.03 LSB
     - ``e5_gatemergelim50``
   * - chgtol 1e-13
     - step
     - 16,143 (-42%)
     - 67
     - levels within 0.0001 LSB, settling times within 0.2%, excursion within 0.005 LSB; slews 0.7% and 1.4%
     - ``e6_chgtol13``
   * - chgtol 1e-13
     - step, ss_cold
     - 15,655
     - 82 (114)
     - levels within 0.0003 LSB; excursion +0.17 LSB (3%), falling slew 1.6%
     - ``e17_step_ss_chg``
   * - chgtol 1e-13
     - step, ff_hot
     - 16,089
     - 77 (101)
     - levels within 0.0001 LSB; excursion -0.16 LSB, rising settling +1.3%
     - ``e18_step_ff_chg``
   * - chgtol 1e-13
     - sweep part 2
     - 202,522 (-43%)
     - 798 (1,372)
     - every level within 0.0084 LSB, every step within 0.0096 LSB; excursion -0.09 LSB
     - ``e8_sweep_chg``
   * - chgtol 1e-13
     - handover (old windows)
     - 154,842
     - 720 (1,057)
     - handover codes 136 and 112 as before, DNL within 0.0013 LSB, excursion within 0.05 LSB
     - ``e9_hand_chg``
   * - chgtol 1e-13, narrow windows
     - handover
     - stopped
     - 131
     - "timestep too small" at 5.936 us, 96 ns after TRK rose on the step to code 136, OUT 1.6 mV under the code's level
     - ``e10_hand_narrow_chg``
   * - chgtol 1e-12
     - step
     - stopped
     - 24
     - "timestep too small" at 2.258 us
     - ``e7_chgtol12``
   * - **chgtol 5e-14** (committed)
     - step
     - 19,047 (-31%)
     - 70
     - levels within 0.00005 LSB, settling times within 0.3%; excursion +0.28 LSB, impulse 3.6% (placement)
     - ``e20_step_chg5``
   * - e: **narrow handover windows**, 131 to 141 and 117 to 107 (committed)
     - handover
     - 163,360
     - 655 (1,057)
     - same handover codes, DNL within 0.01 LSB, excursion within 0.03 LSB
     - ``e16_hand_narrow``
   * - e: narrow windows with **chgtol 5e-14** (committed)
     - handover
     - 109,170 (-33%)
     - 441 (1,057)
     - against ``e16_hand_narrow``: codes the same, DNL within 0.012 LSB, excursion within 0.07 LSB
     - ``e15_hand_narrow_chg5``
   * - c: CLK gated, tmax 50 ns, with chgtol 1e-13 (200 aF)
     - step; sweep part 2
     - -5.4%; +1.2%
     - 73; 844
     - step: excursion +0.25 LSB; sweep: levels within 0.008 LSB
     - ``e11_chg_gate50``, ``e12_sweep_chg_gate50``
   * - d: **sweep at 0.7 us a code** with chgtol 1e-13 (committed)
     - sweep part 2
     - 196,267 (-3% on chgtol alone)
     - 729
     - against ``e8_sweep_chg``: levels within 0.0006 LSB, steps within 0.0008 LSB, excursion within 0.001 LSB
     - ``e14_sweep_chg_07``
   * - committed state: chgtol 5e-14, 0.7 us a code
     - sweep part 2
     - 234,387 (-34%)
     - 835 (1,372)
     - against ``base_sweep_up_2``: every level within 0.0071 LSB, every step within 0.0092 LSB; excursion 2.92 against 3.09 LSB (placement)
     - ``e21_sweep_commit``
   * - cell: shifter loads 1.2u/0.5u in place of 0.6u/1u (copy of the cells)
     - step, chgtol 1e-13
     - 15,841 (-1.9%)
     - 93
     - not a candidate
     - ``e13_lshift_pmos``

Lever a: Fewer 3.3 V edges: the tester makes none.  Its edges reach only the input
bridge; gating CLK saves Icarus calls but no solver points, and folding
LOAD's fall and the next code into the PARK cluster saves 50 quiet points an
update that converge in one or two iterations each.  The edges that cost are
the sequencer's, and each one the sequencer makes is needed by the array,
the followers or the latch.

Lever b: Bridge edges against the shifters: the kit buffer between bridge and
shifter sets the shifter's input edge; 200 ps bridge edges had changed the
points by under 1.5% on the first circuit and were not run again.  Faster
shifter loads (a cell change, copied into the run folder) saved 2% of the
iterations.  Not pursued.

Lever c: A longer tmax needs a gated clock and a step limit while CLK runs, since
the input bridge must see every CLK crossing.  The limit can only come from
a truncation error (a 20 aF capacitor on the clock, 200 aF with chgtol
1e-13, the size follows chgtol), and it gained 1.5 to 5% on the step bench and
nothing on a sweep part: the idle wait is cheap.  Not committed.

Lever d: The sweeps now step one code every 0.7 us.  OUT is sampled 130 ns after
TRK's fall; in the 1 us runs (``base_sweep_up_2``, ``base_handover``) OUT at
that point was within 0.002 LSB of its level 300 ns later at every code,
including both handovers.  The gain is small (3%) because the wait is cheap.

Lever e: The handover codes are 136 going up and 112 going down at tt
(``base_handover``).  A plain deck cannot know its corner: it includes one
stimulus, and signoff gives the corner only to post scripts and command
benches.  One window for all corners costs at most one code more than
windows per corner, since the thresholds are fractions of VDD (one code
apart between corners on the earlier circuit), so the windows are 131 to
141 and 117 to 107, five codes each side of the tt codes; 23 updates in
place of 39.  Windows per corner would need the handover bench to become a
command bench that writes its deck from SIGNOFF_CORNER, as the sweep does.
The ss_cold and ff_hot codes of this circuit have not been measured; a
window that misses one fails the bench.

chgtol: the truncation-error test takes reltol times the larger of the
charge and chgtol as its tolerance, so reltol = 1e-4, set for Newton's sake,
had also cut the floor for every small node to a tenth of SPICE's default
(1e-3 times 1e-14).  chgtol 1e-13 restores that floor and cuts iterations by
42%, but stopped the narrowed handover run at the handover: OUT sat 1.6 mV
under code 136 with TRK high and Newton failed down to 6e-21 s, the same
stop that xtrtol 7 gave.  chgtol 5e-14 ran through that run and gives 31 to
33%; it is committed.  The stop is a convergence weak spot of the trigger
and latch at the handover and should be found in the cells: any change of
step placement can land on it.

4 Whole CI
==========

Each bench runs at the union of its rows' corners: step, wake, top, bottom,
major, carry, history and handover at all three; supply at tt and ff_hot;
droop at ff_hot; the sweeps and power-up runs at tt; offset's 50 samples at
tt; the planted fault reruns the start-up row at every corner.  Corners other
than the measured one are scaled by the step bench's factors.  After the
change, every whole-macro bench is scaled by the step bench's iteration ratio
at chgtol 5e-14 (0.69), the handover by its measured run, the sweeps by the
committed sweep part.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corners
     - Before (CPU min)
     - After (CPU min)
     - From
   * - step
     - 3
     - 5.5
     - 3.8
     - ``base_step``
   * - wake
     - 3
     - 12.0
     - 8.3
     - ``base_wake``
   * - top
     - 3
     - 13.2
     - 9.1
     - ``base_top``
   * - bottom
     - 3
     - 11.6
     - 8.0
     - ``base_bottom``
   * - major
     - 3
     - 21.8
     - 15.0
     - ``base_major``
   * - carry
     - 3
     - 69.0
     - 47.5
     - ``base_carry``
   * - history
     - 3
     - 31.3
     - 21.5
     - ``base_history``
   * - handover
     - 3
     - 50.7
     - 21.1
     - ``base_handover``, ``e15_hand_narrow_chg5``
   * - supply
     - tt, ff_hot
     - 12.5
     - 8.6
     - ``base_supply``
   * - droop
     - ff_hot
     - 4.1
     - 2.8
     - ``base_droop``
   * - powerup, powerup_b
     - tt
     - 4.7
     - 3.2
     - ``base_powerup``, ``base_powerup_b``
   * - sweep_up, sweep_down
     - tt, 10 parts, 530 updates
     - 224.4
     - 136.6
     - ``base_sweep_up_2``, ``e21_sweep_commit``, scaled by updates
   * - loop
     - 3
     - 0.2
     - 0.2
     - ``base_loop``
   * - startup (3 corners, and the fault's 3 reruns)
     - 6
     - 1.3
     - 1.3
     - ``base_startup``
   * - window
     - 1
     - 5.0
     - 5.0
     - ``base_window``
   * - offset, 50 samples
     - tt
     - 2.5
     - 2.5
     - ``base_offset`` (one run) times 50
   * - **all**
     -
     - **470**
     - **294**
     -

The whole CI comes to about 470 CPU minutes before and 294 after (measured on
a loaded machine, so both are up to 15% high).  That is still over the 200
CPU-minute budget: on 2 cores 294 minutes is about 147 minutes of wall time,
over CI's 120.  On 8 cores the longest jobs are a sweep part (14 CPU minutes
after, ``e21_sweep_commit``) and carry at one corner (17 after), so the run
packs into about 40 minutes, under 45.  The sweeps are 47% of what is left:
530 updates at about 15.5 s, where the plan budgets 8 s.  The committed
handover window holds the ff_hot codes (137 up, 112 down, ``after_handover_ff``,
481 s) and the ss_cold codes (136 up, 112 down, ``after_handover_ss``, 451 s),
both with the committed decks through ``signoff sim``.

5 Proposals in the cells and the sequencer
==========================================

- The trigger and latch near the handover: find why Newton fails when OUT
  sits at VH with TRK high (``e10_hand_narrow_chg``), then chgtol 1e-13
  gives a further 15% (42% in place of 31%).
- The clusters are set by truncation error in the blocks that switch with
  each 3.3 V edge, not by the shifters' loads (2%, ``e13_lshift_pmos``).
  Fewer clusters an update is a sequencer change: HOLD's release together
  with APPLY, or RST's release together with APPLY, would each save about a
  seventh of an update, if the array and followers allow it.
- TRK's two clusters cost a quarter of an update (``e0_step``: 316 and 197
  points); only the select latch needs them.

6 After the power-down ties and the drawn array
===============================================

The circuit changed after the measurements above: power-down ties in every
cell in place of rshunt, the Miller capacitor opened in HOLD, the array
simulated from its extracted layout (34 merged transistors and the extracted
capacitors in place of the schematic array), and ampp's mirror and floating
pair resized for the bottom codes.  The figures below are CPU (user plus
system of ``/usr/bin/time``) of ``signoff sim signoff/robrail.toml BENCH
--corner C -j 1`` on commits 5d66aaa to fbeb846, one run each, with up to
ten ngspice processes sharing the 8 cores, so each carries up to about 15%
of load noise.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - CPU (s)
   * - step
     - tt
     - 96
   * - wake
     - ss_cold / tt
     - 183 / 141
   * - top
     - ff_hot
     - 208
   * - bottom
     - tt / ss_cold / ff_hot
     - 168 / 170 / 178
   * - handover
     - tt / ff_hot
     - 449 / 426
   * - history
     - tt
     - 490
   * - carry
     - ss_cold / ff_hot
     - 923 / 918
   * - major
     - tt
     - 265
   * - droop
     - ff_hot
     - 181
   * - supply
     - tt / ff_hot
     - 199 / 186
   * - powerup, powerup_b
     - tt
     - 136, 127
   * - sweep_up, sweep_down (five parts each)
     - tt
     - 4,212 and 3,781
   * - window, loop, startup, charge
     - one corner each
     - 108, 4, 11, 4
   * - offset, 300 samples
     - tt
     - 489

An update now costs about 15 s of CPU in the sweeps (7,993 s for 530
updates) and 17 to 24 s in the other benches.  The whole CI run's CPU, from
the fresh-clone run of commit 341501b, is 318 minutes; its wall time
on 8 cores was 42 minutes 9 s.

Lever f, chgtol 1e-13 again after the power-down ties (commit 5d66aaa, a copy
of the tree): step at tt 76 s against 96 s, bottom at ff_hot 162 s against
178 s, bottom's levels within 0.001 LSB and the step's settling times within
0.3%; handover at ss_cold ran through,
but handover at tt stopped with "timestep too small" at 6.002 us and at
ff_hot at 6.760 us, both at the trigger's decision in the handover update,
where, at tt, a CLK crossing fell in the failing step.  The stop moves with the step
placement: the tt deck run by hand with 1e-6 Ohm in place of VDD's 0.5 Ohm
source resistance ran through the same point, and with every supply ideal it
stopped 23 ns later.  Not committed.

7 Where an update's points go
=============================

The step bench at tt was run by hand from its signoff sim folder (a copy of
commit 972b521 with 5 fF on the trigger's starved-inverter output and
chgtol 1e-13, schematic leaves and the extracted array, one thread, otherwise
idle machine), saving HOLD, RST, TRK, B7,
PD and SELN inside the macro.  The table counts the accepted points from each
3.3 V edge to the next in the second update (the full-scale step up at
2.0 us); the first 5 ns after an edge hold 40 to 120 of them, and the rest are
steps of about 1 ns while T and OUT settle.

.. list-table::
   :header-rows: 1

   * - Edge
     - Points to the next edge
     - In the first 5 ns
   * - HOLD rises (park)
     - 94
     - 52
   * - RST rises, B to 0 (reset)
     - 94
     - 42
   * - RST falls (idle)
     - 75
     - 41
   * - B to the code (apply)
     - 124
     - 68
   * - HOLD falls (release)
     - 179
     - 51
   * - TRK rises, SELN changes 1 ns later
     - 222
     - 119
   * - TRK falls, then idle to the next update
     - 434
     - 52

The run took 56.0 s of CPU for 3,740 points; at chgtol 5e-14 the same deck
took 64.6 s for 4,417 points, at 2e-13 it stopped at 2.288 us ("timestep too
small", node vdd), and at 1e-12 it took 34.6 s.  Of the 434 points after
TRK's fall about 300 are the 1.5 us of idle at the 5 ns step limit, which the
sweeps do not have.  Without the idle an update holds about 800 points, and
the largest share, TRK's rise with the latch's change, is about a quarter;
merging two edges removes one cluster and its settling, about 10%.  chgtol 1e-13 is not committed: on the window
bench it raises the stops at the trigger's decision from 4 to 13 of 16 runs
(failure note 63).

The fresh-clone CI run of commit 419a0e5, after the trigger's output NOR of
failure note 64 and with chgtol still 5e-14, took 37 minutes 59 s on 8 cores
and 284 CPU minutes (user 16,964 s, system 57 s), against 42 minutes 9 s and
318 minutes for commit 341501b; no run stopped in it.  The benches were not
timed one by one in that run, so where its 284 CPU minutes went was not
measured.  The last fresh-clone CI run, of commit c4da293 (documents and open
items only after 419a0e5), took 36 minutes 16 s and
270 CPU minutes (user 16,123 s, system 51 s), with the same verdicts.  Both
are over the budget of about 200 CPU minutes, which stays open in
``signoff/pending`` (``budget_run_time``).

The fresh-clone CI run of commit d5dfa55 added the model bench (about 4 CPU
minutes a corner, 229 s of it the macro at the major deck's 16 codes), the
model alone, the logic bench (seconds), the flow bench (about 2 minutes on 2
cores) and three planted faults, and the followers of failure notes 65 and
66.  It took 48 minutes 33 s on 8 cores and 316 CPU minutes (user 18,878 s,
system 79 s).  From the file times of its run folders: signoff starts the
benches in the order of the rows, so the sweeps began 8 minutes into the
sign-off and ran 30 minutes, history (a project row) began 32 minutes in,
and the faults ran last for 313 s, most of it the top bench at three corners
for the termination fault.  Levers not yet tried: history in parallel parts,
as the sweeps are, and a cheaper transistor row for the termination fault.

The fresh-clone CI run of commit c1a4c69 (open items only after d5dfa55)
took 43 minutes 54 s and 314 CPU minutes (user 18,775 s, system 76 s), with
the same figures; its faults ended after 23 s, because one fault's rebuild of
the array failed (failure note 77) and its top bench did not run.

8 Tolerances after the ties, and the cost of a device
=====================================================

After the ties of failure note 76 (commit 996ba09), the step, major,
handover and wake decks of ``signoff sim`` were run by hand at tt, ss_cold
and ff_hot, each at four step placements (a time step of 5, 4.9, 4.8 and
4.7 ns), with the committed options (set A) and with three tolerance
levers (B, C, D).  Schematic leaves, the extracted array, one thread a run,
up to eight runs sharing the 8 cores; iterations are the solver's own count.
The run folders are ``/work/runs/numerics/runs/A`` to ``D``, one folder a
run, named by bench, corner and time step.
Only the runs named below ended; the rest of sets B to D were stopped
unfinished when the machine was needed for the power-down work.

.. list-table::
   :header-rows: 1

   * - Set
     - Options
     - Runs that ended
     - Stops
     - Iterations against A
     - Figures against A
   * - A
     - committed: chgtol 5e-14, xtrtol 2
     - 48 of 48 (step, major, handover, wake)
     - none
     - handover at tt 106,911; wake at tt 43,145; major at tt 80,593
     - the base
   * - B
     - chgtol 1e-13
     - handover 12, wake 12, major at tt 1
     - none
     - handover -16%, wake -12%
     - handover DNL within 0.011 LSB, excursion within 0.14 LSB; wake times within 0.02 us; major INL within 0.006 LSB
   * - C
     - chgtol 1e-12
     - handover 12, major at tt 4, wake 10
     - wake at tt, 3 of 4 placements (at 14.11, 18.13 and 18.13 us)
     - handover -51%, major at tt -51%
     - handover DNL within 0.011 LSB, excursion within 0.16 LSB
   * - D
     - chgtol 1e-12, xtrtol 3
     - handover 12, major at ss_cold 3, major at tt 4
     - handover at ff_hot at 4.7 ns (at 12.03 us); major at tt at every placement (14.13 to 15.13 us)
     - handover -59%
     - handover DNL within 0.015 LSB, excursion within 0.17 LSB

None is committed: C and D stop, and B has not yet been run on the step,
major and window decks, where chgtol 1e-13 stopped before the ties (13 of 16
window runs, note 63), nor on a sweep part.  B's gain, 12 to 16% of a
bench, would bring the whole run from about 316 to about 275 CPU minutes.

The cost of a device: the step deck at tt (``signoff sim`` of commit 70a698c,
run by hand) took 117.4 s of user CPU; the same deck with 200 more thick-oxide
NMOS devices, idle with their gates at VSS, took 132.0 s (+12.4%).  The
macro's decks hold about 660 MOS devices (select 141, the 14 shifters 182,
their 14 kit buffers 56, each follower 53, fbhold 45, the trigger 35), so
each device costs about 0.06% of a bench, and a channel of the shifters about
0.8%: sharing parts among the shifters, as the plan proposes, is worth a few
percent, not the 40% that the run needs.

9 The fresh-clone run of commit 233a745
=======================================

That run took 74 minutes 50 s on 8 cores and 493 CPU minutes (user 29,415
s, system 152 s), against 48 minutes 33 s and 316 CPU minutes for commit
d5dfa55 (design review, section 5, has its bench times).  Part 2 of sweep_up
from that run's folder, run alone by hand with ``rusage`` beside at most six
other runs: 1,082 s of CPU for 236,261 iterations (52,598 points).  The same
part of commit fbeb846, the circuit of section 6, run here the same evening
by ``signoff sim`` (five parts and one other run on the 8 cores) took 1,059 s
(part 2; 1,048 to 1,085 s for parts 1, 2, 4 and 5; part 3 stopped at 23.70
us, the stop of failure note 74), where section 6 measured 842 s a part on the
same deck.  So an update costs what it did on that circuit, and the machine
ran about 25% slower per iteration than on the day of section 6.  In the CI
run the sweep parts ran 16 processes on the 8 cores with the other benches and
took about 22.5 CPU minutes each; at the solo figure they would take about
18.  The rest of the rise against commit d5dfa55 is the power-down run of
the supply bench on kit cells (about 6.5 CPU minutes at ff_hot, against 3)
and the planted faults (446 s against 313 s).  The fresh-clone run of commit 3e648b8
(records only) took 88 minutes 59 s and 575 CPU minutes for the same values,
later the same night.

What the run needs is a cut of more than half of its CPU, which only fewer
solver points an update can give (sections 5 and 7): chgtol 1e-13 gives a
sixth (section 10), and the rest must come from the update's seven 3.3 V
edges.

10 chgtol 1e-13 on every whole-macro bench
==========================================

Every bench that includes ``benches/include/macro.spice`` (sweep_up and
sweep_down, carry, history, handover, major, model, top, bottom, step, wake,
droop and supply) was run by ``signoff sim signoff/robrail.toml BENCH
--corner C -j 1`` at each corner at which CI runs it, 32 runs, on a copy of
commit 9eefe11 (the circuit of commit 233a745) with chgtol 1e-13 in that
file, at the committed time step of 5 ns, one tree a corner, up to nine
ngspice processes on the 8 cores (schematic leaves, extracted array).  The
window, offset, loop, start-up, charge and power-up decks do not include the
file and are unchanged.  Points are the accepted time points ("No. of Data
Rows") against the same runs of the fresh-clone CI run of commit 233a745 at
chgtol 5e-14; points are compared rather than CPU, since the machine's speed
moved by a quarter between evenings (section 9).

.. list-table::
   :header-rows: 1

   * - Bench
     - Points, 5e-14 to 1e-13 (all corners)
     - Largest change of a figure
   * - sweep_up, sweep_down (tt)
     - 528,303 to 434,864 (-17.7%)
     - DNL 0.0002 LSB; excursion 0.007 LSB; impulse 0.033 nV s
   * - carry
     - 165,516 to 139,255 (-15.9%)
     - carry_dnl 0.003 LSB
   * - history
     - 82,425 to 68,188 (-17.3%)
     - history_spread 0.011 LSB (ff_hot, 0.028 against 0.039)
   * - handover
     - 73,670 to 60,987 (-17.2%)
     - excursion_peak 0.12 LSB (ss_cold, 2.33 against 2.21); DNL 0.0044 LSB
   * - major, model
     - 131,213 to 112,327 (-14.4%)
     - major_inl 0.0017 LSB; model_agreement 0.0019 LSB
   * - top, bottom
     - 60,989 to 50,709 (-16.9%)
     - fullscale_error 0.0055 LSB; DNL 0.0017 LSB
   * - step, wake
     - 54,986 to 47,184 (-14.2%)
     - settling 0.002 us; wake_vs_load 0.006 LSB; excursion 0.005 LSB
   * - droop, supply
     - 32,176 to 29,551 (-8.2%)
     - sleep_current 0.013 uA (1.274 against 1.261); active 0.1 uA

All 32 runs ran through; the only rows missed are the two excursion rows
already listed open.  In all, 1,129,278 points became 943,065 (-16.5%).
The runs took 28,958 s (483 CPU minutes) together, on an evening when the
machine ran slower than in the CI run of commit 233a745, so CPU against
that run says nothing; per point, the solver's iterations change little
(section 8: 12 to 16% fewer iterations on handover and wake).  Other step
placements were run for handover, wake and major only (section 8, set B,
25 runs).  The excursion figure moves by up to 0.12 LSB with the tolerance,
so the excursion rows' figures carry about that much of the solver's error.
chgtol 1e-13 is committed in ``benches/include/macro.spice``; the power-up
decks keep 5e-14.

Part 2 of sweep_up, from the folders of the two fresh-clone CI runs of the
same circuit (commit 3e648b8 at 5e-14 and commit 75024c5 at 1e-13), was
then run by hand the same evening, the two at once on an otherwise idle
machine, one thread each:

.. list-table::
   :header-rows: 1

   * - chgtol
     - CPU (s)
     - Iterations
     - Points
   * - 5e-14
     - 1,514
     - 236,261
     - 52,598
   * - 1e-13
     - 1,265
     - 197,272 (-16.5%)
     - 43,386 (-17.5%)

The 5e-14 deck gives the same iterations as in section 9, where it took
1,082 s: the machine ran 40% slower per iteration on this evening.  The
fresh-clone CI run of commit 75024c5 took 90 minutes 38 s on 8 cores and
588 CPU minutes (user 35,057 s, system 196 s), with the figures of the
table above and the same verdicts; at the speed of section 9's evening its
CPU would be about 420 minutes (588 times 1,082 / 1,514), against 493
measured for commit 233a745.  The budget of 180 CPU minutes and 35 minutes
stays open; the lever left is fewer 3.3 V edges an update (sections 5
and 7).
