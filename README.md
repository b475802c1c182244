# robrail

robrail is an 8-bit split-array charge-scaling DAC macro for the IHP SG13G2 process, built on
its thick-oxide devices (sg13_hv_nmos, sg13_hv_pmos) for 3.0 to 3.6 V and -40 to 125 C. A 4+4
array of cap_cmim sets its top plate T to code/256 of VREF (VREF equals VDD, so one LSB is
VDD/256), and two two-stage Miller followers with class-AB outputs buffer T into a 5 pF load.
The PMOS-input follower (ampp) drives the low part of the range and the NMOS-input follower
(ampn) the high part. A Schmitt trigger on OUT and an SR latch hand the output over between
them, with the hysteresis held in the latch, so the offset step between the followers lands on
one code going up and another going down. A sequencer in SystemVerilog for the kit's 1.2 V
standard cells runs updates, sleep and wake, and the production test mode.

## 1 Block diagram

The macro contains the blocks below. Each leaf is one hand-written SPICE file in `cells/`. The
top level is the xschem schematic `xschem/robrail.sch`, from which `make netlist` writes
`netlist/robrail.spice`.

```
 D[7:0] LOAD EN RSTN        +-------------+  B[7:0] RST  +--------+  T   +--> ampn --+
 TM TCK TDIR TSEL[1:0] ---->|  sequencer  |--[lshift]--->| array  |------+          +--> OUT (5 pF)
 CLK (50 MHz)               | 1.2 V cells |              +--------+      +--> ampp --+    |
                            +-------------+--[lshift]--> TRK FN FP PD       ENN^  ^ENP     |
                        vddlok -> every lshift to its power-down value   +--------+----+   |
                        bias <-- PD                                      | select |<---- schmitt
                                                                         +--------+  VH/VL by selection
```

| Cell | Contents |
|---|---|
| array | 4+4 cap_cmim array, C_u = 500 fF, C_term = 96 fF, C_a = 507 fF; transmission-gate bottom-plate drivers to VREF or VSS; 6u/1u reset switches on T and X |
| ampn, ampp | long-L input pair (20 uA tail), degenerated weak-inversion mirror, floating class-AB output stage, one Miller capacitor with nulling resistor; output stage parked at its replica voltages while not selected |
| schmitt | comparator on OUT, thresholds 0.44 VDD (VL) and 0.53 VDD (VH) from an rhigh divider chosen by the selection, current-starved from the bias |
| select | SR latch moved by the trigger only while TRK is high, one change an update, FN/FP forcing, break-before-make enables, 1 kOhm OUT clamp in power-down |
| bias | constant-gm mirror on rppd with a start-up kick, gates for 2 uA units (VBN, VBP), clamped in power-down |
| lshift | 1.2 V to 3.3 V cross-coupled shifter fed by a kit sg13g2_inv_1, forced to Y low, YB high while VDDL is missing |
| vddlok | VDDL detector in the 3.3 V domain, trip about 0.7 V |

## 2 Ports

Every 1.2 V input is asynchronous to CLK.

| Port | Dir | Domain | Function |
|---|---|---|---|
| VDD, VSS | supply | 3.3 V | analog supply and ground |
| VDDL | supply | 1.2 V | sequencer and shifter inputs, 1.08 to 1.32 V, may rise after VDD |
| VREF | input | 3.3 V | top reference of the array, tied to VDD |
| OUT | output | 3.3 V | buffered output, 5 pF; clamped to VSS in power-down |
| CLK | input | 1.2 V | 50 MHz; may stop while EN is low or the code is idle |
| RSTN | input | 1.2 V | asynchronous reset of the sequencer, active low |
| EN | input | 1.2 V | high for operation; any low pulse powers down until a wake update |
| D[7:0], LOAD | input | 1.2 V | D captured on LOAD's rising edge; the update starts within 3 CLK cycles |
| TM, TCK, TDIR | input | 1.2 V | test mode: TCK with TM low presets the step counter from D; with TM high it steps toward TDIR (saturating) and starts an update |
| TSEL[1:0] | input | 1.2 V | in test mode 00 automatic, 01 ampp alone, 10 ampn alone; applied at the next reset |

An update clears TRK, resets T and X for two CLK cycles with every bottom plate at VSS, idles one
cycle, applies the code and raises TRK ten cycles later for ten cycles. A wake holds the reset
for three cycles after PD falls and raises TRK 25 cycles after PD falls, so the trigger is
biased before the latch listens.

## 3 Results

The figures below come from the schematic: every leaf at transistor level with estimated wire
loads, the sequencer RTL under d_cosim, from `signoff run signoff/robrail.toml` on these
circuits (corners tt 3.3 V 25 C, ss_cold 3.0 V -40 C, ff_hot 3.6 V 125 C). Nothing is extracted
yet and the Python model is not built, so no figure comes from either. Rows that are not met
stand in `signoff/pending` with their reason. The table is from the
fresh-clone `bash .ci/run` of commit b2731cf on 8 cores (SIGNOFF OPEN: 29 of 37 items passed, the
other 8 are on the pending list).

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| carry_dnl (LSB) | +-0.5 | -0.118 | -0.119 | -0.158 | carry |
| handover_dnl (LSB) | +-1 | 0.023 | -0.027 | 0.062 | handover |
| handover_monotonic (steps) | 0 | 0 | 0 | 0 | handover |
| offset_difference (LSB, 3 sigma of 50) | +-0.75 | 0.350 | | | offset |
| window_low / window_high (mV) | >= 0 | | 736 / 727 | | window |
| wake_time (us) | 1 | 0.222 | 0.267 | 0.209 | wake |
| step_rise / step_fall (us) | 1 | 0.374 / 0.343 | 0.399 / 0.374 | 0.378 / 0.319 | step |
| phase_margin_n / _p (deg) | >= 55 | 63.3 / 69.5 | 63.3 / 73.4 | 57.1 / 62.0 | loop |
| bias_startup | >= 0.9 | 1.00 | 1.00 | 1.00 | startup |
| hold_droop (LSB) | 0.5 | | | 0.032 | droop |
| active_current (uA) | 250 | 126.5 | | | supply |
| sleep_current (uA) | 2 | | | 0.16 | supply |
| major_inl (LSB) | +-1 | 0.591 | 0.588 | 0.765 | major |
| sweep_up_dnl (LSB, every step 0 to 255) | +-1 | -0.794 | | | sweep_up |
| sweep_down_dnl (LSB, every step 255 to 0) | +-1 | -0.783 | | | sweep_down |
| model_agreement, array_dnl_mismatch | | not built | | | |
| logic_bench, logic_reset, flow_* | | not built (the Icarus testbench passes 299 checks) | | | |

The project adds rows of its own for cases from the second review of the plan.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| wake_low_high, wake_high (us, codes 16 and 240) | 1 | 0.174 / 0.603 | 0.182 / 0.585 | 0.166 / 0.554 | wake |
| wake_vs_load (LSB, code 16) | +-0.25 | 0.185 | 0.164 | 0.166 | wake |
| hold_latch_changes | 0 | | | 0 | droop |
| midscale_error (LSB, code 128 against 128/256 VDD) | +-0.5 | -2.56 | -2.20 | -3.22 | wake |
| fullscale_error (LSB, code 255) | +-1 | -5.62 | -5.11 | -6.51 | top |
| top_dnl (LSB, codes 248 to 255) | +-0.5 | -0.230 | -0.227 | -0.182 | top |
| offset_difference_vl / _vh (LSB, 3 sigma of 50) | +-0.75 | 0.348 / 0.352 | | | offset |
| powerup_pd, powerup_pd_b / powerup_enables, powerup_enables_b (V) | >= 2.7 / 0.3 | 3.30 / 0.00 both ways | | | powerup, powerup_b |

The plot shows OUT at tt for LOADs of codes 8, 24 to 248 (schematic, `make demo`). Each
update first resets T to VSS, so OUT dips by up to 1.9 V before it settles on the new code; the
dip is larger than the plan's 0.4 V and is listed as open.

![OUT at tt](doc/out_tt.png)

The sweeps step every code through the test mode at 0.7 us a code (the figures below are from
runs at 1 us a code), at tt only, as their rows say. The CPU of each bench is in "Run time of
the whole-macro benches".
Each runs as five parts of about 52 codes, one ngspice process a part, started together by
`benches/sweep.py`; neighbouring parts share a code, and each part after the first starts two
codes early and drops them, because a conversion from power-on reads about 0.3 LSB off the same
code reached from its neighbour. The shared codes agree within 0.03 LSB. The worst step of both
sweeps is the one between codes 0 and 1: OUT cannot go below about 4 mV at code 0, while the
followers' offset puts code 1 about 0.45 LSB low. The handover steps are -0.007 LSB at code 139
going up and -0.009 LSB at code 115 going down.

The gain error is the main open item. Both followers' inputs take about 160 fF from T (charge
bench: 550 fC over the range at tt, 99 fC of it not linear, 0.96 LSB on the 8 pF array), so
code 255 lands 5 to 6.5 LSB low. The bend bounds major_inl at 0.77 LSB.

## 4 Use

The tools below are needed; a fresh machine of this project's kind has all of them but the
Python packages, which `.ci/run` installs.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command: runs every bench at every corner and judges each row of `signoff/robrail.limits.toml`. Only its verdict SIGNOFF PASS means signed off. |
| ngspice 45 with d_cosim, Icarus Verilog 13 | whole-macro benches, sequencer RTL |
| xschem | top-level netlist from the schematic |
| Python 3 with numpy, pytest, matplotlib | measurement code, stimulus generator, tests, plot |

The main job runs the whole DAC at tt on a short code sequence (LOADs of codes 8, 24 to 248),
prints its figures and writes `build/demo/out.png`:

```
make demo
```

The tests, the regeneration checks and the whole sign-off run with

```
make test
```

which calls `.ci/run`. On 8 cores the fresh-clone run of commit b2731cf took 56 minutes (3385 s,
with an empty HOME), over the plan's 30 minutes (listed as open in `signoff/pending`). One bench at one corner runs with
`make sim BENCH=step CORNER=ss_cold`.
