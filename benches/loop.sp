* robrail loop: follower loop gain and phase margin
*------------------------------------------------------------------------------
* Each follower drives its own 5 pF with its output stage enabled, both biased
* from the bias cell on the same VBN and VBP as in the macro. The loop is
* broken at INN: a 1 kH inductor closes it for the operating point and a 1 F
* capacitor injects the test signal, so the loop gain is -v(out)/v(inn).
* Every input that a follower drives is run: ampp at code 1, VL (0.44 VDD),
* mid-scale and VH (0.53 VDD); ampn at VL, mid-scale, VH and code 255. Each
* point prints its input, DC loop gain, unity-gain frequency and phase
* margin; the lowest margin of each follower is pm_n_deg / pm_p_deg. A point
* without a 0 dB crossing, or with no loop gain at all, stops the run with an
* error, so no margin is printed for it.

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

* inputs through a source impedance
vinn  srcn 0  {vdd/2}
rinn  srcn inpn 1k
vinp  srcp 0  {vdd/2}
rinp  srcp inpp 1k

* NMOS-input follower
xampn inpn innn outn ena enab st stb st stb vbn vbp vdd 0 ampn
lbn   outn innn 1k
cbn   innn injn 1
vjn   injn 0  dc 0 ac 1
cln   outn 0  5p

* PMOS-input follower
xampp inpp innp outp ena enab st stb st stb vbn vbp vdd 0 ampp
lbp   outp innp 1k
cbp   innp injp 1
vjp   injp 0  dc 0 ac 0
clp   outp 0  5p

.control
set num_threads=1
op
let vsup = v(vdd)
let vc1 = vsup/256
let vvl = 0.44*vsup
let vmid = vsup/2
let vvh = 0.53*vsup
let vc255 = 255*vsup/256
set vc1 = "$&vc1"
set vvl = "$&vvl"
set vmid = "$&vmid"
set vvh = "$&vvh"
set vc255 = "$&vc255"

* ampn: VL, mid-scale, VH, code 255
set pmmin = 360
set k = 0
foreach vset $vvl $vmid $vvh $vc255
  alter vinn dc = $vset
  ac dec 40 10 1g
  let lg = -v(outn)/v(innn)
  let lgdb = db(lg)
  let lgph = 180/pi*cph(lg)
  let a0 = -1000
  let fu = -1
  let phu = 1000
  meas ac a0 find lgdb at=10
  meas ac fu when lgdb=0
  meas ac phu find lgph when lgdb=0
  if fu < 0
    echo "loop: ampn at $vset V has no 0 dB crossing"
    quit 1
  end
  if a0 < 0
    echo "loop: ampn at $vset V has no loop gain"
    quit 1
  end
  let pm = 180 + phu
  let fumhz = fu/1e6
  echo "vin_n_$k = $vset"
  echo "a0_n_db_$k = $&a0"
  echo "fu_n_mhz_$k = $&fumhz"
  echo "pm_n_deg_$k = $&pm"
  if pm < $pmmin
    set pmmin = "$&pm"
  end
  let kk = $k + 1
  set k = "$&kk"
end
echo "pm_n_deg = $pmmin"

* ampp: code 1, VL, mid-scale, VH
alter vjn ac = 0
alter vjp ac = 1
set pmmin = 360
set k = 0
foreach vset $vc1 $vvl $vmid $vvh
  alter vinp dc = $vset
  ac dec 40 10 1g
  let lg = -v(outp)/v(innp)
  let lgdb = db(lg)
  let lgph = 180/pi*cph(lg)
  let a0 = -1000
  let fu = -1
  let phu = 1000
  meas ac a0 find lgdb at=10
  meas ac fu when lgdb=0
  meas ac phu find lgph when lgdb=0
  if fu < 0
    echo "loop: ampp at $vset V has no 0 dB crossing"
    quit 1
  end
  if a0 < 0
    echo "loop: ampp at $vset V has no loop gain"
    quit 1
  end
  let pm = 180 + phu
  let fumhz = fu/1e6
  echo "vin_p_$k = $vset"
  echo "a0_p_db_$k = $&a0"
  echo "fu_p_mhz_$k = $&fumhz"
  echo "pm_p_deg_$k = $&pm"
  if pm < $pmmin
    set pmmin = "$&pm"
  end
  let kk = $k + 1
  set k = "$&kk"
end
echo "pm_p_deg = $pmmin"
.endc
.end
