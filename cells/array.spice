*------------------------------------------------------------------------------
* array.spice  4+4 split cap_cmim array with switches and reset
*------------------------------------------------------------------------------
.subckt array T X RST B0 B1 B2 B3 B4 B5 B6 B7 BB0 BB1 BB2 BB3 BB4 BB5 BB6 BB7
+ VREF VDD VSS

*------------------------------------------------------------------------------
* unit and compensation
*------------------------------------------------------------------------------
* C_u = cap_cmim 36.46u x 36.46u = 2000 fF (1.5 fF/um2, 0.04 fF/um edge).
* T equals code/256 of VREF exactly when
*   C_a    = (15 C_u + C_term + C_pX)/15
*   C_term = C_u - 16 C_pT - C_pX
* with C_pT the straight-line part of everything on T besides the array and
* C_pX the same at X. An error dC in C_pT moves code k by k dC/(16 C_u) LSB.
*
* C_u against the absolute budget (codes 128 and 255 within 0.4 LSB of
* code/256 of VDD at every corner):
*   C_term > 0 with the drawn, shielded T route (C_pT up to 110 fF):
*     C_u > 16 x 110 + C_pX = 1.78 pF
*   non-linear input charge 0.1 LSB: the worst residue from its straight
*     line, 46.5 fC max-min at ff_hot, over 0.1 x 16 LSB = 1.6 x 14.1 mV:
*     C_u > 2.07 pF (0.103 LSB at 2 pF, taken)
*   corner spread of C_pT and reset injection 0.25 LSB: the C_pT part is the
*     corner spread of the followers' charge (-2 to +3 fF) and the cap corners
*     (cap_cmim and cparasitic +-10 %, switch and followers fixed), together
*     under 0.1 LSB at code 255 with 2 pF
* so C_u = 2 pF, C_total on T about 16 C_u = 32 pF.
*
* Parasitics from the drawn array (layout/array.py), extracted by
* "signoff extract signoff/array.toml array" with the sizes below:
*   each unit's own top-to-bottom-plate fringe  10.1 fF on T, 10.3 fF on X
*     (part of the unit: C_u = 2010.1 fF on T, 2010.3 fF on X)
*   C_pT = followers' inputs, straight-line part  80.6 fF  (charge bench, mean of
*                                                          78.7 tt, 79.5 ss_cold,
*                                                          83.6 ff_hot)
*        + reset switch drain, 10u/1u ng=2         4.5 fF  (5 fF at 0 V, 3.5 fF at 3.3 V)
*        + T wiring                               46.9 fF  (to VSS 45.1, most of it the top
*                                                          plates' fringe to the substrate
*                                                          past their bottom plates; RST 1.2,
*                                                          VDD 0.5, VREF 0.2)
*        = 132.0 fF
*   C_pX = reset switch drain                      4.5 fF
*        + X wiring                               66.7 fF  (to VSS 64.1 with C_a's bottom
*                                                          plate, RST 1.2, P7 0.8, VDD 0.5,
*                                                          VREF 0.2)
*        = 71.2 fF
*   T to X                                         9.4 fF  (in parallel with C_a)
* C_term = 2010.1 - 16 x 132.0 - 71.2 = -174 fF: it cannot be built.  The
*   smallest cap_cmim stands in (2 fF); the 176 fF too many at X give T
*   176/16 = 11 fF more than the 32 pF that code/256 needs, 0.09 LSB low at
*   code 255, which the C_a and C_term tolerance of 0.05 LSB does not cover.
* C_a = (15 x 2010.3 + 2 + 71.2)/15 = 2015.2 fF between T and X, of which
*   9.4 fF is wiring: 2005.8 fF drawn (36.52u x 36.52u, 2006.4 fF).
*

* Reset injection: the switch's channel charge goes onto T at release, the
* same at every code. A 20u/1u switch put -3.2 to -5.7 mV there (0.27 to
* 0.41 LSB); a half-size dummy on RSTB cancels it but adds about 50 fF on T,
* non-linear near VDD, which C_term cannot absorb at C_u = 2 pF. The switch
* is 10u/1u instead, with a three-cycle reset, for half the injection.
*

*------------------------------------------------------------------------------
* MSB sub-array on T, repeated units
*------------------------------------------------------------------------------
xc7a T P7 cap_cmim w=36.46u l=36.46u          $ one C_u
xc7b T P7 cap_cmim w=36.46u l=36.46u          $ one C_u
xc7c T P7 cap_cmim w=36.46u l=36.46u          $ one C_u
xc7d T P7 cap_cmim w=36.46u l=36.46u          $ one C_u
xc7e T P7 cap_cmim w=36.46u l=36.46u          $ one C_u
xc7f T P7 cap_cmim w=36.46u l=36.46u          $ one C_u
xc7g T P7 cap_cmim w=36.46u l=36.46u          $ one C_u
xc7h T P7 cap_cmim w=36.46u l=36.46u          $ one C_u
xc6a T P6 cap_cmim w=36.46u l=36.46u          $ one C_u
xc6b T P6 cap_cmim w=36.46u l=36.46u          $ one C_u
xc6c T P6 cap_cmim w=36.46u l=36.46u          $ one C_u
xc6d T P6 cap_cmim w=36.46u l=36.46u          $ one C_u
xc5a T P5 cap_cmim w=36.46u l=36.46u          $ one C_u
xc5b T P5 cap_cmim w=36.46u l=36.46u          $ one C_u
xc4a T P4 cap_cmim w=36.46u l=36.46u          $ one C_u

*------------------------------------------------------------------------------
* LSB sub-array on X, repeated units
*------------------------------------------------------------------------------
xc3a X P3 cap_cmim w=36.46u l=36.46u          $ one C_u
xc3b X P3 cap_cmim w=36.46u l=36.46u          $ one C_u
xc3c X P3 cap_cmim w=36.46u l=36.46u          $ one C_u
xc3d X P3 cap_cmim w=36.46u l=36.46u          $ one C_u
xc3e X P3 cap_cmim w=36.46u l=36.46u          $ one C_u
xc3f X P3 cap_cmim w=36.46u l=36.46u          $ one C_u
xc3g X P3 cap_cmim w=36.46u l=36.46u          $ one C_u
xc3h X P3 cap_cmim w=36.46u l=36.46u          $ one C_u
xc2a X P2 cap_cmim w=36.46u l=36.46u          $ one C_u
xc2b X P2 cap_cmim w=36.46u l=36.46u          $ one C_u
xc2c X P2 cap_cmim w=36.46u l=36.46u          $ one C_u
xc2d X P2 cap_cmim w=36.46u l=36.46u          $ one C_u
xc1a X P1 cap_cmim w=36.46u l=36.46u          $ one C_u
xc1b X P1 cap_cmim w=36.46u l=36.46u          $ one C_u
xc0a X P0 cap_cmim w=36.46u l=36.46u          $ one C_u
xcterm X VSS cap_cmim w=1.15u l=1.15u                          $ C_term = 2 fF, the smallest MIM (MIM.f): 16 C_pT + C_pX exceed C_u

*------------------------------------------------------------------------------
* attenuation capacitor
*------------------------------------------------------------------------------
* Bottom plate on X, so its substrate parasitic lands in C_pX, which C_a
* and C_term already absorb, and T stays clean.
xca T X cap_cmim w=36.52u l=36.52u                           $ C_a = 2006 fF drawn, 2015 fF with the T-X wiring

*------------------------------------------------------------------------------
* top-plate reset
*------------------------------------------------------------------------------
* In an update the plates fall with RST, so T and X return to VSS by charge
* conservation and the reset only clears a residue. 10u/1u gives about
* 380 Ohm at ff_hot (the highest) on about 32 pF, 12 ns, so the three-cycle
* reset (60 ns, 5 time constants) leaves under 1% of the residue. Leakage is
* set by W: about 160 pA at ff_hot and 3.6 V, under the 0.4 nA droop budget
* on T; L = 1u, as shorter L leaks twice as much for the same resistance.
* ng=2 shares the drain and halves its junction.
xrt T RST VSS VSS sg13_hv_nmos w=10u l=1u ng=2               $ 12 ns on T, half the injection of 20u
xrx X RST VSS VSS sg13_hv_nmos w=10u l=1u ng=2               $ as on T


*------------------------------------------------------------------------------
* bottom-plate drivers
*------------------------------------------------------------------------------
* Per unit of capacitance (2 pF): pmos 8u to VREF (5.9 kOhm um at ss_cold)
* and nmos 3u to VSS (1.8 kOhm um at ff_hot), four times the 500 fF array's
* widths on four times its C_u, so R C_plate stays under 1.5 ns for every bit
* and the plates settle to 0.1 LSB in under 10 ns. The complementary halves
* of each gate carry little near the rails and stay small. Fingers 2 um.
* bit 7 and bit 3, 8 unit(s)
xp7 P7 BB7 VREF VDD sg13_hv_pmos w=64u l=0.45u ng=32    $ 8 x 8u to VREF, R C under 1.5 ns
xn7 P7 B7  VREF VSS sg13_hv_nmos w=16u l=0.45u ng=8     $ complementary half, 1/4 of the PMOS
xm7 P7 BB7 VSS  VSS sg13_hv_nmos w=24u l=0.45u ng=12    $ 8 x 3u to VSS, R C under 1.5 ns
xq7 P7 B7  VSS  VDD sg13_hv_pmos w=16u l=0.45u ng=8     $ complementary half, 2/3 of the NMOS
xp3 P3 BB3 VREF VDD sg13_hv_pmos w=64u l=0.45u ng=32    $ 8 x 8u to VREF, R C under 1.5 ns
xn3 P3 B3  VREF VSS sg13_hv_nmos w=16u l=0.45u ng=8     $ complementary half, 1/4 of the PMOS
xm3 P3 BB3 VSS  VSS sg13_hv_nmos w=24u l=0.45u ng=12    $ 8 x 3u to VSS, R C under 1.5 ns
xq3 P3 B3  VSS  VDD sg13_hv_pmos w=16u l=0.45u ng=8     $ complementary half, 2/3 of the NMOS
* bit 6 and bit 2, 4 unit(s)
xp6 P6 BB6 VREF VDD sg13_hv_pmos w=32u l=0.45u ng=16    $ 4 x 8u to VREF, R C under 1.5 ns
xn6 P6 B6  VREF VSS sg13_hv_nmos w=8u l=0.45u ng=4      $ complementary half, 1/4 of the PMOS
xm6 P6 BB6 VSS  VSS sg13_hv_nmos w=12u l=0.45u ng=6     $ 4 x 3u to VSS, R C under 1.5 ns
xq6 P6 B6  VSS  VDD sg13_hv_pmos w=8u l=0.45u ng=4      $ complementary half, 2/3 of the NMOS
xp2 P2 BB2 VREF VDD sg13_hv_pmos w=32u l=0.45u ng=16    $ 4 x 8u to VREF, R C under 1.5 ns
xn2 P2 B2  VREF VSS sg13_hv_nmos w=8u l=0.45u ng=4      $ complementary half, 1/4 of the PMOS
xm2 P2 BB2 VSS  VSS sg13_hv_nmos w=12u l=0.45u ng=6     $ 4 x 3u to VSS, R C under 1.5 ns
xq2 P2 B2  VSS  VDD sg13_hv_pmos w=8u l=0.45u ng=4      $ complementary half, 2/3 of the NMOS
* bit 5 and bit 1, 2 unit(s)
xp5 P5 BB5 VREF VDD sg13_hv_pmos w=16u l=0.45u ng=8     $ 2 x 8u to VREF, R C under 1.5 ns
xn5 P5 B5  VREF VSS sg13_hv_nmos w=4u l=0.45u ng=2      $ complementary half, 1/4 of the PMOS
xm5 P5 BB5 VSS  VSS sg13_hv_nmos w=6u l=0.45u ng=3      $ 2 x 3u to VSS, R C under 1.5 ns
xq5 P5 B5  VSS  VDD sg13_hv_pmos w=4u l=0.45u ng=2      $ complementary half, 2/3 of the NMOS
xp1 P1 BB1 VREF VDD sg13_hv_pmos w=16u l=0.45u ng=8     $ 2 x 8u to VREF, R C under 1.5 ns
xn1 P1 B1  VREF VSS sg13_hv_nmos w=4u l=0.45u ng=2      $ complementary half, 1/4 of the PMOS
xm1 P1 BB1 VSS  VSS sg13_hv_nmos w=6u l=0.45u ng=3      $ 2 x 3u to VSS, R C under 1.5 ns
xq1 P1 B1  VSS  VDD sg13_hv_pmos w=4u l=0.45u ng=2      $ complementary half, 2/3 of the NMOS
* bit 4 and bit 0, 1 unit(s)
xp4 P4 BB4 VREF VDD sg13_hv_pmos w=8u l=0.45u ng=4      $ 1 x 8u to VREF, R C under 1.5 ns
xn4 P4 B4  VREF VSS sg13_hv_nmos w=2u l=0.45u           $ complementary half, 1/4 of the PMOS
xm4 P4 BB4 VSS  VSS sg13_hv_nmos w=3u l=0.45u ng=1      $ 1 x 3u to VSS, R C under 1.5 ns
xq4 P4 B4  VSS  VDD sg13_hv_pmos w=2u l=0.45u           $ complementary half, 2/3 of the NMOS
xp0 P0 BB0 VREF VDD sg13_hv_pmos w=8u l=0.45u ng=4      $ 1 x 8u to VREF, R C under 1.5 ns
xn0 P0 B0  VREF VSS sg13_hv_nmos w=2u l=0.45u           $ complementary half, 1/4 of the PMOS
xm0 P0 BB0 VSS  VSS sg13_hv_nmos w=3u l=0.45u ng=1      $ 1 x 3u to VSS, R C under 1.5 ns
xq0 P0 B0  VSS  VDD sg13_hv_pmos w=2u l=0.45u           $ complementary half, 2/3 of the NMOS
.ends array
