*------------------------------------------------------------------------------
* powerup.spice  macro with VDDL 50 us late, latch start states by way
*------------------------------------------------------------------------------
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include netlist/robrail.spice
.include benches/include/logic.spice
.include build/stimuli/stim_powerup.spice
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/robrail_cosim.vvp"]

* supplies: VDDL missing for 50 us
Vvdd  vdd_s  0 {vdd}
Rvdd  vdd_s  vdd 0.5
Vvref vref_s 0 {vdd}
Rvref vref_s vref 5
Cvref vref 0 100p
Vvddl vddl_s 0 pwl(0 0 50u 0 52u {vddl})
Rvddl vddl_s vddl 0.5

* tester, sequencer, macro and load
Xstim clk rstn en load tm tck tdir tsel1 tsel0 d7 d6 d5 d4 d3 d2 d1 d0 vddl 0 stim
Xlogic clk rstn en load tm tck tdir tsel1 tsel0 d7 d6 d5 d4 d3 d2 d1 d0
+ lrailok lb0 lb1 lb2 lb3 lb4 lb5 lb6 lb7 lrst_n ltrk lfn lfp lpd_n lhold_n vddl vddls 0 robrail_logic
Xdut vdd 0 vddl vref out lb0 lb1 lb2 lb3 lb4 lb5 lb6 lb7 lrst_n ltrk lfn lfp lpd_n lhold_n
+ vddls lrailok robrail
Cload out 0 5p
* as in the other whole-macro decks (no option that adds elements), but chgtol
* stays at 5e-14: the power-up decks have not been run at the other decks' 1e-13
.option method=gear reltol=1e-4 chgtol=5e-14 klu convstep=100 convabsstep=100

* latch starting states: way = 1 or 0, set by the deck

.ic v(xdut.xls_b0.n)={way*vdd} v(xdut.xls_b0.nb)={(1-way)*vdd}
.ic v(xdut.xls_b1.n)={way*vdd} v(xdut.xls_b1.nb)={(1-way)*vdd}
.ic v(xdut.xls_b2.n)={way*vdd} v(xdut.xls_b2.nb)={(1-way)*vdd}
.ic v(xdut.xls_b3.n)={way*vdd} v(xdut.xls_b3.nb)={(1-way)*vdd}
.ic v(xdut.xls_b4.n)={way*vdd} v(xdut.xls_b4.nb)={(1-way)*vdd}
.ic v(xdut.xls_b5.n)={way*vdd} v(xdut.xls_b5.nb)={(1-way)*vdd}
.ic v(xdut.xls_b6.n)={way*vdd} v(xdut.xls_b6.nb)={(1-way)*vdd}
.ic v(xdut.xls_b7.n)={way*vdd} v(xdut.xls_b7.nb)={(1-way)*vdd}
.ic v(xdut.xls_rst.n)={way*vdd} v(xdut.xls_rst.nb)={(1-way)*vdd}
.ic v(xdut.xls_trk.n)={way*vdd} v(xdut.xls_trk.nb)={(1-way)*vdd}
.ic v(xdut.xls_fn.n)={way*vdd} v(xdut.xls_fn.nb)={(1-way)*vdd}
.ic v(xdut.xls_fp.n)={way*vdd} v(xdut.xls_fp.nb)={(1-way)*vdd}
.ic v(xdut.xls_pd.n)={way*vdd} v(xdut.xls_pd.nb)={(1-way)*vdd}
.ic v(xdut.xls_hold.n)={way*vdd} v(xdut.xls_hold.nb)={(1-way)*vdd}
.ic v(xdut.xselect.q)={way*vdd} v(xdut.xselect.qb)={(1-way)*vdd}

