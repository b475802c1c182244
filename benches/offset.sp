*------------------------------------------------------------------------------
* offset.sp  offset difference between the two followers
*------------------------------------------------------------------------------
* Both followers run in unity gain on one input, each with its output stage
* enabled and its own 5 pF. The difference of the outputs is printed in LSB
* (VDD/256) at mid-scale and at the two handover thresholds. Each mismatch
* sample is one run.

.include ../cells/ampn.spice
.include ../cells/ampp.spice
.option method=gear reltol=1e-4

* supply and bias
vdd   vdd  0  {vdd}
ibn   vdd  vbn  2u
xbn   vbn  vbn  0    0    sg13_hv_nmos w=2u l=4u
ibp   vbp  0    2u
xbp   vbp  vbp  vdd  vdd  sg13_hv_pmos w=4u l=4u
vena  ena  0  {vdd}
venab enab 0  0

* input through a source impedance
vin   src  0  {vdd/2}
rin   src  in 1k

* followers
xampn in outn outn ena enab vbn vbp vdd 0 ampn
cln   outn 0 5p
xampp in outp outp ena enab vbn vbp vdd 0 ampp
clp   outp 0 5p

.control
set num_threads=1
op
let diff = 256*(v(outn) - v(outp))/v(vdd)
let offn = (v(outn) - v(in))*1e3
let offp = (v(outp) - v(in))*1e3
echo "diff_lsb = $&diff"
echo "offn_mv = $&offn"
echo "offp_mv = $&offp"

* lower handover threshold
let vl = 0.44*v(vdd)
alter vin dc = $&vl
op
let diff = 256*(v(outn) - v(outp))/v(vdd)
echo "diff_vl_lsb = $&diff"

* upper handover threshold
let vh = 0.53*v(vdd)
alter vin dc = $&vh
op
let diff = 256*(v(outn) - v(outp))/v(vdd)
echo "diff_vh_lsb = $&diff"
.endc
.end
