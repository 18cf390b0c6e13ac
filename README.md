# MEGRA

MEGRA is a fully differential (1+1)-bit residue stage on IHP SG13G2, built as the second stage of a 12-bit 40 MS/s pipelined ADC. It samples a differential input anywhere in ±1.5 Vref (±0.6 V with Vref = 0.4 V), resolves it into one of five codes (D from −2 to 2) with four StrongARM comparators on an rppd ladder, and drives the residue 2Vin − D·Vref onto the next stage's 400 fF per side through a non-flip-around MDAC. The two outer comparators at ±0.75 Vref keep the residue inside ±Vref when a dithered first stage overranges, which is the point of the (1+1)-bit structure ("A new structure of substage in pipelined analog-to-digital converters", sections 2 and 3).

Everything runs from 1.08 to 1.32 V over −40 to 85 C, on sg13_lv devices, cap_cmim and rppd.

The comparators latch on PHI1D, 150 ps after the sample is frozen. The DAC then waits for all four of them to report a decision, or for a bound, whichever comes first. The bound comes from a fifth comparator of the same cell, fed about 23 mV of overdrive, so it tracks process, supply and temperature and sits just after the slowest ordinary decision. The code is bubble-corrected and decoded ahead of one register, which captures the six DAC selects and D[2:0] on that release. PHI1 clears the selects, so a select can only rise to the code of this conversion, and a comparator balanced on its trip point can delay the DAC but never leave it open.

## Block diagram

```
                 VREFP VREFN VCM                              PHI1 PHI2 EN
                      │                                             │
 VINP ──┬──────────── MDAC: Cs 2 x 200 fF, Cf 200 fF ──┬──────────── VOUTP
 VINN ──┤             switches, PHI2-gated drivers     │  ┌──────┐   VOUTN
        │             PHI1D delay ──┐                  └──│ OTA  │── CMFB (SC)
        │                           │                     └──────┘
        │                           ▼                        ▲ bias, VCMI
        └── 4 x StrongARM + SR latch ── rppd ladder      bias ◄── EN
            bound replica, release ──┐
                      │ Q[3:0]       │ REL, ARM
              logic (SystemVerilog, d_cosim) ──► 6 DAC selects, D[2:0], FAST
```

| port | direction | level | purpose |
|---|---|---|---|
| VDDA | supply | 1.08 to 1.32 V | OTA, CMFB, bias |
| VDDD | supply | 1.08 to 1.32 V | comparators, latches, switch drivers, logic |
| VSS | ground | 0 | one ground, tied to the substrate |
| VINP, VINN | in | VCM ± 0.3 V | stage input, ±0.6 V differential |
| VOUTP, VOUTN | out | VCM ± 0.21 V | residue |
| VREFP, VREFN | in | 0.8 V, 0.4 V | reference, Vref = 0.4 V differential |
| VCM | in | 0.6 V | input and output common mode, DAC zero level |
| PHI1, PHI2 | in | 0 / VDDD | 40 MHz non-overlapping clocks |
| EN | in | 0 / VDDD | high to operate |
| D[2:0] | out | 0 / VDDD | D + 2, registered on the release, with the DAC selects |

## Results

The figures below come from one sign-off run of commit aad4f5a, made by `.ci/run` in a clean clone with nothing beside it (`signoff run signoff/megra.toml`, which ended `SIGNOFF OPEN`; `signoff/ota_core.toml` ended `SIGNOFF PASS`). The OTA core (ota, cmfb, bias) is drawn, and every whole-stage bench simulates its extracted netlists (capacitance only, each device's fingers merged into one instance); the comparators, ladder, release cell and MDAC are still schematic. The view column gives the netlist of each row as signoff reports it. For this configuration signoff writes "schematic" on every whole-stage row, though its run folders hold the extracted netlists of the three drawn cells (`netlists/ota.spice`, `cmfb.spice`, `bias.spice`); "configured" rows (ota_ac, startup) also simulate the extracted core. The table is printed by `make results` from that run's `spec/values.csv`. Rows that are missed stand in `signoff/pending` with their reasons.

| row | limit | unit | view | typ_1p20V_27C | slow_1p08V_85C | slow_1p08V_m40C | fast_1p32V_m40C |
|---|---|---|---|---|---|---|---|
| function_typical | ≤ 0 | conversions | schematic | 0 |  |  |  |
| function | ≤ 0 | conversions | schematic | 0 | 0 | 0 | 0 |
| residue_error | ≤ 2 | mV | schematic | 0.517 | 0.61 | 1.02 | 0.466 |
| overrange_codes | ≤ 0 | conversions | schematic | 0 | 0 | 0 | 0 |
| overrange_residue | ≤ 1.05 | Vref | schematic | 0.9999 | 0.9995 | 0.9995 | 0.9994 |
| ota_gain | ≥ 62 | dB | configured | 72.15 | 69.95 | 74.23 | 73.91 |
| ota_phase_margin | ≥ 55 | deg | configured | 68.65 | 71.3 | 70.8 | 65.75 |
| cm_phase_margin | ≥ 55 | deg | configured | 73.71 | 69.89 | 65.62 | 75.08 |
| supply_tone | ≤ 0.5 | mV | schematic | 0.1056 (worst of 5) |  |  |  |
| cm_settle | ≤ 200 | ns | schematic | 124.4 | 186.8 | 174.4 | 124.4 |
| startup | ≥ 95 and ≤ 105 | % | configured | 100 | 100 | 100 | 100 |
| noise | ≤ 250 | uV rms | schematic | 263.5 | 274.4 | 228.8 | 252.4 |
| power | ≤ 5 | mW | schematic | 4.054 |  |  |  |
| model_agreement | ≤ 0.5 | mV |  |  |  |  |  |
| logic_bench | ≤ 0 | checks |  |  |  |  |  |
| logic_reset | ≤ 0 | outputs |  |  |  |  |  |
| flow_slack | ≥ 0 | ns |  |  |  |  |  |
| flow_violations | ≤ 0 | violations |  |  |  |  |  |
| pipeline_dnl | ≤ 0.5 | LSB |  |  |  |  |  |
| pipeline_sndr | ≥ 62 | dB |  |  |  |  |  |

Every transistor row is met at every corner except noise, which misses 250 uV at typ_1p20V_27C, slow_1p08V_85C and fast_1p32V_m40C. At slow_1p08V_85C the sampled term alone is about 206 uV, and three recorded attempts on the OTA and the MDAC's amplify-phase switches left the amplify phase at about 172 uV against the 142 uV it would need (`doc/recorded.rst`, noise attempts). The sinks of the OTA's first stage were then widened from 0.23 to 0.35 of the tail's current, so that a full-scale step no longer cuts a folding cascode off at slow_1p08V_m40C; that took the residue error there from 2.74 to 1.02 mV and added about 6 uV of noise (`doc/recorded.rst`, drawn OTA core). The noise row stays in `signoff/pending` with its best figures. The model, logic and flow rows are not built yet.

More figures from the same run (extracted core), printed by the benches:

| figure | typ_1p20V_27C | slow_1p08V_85C | slow_1p08V_m40C | fast_1p32V_m40C |
|---|---|---|---|---|
| loop unity-gain frequency at the measured feedback factor (MHz) | 189 | 150 | 146 | 240 |
| CM loop unity-gain frequency (MHz) | 62 | 45 | 45 | 81 |
| amplify-phase noise, input-referred (uV rms) | 172 | 182 | 158 | 168 |
| sampled noise, input-referred (uV rms) | 200 | 206 | 166 | 188 |
| Cs / Cf / Cp per side, measured (fF) | 400 / 200 / 168 | 439 / 220 / 165 | 439 / 220 / 166 | 360 / 180 / 175 |
| feedback factor in PHI2, measured | 0.262 | 0.268 | 0.268 | 0.253 |
| settled output CM error, end of PHI1 / PHI2 (mV) | 8.4 / 11.2 | 5.6 / 21.2 | -2.4 / 3.8 | 10.8 / -1.3 |
| output CM drift over the residue run (mV) | 19.9 | 35.3 | 32.1 | 17.6 |
| comparator decision at an input on a level (ns) | 0.45 | 0.78 | 0.87 | 0.29 |
| first DAC select after PHI2 rises (ns) | 0.93 | 1.43 | 1.53 | 0.67 |
| charge taken by one load in PHI2, largest (fC) | 184 | 206 | 183 | 162 |
| v(VREFP) - v(VREFN) at the end of PHI2 (mV) | 399.94 | 399.95 | 399.95 | 399.94 |

At typical the stage draws 3.54 mW from VDDA, 0.51 mW from VDDD and 2 uW from the reference pins.

The noise row is an estimate, because ngspice has no periodic noise analysis. It adds `.noise` of the amplify phase to the sampled term 2kT(Cs + Cf + Cp)/Cs^2, where the noise deck measures Cs, Cf and the summing-node capacitance Cp at its own corner with antiphase currents into both summing nodes. The leakage of the open top-plate switches is integrated only above 2 MHz, because PHI1 resets that node every 25 ns, while every other device, the OTA's 1/f noise included, counts from 1 kHz. The bench loads the outputs with a plain 400 fF per side, so OTA noise above the next stage's sampling bandwidth is counted too.

![Output code and residue against the input, ramp bench at typ_1p20V_27C](doc/ramp.png)

The plot shows the ramp bench of the same run at typ_1p20V_27C (extracted OTA core, the other cells schematic): 32 conversions from -0.6 V to +0.6 V, all five codes, and the residue on 2Vin - D Vref.

### CPU time

Every deck prints the CPU time of its ngspice run, and `make ci-time` lists them from the last sign-off run. For the run above:

| bench | run | CPU s |
|---|---|---|
| cm_settle | fast_1p32V_m40C | 134.0 |
| cm_settle | slow_1p08V_85C | 120.1 |
| cm_settle | slow_1p08V_m40C | 134.5 |
| cm_settle | typ_1p20V_27C | 131.7 |
| noise | fast_1p32V_m40C | 45.1 |
| noise | slow_1p08V_85C | 40.4 |
| noise | slow_1p08V_m40C | 53.1 |
| noise | typ_1p20V_27C | 48.6 |
| ota_ac | fast_1p32V_m40C | 22.6 |
| ota_ac | slow_1p08V_85C | 18.0 |
| ota_ac | slow_1p08V_m40C | 24.1 |
| ota_ac | typ_1p20V_27C | 18.8 |
| overrange | fast_1p32V_m40C | 316.4 |
| overrange | slow_1p08V_85C | 262.2 |
| overrange | slow_1p08V_m40C | 288.7 |
| overrange | typ_1p20V_27C | 271.8 |
| power | typ_1p20V_27C | 170.7 |
| ramp | fast_1p32V_m40C | 375.3 |
| ramp | slow_1p08V_85C | 340.3 |
| ramp | slow_1p08V_m40C | 367.8 |
| ramp | typ_1p20V_27C | 351.8 |
| residue | fast_1p32V_m40C | 400.1 |
| residue | slow_1p08V_85C | 356.5 |
| residue | slow_1p08V_m40C | 398.7 |
| residue | typ_1p20V_27C | 382.2 |
| startup | fast_1p32V_m40C | 20.8 |
| startup | slow_1p08V_85C | 21.4 |
| startup | slow_1p08V_m40C | 20.0 |
| startup | typ_1p20V_27C | 19.5 |
| supply_tone | typ_1p20V_27C_sample_1 | 871.2 |
| supply_tone | typ_1p20V_27C_sample_2 | 877.8 |
| supply_tone | typ_1p20V_27C_sample_3 | 870.7 |
| supply_tone | typ_1p20V_27C_sample_4 | 865.3 |
| supply_tone | typ_1p20V_27C_sample_5 | 868.0 |

34 runs, 9508 s in all, at least 19.8 min on 8 cores

signoff runs eight decks at a time, and the five supply_tone samples are the longest runs. The clean-clone `.ci/run` took 25 min 56 s of wall time on 8 cores, 1486 s of it in the spec check of `signoff/megra.toml`.

### Recorded runs

These runs stay outside CI, and `doc/recorded.rst` keeps their figures, misses included.

| command | what it runs |
|---|---|
| `make comparator-cm` | one comparator with the ladder and the bound replica at slow_1p08V_m40C: trip point, decision time, bound, memory, R3 common-mode shift |
| `make mdac-sample` | the MDAC alone at every corner: sampling time constant, PHI1D delay, DAC settling |
| `make trip` | the whole stage at both slow corners, with the input bisected onto the +0.3 V comparator's trip point after -0.6 V conversions |
| `make overrange-trip` | the same bisection with every decision level moved by +60 mV and by -60 mV, so that the bound makes the release |
| `make stretched` | the residue bench at slow_1p08V_85C with PHI2 10 ns longer, which separates settling from static error |
| `make -k -j4 crossings` | each block's shortest bench and the residue bench, with the drawn core extracted, at fast_1p08V_85C, slow_1p08V_85C_bcs and fast_1p32V_m40C_wcs |
| `make mismatch` | 30 mismatch samples of the residue bench at typical: every device, capacitors alone and MOS alone |
| `make layout-png` | `doc/ota_core.png`, the drawn OTA core from its GDS |
| `make -j2 pipeline PARAMS=FILE` | the 12-bit pipeline model with long records, with MEGRA's parameters from a model run's `params.txt`, once as a (1+1) stage and once with its outer comparators out |
| `make flow` | the logic through the kit's OpenROAD flow at its slow and fast libraries, into `build/flow` |
| `make logic` | the logic's self-checking bench and reset test, into `build/logic/bench` |
| `make datasheet-plots` | the datasheet's plots from a sign-off run (`RUN`, default `build/signoff/megra`) |

## Getting started

The tools come with the machine: xschem, ngspice 45 with d_cosim, Icarus Verilog, and `signoff`, with the IHP SG13G2 PDK under `$PDK_ROOT`. Two commands set up and run everything on a fresh machine:

```
make ramp        # netlists, logic, and the stage's ramp bench at typical
make test        # measurement-script and logic tests
```

`make signoff` runs the whole sign-off, and `.ci/run` is what CI runs.

## Sign-off

The project needs `signoff` (read `signoff help`), which runs every bench at every corner and holds each figure to the specification. Only a last line of `SIGNOFF PASS` is signed off. While `signoff/pending` lists open items the run ends `SIGNOFF OPEN`, and that list is the one place where what is unmet stands.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | xschem leaf cells (comparator, ladder, release, mdac, ota, cmfb, bias), with a symbol for each and one for the stage (megra.sym) |
| layout/ | the Magic script that draws the OTA core (ota, cmfb, bias), the EXTBlock step, the extraction configuration and the layout plot |
| spice/ | hand-written levels above them: sub-ADC, logic co-simulation, amplifier, stage top |
| rtl/ | decode and switch-control logic, the stage's real-number model and the pipeline model |
| flow/ | the OpenROAD flow of the logic: configuration, constraints and its script |
| mk/ | make targets of the logic, the pipeline model and the datasheet plots |
| benches/ | ngspice decks, their shared sources and load, and the scripts that turn records into figures |
| signoff/ | sign-off configurations of the stage (megra) and of the drawn OTA core (ota_core), the locked limits, the pending list |
| tests/ | tests of the measurement scripts and the logic, and the planted faults (tests/cases/faults) |
| tools/ | CPU-time log, the ramp plot, the results table and the finger merge of the extracted core |
| doc/ | datasheet, design review, design failures, runs recorded outside CI |
