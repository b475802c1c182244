*------------------------------------------------------------------------------
* bias.spice  constant-gm bias mirror with power-down and start-up
*------------------------------------------------------------------------------
.subckt bias PD VBN VBP VDD VSS

*------------------------------------------------------------------------------
* power-down inverter
*------------------------------------------------------------------------------
xinvp PDB PD  VDD VDD sg13_hv_pmos w=1u   l=0.5u           $ logic only, no static current
xinvn PDB PD  VSS VSS sg13_hv_nmos w=0.5u l=0.5u           $ logic only

*------------------------------------------------------------------------------
* core, one unit current a branch
*------------------------------------------------------------------------------
* The core devices keep the units' W/L on a quarter of their area, so the
* loop's own capacitance is small and it settles in about 40 ns. The 20-gate
* loads hang on the output diodes, outside the positive-feedback loop.
xmn1  NBC NBC VSS VSS sg13_hv_nmos w=1u   l=2u             $ unit W/L, diode
xmn2  PBC NBC NS  VSS sg13_hv_nmos w=2u   l=1u             $ K = 4 in W/L, short for a light gate
xmp1  NC1 PBC VDD VDD sg13_hv_pmos w=2u   l=2u             $ unit W/L, feeds MN1
xmc1  NBC NBC NC1 VDD sg13_hv_pmos w=1u   l=1u             $ self-cascode, MP1 VDS near MP2's
xmp2  PBC PBC VDD VDD sg13_hv_pmos w=2u   l=2u             $ unit W/L, diode
xr1   NS  VSS VSS     rppd         w=0.5u l=121u           $ 63 kOhm, trims I_U to 2 uA at tt

*------------------------------------------------------------------------------
* output diodes, three units each
*------------------------------------------------------------------------------
* The outputs are diodes of whole units, so VBN and VBP copy the units' VGS
* at I_U. Their gm at 3 I_U sets how fast the 20-gate loads settle.
xmnq  NO2 NBC VSS VSS sg13_hv_nmos w=3u   l=2u  ng=3       $ 3 x MN1, feeds the VBP diode
xmcq  VBP VBP NO2 VSS sg13_hv_nmos w=6u   l=1u  ng=3       $ self-cascode, MNQ VDS near MN1's
xmpq  VBP VBP VDD VDD sg13_hv_pmos w=12u  l=4u  ng=3       $ 3 pmos units, VBP diode
xmpo  NO1 VBP VDD VDD sg13_hv_pmos w=12u  l=4u  ng=3       $ 3 pmos units, feeds the VBN diode
xmco  VBN VBN NO1 VDD sg13_hv_pmos w=6u   l=1u  ng=3       $ self-cascode, MPO VDS near MPQ's
xmno  VBN VBN VSS VSS sg13_hv_nmos w=6u   l=4u  ng=3       $ 3 nmos units, VBN diode

*------------------------------------------------------------------------------
* power-down clamps
*------------------------------------------------------------------------------
xpdn1 NBC PD  VSS VSS sg13_hv_nmos w=1u   l=0.5u           $ core to VSS
xpdp1 PBC PDB VDD VDD sg13_hv_pmos w=1u   l=0.5u           $ core to VDD
xpdn2 VBN PD  VSS VSS sg13_hv_nmos w=2u   l=0.5u           $ VBN to VSS
xpdp2 VBP PDB VDD VDD sg13_hv_pmos w=2u   l=0.5u           $ VBP to VDD
* nodes that the clamps above leave between devices that are all off
xpdn3 NC1 PD  VSS VSS sg13_hv_nmos w=0.3u l=0.45u          $ cascode source to VSS, minimum size
xpdn4 NO1 PD  VSS VSS sg13_hv_nmos w=0.3u l=0.45u          $ cascode source to VSS, minimum size
xpdp3 NO2 PDB VDD VDD sg13_hv_pmos w=0.3u l=0.4u           $ cascode source to VDD, minimum size
xpdp4 NK  PDB VDD VDD sg13_hv_pmos w=0.3u l=0.4u           $ kick source to VDD, minimum size
xpdp5 NKN PDB VDD VDD sg13_hv_pmos w=0.3u l=0.4u           $ kick source to VDD, minimum size

*------------------------------------------------------------------------------
* start-up
*------------------------------------------------------------------------------
* S is precharged to VDD in power-down and coupled up by CS on a supply ramp.
* Once PD is low, S kicks PBC, VBP and VBN until NBC turns MSD on and
* discharges S. S then stays low with no path from VDD, so the start-up
* draws no current while the bias runs.
xmsp  S   PDB VDD VDD sg13_hv_pmos w=1u   l=0.5u           $ precharge S in power-down
xcs   S   VDD         cap_cmim     w=5u   l=5u             $ 38 fF, couples S up on a ramp
xmsd  S   NBC VSS VSS sg13_hv_nmos w=2u   l=0.5u           $ releases S once the core runs
xmsa  PBC S   NK  VSS sg13_hv_nmos w=0.5u l=10u            $ weak kick, core overshoot small
xkp   VBP S   NK  VSS sg13_hv_nmos w=0.3u l=0.5u           $ VBP kick, slight undershoot
xmsb  NK  PDB VSS VSS sg13_hv_nmos w=2u   l=0.5u           $ blocks the kicks in power-down
xkn   NKN S   VDD VSS sg13_hv_nmos w=0.3u l=0.5u           $ VBN kick, follower from VDD
xkb   VBN PDB NKN VSS sg13_hv_nmos w=2u   l=0.5u           $ blocks it in power-down
.ends bias
