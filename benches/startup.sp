*------------------------------------------------------------------------------
* startup.sp  bias start-up from power-down and on a supply ramp
*------------------------------------------------------------------------------
* The bias drives 20 unit nmos gates on VBN and 20 unit pmos gates on VBP.
* One unit of each is measured with its drain at vdd/2. The supply ramps
* from 0 V to vdd in 10 us with PD held low, then PD powers the bias down
* from 15 us to 20 us. Each unit current 0.5 us after the ramp ends and
* 0.5 us after PD falls is divided by its settled value, and bias_ratio is
* the lowest of the four. t90_ns runs from PD falling until both unit
* currents stay within 10 % of their settled values. ibias_ua is the bias's
* own supply current and ipd_ua the same in power-down, both from the
* transient. vbn_pd_mv and vbp_pd_mv are VBN and VDD - VBP in power-down.

.include ../cells/bias.spice

* supplies, 10 us ramp, through 10 Ohm
vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vdd 10
vsupl supl 0 pwl(0 0 10u {vdd})
rsupl supl vdd_load 10
vmid mid0 0 pwl(0 0 10u {vdd/2})
rmid mid0 mid 10

* PD: low through the ramp, high 15 us to 20 us, 2 ns edges, 1 kOhm
vpd pd0 0 pwl(0 0 15u 0 15.002u {vdd} 20u {vdd} 20.002u 0)
rpd pd0 pd 1k

xbias pd vbn vbp vdd 0 bias

* loads: 19 + 1 unit nmos, 19 + 1 unit pmos
xln  mid vbn 0 0 sg13_hv_nmos w=38u l=4u ng=19
vmn  mid dn 0
xlnu dn vbn 0 0 sg13_hv_nmos w=2u l=4u
xlp  mid vbp vdd_load vdd_load sg13_hv_pmos w=76u l=4u ng=19
vmp  dp mid 0
xlpu dp vbp vdd_load vdd_load sg13_hv_pmos w=4u l=4u

.option method=gear reltol=1e-4
.save v(vbn) v(vbp) v(vdd) i(vmn) i(vmp) i(vsup)
.control
set num_threads=1
tran 1n 25u 0 2n

let in = i(vmn)
let ip = i(vmp)
let isup = -i(vsup)
meas tran in_ramp find in at=10.5u
meas tran ip_ramp find ip at=10.5u
meas tran in_ramp_set find in at=14.9u
meas tran ip_ramp_set find ip at=14.9u
meas tran in_pd find in at=20.5u
meas tran ip_pd find ip at=20.5u
meas tran in_set find in at=24.9u
meas tran ip_set find ip at=24.9u
meas tran ibias avg isup from=24u to=25u
meas tran ioff avg isup from=19u to=20u
meas tran vbn_off find v(vbn) at=19.9u
meas tran vbp_off find v(vbp) at=19.9u
meas tran vdd_off find v(vdd) at=19.9u

let rn_ramp = in_ramp/in_ramp_set
let rp_ramp = ip_ramp/ip_ramp_set
let rn_pd = in_pd/in_set
let rp_pd = ip_pd/ip_set
let ratio = rn_ramp
if rp_ramp < ratio
  let ratio = rp_ramp
end
if rn_pd < ratio
  let ratio = rn_pd
end
if rp_pd < ratio
  let ratio = rp_pd
end

let errn = abs(in/in_set - 1)
let errp = abs(ip/ip_set - 1)
meas tran tn when errn=0.1 fall=last td=20.001u
meas tran tp when errp=0.1 fall=last td=20.001u
let t90 = tn
if tp > t90
  let t90 = tp
end
let t90_ns = (t90 - 20.001u)*1e9
let iunit_n_ua = in_set*1e6
let iunit_p_ua = ip_set*1e6
let own = ibias*1e6
let ipd_ua = (ioff)*1e6

echo "bias_ratio = $&ratio"
echo "ratio_n_ramp = $&rn_ramp"
echo "ratio_p_ramp = $&rp_ramp"
echo "ratio_n_pd = $&rn_pd"
echo "ratio_p_pd = $&rp_pd"
echo "t90_ns = $&t90_ns"
echo "iunit_n_ua = $&iunit_n_ua"
echo "iunit_p_ua = $&iunit_p_ua"
echo "ibias_ua = $&own"
echo "ipd_ua = $&ipd_ua"
let vbn_pd_mv = vbn_off*1000
let vbp_pd_mv = (vdd_off - vbp_off)*1000
echo "vbn_pd_mv = $&vbn_pd_mv"
echo "vbp_pd_mv = $&vbp_pd_mv"
.endc
.end
