* robrail window: follower ranges and trigger thresholds
*------------------------------------------------------------------------------
* DC: each follower in unity gain with its output stage on, input swept from
* VSS to VDD in 5 mV steps; a follower tracks where OUT - IN stays within
* 0.5 LSB of its value at VDD/2.  Transient: schmitt and select on a slow
* triangle (0.35 to 0.65 of VDD and back, 10 us each way) driven through
* 1 kOhm with TRK high 900 ns of every 1 us, after PD has started the latch on
* ampp; VH and VL are OUT where the
* selection changes.  The post script gives the margins of VL above ampn's
* lowest tracked input and of VH below ampp's highest.
*------------------------------------------------------------------------------
.include ../cells/ampn.spice
.include ../cells/ampp.spice
.include ../cells/schmitt.spice
.include ../cells/select.spice
.include ../cells/bias.spice

Vvdd vdd_s 0 {vdd}
Rvdd vdd_s vdd 0.5
Vpd pd_s 0 0
Rpd pd_s pd 1k
Xbias pd vbn vbp vdd 0 bias

* followers on one input
Vin in_s 0 {vdd/2}
Rin in_s in 1k
Xn in outn outn vdd 0 0 vdd 0 vdd vbn vbp vdd 0 ampn
Xp in outp outp vdd 0 0 vdd 0 vdd vbn vbp vdd 0 ampp
Cn outn 0 5p
Cp outp 0 5p

* trigger and latch on a slow triangle
* 10 us each way (90 mV/us at 3.0 V): the trigger's 30 ns decision moves each
* measured threshold outward by under 6 mV, which lowers both margins.  A 50 us
* ramp left OUT on the threshold through a whole TRK pulse, and the run stopped
* ('timestep too small') at four of the crossing corners.
Vtri tri_s 0 pwl(0 {0.35*vdd} 2u {0.35*vdd} 12u {0.65*vdd} 22u {0.35*vdd})
Rtri tri_s out 1k
Ctri out 0 1p
Vtrk trk_s 0 pulse(0 {vdd} 1u 200p 200p 900n 1u)
Rtrk trk_s trk 1k
* PD starts the latch on ampp, then releases the trigger and latch
Vpds pds_s 0 pwl(0 {vdd} 0.5u {vdd} 0.5002u 0)
Rpds pds_s pds 1k
Xtrig out seln up pds vbn vbp vdd 0 schmitt
* FN, FP and HOLD low: the latch alone chooses the enables
Xsel up trk 0 0 pds 0 out seln enn ennb enp enpb vdd 0 select
Cenn enn 0 50f
Cenp enp 0 50f

* noopiter: the operating point starts from gmin stepping, as in loop and offset (F11)
.option method=gear reltol=1e-4 noopiter
* swept down from VDD: from Vin = 0 the sweep's first operating point sent one
* Newton iterate of ampp's degeneration resistor past the rppd model's vmax at
* ss_cold (F11); from VDD every iterate stays inside.  The post script sorts.
.dc Vin {vdd} 0 -5m
.tran 10n 22u

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
run
setplot dc1
wrdata window_dc.txt v(in) v(outn) v(outp)
setplot tran1
wrdata window_tran.txt v(out) v(seln)
.endc
.end
