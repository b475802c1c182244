* robrail wake: wake from power-down
*------------------------------------------------------------------------------
* Sleep with mid-scale stored, then EN rises: time to within 0.5 LSB of the
* settled output.  The same for codes 16 and 240, each compared with its
* LOADed level, and a 5 ns EN pulse at code 200, which must end in a wake
* update to the same level.  Also the PD clamp's release after EN.
*------------------------------------------------------------------------------
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include netlist/robrail.spice
.include benches/include/logic.spice
.include benches/include/stim_wake.spice
.include benches/include/macro.spice
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/robrail_cosim.vvp"]

.control
set num_threads=1
save v(out) v(xdut.pd)
tran 5n 24.1u
wrdata wake.txt v(out) v(xdut.pd)
.endc
.end
