* robrail step: full-scale step settling
*------------------------------------------------------------------------------
* LOAD of 255 after 0, then 0 after 255.  Time from LOAD to the last exit
* from 0.5 LSB around the settled output, and the slew between 20% and 80%
* of VDD.
*------------------------------------------------------------------------------
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include netlist/robrail.spice
.include benches/include/logic.spice
.include build/stimuli/stim_step.spice
.include benches/include/macro.spice
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/robrail_cosim.vvp"]

.control
set num_threads=1
set xtrtol=2
set wr_vecnames
set wr_singlescale
save v(out)
tran 5n 6.1u
wrdata step.txt v(out)
.endc
.end
