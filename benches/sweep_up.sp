* robrail sweep_up: every code upward through the test mode
*------------------------------------------------------------------------------
* The tester presets the step counter to 0 and steps it with TCK at 1 us a
* code to 255, automatic handover.  OUT is sampled 10 ns before each step
* (benches/post/figures.py); DNL of every step in LSB = VDD/256.
*------------------------------------------------------------------------------
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include netlist/robrail.spice
.include benches/include/logic.spice
.include benches/include/stim_sweep_up.spice
.include benches/include/macro.spice
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/robrail_cosim.vvp"]

.control
set num_threads=1
save v(out) v(xdut.seln)
tran 5n 256.6u
wrdata sweep_up.txt v(out) v(xdut.seln)
.endc
.end
