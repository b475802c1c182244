*------------------------------------------------------------------------------
* loop.sp  follower loop gain and phase margin
*------------------------------------------------------------------------------
* Each follower drives its own 5 pF with its output stage enabled. The loop is
* broken at INN: a 1 kH inductor closes it for the operating point and a 1 F
* capacitor injects the test signal, so the loop gain is -v(out)/v(inn). Each
* follower is run at three inputs across its used range and the lowest phase
* margin is printed with the unity-gain frequency and DC loop gain at each input.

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

* inputs through a source impedance
vinn  srcn 0  1.65
rinn  srcn inpn 1k
vinp  srcp 0  1.65
rinp  srcp inpp 1k

* NMOS-input follower
xampn inpn innn outn ena enab vbn vbp vdd 0 ampn
lbn   outn innn 1k
cbn   innn injn 1
vjn   injn 0  dc 0 ac 1
cln   outn 0  5p

* PMOS-input follower
xampp inpp innp outp ena enab vbn vbp vdd 0 ampp
lbp   outp innp 1k
cbp   innp injp 1
vjp   injp 0  dc 0 ac 0
clp   outp 0  5p

.control
set num_threads=1
op
let vmid = v(vdd)/2
let vtop = v(vdd) - 0.1
set vmid = "$&vmid"
set vtop = "$&vtop"

* ampn: about 1.3 V, mid-scale, VDD - 0.1 V
set pmmin = 360
set k = 0
foreach vset 1.3 $vmid $vtop
  alter vinn dc = $vset
  ac dec 40 10 1g
  let lg = -v(outn)/v(innn)
  let lgdb = db(lg)
  let lgph = 180/pi*cph(lg)
  meas ac a0 find lgdb at=10
  meas ac fu when lgdb=0
  meas ac phu find lgph when lgdb=0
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

* ampp: 0.1 V, mid-scale, about 1.7 V
alter vjn ac = 0
alter vjp ac = 1
set pmmin = 360
set k = 0
foreach vset 0.1 $vmid 1.7
  alter vinp dc = $vset
  ac dec 40 10 1g
  let lg = -v(outp)/v(innp)
  let lgdb = db(lg)
  let lgph = 180/pi*cph(lg)
  meas ac a0 find lgdb at=10
  meas ac fu when lgdb=0
  meas ac phu find lgph when lgdb=0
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
