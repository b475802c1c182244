* robrail handover: DNL and monotonicity at the follower handover
*------------------------------------------------------------------------------
* Automatic handover: the counter steps from 104 up to 144 and back down at
* 1 us a code, a window that holds every corner's thresholds.  Prints the
* handover code each way with its DNL, steps against the code, latch changes
* within one update (at most one), and the deepest reset dip of OUT.
*------------------------------------------------------------------------------
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include netlist/robrail.spice
.include benches/include/logic.spice
.include benches/include/stim_handover.spice
.include benches/include/macro.spice
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/robrail_cosim.vvp"]

.control
set num_threads=1
save v(out) v(xdut.seln) v(xdut.rst)
tran 5n 81.6u
wrdata handover.txt v(out) v(xdut.seln) v(xdut.rst)
.endc
.end
