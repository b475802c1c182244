* robrail top: codes 247 to 255 at the top of the range
*------------------------------------------------------------------------------
* The tester loads 247 and steps the counter up to 255 at 1 us a code.  DNL
* of every step and the error of code 255 against code/256 of VDD show that
* ampn reaches the top codes at the corner.
*------------------------------------------------------------------------------
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include netlist/robrail.spice
.include benches/include/logic.spice
.include build/stimuli/stim_top.spice
.include benches/include/macro.spice
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/robrail_cosim.vvp"]

.control
set num_threads=1
set xtrtol=2
set wr_vecnames
set wr_singlescale
save v(out)
tran 5n 9.6u
wrdata top.txt v(out)
.endc
.end
