*------------------------------------------------------------------------------
* array.spice  4+4 split cap_cmim array with switches and reset
*------------------------------------------------------------------------------
.subckt array T X RST B0 B1 B2 B3 B4 B5 B6 B7 BB0 BB1 BB2 BB3 BB4 BB5 BB6 BB7
+ VREF VDD VSS

*------------------------------------------------------------------------------
* unit and compensation
*------------------------------------------------------------------------------
* C_u = cap_cmim 18.2u x 18.2u = 497 fF area + 3 fF perimeter = 500 fF.
* T equals code/256 of VREF exactly when
*   C_a    = (15 C_u + C_term + C_pX)/15
*   C_term = C_u - 16 C_pT - C_pX
* The termination can absorb 16 C_pT only while C_u exceeds it, which rules
* out C_u = 150 fF (16 x 24.5 fF = 392 fF). With 500 fF the termination
* keeps 96 fF, so C_pT up to 30 fF stays compensated, and each fF of error
* in C_pT moves the gain by 1/(16 C_u) = 0.0125 %, 0.03 LSB at code 255.
*
* Parasitic estimate at T (C_pT), schematic:
*   reset switch drain junction and overlap    4.5 fF   (4.4 fF at 0 V, 3.2 fF at 3.3 V)
*   wiring, Metal3 to the followers           10   fF   (WT below)
*   two follower inputs                       10   fF   (outside this cell)
*   total                                     24.5 fF
* Parasitic estimate at X (C_pX), schematic:
*   reset switch drain junction and overlap    4.5 fF
*   wiring and C_a bottom plate to substrate   8   fF   (WX below)
*   total                                     12.5 fF
* C_term = 500 - 392 - 12.5       =  96 fF   (7.93u x 7.93u)
* C_a    = (7500 + 96 + 12.5)/15  = 507 fF   (18.34u x 18.34u)

*------------------------------------------------------------------------------
* MSB sub-array on T, repeated units
*------------------------------------------------------------------------------
xc7a T P7 cap_cmim w=18.2u l=18.2u          $ one C_u
xc7b T P7 cap_cmim w=18.2u l=18.2u          $ one C_u
xc7c T P7 cap_cmim w=18.2u l=18.2u          $ one C_u
xc7d T P7 cap_cmim w=18.2u l=18.2u          $ one C_u
xc7e T P7 cap_cmim w=18.2u l=18.2u          $ one C_u
xc7f T P7 cap_cmim w=18.2u l=18.2u          $ one C_u
xc7g T P7 cap_cmim w=18.2u l=18.2u          $ one C_u
xc7h T P7 cap_cmim w=18.2u l=18.2u          $ one C_u
xc6a T P6 cap_cmim w=18.2u l=18.2u          $ one C_u
xc6b T P6 cap_cmim w=18.2u l=18.2u          $ one C_u
xc6c T P6 cap_cmim w=18.2u l=18.2u          $ one C_u
xc6d T P6 cap_cmim w=18.2u l=18.2u          $ one C_u
xc5a T P5 cap_cmim w=18.2u l=18.2u          $ one C_u
xc5b T P5 cap_cmim w=18.2u l=18.2u          $ one C_u
xc4a T P4 cap_cmim w=18.2u l=18.2u          $ one C_u

*------------------------------------------------------------------------------
* LSB sub-array on X, repeated units
*------------------------------------------------------------------------------
xc3a X P3 cap_cmim w=18.2u l=18.2u          $ one C_u
xc3b X P3 cap_cmim w=18.2u l=18.2u          $ one C_u
xc3c X P3 cap_cmim w=18.2u l=18.2u          $ one C_u
xc3d X P3 cap_cmim w=18.2u l=18.2u          $ one C_u
xc3e X P3 cap_cmim w=18.2u l=18.2u          $ one C_u
xc3f X P3 cap_cmim w=18.2u l=18.2u          $ one C_u
xc3g X P3 cap_cmim w=18.2u l=18.2u          $ one C_u
xc3h X P3 cap_cmim w=18.2u l=18.2u          $ one C_u
xc2a X P2 cap_cmim w=18.2u l=18.2u          $ one C_u
xc2b X P2 cap_cmim w=18.2u l=18.2u          $ one C_u
xc2c X P2 cap_cmim w=18.2u l=18.2u          $ one C_u
xc2d X P2 cap_cmim w=18.2u l=18.2u          $ one C_u
xc1a X P1 cap_cmim w=18.2u l=18.2u          $ one C_u
xc1b X P1 cap_cmim w=18.2u l=18.2u          $ one C_u
xc0a X P0 cap_cmim w=18.2u l=18.2u          $ one C_u
xcterm X VSS cap_cmim w=7.93u l=7.93u                          $ C_term = 96 fF, absorbs 16 C_pT + C_pX

*------------------------------------------------------------------------------
* attenuation capacitor
*------------------------------------------------------------------------------
* Bottom plate on X, so its substrate parasitic lands in C_pX, which C_a
* and C_term already absorb, and T stays clean.
xca T X cap_cmim w=18.34u l=18.34u                           $ C_a = 507 fF

*------------------------------------------------------------------------------
* wiring estimates, schematic only
*------------------------------------------------------------------------------
xwt T VSS cparasitic c=10f                                   $ Metal3 T route
xwx X VSS cparasitic c=8f                                    $ X route, C_a bottom plate

*------------------------------------------------------------------------------
* top-plate reset
*------------------------------------------------------------------------------
* In an update the plates fall with RST, so T and X return to VSS by charge
* conservation and the reset only clears a residue. 6u/1u gives 0.7 kOhm at
* ff_hot on about 8 pF, 5.7 ns, so even a plate falling 2 ns after RST leaves
* under 0.1 LSB in the 40 ns. L = 1u leaks 99 pA at ff_hot and 3.6 V,
* against 840 pA at minimum L. The opening injects about -4.7 mV on T at tt, the same
* at every code.
xrt T RST VSS VSS sg13_hv_nmos w=6u l=1u                     $ 5.7 ns on T, 99 pA off
xrx X RST VSS VSS sg13_hv_nmos w=6u l=1u                     $ as on T

*------------------------------------------------------------------------------
* bottom-plate drivers
*------------------------------------------------------------------------------
* Per unit of capacitance: pmos 2u to VREF (5.9 kOhm um at ss_cold) and
* nmos 0.75u to VSS (1.8 kOhm um at ff_hot), so R C_plate stays under 1.5 ns
* for every bit and the plates settle to 0.1 LSB in under 10 ns. The
* complementary halves of each gate carry little near the rails and stay
* small.
* bit 7 and bit 3, 8 units
xp7 P7 BB7 VREF VDD sg13_hv_pmos w=16u l=0.45u ng=8     $ 8 unit(s) x 2u to VREF, R C under 1.5 ns
xn7 P7 B7  VREF VSS sg13_hv_nmos w=4u  l=0.45u ng=4     $ complementary half, 1/4 of the PMOS
xm7 P7 BB7 VSS  VSS sg13_hv_nmos w=6u  l=0.45u ng=4     $ 8 unit(s) x 0.75u to VSS, R C under 1.5 ns
xq7 P7 B7  VSS  VDD sg13_hv_pmos w=4u  l=0.45u ng=4     $ complementary half, 2/3 of the NMOS
xp3 P3 BB3 VREF VDD sg13_hv_pmos w=16u l=0.45u ng=8     $ 8 unit(s) x 2u to VREF, R C under 1.5 ns
xn3 P3 B3  VREF VSS sg13_hv_nmos w=4u  l=0.45u ng=4     $ complementary half, 1/4 of the PMOS
xm3 P3 BB3 VSS  VSS sg13_hv_nmos w=6u  l=0.45u ng=4     $ 8 unit(s) x 0.75u to VSS, R C under 1.5 ns
xq3 P3 B3  VSS  VDD sg13_hv_pmos w=4u  l=0.45u ng=4     $ complementary half, 2/3 of the NMOS
* bit 6 and bit 2, 4 units
xp6 P6 BB6 VREF VDD sg13_hv_pmos w=8u  l=0.45u ng=4     $ 4 unit(s) x 2u to VREF, R C under 1.5 ns
xn6 P6 B6  VREF VSS sg13_hv_nmos w=2u  l=0.45u ng=2     $ complementary half, 1/4 of the PMOS
xm6 P6 BB6 VSS  VSS sg13_hv_nmos w=3u  l=0.45u ng=2     $ 4 unit(s) x 0.75u to VSS, R C under 1.5 ns
xq6 P6 B6  VSS  VDD sg13_hv_pmos w=2u  l=0.45u ng=2     $ complementary half, 2/3 of the NMOS
xp2 P2 BB2 VREF VDD sg13_hv_pmos w=8u  l=0.45u ng=4     $ 4 unit(s) x 2u to VREF, R C under 1.5 ns
xn2 P2 B2  VREF VSS sg13_hv_nmos w=2u  l=0.45u ng=2     $ complementary half, 1/4 of the PMOS
xm2 P2 BB2 VSS  VSS sg13_hv_nmos w=3u  l=0.45u ng=2     $ 4 unit(s) x 0.75u to VSS, R C under 1.5 ns
xq2 P2 B2  VSS  VDD sg13_hv_pmos w=2u  l=0.45u ng=2     $ complementary half, 2/3 of the NMOS
* bit 5 and bit 1, 2 units
xp5 P5 BB5 VREF VDD sg13_hv_pmos w=4u  l=0.45u ng=2     $ 2 unit(s) x 2u to VREF, R C under 1.5 ns
xn5 P5 B5  VREF VSS sg13_hv_nmos w=1u  l=0.45u          $ complementary half, 1/4 of the PMOS
xm5 P5 BB5 VSS  VSS sg13_hv_nmos w=1.5u l=0.45u         $ 2 unit(s) x 0.75u to VSS, R C under 1.5 ns
xq5 P5 B5  VSS  VDD sg13_hv_pmos w=1u  l=0.45u          $ complementary half, 2/3 of the NMOS
xp1 P1 BB1 VREF VDD sg13_hv_pmos w=4u  l=0.45u ng=2     $ 2 unit(s) x 2u to VREF, R C under 1.5 ns
xn1 P1 B1  VREF VSS sg13_hv_nmos w=1u  l=0.45u          $ complementary half, 1/4 of the PMOS
xm1 P1 BB1 VSS  VSS sg13_hv_nmos w=1.5u l=0.45u         $ 2 unit(s) x 0.75u to VSS, R C under 1.5 ns
xq1 P1 B1  VSS  VDD sg13_hv_pmos w=1u  l=0.45u          $ complementary half, 2/3 of the NMOS
* bit 4 and bit 0, 1 unit
xp4 P4 BB4 VREF VDD sg13_hv_pmos w=2u  l=0.45u          $ 1 unit(s) x 2u to VREF, R C under 1.5 ns
xn4 P4 B4  VREF VSS sg13_hv_nmos w=0.5u l=0.45u         $ complementary half, 1/4 of the PMOS
xm4 P4 BB4 VSS  VSS sg13_hv_nmos w=0.75u l=0.45u        $ 1 unit(s) x 0.75u to VSS, R C under 1.5 ns
xq4 P4 B4  VSS  VDD sg13_hv_pmos w=0.5u l=0.45u         $ complementary half, 2/3 of the NMOS
xp0 P0 BB0 VREF VDD sg13_hv_pmos w=2u  l=0.45u          $ 1 unit(s) x 2u to VREF, R C under 1.5 ns
xn0 P0 B0  VREF VSS sg13_hv_nmos w=0.5u l=0.45u         $ complementary half, 1/4 of the PMOS
xm0 P0 BB0 VSS  VSS sg13_hv_nmos w=0.75u l=0.45u        $ 1 unit(s) x 0.75u to VSS, R C under 1.5 ns
xq0 P0 B0  VSS  VDD sg13_hv_pmos w=0.5u l=0.45u         $ complementary half, 2/3 of the NMOS
.ends array
