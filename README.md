# MEGRA

MEGRA is a fully differential (1+1)-bit residue stage on IHP SG13G2, built as the second stage of a 12-bit 40 MS/s pipelined ADC. It samples a differential input anywhere in ±1.5 Vref (±0.6 V with Vref = 0.4 V), resolves it into one of five codes (D from −2 to 2) with four StrongARM comparators on an rppd ladder, and drives the residue 2Vin − D·Vref onto the next stage's 400 fF per side through a non-flip-around MDAC. The two outer comparators at ±0.75 Vref keep the residue inside ±Vref when a dithered first stage overranges, which is the point of the (1+1)-bit structure ("A new structure of substage in pipelined analog-to-digital converters", sections 2 and 3).

Everything runs from 1.08 to 1.32 V over −40 to 85 C, on sg13_lv devices, cap_cmim and rppd.

The comparators latch on PHI1D, 150 ps after the sample is frozen. The DAC then waits for all four of them to report a decision, or for a bound, whichever comes first. The bound comes from a fifth comparator of the same cell, fed about 23 mV of overdrive, so it tracks process, supply and temperature and sits just after the slowest ordinary decision. One register clocked by that release holds the corrected code for both the DAC selects and D[2:0], so a comparator balanced on its trip point can delay the DAC but never leave it open or disagree with the output code.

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

The figures below come from one sign-off run of this revision (`signoff run signoff/megra.toml`, which ended `SIGNOFF OPEN`), and every one of them is from the schematic: no layout is drawn yet. The table is printed by `make results` from that run's `spec/values.csv`. A blank cell is a row that has no bench yet, or one that the specification judges at the typical corner alone. Rows that are missed stand in `signoff/pending` with their reasons.

| row | limit | unit | typ_1p20V_27C | slow_1p08V_85C | slow_1p08V_m40C | fast_1p32V_m40C |
|---|---|---|---|---|---|---|
| function_typical | ≤ 0 | conversions | 0 |  |  |  |
| function | ≤ 0 | conversions | 0 | 0 | 0 | 0 |
| residue_error | ≤ 2 | mV | 0.315 | 0.402 | 0.229 | 0.279 |
| overrange_codes | ≤ 0 | conversions | 0 | 0 | 0 | 0 |
| overrange_residue | ≤ 1.05 | Vref | 0.9993 | 0.9994 | 1 | 0.9997 |
| ota_gain | ≥ 62 | dB | 77.96 | 74.98 | 80.77 | 80.8 |
| ota_phase_margin | ≥ 55 | deg | 65.4 | 68.43 | 67.12 | 62.24 |
| cm_phase_margin | ≥ 55 | deg | 67.31 | 64.42 | 61.38 | 67.97 |
| supply_tone | ≤ 0.5 | mV | 0.05671 (worst of 5) |  |  |  |
| cm_settle | ≤ 200 | ns | 224.4 | 261.9 | 399.4 | 261.9 |
| startup | ≥ 95 and ≤ 105 | % | 99.99 | 99.98 | 99.98 | 100 |
| noise | ≤ 250 | uV rms | 284.5 | 319.2 | 270.4 | 271.5 |
| power | ≤ 5 | mW | 3.507 |  |  |  |
| model_agreement | ≤ 0.5 | mV |  |  |  |  |
| logic_bench | ≤ 0 | checks |  |  |  |  |
| logic_reset | ≤ 0 | outputs |  |  |  |  |
| flow_slack | ≥ 0 | ns |  |  |  |  |
| flow_violations | ≤ 0 | violations |  |  |  |  |
| pipeline_dnl | ≤ 0.5 | LSB |  |  |  |  |
| pipeline_sndr | ≥ 62 | dB |  |  |  |  |

A few more figures of the same run, from the residue, ota_ac and power benches (schematic):

| figure | typ_1p20V_27C | slow_1p08V_85C | slow_1p08V_m40C | fast_1p32V_m40C |
|---|---|---|---|---|
| loop unity-gain frequency, beta x GBW (MHz) | 198 | 155 | 152 | 252 |
| amplify-phase noise, input-referred (uV rms) | 215 | 246 | 215 | 216 |
| sampled kT/C noise, input-referred (uV rms) | 186 | 204 | 164 | 164 |
| comparator decision at an input on a level (ns) | 0.61 | 1.05 | 0.94 | 0.37 |
| first DAC select after PHI2 rises (ns) | 0.92 | 1.45 | 1.33 | 0.64 |
| charge taken by one load in PHI2, largest (fC) | 178 | 201 | 162 | 158 |
| v(VREFP) - v(VREFN) at the end of PHI2 (mV) | 399.94 | 399.95 | 399.95 | 399.94 |

At typical the stage draws 3.12 mW from VDDA, 0.39 mW from VDDD and 3 uW from the reference pins. The noise row is an estimate from `.noise` of the amplify phase plus the sampled term 2kT(Cs + Cf + Cp)/Cs^2 with Cp = 70 fF, as ngspice has no periodic noise analysis.

![Output code and residue against the input, ramp bench at typ_1p20V_27C](doc/ramp.png)

The plot shows the ramp bench of the same run at typ_1p20V_27C (schematic): 32 conversions from -0.6 V to +0.6 V, all five codes, and the residue on 2Vin - D Vref.

### CPU time

Every deck prints the CPU time of its ngspice run, and `make ci-time` lists them from the last sign-off run. For the run above:

| bench | run | CPU s |
|---|---|---|
| cm_settle | fast_1p32V_m40C | 627.3 |
| cm_settle | slow_1p08V_85C | 419.5 |
| cm_settle | slow_1p08V_m40C | 488.3 |
| cm_settle | typ_1p20V_27C | 480.4 |
| noise | fast_1p32V_m40C | 3.2 |
| noise | slow_1p08V_85C | 3.2 |
| noise | slow_1p08V_m40C | 3.1 |
| noise | typ_1p20V_27C | 2.3 |
| ota_ac | fast_1p32V_m40C | 1.8 |
| ota_ac | slow_1p08V_85C | 2.8 |
| ota_ac | slow_1p08V_m40C | 2.5 |
| ota_ac | typ_1p20V_27C | 1.6 |
| overrange | fast_1p32V_m40C | 245.9 |
| overrange | slow_1p08V_85C | 210.6 |
| overrange | slow_1p08V_m40C | 224.6 |
| overrange | typ_1p20V_27C | 224.2 |
| power | typ_1p20V_27C | 302.0 |
| ramp | fast_1p32V_m40C | 319.4 |
| ramp | slow_1p08V_85C | 267.5 |
| ramp | slow_1p08V_m40C | 289.4 |
| ramp | typ_1p20V_27C | 309.9 |
| residue | fast_1p32V_m40C | 337.8 |
| residue | slow_1p08V_85C | 309.4 |
| residue | slow_1p08V_m40C | 320.9 |
| residue | typ_1p20V_27C | 326.3 |
| startup | fast_1p32V_m40C | 10.8 |
| startup | slow_1p08V_85C | 11.5 |
| startup | slow_1p08V_m40C | 10.4 |
| startup | typ_1p20V_27C | 10.3 |
| supply_tone | typ_1p20V_27C_sample_1 | 789.5 |
| supply_tone | typ_1p20V_27C_sample_2 | 800.9 |
| supply_tone | typ_1p20V_27C_sample_3 | 824.5 |
| supply_tone | typ_1p20V_27C_sample_4 | 840.1 |
| supply_tone | typ_1p20V_27C_sample_5 | 936.8 |

34 runs, 9959 s in all, at least 20.7 min on 8 cores

signoff runs eight decks at a time, so the sign-off takes about 27 minutes on 8 cores, set by the longest supply_tone sample and cm_settle runs.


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
| cells/ | xschem leaf cells: comparator, ladder, mdac, ota, cmfb, bias |
| spice/ | hand-written levels above them: sub-ADC, logic co-simulation, amplifier, stage top |
| rtl/ | decode and switch-control logic |
| benches/ | ngspice decks, their shared sources and load, and the scripts that turn records into figures |
| signoff/ | sign-off configuration, the locked limits, the pending list |
| tests/ | tests of the measurement scripts and the logic |
| tools/ | CPU-time log and the ramp plot |
| doc/ | design review, design failures, runs recorded outside CI |
