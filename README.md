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

The figures below come from one sign-off run of commit 06b384e, made by `.ci/run` in a clean clone with no shared folder beside it and an empty HOME (`signoff run signoff/megra.toml`, which ended `SIGNOFF OPEN`, failing only on the four rows of `signoff/pending`; `signoff/ota_core.toml` ended `SIGNOFF PASS`, with DRC, LVS, extraction and its loop row met). The OTA core (ota, cmfb, bias) is drawn, and every whole-stage bench simulates its extracted netlists (capacitance only, each device's fingers merged into one instance); the comparators, ladder, release cell and MDAC are still schematic. The view column gives the netlist of each row as signoff reports it: it writes "schematic" on every whole-stage row because of the schematic cells, while the run folders hold the extracted netlists of the three drawn cells; "configured" rows (ota_ac, startup) simulate the extracted core alone. The model and pipeline rows compare the stage model with the transistors of the same corner, and the pipeline rows are model figures. The table is printed by `make results` from that run's `spec/values.csv`.

| row | limit | unit | view | typ_1p20V_27C | slow_1p08V_85C | slow_1p08V_m40C | fast_1p32V_m40C |
|---|---|---|---|---|---|---|---|
| function_typical | ≤ 0 | conversions | schematic | 0 |  |  |  |
| function | ≤ 0 | conversions | schematic | 0 | 0 | 0 | 0 |
| residue_error | ≤ 2 | mV | schematic | 0.49 | 0.47 | 1.656 | 0.468 |
| overrange_codes | ≤ 0 | conversions | schematic | 0 | 0 | 0 | 0 |
| overrange_residue | ≤ 1.05 | Vref | schematic | 0.9999 | 0.9997 | 0.9996 | 0.9998 |
| ota_gain | ≥ 62 | dB | configured | 71.78 | 69.59 | 73.84 | 73.54 |
| ota_phase_margin | ≥ 55 | deg | configured | 64.63 | 67.47 | 66.83 | 61.34 |
| cm_phase_margin | ≥ 55 | deg | configured | 77.32 | 76.69 | 73.29 | 77.01 |
| supply_tone | ≤ 0.5 | mV | schematic | 0.1248 (worst of 5) |  |  |  |
| cm_settle | ≤ 200 | ns | schematic | 161.8 | 211.8 | 236.8 | 161.8 |
| startup | ≥ 95 and ≤ 105 | % | configured | 100 | 100 | 100 | 100 |
| noise | ≤ 250 | uV rms | schematic | 266.1 | 276.7 | 229.8 | 255 |
| power | ≤ 5 | mW | schematic | 4.061 |  |  |  |
| model_agreement | ≤ 0.5 | mV | schematic | 0.2345 | 0.2876 | 1.641 | 0.2026 |
| logic_bench | ≤ 0 | checks | configured | 0 |  |  |  |
| logic_reset | ≤ 0 | outputs | configured | 0 |  |  |  |
| flow_slack | ≥ 0 | ns | configured | -0.4996 |  |  |  |
| flow_violations | ≤ 0 | violations | configured | 0 |  |  |  |
| pipeline_dnl | ≤ 0.5 | LSB | schematic | 0.1875 | 0.25 | 0.1875 | 0.1875 |
| pipeline_sndr | ≥ 62 | dB | schematic | 72.67 | 72.57 | 72.89 | 72.76 |

The ota_phase_margin row is the loop at the row's feedback factor of 1/3. At the circuit's own feedback factor of 0.26 to 0.28 the same bench reads 147.6 to 246.6 MHz of crossing and 66.8 to 70.8 deg of margin (`doc/recorded.rst`, clean-clone sign-off of the present revision).

Two earlier clean-clone runs failed, and `doc/recorded.rst` gives both. The run of commit 2264d4e failed on two faults mended in commit 17e12e4 (the PHI1 bridge carried the wrong routed path, and the model's clip conversions did not clip) and on three supply_tone samples that passed the 30-minute time-out. The run of commit cb8f5b7, with the circuits and benches of the table, ended `SIGNOFF FAIL` because the five supply_tone samples and the model bench at slow_1p08V_m40C had not finished after 30 minutes, and the model bench at fast_1p32V_m40C gave no value either; commit 06b384e doubles every time-out (`patience = 2`) and changes nothing else. The earlier table, of commit 4ad2df1, came before the CMFB with a resistive CM sense, the four-clock fast start, the release tree that waits for the decode, the loop bench at 1/3 and the cm_settle bench with alternating full-scale inputs; the datasheet still gives some of its secondary figures and its plots, each marked with that run.

Four rows miss, and each stands in `signoff/pending` with its analysis. The noise estimate misses 250 uV at three corners (276.7 uV at slow_1p08V_85C, clean-clone run of commit 06b384e; there the sampled term alone is about 206 uV). The model misses the transistors by 1.64 mV at slow_1p08V_m40C (0.20 to 0.29 mV at the other three corners, clean-clone run of commit 06b384e), at the ±0.6 V inputs, where a full-scale step turns the OTA's cascodes off and leaves over 1 mV unsettled at the end of PHI2. The routed logic misses its 0.8 ns budget by 0.500 ns at the kit's slow library (1.08 V, 125 C). cm_settle misses 200 ns at both slow corners, 211.85 ns at slow_1p08V_85C and 236.85 ns at slow_1p08V_m40C (clean-clone run of commit 06b384e), and it fails at fast transistors, 1.32 V and 85 C, a crossing of the stated supply and temperature ranges where the row binds; `make crossings` does not run that corner, so no run of the project's gives a figure there. The datasheet, `doc/datasheet.rst`, gives the secondary figures of the run of commit 4ad2df1, power by supply, the plots, the crossing and mismatch runs and the planted faults.

The noise row is an estimate, because ngspice has no periodic noise analysis. It adds `.noise` of the amplify phase to the sampled term 2kT(Cs + Cf + Cp)/Cs^2, where the noise deck measures Cs, Cf and the summing-node capacitance Cp at its own corner with antiphase currents into both summing nodes. The leakage of the open top-plate switches is integrated only above 2 MHz, because PHI1 resets that node every 25 ns, while every other device, the OTA's 1/f noise included, counts from 1 kHz.

![Output code and residue against the input, ramp bench at typ_1p20V_27C](doc/ramp.png)

The plot shows the ramp bench of the run of commit 06b384e at typ_1p20V_27C (extracted OTA core, the other cells schematic): 32 conversions from -0.6 V to +0.6 V, all five codes, and the residue on 2Vin - D Vref.

### CPU time

Every deck prints the CPU time of its ngspice run, and every command bench its own and its children's, and `make ci-time` lists them from the last sign-off run. For the run of commit 06b384e:

| bench | run | CPU s |
|---|---|---|
| cm_settle | fast_1p32V_m40C | 460.8 |
| cm_settle | slow_1p08V_85C | 414.2 |
| cm_settle | slow_1p08V_m40C | 439.0 |
| cm_settle | typ_1p20V_27C | 411.9 |
| flow | typ_1p20V_27C | 189.5 |
| logic | typ_1p20V_27C | 0.3 |
| model | fast_1p32V_m40C | 1897.1 |
| model | slow_1p08V_85C | 1802.0 |
| model | slow_1p08V_m40C | 1931.4 |
| model | typ_1p20V_27C | 1887.6 |
| noise | fast_1p32V_m40C | 118.5 |
| noise | slow_1p08V_85C | 105.8 |
| noise | slow_1p08V_m40C | 126.6 |
| noise | typ_1p20V_27C | 121.9 |
| ota_ac | fast_1p32V_m40C | 126.7 |
| ota_ac | slow_1p08V_85C | 77.5 |
| ota_ac | slow_1p08V_m40C | 117.5 |
| ota_ac | typ_1p20V_27C | 92.2 |
| overrange | fast_1p32V_m40C | 831.5 |
| overrange | slow_1p08V_85C | 741.2 |
| overrange | slow_1p08V_m40C | 776.4 |
| overrange | typ_1p20V_27C | 720.0 |
| power | typ_1p20V_27C | 406.8 |
| ramp | fast_1p32V_m40C | 1014.4 |
| ramp | slow_1p08V_85C | 920.2 |
| ramp | slow_1p08V_m40C | 957.1 |
| ramp | typ_1p20V_27C | 900.5 |
| residue | fast_1p32V_m40C | 1094.7 |
| residue | slow_1p08V_85C | 936.6 |
| residue | slow_1p08V_m40C | 1038.5 |
| residue | typ_1p20V_27C | 1000.1 |
| startup | fast_1p32V_m40C | 77.6 |
| startup | slow_1p08V_85C | 82.3 |
| startup | slow_1p08V_m40C | 74.7 |
| startup | typ_1p20V_27C | 78.0 |
| supply_tone | typ_1p20V_27C_sample_1 | 2402.7 |
| supply_tone | typ_1p20V_27C_sample_2 | 2324.8 |
| supply_tone | typ_1p20V_27C_sample_3 | 2288.4 |
| supply_tone | typ_1p20V_27C_sample_4 | 2344.2 |
| supply_tone | typ_1p20V_27C_sample_5 | 2332.5 |

40 runs, 33664 s in all, at least 70.1 min on 8 cores

signoff runs eight benches at a time. The clean-clone `.ci/run` of commit 06b384e took 96 min 24 s of wall time on 8 cores and 33,664 CPU seconds of benches, against the 30 minutes and about 12,000 CPU seconds that CI aims at. On that machine each run took about twice the CPU seconds of the run of commit 4ad2df1 (16,536 CPU seconds of benches, 45 min 54 s), and the five supply_tone samples (2,288 to 2,403 CPU seconds each) and the model bench (1,802 to 1,931 a corner) make up more than half of it. `signoff/pending` (ci_time) keeps it open.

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
| layout/ | the Magic script that draws the OTA core (ota, cmfb, bias), the EXTBlock step, the latch-up reach check, the extraction configuration and the layout plot |
| spice/ | hand-written levels above them: sub-ADC, logic co-simulation, amplifier, stage top |
| rtl/ | decode and switch-control logic, the stage's real-number model and the pipeline model |
| flow/ | the OpenROAD flow of the logic: configuration, constraints and its script |
| mk/ | make targets of the logic, the pipeline model and the datasheet plots |
| benches/ | ngspice decks, their shared sources and load, and the scripts that turn records into figures |
| signoff/ | sign-off configurations of the stage (megra) and of the drawn OTA core (ota_core), the locked limits, the pending list |
| tests/ | tests of the measurement scripts and the logic, and the planted faults (tests/cases/faults) |
| tools/ | CPU-time log, the ramp plot, the results table and the finger merge of the extracted core |
| doc/ | datasheet, design review, design failures, runs recorded outside CI |
