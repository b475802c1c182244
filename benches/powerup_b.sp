* robrail powerup_b: VDD before VDDL with latches started the other way
*------------------------------------------------------------------------------
* VDD is up at time 0 and VDDL rises over 2 us from 50 us.  Every shifter's
* cross-coupled pair and the select latch start from an operating point
* forced the other way (way = 0: each shifter's nb node and the latch's qb
* high).  While VDDL is missing PD must stay high, both output-stage enables
* low and OUT clamped; once VDDL is up the tester releases RSTN and loads 128.
*------------------------------------------------------------------------------
.param way=0
.include benches/include/powerup.spice

.control
set num_threads=1
set xtrtol=2
set wr_vecnames
set wr_singlescale
save v(out) v(xdut.pd) v(xdut.enn) v(xdut.enp)
tran 5n 56.1u
wrdata powerup.txt v(out) v(xdut.pd) v(xdut.enn) v(xdut.enp)
.endc
.end
