* robrail charge: input charge of both followers on the top plate
*------------------------------------------------------------------------------
* Both followers' inputs on T, as in the macro: T is driven through the
* array's total on T (C_total = 16 C_u = 32 pF) from a source ramped from
* 0 V to VDD over 20 us, ampp drives OUT (5 pF) below mid-supply and ampn
* above, as after a handover, both tails on, bias from the bias cell.  A
* reset switch holds T at VSS until 1.5 us, as the top-plate reset does
* before a conversion, so T has a DC path at the operating point and no
* simulator option adds any element; the followers start from the state of
* the macro's release (T and the feedback inputs at VSS, tails on).  The
* charge taken from T is C_total x (source - T); the post script fits a
* straight line to it against T (c_linear_ff, absorbed by C_term) and prints
* what the line does not hold (q_nonlinear_fc), which bends the DAC's INL.
*------------------------------------------------------------------------------
.include ../cells/ampn.spice
.include ../cells/ampp.spice
.include ../cells/bias.spice

Vvdd vdd_s 0 {vdd}
Rvdd vdd_s vdd 0.5
Xbias 0 vbn vbp vdd 0 bias

* source and the array's total on T
Vsrc src 0 pwl(0 0 2u 0 22u {vdd})
Cin src t 32p

* reset of T, open from 1.5 us: 1 Ohm on, 1e15 Ohm off (3 fA at 3.3 V,
* 0.07 fC over the ramp, far under the figures' resolution)
Vrst rst 0 pwl(0 1 1.5u 1 1.502u 0)
Srst t 0 rst 0 swrst
.model swrst sw vt=0.5 vh=0 ron=1 roff=1e15

* followers: HOLD and PD low
Xn t out out enn ennb 0 vdd 0 vdd vbn vbp vdd 0 ampn
Xp t out out enp enpb 0 vdd 0 vdd vbn vbp vdd 0 ampp
Cload out 0 5p

* hand over at mid-supply, 2 ns apart
Venp enp 0 pwl(0 {vdd} 12u {vdd} 12.001u 0)
Venpb enpb 0 pwl(0 0 12u 0 12.001u {vdd})
Venn enn 0 pwl(0 0 12.003u 0 12.004u {vdd})
Vennb ennb 0 pwl(0 {vdd} 12.003u {vdd} 12.004u 0)

* noopiter: the operating point starts from gmin stepping, as in loop and offset;
* the first Newton iterate had put the bias cell's resistor past the rppd
* model's vmax at ss_cold_fastpass (F11)
.option method=gear reltol=1e-4 noopiter
.save v(src) v(t)
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 20n 22u 0 20n
let cdrive = 0*v(t) + @cin[capacitance]
wrdata charge.txt v(src) v(t) cdrive
.endc
.end
