* robrail offset: offset difference between the two followers
*------------------------------------------------------------------------------
* Both followers run in unity gain on one input, each with its output stage
* enabled and its own 5 pF, both biased from the bias cell on the same VBN
* and VBP as in the macro. The difference of the outputs is printed in LSB
* (VDD/256) at mid-scale and at the two handover thresholds. Each mismatch
* sample is one run.

.include ../cells/ampn.spice
.include ../cells/ampp.spice
.include ../cells/bias.spice
* noopiter: straight to gmin stepping, whose iterates stay inside the rppd model range (F11)
.option method=gear reltol=1e-4 noopiter

* supply and bias cell
vdds  vdds 0  {vdd}
rvdd  vdds vdd 0.5
xbias 0 vbn vbp vdd 0 bias
vena  ena  0  {vdd}
venab enab 0  0
vst   st   0  0
vstb  stb  0  {vdd}

* input through a source impedance
vin   src  0  {vdd/2}
rin   src  in 1k

* followers
xampn in outn outn ena enab st stb st stb vbn vbp vdd 0 ampn
cln   outn 0 5p
xampp in outp outp ena enab st stb st stb vbn vbp vdd 0 ampp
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
