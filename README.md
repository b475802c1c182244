# robrail

robrail is an 8-bit split-array charge-scaling DAC macro for the IHP SG13G2 process, built on
its thick-oxide devices (sg13_hv_nmos, sg13_hv_pmos) for 3.0 to 3.6 V and -40 to 125 C. A 4+4
array of cap_cmim sets its top plate T to code/256 of VREF (VREF equals VDD, so one LSB is
VDD/256), and two two-stage Miller followers with class-AB outputs buffer T into a 5 pF load.
The PMOS-input follower (ampp) drives the low part of the range and the NMOS-input follower
(ampn) the high part. A Schmitt trigger on OUT and an SR latch hand the output over between
them, with the hysteresis held in the latch, so the offset step between the followers lands on
one code going up and another going down. A sequencer in SystemVerilog for the kit's 1.2 V
standard cells runs updates, sleep and wake, and the production test mode. In power-down only
its always-on part stays powered: the rest sits on a switched 1.2 V rail that a thick-oxide
header turns off, so the whole macro draws leakage alone.

## 1 Block diagram

The macro contains the blocks below. Each leaf is one hand-written SPICE file in `cells/`. The
top level is the xschem schematic `xschem/robrail.sch`, from which `make netlist` writes
`netlist/robrail.spice`.

```
 D[7:0] LOAD EN RSTN     +-----------------+ B[7:0] RST  +--------+  T   +--> ampn --+
 TM TCK TDIR TSEL[1:0] ->| sequencer core  |-[lshift]--->| array  |------+          +--> OUT (5 pF)
                         | (switched VDDLS)|             +--------+      +--> ampp --+    |
 CLK (50 MHz) --+        |                 |-[lshift]--> TRK FN FP HOLD     ENN^  ^ENP     |
                |        +-----------------+                         +--------+----+   |
                +------->| always-on part  |-[lshift]--> PD          | select |<---- schmitt
    rail_ok ------------>| (VDDL): CLK gate|                         +--------+  VH/VL by selection
                         | sleep, code     |     bias <-- PD
                         +-----------------+     rail: VDDL -> VDDLS while PD is low
        vddlok (VDDL) -> PD's lshift forced     rail good and PD low -> other lshifts free, rail_ok
```

| Cell | Contents |
|---|---|
| array | 4+4 cap_cmim array, C_u = 2 pF (32 pF on T), C_a = 2006 fF drawn, C_term a 2 fF stand-in (the extracted C_pT of 132 fF makes the exact termination negative); transmission-gate bottom-plate drivers to VREF or VSS; 10u/1u reset switches on T and X. Drawn by `layout/array.py`: common-centroid units with a ring of dummies, C_a beside the LSB half, the switches in a row below |
| ampn, ampp | long-L input pair (20 uA tail, 40 um2 a device), degenerated weak-inversion mirror, floating class-AB output stage, one Miller capacitor with nulling resistor whose OUT end opens in HOLD; output stage parked at its replica voltages while not selected or in HOLD; tail steered into a dummy drain in HOLD outside the reset |
| fbhold | feedback inputs switched from OUT to VSS in HOLD, then precharged from a 2 pF copy of OUT sampled when HOLD rose; the tail-steering decode |
| schmitt | comparator on OUT, thresholds 0.44 VDD (VL) and 0.53 VDD (VH) from an rhigh divider chosen by the selection, current-starved from the bias |
| select | SR latch moved by the trigger only while TRK is high, one change an update, FN/FP forcing, break-before-make enables (both low in HOLD), 1 kOhm OUT clamp in power-down |
| bias | constant-gm mirror on rppd with a start-up kick, gates for 2 uA units (VBN, VBP), clamped in power-down |
| lshift | 1.2 V to 3.3 V cross-coupled shifter fed by a kit sg13g2_inv_1 on its channel's rail, forced to Y low, YB high from the 3.3 V side by a shared OK pair: PD's channel while VDDL is missing, the others while the switched rail is down or PD is high |
| vddlok | VDDL detector in the 3.3 V domain, trip about 0.7 V |
| rail | switched 1.2 V rail of the sequencer's core: a 100 um thick-oxide NMOS header from VDDL with its gate at VDD while PD is low, a weak gate pull-up for a rise of about 20 ns, a clamp to VSS in power-down, a rail-good sense on VDDLS whose load is shorted in power-down, OKS = rail good and PD low for the switched shifters, and OKS down-shifted to VDDL as rail_ok for the sequencer |

Every node that power-down leaves between devices that are all off has a minimum-size tie in its
cell, so no bench needs a simulator option that adds elements.

## 2 Ports

Every 1.2 V input is asynchronous to CLK.

| Port | Dir | Domain | Function |
|---|---|---|---|
| VDD, VSS | supply | 3.3 V | analog supply and ground |
| VDDL | supply | 1.2 V | sequencer (the always-on part directly, the core through the rail switch) and shifter inputs, 1.08 to 1.32 V, may rise after VDD |
| VREF | input | 3.3 V | top reference of the array, tied to VDD |
| OUT | output | 3.3 V | buffered output, 5 pF; clamped to VSS in power-down |
| CLK | input | 1.2 V | 50 MHz; may stop while EN is low or the code is idle |
| RSTN | input | 1.2 V | asynchronous reset of the sequencer, active low |
| EN | input | 1.2 V | high for operation; any low pulse powers down until a wake update |
| D[7:0], LOAD | input | 1.2 V | D captured on LOAD's rising edge; the update starts within 3 CLK cycles; ignored in power-down and until the core is up after a wake |
| TM, TCK, TDIR | input | 1.2 V | test mode: TCK with TM low presets the step counter from D; with TM high it steps toward TDIR (saturating) and starts an update |
| TSEL[1:0] | input | 1.2 V | in test mode 00 automatic, 01 ampp alone, 10 ampn alone; applied at the next reset |

An update clears TRK, raises HOLD (both output stages parked, OUT floating on its load), resets
T and X with every bottom plate at VSS, idles one cycle, applies the code, lowers HOLD once the
code has settled on T, and raises TRK ten cycles after the code for ten cycles.

EN or RSTN low stops CLK at the always-on part's gate, clears its sleep pair and so raises PD at
once. PD turns the rail switch off and clamps the core's rail to VSS; every shifter but PD's is
forced from the 3.3 V side from then until the rail is back. The always-on part keeps the code
(eight flops clocked through the kit's clock gate only when the core loads a code) and the sleep
state. Two CLK edges after EN returns, PD falls and the rail comes up; once it is good, rail_ok
releases the core's reset and the core runs the wake: the reset for three cycles, the stored
code, and TRK 25 cycles after its own release, so the trigger is biased before the latch
listens. The core starts from reset at every wake, so its step counter and LOAD capture do not
survive power-down. Every sequencer output leaves a flop. `make test-rtl` runs the sequencer in Icarus against a cycle-level reference model
(`tests/rtl/robrail_ref.sv`) and after a power-up reset, through `benches/logic.py`, the
command of the logic_bench and logic_reset rows.

## 3 Results

The table is written by `tools/results_table.py` from the `spec/values.csv` of a whole
`signoff run signoff/robrail.toml`; it is not typed by hand. The followers, trigger, select,
bias and shifters are simulated from their schematics and the array from its extracted layout,
with the sequencer RTL under d_cosim, at tt (3.3 V, 25 C), ss_cold (3.0 V, -40 C) and ff_hot
(3.6 V, 125 C). The model rows (model_agreement, array_dnl_mismatch and the project's own
model_dnl) come from the Python model with its parameters from block runs at the same corner,
the logic and flow rows from the sequencer in Icarus and through the stock OpenROAD flow. The
datasheet (`doc/datasheet.md`) has the same table with what each figure was simulated on, the
model's INL against the transistors' and the main curves. The offset rows are simulated at tt
alone and judged at both ends of the 3 sigma band, mean -3 sigma and mean +3 sigma; the table
prints the end of larger magnitude, which is the row's figure, with the other end beside it. A
row marked open
stands in `signoff/pending` with its best figure and its attempts; only signoff's own last line,
SIGNOFF PASS, signs a configuration off.

<!-- results: begin, generated by tools/results_table.py; do not edit -->
Generated by `tools/results_table.py` from `build/signoff/robrail/spec/values.csv` of the fresh-clone CI run of commit 75024c5.

| Row | Unit | Limit | tt | ss_cold | ff_hot | From | Open |
|---|---|---|---|---|---|---|---|
| carry_dnl | LSB | +-0.5 | -0.04175 | -0.03747 | -0.03829 | schematic |  |
| handover_dnl | LSB | +-1 | 0.00726 | -0.0149 | 0.08097 | schematic |  |
| handover_monotonic | steps | <= 0 | 0 | 0 | 0 | schematic |  |
| offset_difference | LSB, 3sigma of 50 | +-0.75 | tt, 3sigma of 50 samples: -0.6093 (other end 0.5271) |  |  | schematic |  |
| window_low | mV | >= 0 |  | 699.8 |  | schematic |  |
| window_high | mV | >= 0 |  | 697.7 |  | schematic |  |
| wake_time | us | <= 1 | 0.3625 | 0.4114 | 0.3476 | schematic |  |
| step_rise | us | <= 1 | 0.574 | 0.6685 | 0.5213 | schematic |  |
| step_fall | us | <= 1 | 0.5283 | 0.6047 | 0.4959 | schematic |  |
| phase_margin_n | deg | >= 55 | 75.5 | 79.73 | 70.23 | schematic |  |
| phase_margin_p | deg | >= 55 | 80.56 | 81.73 | 75.1 | schematic |  |
| bias_startup |  | >= 0.9, <= 1.1 | 1 | 1 | 1 | schematic |  |
| hold_droop | LSB | <= 0.5 |  |  | 0.009579 | schematic |  |
| active_current | uA | <= 250 | 152.3 |  |  | schematic |  |
| sleep_current | uA | <= 2 |  |  | 1.274 | schematic |  |
| sweep_up_dnl | LSB | +-1 | -0.184 |  |  | schematic |  |
| sweep_down_dnl | LSB | +-1 | -0.2279 |  |  | schematic |  |
| major_inl | LSB | +-1 | 0.04261 | -0.03015 | -0.06995 | schematic |  |
| model_agreement | LSB | <= 0.2 | 0.009957 | 0.01079 | 0.02268 | schematic |  |
| array_dnl_mismatch | LSB | <= 0.25 | 0.07582 | 0.07553 | 0.1235 | schematic |  |
| logic_bench | checks | <= 0 | 0 |  |  | configured |  |
| logic_reset | outputs | <= 0 | 0 |  |  | configured |  |
| flow_setup | ns | >= 0 | 1.576 |  |  | configured |  |
| flow_hold | ns | >= 0 | 0.0854 |  |  | configured |  |
| flow_route | violations | <= 0 | 0 |  |  | configured |  |
| wake_low_high | us | <= 1 | 0.324 | 0.362 | 0.303 | schematic |  |
| wake_high | us | <= 1 | 0.6917 | 0.7576 | 0.6596 | schematic |  |
| wake_vs_load | LSB | +-0.25 | 0.01564 | 0.01154 | 0.03989 | schematic |  |
| hold_latch_changes | changes | <= 0 |  |  | 0 | schematic |  |
| midscale_error | LSB | +-0.5 | -0.1501 | -0.0595 | -0.3054 | schematic |  |
| fullscale_error | LSB | +-1 | -0.1854 | -0.05899 | -0.33 | schematic |  |
| top_dnl | LSB | +-0.5 | -0.01295 | -0.01067 | -0.01651 | schematic |  |
| bottom_dnl | LSB | +-0.5 | -0.1842 | -0.1536 | -0.2533 | schematic |  |
| bottom_error | LSB | +-1 | -0.144 | -0.1024 | -0.2216 | schematic |  |
| history_spread | LSB | <= 0.1 | 0.01944 | 0.02663 | 0.02818 | schematic |  |
| excursion_peak | LSB | <= 2 | 2.066 | 2.333 | 2.476 | schematic | listed |
| excursion_impulse | nV s | <= 5 | 1.924 | 1.87 | 3.542 | schematic |  |
| excursion_peak_step | LSB | <= 2 | 1.583 | 1.728 | 1.569 | schematic |  |
| excursion_impulse_step | nV s | <= 5 | 1.963 | 2.091 | 1.439 | schematic |  |
| excursion_peak_sweep_up | LSB | <= 2 | 2.611 |  |  | schematic | listed |
| excursion_peak_sweep_down | LSB | <= 2 | 1.657 |  |  | schematic |  |
| excursion_impulse_sweep_up | nV s | <= 5 | 2.918 |  |  | schematic |  |
| excursion_impulse_sweep_down | nV s | <= 5 | 1.386 |  |  | schematic |  |
| offset_difference_vl | LSB, 3sigma of 50 | +-0.75 | tt, 3sigma of 50 samples: -0.6115 (other end 0.5246) |  |  | schematic |  |
| offset_difference_vh | LSB, 3sigma of 50 | +-0.75 | tt, 3sigma of 50 samples: -0.6079 (other end 0.5287) |  |  | schematic |  |
| powerup_pd | V | >= 2.7 | 3.3 |  |  | schematic |  |
| powerup_enables | V | <= 0.3 | 6.82e-10 |  |  | schematic |  |
| powerup_pd_b | V | >= 2.7 | 3.3 |  |  | schematic |  |
| powerup_enables_b | V | <= 0.3 | 6.82e-10 |  |  | schematic |  |
| gate_level_bench | checks | <= 0 | 0 |  |  | configured |  |
| gate_level_glitches | changes | <= 0 | 0 |  |  | configured |  |
| model_dnl | LSB | +-0.5 | -0.06985 | -0.05079 | -0.1226 | schematic |  |
<!-- results: end -->

The From column is signoff's own label for each run's netlist. The macro's benches list the
extracted array with the other leaves as schematics, and signoff names such a run schematic; its
log lists the leaves simulated from their SPICE netlists, and the array is not among them.

The drawn array core has its own configuration, `signoff/array.toml` (kind analog: DRC, LVS,
extraction and the array's DNL on T at the multiples of 16, extracted). In the fresh-clone CI run of commit 75024c5 it gave
SIGNOFF PASS, with array_dnl -0.029 / -0.026 / -0.032 LSB at tt / ss_cold / ff_hot
(limit 0.5) and the planted fault (a unit on the wrong bit line) caught.

![array core](doc/array_layout.png)

The sequencer goes through the kit's stock OpenROAD flow as the bench flow (`flow/flow.py`):
slack at the slow and fast Liberty corners, route and antenna violations, and the routed
netlist under the sequencer bench with SDF delays and a glitch monitor (design review section 7).

![routed sequencer](doc/flow_layout.png)

The design review record (`doc/design_review.rst`) gives each finding of the reviews with its
covering run and figure, the crossings of the supply, temperature and process ranges, and the
run time of CI; the run-time record of the whole-macro benches is `doc/run_time.rst`.

## 4 Use

The tools below are needed; a fresh machine of this project's kind has all of them but the
Python packages, which `.ci/run` installs.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command: runs every bench at every corner and judges each row of `signoff/robrail.limits.toml`, and DRC, LVS and extraction of the drawn array (`signoff/array.toml`). Only its verdict SIGNOFF PASS means signed off. |
| ngspice 45 with d_cosim, Icarus Verilog 13 | whole-macro benches, sequencer RTL |
| xschem | top-level netlist from the schematic |
| KLayout's Python module (`$PYTHON_EXE`) | the drawn array (`layout/array.py`) and its rule checks (`layout/rules.py`) |
| Python 3 with numpy, pytest, matplotlib | measurement code, stimulus generator, tests, plots |
| OpenROAD-flow-scripts at `$FLOW_HOME` (default /opt/orfs/flow), with its OpenROAD, Yosys and KLayout | the sequencer through the kit's stock flow, its timing and its gate-level run (`make flow`, the bench flow) |

The main job runs the whole DAC at tt on a short code sequence (LOADs of codes 8, 24 to 248),
prints its figures and writes `build/demo/out.png`:

```
make demo
```

The tests, the regeneration checks and the whole sign-off run with

```
make test
```

which calls `.ci/run`. It ends with signoff's verdict on each configuration in `signoff/`, after
a search of every sign-off run log for the kit resistor model's range warning
(`make check-warnings`). The fresh-clone run of commit 75024c5 on 8 cores, with an empty HOME,
took 90 minutes 38 s and 588 CPU minutes and ended in SIGNOFF OPEN for robrail.toml (the two
excursion rows listed open) and SIGNOFF PASS for array.toml. Its whole-macro benches took 16.5%
fewer solver points than in the run of commit 233a745 (74 minutes 50 s, 493 CPU minutes), but
the machine ran slower per point that evening. The run time is over the limits of
35 minutes on 8 cores and 180 CPU minutes, and is listed in `signoff/pending` with its attempts
(design review, section 5). `make flow` takes the sequencer
through the stock flow into `build/flow` and prints the flow bench's figures. One bench at one corner runs with
`make sim BENCH=step CORNER=ss_cold`; `make crossings` runs the block benches at the crossings
of the specification's ranges, outside CI.
