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

Figures from the sign-off run of `.ci/run` on a clean clone of commit d8469e2 on 2026-12-24 (HOME empty,
PATH=/usr/local/bin:/usr/bin:/bin; it ended SIGNOFF FAIL on the planted bias fault alone, which now runs with
`--release`): the whole macro with the extracted core and buffer and the bias and LDO
schematics. Corners: tt (3.3 V, 27 C), slow_cold (ss, 2.7 V, -40 C), slow_hot (ss, 2.7 V, 85 C), fast_cold
(ff, 3.6 V, -40 C). Unmet rows are in signoff/pending with their analysis; doc/datasheet.md has the curves.

| figure (row) | limit | tt | slow_cold | slow_hot | fast_cold | bench |
|---|---|---|---|---|---|---|
| oscillates from power-up (function_tt, function) | 1 | 0 (unmet) | 0 (unmet) | 0 (unmet) | 0 (unmet) | startup |
| start-up, within 1 dB of final from EN (startup) | 200 ns | 224 (unmet) | 253 (unmet) | 280 (unmet) | 260 (unmet) | startup |
| frequency error (frequency) | 1000 ppm | 2061 (unmet) | 2587 (unmet) | 2656 (unmet) | 1655 (unmet) | osc |
| output power (output_power) | -8 dBm | -1.1 | -4.5 | -4.0 | -1.9 | osc |
| supply pushing (supply_pushing) | 1 MHz/V | 0.65 | 0.47 | 0.32 | 0.59 | pushing |
| supply power (supply_power) | 63 mW | 57.9 | | | | osc |
| second harmonic (stretch) | -25 dBc | -11.8 | -17.2 | -20.7 | -7.7 | osc |
| highest mean VCE (vce) | 1.6 V | 0.98 | 1.01 | 1.06 | 0.95 | osc |
| core current, VCC | | 7.99 mA, 1.79 V | 5.33 mA, 1.60 V | 7.42 mA, 1.88 V | 7.58 mA, 1.59 V | osc |
| supply spur (supply_spur) | -40 dBc | -54.8 | -48.2 | -50.2 | -55.7 | model |
| phase noise at 1 MHz (phase_noise) | -120 dBc/Hz | -123.0 | -125.2 | -122.2 | -124.1 | model |
| phase noise at 10 kHz (stretch) | -100 dBc/Hz | -79.1 | -84.4 | -78.4 | -80.5 | model |
| model against transistors, VCC pushing (model_agreement) | 20% | 7.5 | 1.8 | 1.4 | 14.9 | model |
| core pushing on VCC, model / transistors | | 2.98 / 2.77 MHz/V | 1.25 / 1.27 MHz/V | 2.94 / 2.98 MHz/V | 2.68 / 2.33 MHz/V | model |
| core pushing on VB, model / transistors | | -6.78 / -5.79 MHz/V | -0.61 / -0.37 MHz/V | -3.94 / -2.72 MHz/V | -7.66 / -6.76 MHz/V | model |
| LDO phase margin (ldo_phase_margin) | 45 deg | 82.8 | 84.8 | 82.5 | 80.1 | ldo_loop |
| rejection from VDD to VCC at 1 MHz; the LDO's own share (VREF's part taken out) | | -19.1; -65.5 dB | -11.4; -59.1 dB | -6.5; -48.3 dB | -19.6; -69.0 dB | ldo_loop |
| bias loop phase margin (bias_phase_margin) | 45 deg | 109.6 | 116.4 | 106.6 | 112.0 | bias_loop |

## Commands

Simulate the macro at typical and print its figures (start-up and the settled output):

    make typical

Run the tests and the whole sign-off, as CI does:

    make check

`make check` runs pytest, builds the netlists from the schematics with xschem and the three layouts with
KLayout, and runs `signoff run` on signoff/aco_core.toml, aco_bias.toml and aco_buf.toml (each drawn block:
DRC, LVS, extraction and its own row; the core's planted layout fault) and on signoff/aco.toml (the whole
macro, the model and the planted LDO fault; the planted bias fault runs with `--release` only, see
signoff/pending); CI (`.ci/run`) installs what these use and calls `make check`.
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
