*------------------------------------------------------------------------------
* ampn.spice  NMOS-input class-AB Miller follower
*------------------------------------------------------------------------------
.subckt ampn INP INN OUT ENA ENAB HOLD HOLDB PD PDB VBN VBP VDD VSS

* input pair; the tail always carries its current, so the tail node, the
* mirror and the pair sit at their operating points whenever ENA rises
xm1   xb   INP  tail VSS sg13_hv_nmos w=8u l=5u ng=2      $ 40 um2: 3-sigma offset difference under 0.6 LSB, no larger for the charge on T (F1)
xm2   d2   INN  tail VSS sg13_hv_nmos w=8u l=5u ng=2      $ matches xm1
xmt   tail VBN  VSS  VSS sg13_hv_nmos w=20u l=4u ng=2     $ 10 units, 20 uA tail

* first-stage branch: xb (the drains of xm1 and xm4) drives x while the
* output stage is enabled, and joins the mirror diode while it is parked.
* Parked, the stage is then a pair into one diode of twice the size: it
* cannot integrate T minus INN onto x or slam, and d2 stays at its
* operating voltage whatever the split, so the enable meets a settled stage.
xbxn  xb   ENA  x    VSS sg13_hv_nmos w=2u l=0.5u         $ in series with x: about 3 kOhm with xbxp, a pole near 0.7 GHz on xb
xbxp  xb   ENAB x    VDD sg13_hv_pmos w=4u l=0.5u         $ PMOS half, 2x the NMOS; passes x at either rail while slewing
xbd   xb   ENA  d2   VDD sg13_hv_pmos w=2u l=0.5u         $ xb to the diode while parked; d2 sits near VDD - 0.95 V, a PMOS passes it

* mirror load, weak inversion and degenerated to keep VSG low at the top of the range
xm3   d2   d2   s3   VDD sg13_hv_pmos w=40u l=1.5u ng=4   $ 60 um2 for offset
xm4   xb   d2   s4   VDD sg13_hv_pmos w=40.56u l=1.5u ng=4 $ 1.4% wider cancels the VDS step from xm3 at tt
xr3   VDD  s3   VSS      rppd w=1u l=38u                  $ 10 kOhm, 0.1 V, cuts the mirror's offset share
xr4   VDD  s4   VSS      rppd w=1u l=38u                  $ matches xr3

* class-AB bias, PMOS side
xmbp1 na   na   VDD  VDD sg13_hv_pmos w=14.4u l=0.5u ng=2 $ 1/20 replica of xmp
xmbp2 vbcp vbcp na   VDD sg13_hv_pmos w=4u l=2u           $ 2x replica of xmcp
xmbps vbcp VBN  VSS  VSS sg13_hv_nmos w=2u l=4u           $ 1 unit, 2 uA

* class-AB bias, NMOS side
xmbn1 nb   nb   VSS  VSS sg13_hv_nmos w=1u l=0.5u         $ 1/20 replica of xmn
xmbn2 vbcn vbcn nb   VSS sg13_hv_nmos w=2u l=2u           $ 2x replica of xmcn
xmbns vbcn VBP  VDD  VDD sg13_hv_pmos w=4u l=4u           $ 1 unit, 2 uA

* floating class-AB control
* Source and sink are four units each, two in series, to halve the mismatch
* that the floating pair's current adds to the input offset.
xmit1 x    VBP  xm   VDD sg13_hv_pmos w=4u l=4u           $ unit
xmit2 x    VBP  xm   VDD sg13_hv_pmos w=4u l=4u           $ unit
xmit3 xm   VBP  VDD  VDD sg13_hv_pmos w=4u l=4u           $ unit
xmit4 xm   VBP  VDD  VDD sg13_hv_pmos w=4u l=4u           $ unit
xmcp  y    vbcp x    VDD sg13_hv_pmos w=2u l=2u           $ half of xmbp2 at 1 uA
xmcn  x    vbcn y    VSS sg13_hv_nmos w=1u l=2u           $ half of xmbn2 at 1 uA
xmib1 y    VBN  ym   VSS sg13_hv_nmos w=2u l=4u           $ unit
xmib2 y    VBN  ym   VSS sg13_hv_nmos w=2u l=4u           $ unit
xmib3 ym   VBN  VSS  VSS sg13_hv_nmos w=2u l=4u           $ unit
xmib4 ym   VBN  VSS  VSS sg13_hv_nmos w=2u l=4u           $ unit

* output stage
xmp   OUT  gp   VDD  VDD sg13_hv_pmos w=288u l=0.5u ng=48 $ 40 uA, wide for 5 mV to VDD at the ff_hot class-AB floor of 40 uA (F6)
xmn   OUT  gn   VSS  VSS sg13_hv_nmos w=20u l=0.5u ng=4   $ 40 uA near weak inversion, short L keeps the gate small

* Miller compensation on the first stage's output only. A second capacitor on
* the other output gate would need more slewing current than the floating pair has.
xcc   cx   co   cap_cmim w=25.2u l=25.2u                  $ 0.95 pF, slew over 10 V/us at 0.6 of the unit current
* The capacitor's OUT end opens while HOLD is high, so the first stage,
* which T drags during the reset and the apply, cannot pull the parked OUT.
* Its plate keeps its charge and meets OUT again at the same level.
xcon  co   HOLDB OUT VSS sg13_hv_nmos w=4u l=0.45u       $ about 1 kOhm with xcop, small against the nulling resistor
xcop  co   HOLD  OUT VDD sg13_hv_pmos w=8u l=0.4u        $ 2x the NMOS for a flat on-resistance
xcdn  OUT  HOLD  OUT VSS sg13_hv_nmos w=2u l=0.45u       $ half of xcon, takes its channel charge back from OUT
xcdp  OUT  HOLDB OUT VDD sg13_hv_pmos w=4u l=0.4u        $ half of xcop, as xcdn
xrz   x    cx   VSS  rppd w=1u l=40u                      $ 10.5 kOhm, zero near the output pole

* park: the output gates go to their off rails through slow pull devices while
* x and y are held at the class-AB replica voltages, so the compensation
* capacitor keeps its operating charge and enabling starts near balance
xtgp1 x    ENA  gp   VSS sg13_hv_nmos w=2u l=0.5u         $ gate switch, 0.5 ns with the gate of xmp
xtgp2 x    ENAB gp   VDD sg13_hv_pmos w=4u l=0.5u       $ PMOS half, 2x the NMOS for equal on-resistance
xtgn1 y    ENA  gn   VSS sg13_hv_nmos w=2u l=0.5u         $ gate switch
xtgn2 y    ENAB gn   VDD sg13_hv_pmos w=4u l=0.5u       $ PMOS half, 2x the NMOS for equal on-resistance
xsgp  gp   ENA  VDD  VDD sg13_hv_pmos w=0.5u l=1u    $ xmp off slowly: about 10 ns on its gate, so the channel still takes most of the Cgd charge near VDD
xsgn  gn   ENAB VSS  VSS sg13_hv_nmos w=0.3u l=10u   $ xmn off with about the same time constant as xmp, so neither conducts alone
xsx   x    ENA  na   VDD sg13_hv_pmos w=1u l=0.5u         $ x held at the replica of the xmp gate
xsy   y    ENAB nb   VSS sg13_hv_nmos w=1u l=0.5u         $ y held at the replica of the xmn gate

* release charge: when the gate switches close, the parked output gates take
* charge from x and y and the class-AB pair first turns on the small output
* device (xmn), which pulls OUT the wrong way by 40 to 80 mV. The enable
* edge of the same moment returns that charge through these capacitors.
xcmx  x    pl   cap_cmim w=13.1u l=13.1u                   $ 260 fF: its plate swings from VDD to nr, xmp's own VSG, so the charge follows the gate's
xplp  pl   ENA  VDD  VDD sg13_hv_pmos w=1u l=0.4u           $ plate to VDD while parked
xpln  pl   ENA  nr   VSS sg13_hv_nmos w=1u l=0.45u          $ plate to the replica while enabled
xplq  pl   ENAB nr   VDD sg13_hv_pmos w=2u l=0.4u           $ PMOS half, passes nr near VDD - 1 V
xmr   nr   nr   VDD  VDD sg13_hv_pmos w=14.4u l=0.5u ng=2   $ 1/20 replica of xmp, as xmbp1
xmrs  nr   VBN  VSS  VSS sg13_hv_nmos w=2u l=4u             $ 1 unit, 2 uA
xcr   nr   VSS  cap_cmim w=23u l=23u                        $ 800 fF holds nr while the plate joins it
xpdr  nr   PDB  VDD  VDD sg13_hv_pmos w=0.3u l=0.4u         $ replica to VDD in power-down, minimum size
xcmy  y    ENA  cap_cmim w=1.41u l=1.41u                   $ 3 fF, the same for the xmn gate
* parking at the top code swings the triode xmp's gate 0.7 V toward VDD and
* its gate-drain capacitance lifts the floating OUT; ENA's fall takes it back
xcmo  OUT  ENA  cap_cmim w=2.5u l=2.5u                     $ 10 fF: 6 mV at each edge; the full-scale fall's peak 2.3 to 1.9 LSB at tt (macro)
* power-down ties: with the bias off these nodes sit between devices that are
* all off, and the operating point finds no DC path for them
xpdt  tail PD   VSS  VSS sg13_hv_nmos w=0.3u l=0.45u      $ tail to VSS, minimum size
xpdd  d2   PDB  VDD  VDD sg13_hv_pmos w=0.3u l=0.4u       $ mirror diode to VDD, minimum size
xpda  na   PDB  VDD  VDD sg13_hv_pmos w=0.3u l=0.4u       $ PMOS replica to VDD, holds x through xsx
xpdb  vbcp PDB  VDD  VDD sg13_hv_pmos w=0.3u l=0.4u       $ minimum size
xpdc  nb   PD   VSS  VSS sg13_hv_nmos w=0.3u l=0.45u      $ NMOS replica to VSS, holds y through xsy
xpde  vbcn PD   VSS  VSS sg13_hv_nmos w=0.3u l=0.45u      $ minimum size
xpdf  xm   PDB  VDD  VDD sg13_hv_pmos w=0.3u l=0.4u       $ floating-pair source to VDD, minimum size
xpdg  ym   PD   VSS  VSS sg13_hv_nmos w=0.3u l=0.45u      $ floating-pair sink to VSS, minimum size
xpdh  co   PD   VSS  VSS sg13_hv_nmos w=0.3u l=0.45u      $ capacitor end at the clamped OUT level
.ends ampn
