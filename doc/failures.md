# Design failures

Each entry is a failure met while building robrail, with its cause and the fix that was made.

## Sequencer and benches

1. **LOAD counted twice, CLK ran at double rate under d_cosim.** The adc_bridge had a band between `in_low` and `in_high`, where it passes X. Verilog counts 0 to X and X to 1 as two rising edges, so the LOAD toggle flipped back and the synchronisers moved twice a cycle. Fix: one threshold (`in_low = in_high = vddl/2`) in every bridge.
2. **Sequencer state unknown after reset in the decks.** RSTN was low from time 0, so the asynchronous-reset flops of the LOAD and TCK domains saw no falling edge and stayed X. Fix: every tester starts RSTN high and pulses it low (20 to 100 ns), as a real reset does.
3. **Whole-macro transients too slow.** A pulse clock with 100 ps edges made about 35 solver points an edge (the step restarts small at every breakpoint), about 4,000 points a microsecond and 35 s of CPU a microsecond at tt. Fix: CLK is a 50 MHz sine through 50 Ohm with no capacitor (no breakpoints, the bridge makes the edge), a 5 ns step limit and KLU: about 800 points a microsecond.
4. **CLK inside d_cosim stopped the run.** A clock made in the Icarus wrapper, and a clock from an XSPICE d_osc, both ended in "timestep too small" at the first sequencer output event, with "time reversal in Icarus Shim VPI" messages: the analog solver rejects a step after Icarus has advanced. Fix: none in the tool; CLK stays an analog input to the bridge (entry 3).
5. **Testbench counted three reset cycles.** The update started before the check began to count. Fix: the check waits for a falling clock edge before it looks for the reset.

## Bias

6. **Start-up overshoot decayed slowly.** The 20-gate loads sat inside the constant-gm loop and a strong kick gave seven times the current, still 40% high 200 ns after PD fell. Fix: a core of one unit a branch on quarter-area devices, the loads on three-unit output diodes outside the loop, and a weak long-L kick on the core.
7. **Output diodes slewed too slowly.** Three-unit output diodes moved the 1.25 pF VBP node with 6 uA, about 300 ns. Fix: small kicks on VBP and VBN, released with the core's kick.
8. **Core slowed by its own mirror load.** Feeding the VBN diode from the core's PMOS diode hung 48 um2 of gate on the core. Fix: the VBN diode is fed from a copy of the VBP output diode.
9. **Units 4% apart.** The two mirror transistors saw different drain voltages. Fix: a self-cascode with its gate on the diode node.
10. **The 90% time hid an overshoot.** The first 90% crossing came early while the current was still above its settled value. Fix: the start-up bench times settling into a band of 10%.

## Array

11. **C_u = 150 fF could not hold the gain.** With about 25 fF on T the termination for exact weights (C_term = C_u - 16 C_pT - C_pX) came out negative. Fix: C_u = 500 fF, C_term = 96 fF.
12. **Reset too slow from a full-scale start.** A 4u/1u switch (8.5 ns) left -11 mV on T after 40 ns. Fix: 6u/1u (5.7 ns at ff_hot).
13. **Array deck stopped with "timestep too small".** PWL times written with five significant digits collapsed the 200 ps edges to zero length after 10 us. Fix: times with eight digits.

## Followers

14. **ampn stopped tracking 40 to 260 mV below VDD.** The strong-inversion PMOS mirror (VSG 1.1 to 1.3 V) pushed the input pair into triode near VDD. Fix: a weak-inversion mirror with 10 kOhm source degeneration (VSG plus drop about 0.95 V).
15. **Phase margin 39 degrees.** The first mirror's 1.3 pF at the diode node put a pole at 5.6 MHz. Fix: a smaller mirror, matched through its degeneration.
16. **Phase margin 48 degrees.** Output devices at L = 1 um had gate capacitance comparable to the Miller capacitor. Fix: L = 0.5 um with weak-inversion sizing and a larger nulling resistor.
17. **OUT stayed 11 to 16 mV from the rail.** The class-AB floor current flows through a triode output device. Fix: the rail-side output device three times wider (ampn PMOS 144 um, ampp NMOS 104 um).
18. **Offset sigma 1.55 mV on ampp.** Mismatch of single-unit floating-pair source and sink and of the bias diodes. A 1.2x mirror into the floating pair made ampn drive OUT up with its input below range, so it was reverted. Fix: source and sink of four units each, ampp's mirror area doubled, ampp's pair in moderate inversion.
19. **Slew 7.9 to 9.5 V/us with 640 to 730 ns tails.** A second Miller capacitor on the other output gate needed more current than the floating pair gave, so the output devices fought. Fix: one Miller capacitor on the first-stage output with the nulling resistor retuned.
20. **Handover glitch 630 mV, T kicked by 2.8 mV.** Parking the gates at the rails let the class-AB control turn the second output device on before the first-stage output left its rail. Fix: gate switches, with the first-stage output and the floating node held at the replica voltages while parked (glitch now 60 to 83 mV).

## Trigger, latch and detector

21. **Trigger pulsed UP at wake.** The divider was opened at the top in power-down, so its taps rested at VSS and the threshold rose from 0 V at wake. Fix: the divider opens at the bottom, so the taps rest at VDD and come down from above (a handover can come late, never early).
22. **Trigger decided in 77 ns.** The first-stage output swung from about 0.3 V to the second stage's trip at 2.6 V. Fix: a small diode-connected PMOS clamp on that node (1/30 of the second-stage device), a smaller mirror and shared-drain input devices: 28 to 36 ns. A 1/9 clamp stalled the node at the trip for small overdrives (47 ns).
23. **vddlok raised LOK to 1.69 V during a 10 us VDD ramp with VDDL missing** (ss_cold). The weak load could not charge the sense node as fast as VDD rose. Fix: about 8 fF of gate capacitance from the sense node to VDD and from the first inverter's output to VSS; peak now 28 mV, at the cost of LOK falling 440 to 500 ns after VDDL is lost.
24. **Whole-macro operating point failed.** With PD high at time 0 the trigger's divider is opened at the bottom, leaving resistor nodes with no DC path, and gmin and source stepping failed. Fix for the benches: `rshunt = 1e12` (1 TOhm from every node, about 2 pA on T).

## Whole-macro runs

25. **Sweeps and handover stopped with "timestep too small" at the default reltol.** ngspice stopped sweep_up at 163 us, sweep_down at 81 us and handover at tt at 69 us (at node vdd). Adding 1 nF of board decoupling on the supplies and `itl4 = 50` moved the handover stop to 36 us instead of removing it. Fix: reltol = 1e-4 again, which ran every other bench through; the sweeps then need about 100 min of CPU each and are listed as not measured.
26. **The sweeps did not finish in 60 minutes** of a sign-off run that ran eight benches at once: one ngspice process of the whole macro takes 16 to 24 s of CPU a simulated microsecond, 70 to 105 minutes for 256 codes. Fix: each sweep runs as five parts of about 52 codes, one single-threaded ngspice process each, started together by the sweep bench (`benches/sweep.py`); neighbouring parts share one code, which is converted twice as a check, and the part ends lie outside the handover band.
27. **The power-up run lost the sequencer after `reset`.** A second transient in the same deck found d_cosim with no co-simulator ports ("mismatched XSPICE/co-simulator input counts: 17/0"), so the sequencer never woke. Fix: one deck for each latch start state (powerup, powerup_b).
28. **The whole-macro decks ran at trtol = 1.** ngspice sets the truncation tolerance to 1 (from 7) whenever XSPICE devices are present, here the d_cosim sequencer and its bridges, which about triples the solver points. `set xtrtol=7` gives the default back and ran about 1.6 times faster, with OUT within 0.02 mV of trtol = 1 over codes 0 to 4 of the sweep at tt (schematic, by hand from a signoff sim folder); but in signoff sim at tt (schematic) handover and two of the five sweep_up parts then stopped with "timestep too small ... node vdd" (handover and part 3 at 35.87 us, 60 ns after TRK rose on the handover update; part 5 at 13.61 us, code 218), and a 2 ns step limit stopped handover at the same time. Fix: none; trtol stays at 1 as XSPICE sets it.
29. **A larger step limit missed CLK edges.** With tmax 20 or 50 ns in place of 5 ns the 50 MHz sine clock was sampled too coarsely for the input bridge, so the sequencer lost cycles and the codes came out wrong. Fix: tmax stays at 5 ns; a PULSE clock was slower (more points at its corners).
30. **A clock inside the digital domain stopped the run.** A d_source or d_osc clock feeding d_cosim directly gave "time reversal ... in Icarus Shim VPI" when the analog solver rejected a step after the co-simulator had moved on. Fix: CLK stays an analog sine through the input bridge.
31. **A whole-macro update cost 24 to 29 s of CPU.** reltol = 1e-4, set for Newton, also sets the truncation-error floor of every charge (reltol times the larger of the charge and chgtol), which fell to a tenth of SPICE's default; each 3.3 V edge then took 160 to 320 points of a few picoseconds. Fix: chgtol = 5e-14 (a third fewer iterations, levels within 0.02 LSB), handover windows of eleven codes around the tt handover codes, sweeps at 0.7 us a code ("Run time of the whole-macro benches").
32. **chgtol = 1e-13 stopped a handover run with "timestep too small".** 96 ns after TRK rose on the step to code 136, with OUT 1.6 mV under the code's level, Newton failed down to 6e-21 s, the stop that xtrtol = 7 gave near the same point. Fix: chgtol = 5e-14, which ran through; the trigger and latch's convergence at the handover is open.
