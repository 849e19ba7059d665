# AreaCoreOscillator

AreaCoreOscillator is a 6 GHz resonator-stabilised reference oscillator macro on IHP SG13G2, for the
local-oscillator path of a C-band transceiver. It is a series-feedback bipolar dielectric-resonator
oscillator: eight npn13G2 emitters with a cap_cmim from base to emitter and another, with a two-bit switched
bank, from emitter to the core's own ground present a negative resistance at the base, and an off-chip
resonator (unloaded Q 1000, loaded Q near 500) on a 50 ohm line fixes the frequency. A beta-helper mirror
biases the core and the buffer from a 100 uA reference current, a capacitor-less LDO makes the core's 2.0 V
collector rail from the 3.3 V rail that the modem's logic shares, and a cascode buffer drives 50 ohm. The
datasheet is doc/datasheet.md.

The core, the bias block and the buffer are drawn (layout/), each with its own sign-off configuration. Every
whole-macro bench runs on the extracted core and buffer; the bias block enters them as its schematic
(signoff/pending, layout_aco_bias), and the LDO stays a schematic. The Python model (aco/model.py) gives
the spur, the phase-noise estimate and its agreement with the transistors.

## Blocks

| block | ports | source | drawn |
|---|---|---|---|
| aco_top | VDD VSS VSSC EN IREF RES OUT T0 T1 | spice/aco_top.spice | |
| aco_core | B C VCC VB VSSC T0 T1 | xschem/aco_core.sch | layout/aco_core.py, signoff/aco_core.toml |
| aco_bias | VDD VSS EN IREF VB VBUF VCAS VREF IBL VBS | xschem/aco_bias.sch | layout/aco_bias.py, signoff/aco_bias.toml |
| aco_ldo | VDD VSS EN VREF IBL VCC VS | xschem/aco_ldo.sch | |
| aco_buf | VDD VSS IN VBUF VCAS OUT | xschem/aco_buf.sch | layout/aco_buf.py, signoff/aco_buf.toml |

Beside the architecture's ports: T0 and T1 set the core's two-bit reactance trim (a test step; each
whole-macro bench searches the four codes at its corner and takes the largest start gain, aco/trim.py);
aco_ldo's VS reads the rail at the core and lets ldo_loop break the loop (aco_top ties VS to VCC); aco_bias's
VBS feeds the mirror's bases, which bias_loop breaks from VB (aco_top ties VBS to VB). The board values
(two 0.6 nH base wires, a 1.45 nH printed series line, th1 of 135 degrees) are in benches/wires.inc.

## Results

Figures from the sign-off run that `.ci/run` made on a clean clone on 2026-12-23 (verdict SIGNOFF OPEN for
aco, SIGNOFF PASS for aco_core), the whole macro with the extracted core. Corners: tt (3.3 V, 27 C), slow_cold (ss, 2.7 V, -40 C), slow_hot (ss,
2.7 V, 85 C), fast_cold (ff, 3.6 V, -40 C). Unmet rows are in signoff/pending with their analysis.

| figure (row) | limit | tt | slow_cold | slow_hot | fast_cold | bench |
|---|---|---|---|---|---|---|
| oscillates from power-up (function_tt, function) | 1 | 0: starts, 2018 ppm low (unmet) | 0: 2454 ppm low (unmet) | 0: 2526 ppm low (unmet) | 0: 1631 ppm low (unmet) | startup |
| start-up, within 1 dB of final from EN (startup) | 200 ns | 268 (unmet) | 244 (unmet) | 270 (unmet) | 271 (unmet) | startup |
| settled output in the start-up run | | -1.9 dBm | -4.8 dBm | -3.4 dBm | -2.6 dBm | startup |
| VCC and core VCE peaks from EN | | 1.96, 1.45 V | 1.70, 1.39 V | 2.05, 1.50 V | 1.87, 1.38 V | startup |
| frequency error (frequency) | 1000 ppm | 2023 (unmet) | 2483 (unmet) | 2574 (unmet) | 1636 (unmet) | osc |
| signed offset | | -2023 ppm | -2483 ppm | -2574 ppm | -1636 ppm | osc |
| output power (output_power) | -8 dBm | -1.9 | -4.7 | -4.0 | -2.6 | osc |
| supply pushing (supply_pushing) | 1 MHz/V | 0.90 | 0.61 | 0.71 | 1.09 (unmet) | pushing |
| supply power (supply_power) | 63 mW | 58.2 | | | | osc |
| second harmonic (stretch) | -25 dBc | -13.1 | -16.8 | -19.7 | -9.5 | osc |
| highest mean VCE (vce) | 1.6 V | 0.98 | 1.01 | 1.07 | 0.95 | osc |
| core VCE peak / minimum | | 1.46 / 0.42 V | 1.35 / 0.61 V | 1.49 / 0.59 V | 1.25 / 0.37 V | osc |
| core current, VCC | | 8.11 mA, 1.80 V | 5.60 mA, 1.63 V | 7.75 mA, 1.92 V | 7.62 mA, 1.59 V | osc |
| IREF pin | | 1.04 V | 1.11 V | 1.10 V | 0.99 V | osc |
| start gain G_eff (core_start_gain) | 2 | 2.64 | 2.47 | 2.15 | 2.09 | core_port |
| trim code; Z_dev at 6 GHz | | 1; -46.0-17.7j | 0; -40.3-9.0j | 0; -39.4-7.8j | 3; -51.3-23.5j ohm | core_port |
| R_dev where X_dev crosses zero (core_stability_bound) | -42 ohm | -39.3 | -37.2 | -36.8 | -41.0 | core_port |
| output with no resonator (no_resonator_quiet) | -40 dBm | -50.0 | -54.3 | -53.7 | -48.7 | no_resonator |
| core current there (no_resonator_core_on) | 4 mA | 7.75 | 5.45 | 7.94 | 6.83 | no_resonator |
| LDO phase margin (ldo_phase_margin) | 45 deg | 82.8 | 84.8 | 82.5 | 80.1 | ldo_loop |
| LDO rejection at 1 MHz | | -18.3 dB | -10.3 dB | -5.9 dB | -18.9 dB | ldo_loop |
| bias loop phase margin (bias_phase_margin) | 45 deg | 116.4 | 126.9 | 103.2 | 120.3 | bias_loop |
| core current mismatch, sigma/mean (bias_mismatch) | 0.02 | 0.0108 | | | | bias_mm, 30 samples |

The model rows (supply spur, phase noise, model agreement) have no bench yet. The crossings of the ranges
(ff 85 C 2.7 V, ss with bcs passives, ff with wcs passives) are in doc/crossings.md.

![start-up at tt and slow_hot](doc/startup_tt.png)

doc/plot_startup.py draws the plot from the start-up runs of the table at tt and slow_hot, and from the
slow_hot run with the kick restored in a copy (not in the design); VCC is read against the board ground, so
it carries the ground wires' 6 GHz bounce. Growth leaves the noise floor only about 120 ns after EN.

## Commands

Simulate the macro at typical and print its figures (start-up and the settled output):

    make typical

Run the tests and the whole sign-off, as CI does:

    make check

`make check` runs pytest, builds the netlists from the schematics with xschem and the three layouts with
KLayout, and runs `signoff run` on signoff/aco_core.toml, aco_bias.toml and aco_buf.toml (each drawn block:
DRC, LVS, extraction and its own row; the core's planted layout fault) and on signoff/aco.toml (the whole
macro, the model and the planted LDO fault); CI (`.ci/run`) installs what these use and calls `make check`.
`make crossings` runs each block's shortest bench at the three crossing corners, outside CI. `signoff` is a
tool this project needs and does not contain (it is installed on the machine, `signoff help`); only its last
line SIGNOFF PASS is a sign-off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, with its reason.

The project uses numpy, scipy and pytest from PyPI, and ngspice, xschem, KLayout and the IHP SG13G2 kit
under PDK_ROOT as installed on the machine.

## Files

| path | what |
|---|---|
| xschem/ | the four blocks, their symbols and the two MOS symbols that carry junction areas |
| layout/ | one KLayout script for each drawn block and kit.py, their drawing primitives; `make gds` writes build/gds/ |
| spice/aco_top.spice | the macro: blocks and pad loads |
| benches/ | ngspice decks; board.inc is the board (supply, reference, EN driver, trim straps, wires, resonator, load, noise), wires.inc the wires and application values, core_cell.inc the core and buffer on held rails for the model; crossings.toml the crossing corners |
| aco/measure.py, aco/post.py | frequency, harmonics, start-up, pushing and worst-case picks; each bench's figures |
| aco/trim.py | the trim search that each whole-macro bench runs, then its deck at the code picked |
| aco/settle.py | an operating point from a pseudo-transient pass, then Newton from its node voltages (ldo_loop, the model's rails) |
| aco/model.py | the describing-function model and the model bench |
| tests/ | pytest on the measurements, the trim pick, the settling pass and the model; tests/faults/ the planted faults |
| signoff/ | aco.toml (whole macro), one configuration for each drawn block, the locked limits copy and the pending list |
| doc/ | datasheet, design review table (design_review.rst), design failures, crossings, the plots with their generators |
