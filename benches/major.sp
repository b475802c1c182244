* robrail major: INL at codes 8, 24 to 248
*------------------------------------------------------------------------------
* LOADs of codes 8, 24, 40 ... 248 at 1 us each with automatic handover.
* INL against the line through codes 8 and 248, and the absolute error of
* code 128 against code/256 of VDD.
*------------------------------------------------------------------------------
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include netlist/robrail.spice
.include benches/include/logic.spice
.include build/stimuli/stim_major.spice
.include benches/include/macro.spice
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/robrail_cosim.vvp"]

.control
set num_threads=1
set xtrtol=2
set wr_vecnames
set wr_singlescale
save v(out)
tran 5n 17.1u
wrdata major.txt v(out)
.endc
.end
