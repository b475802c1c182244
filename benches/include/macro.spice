*------------------------------------------------------------------------------
* macro.spice  supplies, tester, sequencer, macro and load
*------------------------------------------------------------------------------
* Shared by the whole-macro decks.  The deck includes the stimulus (subcircuit
* stim), the sequencer wrapper and the top level before this file.

* supplies through their source impedance
Vvdd  vdd_s  0 {vdd}
Rvdd  vdd_s  vdd 0.5
Vvref vref_s 0 {vdd}
Rvref vref_s vref 5
Cvref vref 0 100p
Vvddl vddl_s 0 {vddl}
Rvddl vddl_s vddl 0.5

* tester and sequencer
Xstim clk rstn en load tm tck tdir tsel1 tsel0 d7 d6 d5 d4 d3 d2 d1 d0 vddl 0 stim
Xlogic clk rstn en load tm tck tdir tsel1 tsel0 d7 d6 d5 d4 d3 d2 d1 d0
+ lrailok lb0 lb1 lb2 lb3 lb4 lb5 lb6 lb7 lrst_n ltrk lfn lfp lpd_n lhold_n vddl vddls 0 robrail_logic

* macro with its 5 pF load
Xdut vdd 0 vddl vref out lb0 lb1 lb2 lb3 lb4 lb5 lb6 lb7 lrst_n ltrk lfn lfp lpd_n lhold_n
+ vddls lrailok robrail
Cload out 0 5p

* reltol = 1e-4: with the default the solver stopped sweeps and handover with
* "timestep too small".  convstep, convabsstep: the CLK bridge no longer limits
* its input's step per Newton iteration (a quarter of all iterations, same
* points and figures).  No option adds elements: every node that power-down leaves between
* devices that are all off has a tie in its cell.  chgtol = 1e-13: the
* truncation-error test takes reltol * max(|q|, chgtol) as a charge's
* tolerance, so reltol = 1e-4 with the default chgtol of 1e-14 had cut that
* floor for small nodes to a tenth of SPICE's default product (1e-3 * 1e-14).
* 1e-13 gives it back and keeps reltol's tighter Newton test.  Against 5e-14,
* every whole-macro bench at its corners takes 16.5% fewer points, levels and
* DNL move by under 0.012 LSB and the excursion by up to 0.12 LSB (Run time
* of the whole-macro benches, section 10).  Before the ties of failure note
* 76 it stopped runs at the trigger's decision; 1e-12 still stops wake runs.
.option method=gear reltol=1e-4 chgtol=1e-13 klu convstep=100 convabsstep=100
