*------------------------------------------------------------------------------
* lshift.spice  1.2 V to 3.3 V level shifter with forcing input
*------------------------------------------------------------------------------
.subckt lshift A LOK Y YB VDDL VDD VSS

* input complement in the 1.2 V domain
xinv AB A VDDL VSS sg13g2_inv_1                         $ kit cell on VDDL, drives only xnb

* pull-downs driven from 1.2 V: wide so that 1.08 V on a thick-oxide gate
* at ss_cold beats the long cross-coupled PMOS
xna  nb  A   sa  VSS sg13_hv_nmos w=8u l=0.45u ng=4    $ 1.08 V gate overpowers xpa
xnl  sa  LOK VSS VSS sg13_hv_nmos w=8u l=0.45u ng=4    $ series enable, 3.3 V gate, small drop
xnb  n   AB  VSS VSS sg13_hv_nmos w=8u l=0.45u ng=4    $ same drive as the A side

* cross-coupled loads: weak enough to lose to a 1.08 V pull-down
xpa  nb  n   VDD VDD sg13_hv_pmos w=0.6u l=1u          $ ratio against xna
xpb  n   nb  VDD VDD sg13_hv_pmos w=0.6u l=1u          $ ratio against xnb

* forcing while LOK is low: n low, nb high
xil  lokb LOK VSS VSS sg13_hv_nmos w=0.3u l=0.45u      $ local LOK complement
xil2 lokb LOK VDD VDD sg13_hv_pmos w=0.6u l=0.4u        $ 2x the NMOS for equal edges
xnf  n   lokb VSS VSS sg13_hv_nmos w=1u l=0.45u        $ holds n low, no fight once A side is open
xpf  nb  LOK  VDD VDD sg13_hv_pmos w=1u l=0.4u         $ lifts nb while xnl is off

* output buffers, 50 fF each
xyn  Y   nb  VSS VSS sg13_hv_nmos w=1u l=0.45u         $ Y = not nb
xyp  Y   nb  VDD VDD sg13_hv_pmos w=2u l=0.4u           $ 2x xyn for equal edges into 50 fF
xybn YB  n   VSS VSS sg13_hv_nmos w=1u l=0.45u         $ YB = not n
xybp YB  n   VDD VDD sg13_hv_pmos w=2u l=0.4u           $ 2x xybn for equal edges into 50 fF

.ends
