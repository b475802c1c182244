* robrail handover: DNL and monotonicity at the follower handover
*------------------------------------------------------------------------------
* Automatic handover: the counter steps from 130 up to 148, then from a LOAD
* of 124 down to 106, at 1 us a code; both windows hold every corner's
* handover code with 9 codes to spare.  Prints the handover code each way
* with its DNL, steps against the code, latch changes within one update (at
* most one), and OUT's excursion beyond its old and new levels in each update.
*------------------------------------------------------------------------------
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include netlist/robrail.spice
.include benches/include/logic.spice
.include benches/include/stim_handover.spice
.include benches/include/macro.spice
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/robrail_cosim.vvp"]

.control
set num_threads=1
set xtrtol=2
set wr_vecnames
set wr_singlescale
save v(out) v(xdut.seln)
tran 5n 39.1u
wrdata handover.txt v(out) v(xdut.seln)
.endc
.end
