# robrail 8-bit rail-to-rail DAC macro

## 1 Description

robrail is an 8-bit charge-scaling DAC macro for IHP SG13G2 on the process's thick-oxide
devices. It runs from a 3.0 to 3.6 V supply over -40 to 125 C and is meant for industrial sensor
chips that update a bias or a threshold, sleep between updates and must wake fast. A 4+4 split
array of cap_cmim with an attenuation capacitor sets its top plate to code/256 of VREF, and a
buffer drives a 5 pF load from rail to rail. The buffer consists of a PMOS-input follower
(ampp) for the low part of the range and an NMOS-input follower (ampn) for the high part. A
Schmitt trigger on OUT and an SR latch hand the output over between them, so the offset step
between the followers falls on one code going up and another going down. A sequencer on the
kit's 1.2 V standard cells runs each update, sleep and wake, and a production test mode that
steps every code from a tester clock and can force either follower alone.

The main figures at the typical corner are given below; section 5 has every row at every
corner.

| Parameter | Value |
|---|---|
| Resolution | 8 bits, LSB = VDD/256 |
| Output range | 0 V to VDD, 5 pF load |
| Update and settling to 0.5 LSB | within 1 us of LOAD, full-scale step included (nominal devices; each follower's untrimmed offset adds to the error, section 9) |
| Wake from EN to 0.5 LSB of mid-scale | within 1 us (nominal devices, as above) |
| Supply current | 152 uA active at 1 MHz updates alternating codes 64 and 192 (tt), and updates near mid-scale draw more; in power-down 1.3 uA from VDD, VREF and VDDL together (ff, 125 C, CLK running or stopped) |
| Supplies | VDD 3.0 to 3.6 V, VDDL 1.08 to 1.32 V |

## 2 Operation

Each update holds OUT at its old level while the array converts. The sequencer raises HOLD,
which parks both output stages and switches each follower's feedback input from OUT to VSS.
It then resets the top plate T and the attenuation node X with every bottom plate at VSS,
applies the new code, and lowers HOLD once T has settled, so the selected follower moves OUT
from the old level to the new one in a single step. The feedback inputs are precharged from a
copy of OUT sampled when HOLD rose, which keeps the excursion of OUT small in the steps that
the excursion rows measure: the one-code steps of the handover windows and of the sweeps, and
the full-scale steps. Steps of about 16 codes in a chain of LOADs overshoot their new level
further; no row bounds them and no bench of the project measures them (section 9). Ten CLK cycles after
the code, TRK opens the latch for ten cycles: the trigger compares OUT with the threshold of the
present selection (VH = 0.53 VDD while ampp drives, VL = 0.44 VDD while ampn drives) and may
move the latch once.

EN low powers the macro down at once, whether CLK runs or not. The bias, the followers and the
trigger are switched off, OUT is clamped to VSS through about 1 kOhm, and the stored code is
kept. The sequencer's core is switched off as well: a thick-oxide switch takes its 1.2 V rail
away and clamps it to VSS, and CLK stops at the input of the always-on part, which keeps only
the code and the sleep state. When EN returns, PD falls two CLK cycles later, the core's rail
comes up (about 20 ns) and, two CLK cycles after it is good, the core leaves reset and wakes the
macro with an update to the stored code. TRK rises 25 CLK cycles after the core leaves reset, once the trigger
is biased. While VDDL is missing, every level shifter is held at its power-down value, so VDD may
rise first.

A LOAD or TCK while EN or RSTN is low, or before the core is up after a wake, is ignored, and a
LOAD in the last three CLK cycles before EN falls may be lost. The step counter and the
captured D are cleared in power-down, so the test mode presets the counter again after a wake.

In test mode (TM high) each rising TCK edge steps the code by one toward TDIR, saturating at 0
and 255, and starts an update. A TCK edge with TM low presets the step counter from D. TSEL
selects the automatic handover (00), ampp alone (01) or ampn alone (10), from the next update's
reset.

## 3 Pins and timing

The macro has the pins below. Every 1.2 V input is asynchronous to CLK.

| Pin | Direction | Domain | Function |
|---|---|---|---|
| VDD, VSS | supply | 3.3 V | analog supply and ground |
| VDDL | supply | 1.2 V | sequencer (its core through the internal rail switch) and level-shifter inputs; may rise after VDD |
| VREF | input | 3.3 V | top reference of the array, tied to VDD |
| OUT | output | 3.3 V | buffered output; clamped to VSS in power-down |
| CLK | input | 1.2 V | update timing; may stop while EN is low or the code is idle |
| RSTN | input | 1.2 V | asynchronous reset of the sequencer, active low, released synchronously |
| EN | input | 1.2 V | high for operation; a low pulse of any length powers down until a wake update |
| D[7:0], LOAD | input | 1.2 V | D is captured on the rising edge of LOAD |
| TM, TCK, TDIR | input | 1.2 V | test mode, test clock and step direction (1 up) |
| TSEL[1:0] | input | 1.2 V | follower selection in test mode |

The timing that an integrator must meet, and what the macro then guarantees, is listed below.
Cycle counts are CLK cycles at 50 MHz.

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| CLK frequency | | 50 | 50 | MHz |
| D setup and hold to LOAD rising | 2 | | | ns |
| LOAD to LOAD | 100 | | | ns |
| LOAD to start of the update (synchronisation) | 2 | | 3 | cycles |
| HOLD before the reset | | 1 | | cycles |
| Top-plate reset | | 3 | | cycles |
| Code to TRK rising, update | | 10 | | cycles |
| TRK high | | 10 | | cycles |
| EN rising to PD falling, wake | | 2 | | cycles |
| PD falling to the core's rail good (rail_ok), wake | | 22 | 30 | ns |
| rail_ok to the core out of reset, wake | | 2 | | cycles |
| Core out of reset to TRK rising, wake | | 25 | | cycles |
| RSTN or EN rising to the first LOAD or TCK taken | 5 | | | cycles |
| LOAD to OUT within 0.5 LSB of code/256 of VDD (nominal devices; each follower's untrimmed offset adds to the error, section 9) | | | 1 | us |
| EN rising to OUT within 0.5 LSB of mid-scale (nominal devices; each follower's untrimmed offset adds to the error, section 9) | | | 1 | us |
| RSTN or EN falling to the sequencer's power-down outputs | | | 5 | ns |

A LOAD that arrives during an update restarts it at the reset, and the newest code wins. EN
falling within 1 ns after the CLK edge at which a LOAD's code is stored may leave that code
partly stored, since the gated clock's pulse is cut short; RSTN or the next LOAD sets it again.

## 4 Operating conditions

The macro is specified over the conditions below. LSB is VDD/256 at the supply of the corner.

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD (VREF tied to VDD) | 3.0 | 3.3 | 3.6 | V |
| VDDL | 1.08 | 1.2 | 1.32 | V |
| Junction temperature | -40 | 25 | 125 | C |
| Load capacitance on OUT | | 5 | | pF |
| Update interval | 1 | | | us |

The sign-off corners are tt (tt devices, 3.3 V, 25 C, VDDL 1.2 V), ss_cold (ss devices, wcs
resistors and capacitors, 3.0 V, -40 C, VDDL 1.08 V) and ff_hot (ff devices, bcs resistors and
capacitors, 3.6 V, 125 C, VDDL 1.32 V).

## 5 Electrical characteristics

The table below gives every row of the specification and the project's own rows, with the
limit and the figure at each corner. The rows are judged by `signoff run
signoff/robrail.toml`, and the table is written from that run's values by
`tools/results_table.py`. The column "Simulated on" says what made the figure: the whole macro
with the leaf cells from their schematics and the array extracted from its drawn layout, a
block bench on schematics, the Python model, the RTL in Icarus, or the routed netlist of the
sequencer. A row marked open is listed in `signoff/pending` with its best figure and the
attempts made (section 9). The three offset rows (offset_difference, offset_difference_vl and
offset_difference_vh) are simulated at tt alone, and each is judged at both ends of its 3 sigma
band; the table prints the end of larger magnitude, which is the row's figure, with the other
end beside it. sleep_current is the larger of CLK running at 50 MHz and CLK stopped,
VDD, VREF and VDDL together, with the synthesised sequencer and every 1.2 V cell on the kit's
cell SPICE.

<!-- results: begin, generated by tools/results_table.py; do not edit -->
Generated by `tools/results_table.py` from `build/signoff/robrail/spec/values.csv` of the fresh-clone CI run of commit 75024c5.

| Row | Limit | tt | ss_cold | ff_hot | Simulated on | Open |
|---|---|---|---|---|---|---|
| carry_dnl | +-0.5 LSB | -0.04175 | -0.03747 | -0.03829 | schematic leaves, extracted array |  |
| handover_dnl | +-1 LSB | 0.00726 | -0.0149 | 0.08097 | schematic leaves, extracted array |  |
| handover_monotonic | <= 0 steps | 0 | 0 | 0 | schematic leaves, extracted array |  |
| offset_difference | +-0.75 LSB, 3sigma of 50 samples | tt, 3sigma of 50 samples: -0.6093 (other end 0.5271) |  |  | schematic |  |
| window_low | >= 0 mV |  | 699.8 |  | schematic |  |
| window_high | >= 0 mV |  | 697.7 |  | schematic |  |
| wake_time | <= 1 us | 0.3625 | 0.4114 | 0.3476 | schematic leaves, extracted array |  |
| step_rise | <= 1 us | 0.574 | 0.6685 | 0.5213 | schematic leaves, extracted array |  |
| step_fall | <= 1 us | 0.5283 | 0.6047 | 0.4959 | schematic leaves, extracted array |  |
| phase_margin_n | >= 55 deg | 75.5 | 79.73 | 70.23 | schematic |  |
| phase_margin_p | >= 55 deg | 80.56 | 81.73 | 75.1 | schematic |  |
| bias_startup | >= 0.9, <= 1.1 | 1 | 1 | 1 | schematic |  |
| hold_droop | <= 0.5 LSB |  |  | 0.009579 | schematic leaves, extracted array |  |
| active_current | <= 250 uA | 152.3 |  |  | schematic leaves, extracted array; in power-down the synthesised sequencer on kit cells |  |
| sleep_current | <= 2 uA |  |  | 1.274 | schematic leaves, extracted array; in power-down the synthesised sequencer on kit cells |  |
| sweep_up_dnl | +-1 LSB | -0.184 |  |  | schematic leaves, extracted array |  |
| sweep_down_dnl | +-1 LSB | -0.2279 |  |  | schematic leaves, extracted array |  |
| major_inl | +-1 LSB | 0.04261 | -0.03015 | -0.06995 | schematic leaves, extracted array |  |
| model_agreement | <= 0.2 LSB | 0.009957 | 0.01079 | 0.02268 | model against transistors (schematic leaves, extracted array) |  |
| array_dnl_mismatch | <= 0.25 LSB (stretch) | 0.07582 | 0.07553 | 0.1235 | model (schematic block runs, extracted array) |  |
| logic_bench | <= 0 checks | 0 |  |  | RTL in Icarus |  |
| logic_reset | <= 0 outputs | 0 |  |  | RTL in Icarus |  |
| flow_setup | >= 0 ns | 1.576 |  |  | routed netlist (OpenROAD) |  |
| flow_hold | >= 0 ns | 0.0854 |  |  | routed netlist (OpenROAD) |  |
| flow_route | <= 0 violations | 0 |  |  | routed netlist (OpenROAD) |  |
| wake_low_high | <= 1 us | 0.324 | 0.362 | 0.303 | schematic leaves, extracted array |  |
| wake_high | <= 1 us | 0.6917 | 0.7576 | 0.6596 | schematic leaves, extracted array |  |
| wake_vs_load | +-0.25 LSB | 0.01564 | 0.01154 | 0.03989 | schematic leaves, extracted array |  |
| hold_latch_changes | <= 0 changes |  |  | 0 | schematic leaves, extracted array |  |
| midscale_error | +-0.5 LSB | -0.1501 | -0.0595 | -0.3054 | schematic leaves, extracted array |  |
| fullscale_error | +-1 LSB | -0.1854 | -0.05899 | -0.33 | schematic leaves, extracted array |  |
| top_dnl | +-0.5 LSB | -0.01295 | -0.01067 | -0.01651 | schematic leaves, extracted array |  |
| bottom_dnl | +-0.5 LSB | -0.1842 | -0.1536 | -0.2533 | schematic leaves, extracted array |  |
| bottom_error | +-1 LSB | -0.144 | -0.1024 | -0.2216 | schematic leaves, extracted array |  |
| history_spread | <= 0.1 LSB | 0.01944 | 0.02663 | 0.02818 | schematic leaves, extracted array |  |
| excursion_peak | <= 2 LSB | 2.066 | 2.333 | 2.476 | schematic leaves, extracted array | listed |
| excursion_impulse | <= 5 nV s | 1.924 | 1.87 | 3.542 | schematic leaves, extracted array |  |
| excursion_peak_step | <= 2 LSB | 1.583 | 1.728 | 1.569 | schematic leaves, extracted array |  |
| excursion_impulse_step | <= 5 nV s | 1.963 | 2.091 | 1.439 | schematic leaves, extracted array |  |
| excursion_peak_sweep_up | <= 2 LSB | 2.611 |  |  | schematic leaves, extracted array | listed |
| excursion_peak_sweep_down | <= 2 LSB | 1.657 |  |  | schematic leaves, extracted array |  |
| excursion_impulse_sweep_up | <= 5 nV s | 2.918 |  |  | schematic leaves, extracted array |  |
| excursion_impulse_sweep_down | <= 5 nV s | 1.386 |  |  | schematic leaves, extracted array |  |
| offset_difference_vl | +-0.75 LSB, 3sigma of 50 samples | tt, 3sigma of 50 samples: -0.6115 (other end 0.5246) |  |  | schematic |  |
| offset_difference_vh | +-0.75 LSB, 3sigma of 50 samples | tt, 3sigma of 50 samples: -0.6079 (other end 0.5287) |  |  | schematic |  |
| powerup_pd | >= 2.7 V | 3.3 |  |  | schematic leaves, extracted array |  |
| powerup_enables | <= 0.3 V | 6.82e-10 |  |  | schematic leaves, extracted array |  |
| powerup_pd_b | >= 2.7 V | 3.3 |  |  | schematic leaves, extracted array |  |
| powerup_enables_b | <= 0.3 V | 6.82e-10 |  |  | schematic leaves, extracted array |  |
| gate_level_bench | <= 0 checks | 0 |  |  | routed netlist (OpenROAD) |  |
| gate_level_glitches | <= 0 changes | 0 |  |  | routed netlist (OpenROAD) |  |
| model_dnl | +-0.5 LSB | -0.06985 | -0.05079 | -0.1226 | model (schematic block runs, extracted array) |  |
<!-- results: end -->

## 6 Model against transistors

The Python model (`model/robrail_model.py`) computes the top plate from the capacitors of the
extracted array, which it reads from the netlist, with the parasitics at T and X. It adds the
followers' input charge on T against the voltage of T, each follower's offset against its
input, the trigger's thresholds, which decide the follower that drives each code, and T after
the reset's release. Each of these comes from a block run that the model bench makes at the
same corner. The same bench runs the macro at codes 8, 24 to 248, so the model's INL is compared
with the transistors' at the same corner. The reset's kT/C noise is an estimate from the
capacitances, because ngspice's devices are silent in transient; it does not enter the INL.

The table below gives the model's INL and the transistors' INL at the 16 codes, against the line
through codes 8 and 248, in LSB.

<!-- model: begin, generated by tools/results_table.py; do not edit -->
Generated by `tools/results_table.py` from `build/signoff/robrail/spec/values.csv` of the fresh-clone CI run of commit 75024c5.

| Code | tt model | tt transistors | ss_cold model | ss_cold transistors | ff_hot model | ff_hot transistors |
|---|---|---|---|---|---|---|
| 8 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| 24 | 0.017 | 0.024 | 0.015 | 0.021 | 0.016 | 0.025 |
| 40 | 0.020 | 0.020 | 0.020 | 0.021 | -0.002 | 0.003 |
| 56 | 0.016 | 0.016 | 0.033 | 0.029 | -0.014 | -0.013 |
| 72 | -0.026 | -0.028 | -0.006 | -0.009 | -0.063 | -0.062 |
| 88 | -0.023 | -0.028 | -0.006 | -0.010 | -0.063 | -0.069 |
| 104 | -0.020 | -0.023 | -0.007 | -0.011 | -0.064 | -0.070 |
| 120 | 0.002 | 0.001 | 0.013 | 0.011 | -0.044 | -0.049 |
| 136 | 0.026 | 0.027 | 0.018 | 0.019 | -0.022 | -0.024 |
| 152 | 0.053 | 0.043 | 0.038 | 0.028 | 0.078 | 0.055 |
| 168 | 0.046 | 0.037 | 0.024 | 0.020 | 0.067 | 0.060 |
| 184 | 0.037 | 0.028 | 0.012 | 0.007 | 0.055 | 0.049 |
| 200 | -0.016 | -0.020 | -0.027 | -0.030 | -0.005 | -0.014 |
| 216 | -0.019 | -0.024 | -0.021 | -0.023 | -0.023 | -0.030 |
| 232 | -0.023 | -0.024 | -0.023 | -0.024 | -0.039 | -0.043 |
| 248 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |

The model's other figures at each corner, from the same run:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Largest INL difference (LSB) | 0.010 | 0.011 | 0.023 |
| Worst model DNL, every code, no mismatch (LSB) | -0.070 | -0.051 | -0.123 |
| Worst array DNL under cap_cmim mismatch (LSB) | 0.076 | 0.076 | 0.123 |
| Samples of mismatch | 400 | 400 | 400 |
| Handover code, ramping up | 136 | 136 | 137 |
| VL, VH (V) | 1.453, 1.750 | 1.320, 1.590 | 1.586, 1.910 |
| C_pT with the followers' straight-line part, C_pX (fF) | 126.2, 65.9 | 126.9, 65.9 | 131.0, 65.9 |
| Reset kT/C noise on T, estimate (uV rms) | 11.3 | 9.5 | 13.8 |
<!-- model: end -->

The model's DNL over every code without mismatch is held to the carry rows' 0.5 LSB by the
project's own row model_dnl. Its every-code DNL at tt is drawn against the transistors' sweep in
section 7.

## 7 Typical curves

The curves below are drawn by the benches' post scripts from the tt runs (3.3 V, 25 C) of
the fresh-clone CI run of commit 75024c5, and copied here by `make plots`. Each is a transistor-level run of the whole
macro, with the leaf cells from their schematics and the array extracted, except where it says
model.

### 7.1 Linearity

The test mode steps every code up and then down at 0.7 us a code. DNL is each step against one
LSB, and INL is against the line through codes 8 and 248. The shaded part is the range that
ampn drives.

![DNL and INL, every code stepped up](plots/sweep_up.png)

![DNL and INL, every code stepped down](plots/sweep_down.png)

### 7.2 Model against transistors

The model's INL at the 16 codes of the model bench against the macro's, and the model's DNL of
every step up against the sweep's.

![Model and transistor INL](plots/model_inl.png)

![Model and transistor DNL](plots/model_dnl.png)

### 7.3 Full-scale step

OUT after a LOAD of code 255 from 0, and of code 0 from 255. The band is code/256 of VDD within
0.5 LSB.

![Full-scale step](plots/step.png)

### 7.4 Wake

OUT after EN rises with code 128 stored. PD is the sequencer's power-down output in the 3.3 V
domain.

![Wake to mid-scale](plots/wake.png)

### 7.5 Handover

OUT through the handover windows, one code a microsecond in test mode, ramping up through VH and
down through VL. The shaded part is where ampn drives, and the dots are the codes at their
sample times.

![Handover up and down](plots/handover.png)

## 8 Layout

The array core is drawn by `layout/array.py`: the unit capacitors common-centroid with a ring of
dummies, C_a beside the LSB half, and the switches in a row below, with T routed away from the
bottom-plate lines. It passes the kit's DRC and LVS in its own sign-off configuration, and its
extracted netlist is what the macro benches simulate.

![array core](array_layout.png)

The sequencer is placed and routed by the kit's stock OpenROAD flow on the 1.2 V standard cells
(`flow/flow.py`), with no route or antenna violation and positive setup and hold slack at the
slow and fast Liberty corners with a 5% derate (section 5).

![routed sequencer](flow_layout.png)

## 9 Open items

The items below are open. Each stands in `signoff/pending` with its best figure and the attempts
made, and the sign-off run prints it as unmet. Figures are from the sign-off run named in section
5 unless the list says otherwise.

| Item | Figure | Limit | Cause and next step |
|---|---|---|---|
| excursion_peak (the one-code steps of the handover windows) | 2.07 / 2.33 / 2.48 LSB at tt / ss_cold / ff_hot | 2 LSB | ampp's release overshoot at tt and ss_cold, and ampn's park, which lowers the floating OUT by 1.9 LSB at ff_hot. Six attempts are recorded; a variant of ampp met tt and ss_cold (1.45 and 1.87 LSB) but stopped the every-code sweep at a handover decision. |
| excursion_peak_sweep_up (the one-code steps of the upward sweep) | 2.61 LSB at tt | 2 LSB | ampp's release overshoot at the low codes; the same attempts. |
| Run time | 90.6 minutes and 588 CPU minutes on 8 cores | 35 minutes on 8 cores, 180 CPU minutes | the sweeps and the macro benches cost about 15 s of CPU an update, most of it at the sequencer's 3.3 V edges; chgtol 1e-13 took a sixth of the solver points, while the machine ran slower per point in this run than in the one before; the benches start in the order of the rows, and the planted faults rerun the top bench at the end. Next: fewer 3.3 V edges an update. |

The excursion rows cover the one-code steps of the handover windows and of the sweeps, and the
full-scale steps (excursion_peak_step, met at every corner). Steps of about 16 codes in a chain
of LOADs overshoot their new level further; no row bounds them and no bench of the project
measures them.

Block budgets of the plan that are missed while the rows that they serve hold are also listed,
with figures from the runs that `signoff/pending` names:
ampp's loop gain at code 1 (27.9 dB at ff_hot against 40 dB), each follower's offset sigma
(1.8 and 1.7 mV against 1.5 mV; the untrimmed offset of the driving follower adds to the
settled error of the rows of section 3, which are nominal-device figures), the exact
termination capacitor (negative with the extracted C_pT, so a 2 fF stand-in is drawn), the
non-linear part of the followers' input charge (41 to 48 fC against 30 fC), the follower slew
at ss_cold (6.9 V/us against 10 V/us) and the always-on 1.2 V part's leakage in power-down
(about 1.05 uA at ff_hot against 1.0 uA; VDDL in all 1.08 uA against 1.2 uA). The window bench
still stops at two of the crossings of the ranges outside the sign-off corners, and the
kit resistor model's range warning appears during the operating-point search of four offset
samples.
