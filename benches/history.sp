* robrail history: one code reached from several others
*------------------------------------------------------------------------------
* LOADs at 1 us: codes 60 and 200 each after 0, both neighbours and 255, and
* code 128 after 0 and 127 on ampp and after 255 and 129 on ampn.  Prints the
* spread of each code's level over its previous codes.
*------------------------------------------------------------------------------
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include netlist/robrail.spice
.include benches/include/logic.spice
.include build/stimuli/stim_history.spice
.include benches/include/macro.spice
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/robrail_cosim.vvp"]

.control
set num_threads=1
set xtrtol=2
set wr_vecnames
set wr_singlescale
save v(out) v(xdut.seln)
tran 5n 25.1u
wrdata history.txt v(out) v(xdut.seln)
.endc
.end
