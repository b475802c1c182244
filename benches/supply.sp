* robrail supply: active and power-down supply current
*------------------------------------------------------------------------------
* LOADs at 1 MHz alternating 64 and 192, then EN low.  Mean current from VDD
* and VREF while updating (3 to 11 us) and in power-down (13 to 16 us).
*------------------------------------------------------------------------------
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include netlist/robrail.spice
.include benches/include/logic.spice
.include build/stimuli/stim_supply.spice
.include benches/include/macro.spice
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/robrail_cosim.vvp"]

.control
set num_threads=1
set xtrtol=2
set wr_vecnames
set wr_singlescale
save i(vvdd) i(vvref)
tran 5n 16.1u
wrdata supply.txt i(vvdd) i(vvref)
.endc
.end
