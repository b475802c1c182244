*------------------------------------------------------------------------------
* ampp.spice  PMOS-input class-AB Miller follower
*------------------------------------------------------------------------------
.subckt ampp INP INN OUT ENA ENAB HOLD HOLDB PD PDB VBN VBP VDD VSS

* input pair, bulk on the common source so its gate charge follows the input;
* the tail always carries its current, so the tail node with the pair's well,
* the mirror and the pair sit at their operating points whenever ENA rises
xm1   xb   INP  tail tail sg13_hv_pmos w=12u l=3.3u ng=2    $ 40 um2: 3-sigma offset difference under 0.6 LSB, no larger for the charge on T (F1)
xm2   d2   INN  tail tail sg13_hv_pmos w=12u l=3.3u ng=2    $ matches xm1
xmt   tail VBP  VDD  VDD  sg13_hv_pmos w=40u l=4u ng=4    $ 10 units, 20 uA tail

* first-stage branch: xb (the drains of xm1 and xm4) drives x while the
* output stage is enabled, and joins the mirror diode while it is parked.
* Parked, the stage is then a pair into one diode of twice the size: it
* cannot integrate T minus INN onto x or slam, and d2 stays at its
* operating voltage whatever the split, so the enable meets a settled stage.
xbxn  xb   ENA  x    VSS sg13_hv_nmos w=2u l=0.5u         $ in series with x: about 3 kOhm with xbxp, a pole near 0.7 GHz on xb
xbxp  xb   ENAB x    VDD sg13_hv_pmos w=4u l=0.5u         $ PMOS half, 2x the NMOS; passes x at either rail while slewing
xbd   xb   ENAB d2   VSS sg13_hv_nmos w=2u l=0.5u         $ xb to the diode while parked; d2 sits near 0.75 V, an NMOS passes it

* mirror load, weak inversion and degenerated to keep VGS low at the bottom of the range
xm3   d2   d2   s3   VSS sg13_hv_nmos w=160u l=2u ng=16   $ 320 um2: with 5 kOhm the mirror's offset share stays near that of 160 um2 on 10 kOhm; wide for a low VGS
xm4   xb   d2   s4   VSS sg13_hv_nmos w=160.34u l=2u ng=16 $ 0.2% wider cancels the VDS step from xm3 at tt
xr3   s3   VSS  VSS      rppd w=2u l=38u                  $ 5 kOhm, 75 mV at ff_hot: xm2 keeps 0.15 V over its saturation voltage with the inputs at VSS (F6); 2 um wide for matching
xr4   s4   VSS  VSS      rppd w=2u l=38u                  $ matches xr3

* class-AB bias, PMOS side
xmbp1 na   na   VDD  VDD sg13_hv_pmos w=2.4u l=0.5u       $ 1/20 replica of xmp
xmbp2 vbcp vbcp na   VDD sg13_hv_pmos w=2u l=8u           $ 2x replica of xmcp; vbcp 0.45 V at ss_cold, 0.24 V over xmbps's saturation
xmbps vbcp VBN  VSS  VSS sg13_hv_nmos w=2u l=4u           $ 1 unit, 2 uA

* class-AB bias, NMOS side
xmbn1 nb   nb   VSS  VSS sg13_hv_nmos w=10.4u l=0.5u ng=2  $ 1/20 replica of xmn
xmbn2 vbcn vbcn nb   VSS sg13_hv_nmos w=2u l=2u           $ 2x replica of xmcn
xmbns vbcn VBP  VDD  VDD sg13_hv_pmos w=4u l=4u           $ 1 unit, 2 uA

* floating class-AB control
* Source and sink are four units each, two in series, to halve the mismatch
* that the floating pair's current adds to the input offset.
xmib1 y    VBP  ym   VDD sg13_hv_pmos w=4u l=4u           $ unit
xmib2 y    VBP  ym   VDD sg13_hv_pmos w=4u l=4u           $ unit
xmib3 ym   VBP  VDD  VDD sg13_hv_pmos w=4u l=4u           $ unit
xmib4 ym   VBP  VDD  VDD sg13_hv_pmos w=4u l=4u           $ unit
xmcp  x    vbcp y    VDD sg13_hv_pmos w=1u l=8u           $ half of xmbp2; strong inversion, so taking the whole floating current turns xmp down to an 8 uA floor at ff_hot with OUT at VSS (F6)
xmcn  y    vbcn x    VSS sg13_hv_nmos w=1u l=2u           $ half of xmbn2 at 1 uA
xmit1 x    VBN  xm   VSS sg13_hv_nmos w=2u l=4u           $ unit
xmit2 x    VBN  xm   VSS sg13_hv_nmos w=2u l=4u           $ unit
xmit3 xm   VBN  VSS  VSS sg13_hv_nmos w=2u l=4u           $ unit
xmit4 xm   VBN  VSS  VSS sg13_hv_nmos w=2u l=4u           $ unit

* output stage
xmp   OUT  gp   VDD  VDD sg13_hv_pmos w=48u l=0.5u ng=8   $ 40 uA near weak inversion, short L keeps the gate small
xmn   OUT  gn   VSS  VSS sg13_hv_nmos w=208u l=0.5u ng=40  $ 40 uA, wide for 5 mV to VSS at the ff_hot class-AB floor of 40 uA (F6)

* Miller compensation on the first stage's output only. A second capacitor on
* the other output gate would need more slewing current than the floating pair has.
xcc   cx   co   cap_cmim w=23.1u l=23.1u                  $ 0.8 pF, slew over 10 V/us at 0.6 of the unit current
* The capacitor's OUT end opens while HOLD is high, so the first stage,
* which T drags during the reset and the apply, cannot pull the parked OUT.
* Its plate keeps its charge and meets OUT again at the same level.
xcon  co   HOLDB OUT VSS sg13_hv_nmos w=4u l=0.45u       $ about 1 kOhm with xcop, small against the nulling resistor
xcop  co   HOLD  OUT VDD sg13_hv_pmos w=8u l=0.4u        $ 2x the NMOS for a flat on-resistance
xcdn  OUT  HOLD  OUT VSS sg13_hv_nmos w=2u l=0.45u       $ half of xcon, takes its channel charge back from OUT
xcdp  OUT  HOLDB OUT VDD sg13_hv_pmos w=4u l=0.4u        $ half of xcop, as xcdn
xrz   x    cx   VSS  rppd w=1u l=50u                      $ 13 kOhm, zero near the output pole

* park: the output gates go to their off rails through slow pull devices while
* x and y are held at the class-AB replica voltages, so the compensation
* capacitor keeps its operating charge and enabling starts near balance
xtgn1 x    ENA  gn   VSS sg13_hv_nmos w=2u l=0.5u         $ gate switch, 0.5 ns with the gate of xmn
xtgn2 x    ENAB gn   VDD sg13_hv_pmos w=4u l=0.5u       $ PMOS half, 2x the NMOS for equal on-resistance
xtgp1 y    ENA  gp   VSS sg13_hv_nmos w=2u l=0.5u         $ gate switch
xtgp2 y    ENAB gp   VDD sg13_hv_pmos w=4u l=0.5u       $ PMOS half, 2x the NMOS for equal on-resistance
xsgp  gp   ENA  VDD  VDD sg13_hv_pmos w=0.3u l=3u    $ xmp off with about the same time constant as xmn, so neither conducts alone
xsgn  gn   ENAB VSS  VSS sg13_hv_nmos w=0.3u l=1.5u   $ xmn off slowly: about 10 ns on its gate, so the channel still takes most of the Cgd charge near VSS
xsx   x    ENAB nb   VSS sg13_hv_nmos w=1u l=0.5u         $ x held at the replica of the xmn gate
xsy   y    ENA  na   VDD sg13_hv_pmos w=1u l=0.5u         $ y held at the replica of the xmp gate

* release charge: when the gate switches close, the parked output gates take
* charge from x and y and the class-AB pair first turns on the small output
* device (xmp), which pulls OUT the wrong way by 40 to 80 mV. The enable
* edge of the same moment returns that charge through these capacitors.
xcmx  x    pl   cap_cmim w=8.1u l=8.1u                     $ 100 fF: its plate swings from VSS to nr, xmn's own VGS, so the charge follows the gate's
xpln  pl   ENAB VSS  VSS sg13_hv_nmos w=1u l=0.45u          $ plate to VSS while parked
xplq  pl   ENA  nr   VSS sg13_hv_nmos w=1u l=0.45u          $ plate to the replica while enabled
xplr  pl   ENAB nr   VDD sg13_hv_pmos w=2u l=0.4u           $ PMOS half
xmr   nr   nr   VSS  VSS sg13_hv_nmos w=10.4u l=0.5u ng=2   $ 1/20 replica of xmn, as xmbn1
xmrs  nr   VBP  VDD  VDD sg13_hv_pmos w=4u l=4u             $ 1 unit, 2 uA
xcr   nr   VSS  cap_cmim w=23u l=23u                        $ 800 fF holds nr while the plate joins it
xpdr  nr   PD   VSS  VSS sg13_hv_nmos w=0.3u l=0.45u        $ replica to VSS in power-down, minimum size
xcmy  y    ENAB cap_cmim w=1.83u l=1.83u                   $ 5 fF, the same for the xmp gate
* power-down ties: with the bias off these nodes sit between devices that are
* all off, and the operating point finds no DC path for them.  The tail and
* well go to VSS, so the pair stays off with its inputs at VSS.
xpdt  tail PD   VSS  VSS sg13_hv_nmos w=0.3u l=0.45u      $ tail and well to VSS, minimum size
xpdd  d2   PD   VSS  VSS sg13_hv_nmos w=0.3u l=0.45u      $ mirror diode to VSS, minimum size
xpda  na   PDB  VDD  VDD sg13_hv_pmos w=0.3u l=0.4u       $ PMOS replica to VDD, holds y through xsy
xpdb  vbcp PDB  VDD  VDD sg13_hv_pmos w=0.3u l=0.4u       $ minimum size
xpdc  nb   PD   VSS  VSS sg13_hv_nmos w=0.3u l=0.45u      $ NMOS replica to VSS, holds x through xsx
xpde  vbcn PD   VSS  VSS sg13_hv_nmos w=0.3u l=0.45u      $ minimum size
xpdf  ym   PDB  VDD  VDD sg13_hv_pmos w=0.3u l=0.4u       $ floating-pair source to VDD, minimum size
xpdg  xm   PD   VSS  VSS sg13_hv_nmos w=0.3u l=0.45u      $ floating-pair sink to VSS, minimum size
xpdh  co   PD   VSS  VSS sg13_hv_nmos w=0.3u l=0.45u      $ capacitor end at the clamped OUT level
.ends ampp
