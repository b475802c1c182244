* robrail bottom: codes 0 to 8 at the bottom of the range
*------------------------------------------------------------------------------
* The tester loads 0 and steps the counter up to 8 at 1 us a code.  DNL of
* every step and each level against code/256 of VDD show that ampp drives
* the bottom codes at the corner, where its class-AB floor current is largest.
*------------------------------------------------------------------------------
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include netlist/robrail.spice
.include benches/include/logic.spice
.include build/stimuli/stim_bottom.spice
.include benches/include/macro.spice
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/robrail_cosim.vvp"]

.control
set num_threads=1
set xtrtol=2
set wr_vecnames
set wr_singlescale
save v(out)
tran 5n 9.6u
wrdata bottom.txt v(out)
.endc
.end
