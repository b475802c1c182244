* robrail droop: hold droop over 20 us
*------------------------------------------------------------------------------
* 20 us holds after LOADs of 8, 128, 248, and of 116 (just above the lower
* threshold, ampn selected at ff_hot).  Change of OUT from 1 us after LOAD to
* 21 us after, and latch changes during each hold.
*------------------------------------------------------------------------------
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include netlist/robrail.spice
.include benches/include/logic.spice
.include build/stimuli/stim_droop.spice
.include benches/include/macro.spice
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/robrail_cosim.vvp"]

.control
set num_threads=1
set xtrtol=2
set wr_vecnames
set wr_singlescale
save v(out) v(xdut.seln)
tran 5n 88.1u
wrdata droop.txt v(out) v(xdut.seln)
.endc
.end
