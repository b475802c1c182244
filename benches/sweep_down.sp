* robrail sweep_down: every code downward through the test mode
*------------------------------------------------------------------------------
* The tester loads 255, then steps the counter down with TCK at 1 us a code
* to 0, automatic handover.  OUT is sampled 10 ns before each step; DNL of
* every step in LSB = VDD/256.
*------------------------------------------------------------------------------
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include netlist/robrail.spice
.include benches/include/logic.spice
.include benches/include/stim_sweep_down.spice
.include benches/include/macro.spice
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/robrail_cosim.vvp"]

.control
set num_threads=1
save v(out) v(xdut.seln)
tran 5n 256.6u
wrdata sweep_down.txt v(out) v(xdut.seln)
.endc
.end
