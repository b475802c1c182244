* robrail startup: bias start-up from power-down and on a supply ramp, against a forced start
*------------------------------------------------------------------------------
* Two bias instances with the same supplies and loads: xbias is tested,
* xbiasf is the reference.  Each drives 20 unit nmos gates on VBN and 20 unit
* pmos gates on VBP, and one unit of each is measured with its drain at
* vdd/2.  The supplies ramp from 0 V to vdd in 10 us with PD low; then PD
* powers xbias down from 15 us to 20 us.
*
* Forced start: from 8.0 us to 8.5 us, on the ramp at 0.8 vdd, a bench
* source pulls xbiasf's core node NBC up to 1.5 V through 20 kOhm (about
* twice its running level, so the core runs at several times its current
* whatever its start-up branch does), and a switch then disconnects it
* (1e15 Ohm, fA on NBC).  The self-biased loop then settles at its running
* point; xbiasf's PD stays low, so it is the running current of a bias
* that is known to have started, at the same corner and time points.
*
* bias_ratio: the tested unit currents (NMOS and PMOS unit) 0.5 us after
* the ramp ends and 0.5 us after PD falls, each over the forced instance's
* at the same time; the one farthest from 1 is printed, the others by name.
* t90_ns runs from PD falling until both tested unit currents stay within
* 10 % of the forced instance's.  iunit_*_ua are the tested unit currents,
* ibias_ua the tested bias's own supply current and ipd_ua the same in
* power-down, both from the transient; vbn_pd_mv and vbp_pd_mv are VBN and
* VDD - VBP in power-down.
*------------------------------------------------------------------------------

.include ../cells/bias.spice

* PD: low through the ramp, high 15 us to 20 us, 2 ns edges, 1 kOhm
vpd pd0 0 pwl(0 0 15u 0 15.002u {vdd} 20u {vdd} 20.002u 0)
rpd pd0 pd 1k
vpdf pdf0 0 0
rpdf pdf0 pdf 1k

* tested instance: supplies, 10 us ramp, through 10 Ohm
vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vdd 10
vsupl supl 0 pwl(0 0 10u {vdd})
rsupl supl vdd_load 10
vmid mid0 0 pwl(0 0 10u {vdd/2})
rmid mid0 mid 10

xbias pd vbn vbp vdd 0 bias

* loads: 19 + 1 unit nmos, 19 + 1 unit pmos
xln  mid vbn 0 0 sg13_hv_nmos w=38u l=4u ng=19
vmn  mid dn 0
xlnu dn vbn 0 0 sg13_hv_nmos w=2u l=4u
xlp  mid vbp vdd_load vdd_load sg13_hv_pmos w=76u l=4u ng=19
vmp  dp mid 0
xlpu dp vbp vdd_load vdd_load sg13_hv_pmos w=4u l=4u

* forced instance: the same supplies and loads
vsupf supf 0 pwl(0 0 10u {vdd})
rsupf supf vddf 10
vsuplf suplf 0 pwl(0 0 10u {vdd})
rsuplf suplf vdd_loadf 10
vmidf midf0 0 pwl(0 0 10u {vdd/2})
rmidf midf0 midf 10

xbiasf pdf vbnf vbpf vddf 0 bias

xlnf  midf vbnf 0 0 sg13_hv_nmos w=38u l=4u ng=19
vmnf  midf dnf 0
xlnuf dnf vbnf 0 0 sg13_hv_nmos w=2u l=4u
xlpf  midf vbpf vdd_loadf vdd_loadf sg13_hv_pmos w=76u l=4u ng=19
vmpf  dpf midf 0
xlpuf dpf vbpf vdd_loadf vdd_loadf sg13_hv_pmos w=4u l=4u

* the force: 1.5 V through 20 kOhm onto NBC of xbiasf, 8.0 us to 8.5 us
vforce fsrc 0 1.5
rforce fsrc fsw 20k
vfctl fctl 0 pwl(0 0 8u 0 8.002u 1 8.5u 1 8.502u 0)
sforce fsw xbiasf.nbc fctl 0 swforce
.model swforce sw vt=0.5 vh=0 ron=10 roff=1e15

.option method=gear reltol=1e-4
.save v(vbn) v(vbp) v(vdd) i(vmn) i(vmp) i(vsup) i(vmnf) i(vmpf) v(xbiasf.nbc) v(xbias.nbc)
.control
set num_threads=1
tran 1n 25u 0 2n

let in = i(vmn)
let ip = i(vmp)
let inf = i(vmnf)
let ipf = i(vmpf)
let isup = -i(vsup)
meas tran in_ramp find in at=10.5u
meas tran ip_ramp find ip at=10.5u
meas tran inf_ramp find inf at=10.5u
meas tran ipf_ramp find ipf at=10.5u
meas tran in_pd find in at=20.5u
meas tran ip_pd find ip at=20.5u
meas tran inf_pd find inf at=20.5u
meas tran ipf_pd find ipf at=20.5u
meas tran in_set find in at=24.9u
meas tran ip_set find ip at=24.9u
meas tran inf_set find inf at=24.9u
meas tran ipf_set find ipf at=24.9u
meas tran ibias avg isup from=24u to=25u
meas tran ioff avg isup from=19u to=20u
meas tran vbn_off find v(vbn) at=19.9u
meas tran vbp_off find v(vbp) at=19.9u
meas tran vdd_off find v(vdd) at=19.9u

* the ratio farthest from 1 of the four
let rn_ramp = in_ramp/inf_ramp
let rp_ramp = ip_ramp/ipf_ramp
let rn_pd = in_pd/inf_pd
let rp_pd = ip_pd/ipf_pd
let ratio = rn_ramp
if abs(rp_ramp - 1) > abs(ratio - 1)
  let ratio = rp_ramp
end
if abs(rn_pd - 1) > abs(ratio - 1)
  let ratio = rn_pd
end
if abs(rp_pd - 1) > abs(ratio - 1)
  let ratio = rp_pd
end
echo "bias_ratio = $&ratio"
echo "ratio_n_ramp = $&rn_ramp"
echo "ratio_p_ramp = $&rp_ramp"
echo "ratio_n_pd = $&rn_pd"
echo "ratio_p_pd = $&rp_pd"

let iunit_n_ua = in_set*1e6
let iunit_p_ua = ip_set*1e6
let iforced_n_ua = inf_set*1e6
let iforced_p_ua = ipf_set*1e6
let own = ibias*1e6
let ipd_ua = ioff*1e6
let vbn_pd_mv = vbn_off*1000
let vbp_pd_mv = (vdd_off - vbp_off)*1000
echo "iunit_n_ua = $&iunit_n_ua"
echo "iunit_p_ua = $&iunit_p_ua"
echo "iforced_n_ua = $&iforced_n_ua"
echo "iforced_p_ua = $&iforced_p_ua"
echo "ibias_ua = $&own"
echo "ipd_ua = $&ipd_ua"
echo "vbn_pd_mv = $&vbn_pd_mv"
echo "vbp_pd_mv = $&vbp_pd_mv"

* settling against the forced start: the last time after PD falls at which
* either tested unit current is more than 10 % off the forced one.  A bias
* that never gets there prints the end of the run, about 5000 ns.
let errn = abs(in - inf)/(abs(inf) + 1e-12)
let errp = abs(ip - ipf)/(abs(ipf) + 1e-12)
let late = time gt 20.001u
let outside = late * ((errn gt 0.1) + (errp gt 0.1) gt 0)
let t90_ns = (vecmax(outside * time) - 20.001u)*1e9
if vecmax(outside) = 0
  let t90_ns = 0
end
echo "t90_ns = $&t90_ns"
.endc
.end
