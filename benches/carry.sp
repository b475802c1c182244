* robrail carry: DNL at the sub-array carries with one follower held
*------------------------------------------------------------------------------
* Each window holds one follower through TSEL: a LOAD of code c-1, a TCK step
* up to c and one back down, c = 16 to 240 by 16 (ampp below 128, ampn above),
* and 127/128 once with each follower.  DNL of each step; the post script
* fails if the held follower did not drive.
*------------------------------------------------------------------------------
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include netlist/robrail.spice
.include benches/include/logic.spice
.include build/stimuli/stim_carry.spice
.include benches/include/macro.spice
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/robrail_cosim.vvp"]

.control
set num_threads=1
set xtrtol=2
set wr_vecnames
set wr_singlescale
save v(out) v(xdut.seln)
tran 5n 58.0u
wrdata carry.txt v(out) v(xdut.seln)
.endc
.end
