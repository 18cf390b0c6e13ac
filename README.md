# MEGRA

MEGRA is a fully differential (1+1)-bit residue stage on IHP SG13G2, built as the second stage of a 12-bit 40 MS/s pipelined ADC. It samples a differential input anywhere in ±1.5 Vref (±0.6 V with Vref = 0.4 V), resolves it into one of five codes (D from −2 to 2) with four StrongARM comparators on an rppd ladder, and drives the residue 2Vin − D·Vref onto the next stage's 400 fF per side through a non-flip-around MDAC. The two outer comparators at ±0.75 Vref keep the residue inside ±Vref when a dithered first stage overranges, which is the point of the (1+1)-bit structure ("A new structure of substage in pipelined analog-to-digital converters", sections 2 and 3).

Everything runs from 1.08 to 1.32 V over −40 to 85 C, on sg13_lv devices, cap_cmim and rppd.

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
                      │ Q[3:0], DONE[3:0]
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
| D[2:0] | out | 0 / VDDD | D + 2, registered when the last comparator decides |

RESULTS_PLACEHOLDER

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
| doc/ | design review and design failures |
