* robrail charge: input charge of both followers on the top plate
*------------------------------------------------------------------------------
* Both followers' inputs on T, which is driven through 8 pF (the array's
* total) from a source ramped from 0 V to VDD over 20 us.  ampp drives OUT
* (5 pF) below mid-supply and ampn above, as after a handover.  The charge
* taken from T is 8 pF x (source - T); the post script prints its span and
* its part that a straight line does not hold, which bends the DAC's INL.
*------------------------------------------------------------------------------
.include ../cells/ampn.spice
.include ../cells/ampp.spice
.include ../cells/bias.spice

Vvdd vdd_s 0 {vdd}
Rvdd vdd_s vdd 0.5
Xbias 0 vbn vbp vdd 0 bias

Vsrc src 0 pwl(0 0 2u 0 22u {vdd})
Cin src t 8p
Xn t out out enn ennb vbn vbp vdd 0 ampn
Xp t out out enp enpb vbn vbp vdd 0 ampp
Cload out 0 5p

* hand over at mid-supply, 2 ns apart
Venp enp 0 pwl(0 {vdd} 12u {vdd} 12.001u 0)
Venpb enpb 0 pwl(0 0 12u 0 12.001u {vdd})
Venn enn 0 pwl(0 0 12.003u 0 12.004u {vdd})
Vennb ennb 0 pwl(0 {vdd} 12.003u {vdd} 12.004u 0)

.option method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
tran 20n 22u 0 20n
wrdata charge.txt v(src) v(t)
.endc
.end
