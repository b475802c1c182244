* robrail handover: DNL and monotonicity at the follower handover
*------------------------------------------------------------------------------
* Automatic handover: the counter steps from 131 up to 141, then from a LOAD
* of 117 down to 107, at 1 us a code; each window holds the handover code at
* tt (136 up, 112 down) with five codes each side (benches/stim.py,
* HANDOVER_UP and HANDOVER_DOWN).  Prints the handover code each way
* with its DNL, steps against the code, latch changes within one update (at
* most one), and OUT's excursion beyond its old and new levels in each update.
*------------------------------------------------------------------------------
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include netlist/robrail.spice
.include benches/include/logic.spice
.include build/stimuli/stim_handover.spice
.include benches/include/macro.spice
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/robrail_cosim.vvp"]

.control
set num_threads=1
set xtrtol=2
set wr_vecnames
set wr_singlescale
save v(out) v(xdut.seln)
tran 5n 23.1u
wrdata handover.txt v(out) v(xdut.seln)
.endc
.end
