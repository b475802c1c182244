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
| Update and settling to 0.5 LSB | within 1 us of LOAD, full-scale step included |
| Wake from EN to 0.5 LSB of mid-scale | within 1 us |
| Supply current | 145 uA active at 1 MHz updates (tt), 0.2 uA asleep (ff, 125 C) |
| Supplies | VDD 3.0 to 3.6 V, VDDL 1.08 to 1.32 V |

## 2 Operation

Each update holds OUT at its old level while the array converts. The sequencer raises HOLD,
which parks both output stages and switches each follower's feedback input from OUT to VSS.
It then resets the top plate T and the attenuation node X with every bottom plate at VSS,
applies the new code, and lowers HOLD once T has settled, so the selected follower moves OUT
from the old level to the new one in a single step. The feedback inputs are precharged from a
copy of OUT sampled when HOLD rose, which keeps the excursion of OUT small. Ten CLK cycles after
the code, TRK opens the latch for ten cycles: the trigger compares OUT with the threshold of the
present selection (VH = 0.53 VDD while ampp drives, VL = 0.44 VDD while ampn drives) and may
move the latch once.

EN low powers the macro down at once, whether CLK runs or not. The bias, the followers and the
trigger are switched off, OUT is clamped to VSS through about 1 kOhm, and the stored code is
kept. When EN returns, the macro wakes with an update to the stored code, and TRK rises 25 CLK
cycles after PD falls, once the trigger is biased. While VDDL is missing, every level shifter is
held at its power-down value, so VDD may rise first.

In test mode (TM high) each rising TCK edge steps the code by one toward TDIR, saturating at 0
and 255, and starts an update. A TCK edge with TM low presets the step counter from D. TSEL
selects the automatic handover (00), ampp alone (01) or ampn alone (10), from the next update's
reset.

## 3 Pins and timing

The macro has the pins below. Every 1.2 V input is asynchronous to CLK.

| Pin | Direction | Domain | Function |
|---|---|---|---|
| VDD, VSS | supply | 3.3 V | analog supply and ground |
| VDDL | supply | 1.2 V | sequencer and level-shifter inputs; may rise after VDD |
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
| PD falling to TRK rising, wake | | 25 | | cycles |
| LOAD to OUT within 0.5 LSB of code/256 of VDD | | | 1 | us |
| EN rising to OUT within 0.5 LSB of mid-scale | | | 1 | us |

A LOAD that arrives during an update restarts it at the reset, and the newest code wins.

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

RESULTS_INTRO

<!-- results: begin, generated by tools/results_table.py; do not edit -->
<!-- results: end -->

## 6 Model against transistors

MODEL_TEXT

## 7 Typical curves

PLOTS_TEXT

## 8 Layout

The array core is drawn by `layout/array.py`: the unit capacitors common-centroid with a ring of
dummies, C_a beside the LSB half, and the switches in a row below, with T routed away from the
bottom-plate lines. It passes the kit's DRC and LVS in its own sign-off configuration, and its
extracted netlist is what the macro benches simulate.

![array core](array_layout.png)

## 9 Open items

OPEN_TEXT
