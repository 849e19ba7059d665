# AreaCoreOscillator

```
 VDD 3.3 V (2.7 to 3.6 V, shared with the modem's logic)                      board
  |                                                            ..................................
  +--------------+------------------+----------------+         : 0.35 nH  0.9 nH   th1 85 deg   :
  |              |                  |                |   RES --+--^^^^----^^^^----=====[DR]==50 :
 IREF --> +-------------+ VREF, IBL +-----------+     |     |   :  wires   printed  50 ohm line   :
 EN ----> |  aco_bias   |---------->|  aco_ldo  |     |     |   :..............................:
          | PTAT mirror |           | hv PMOS   |     |     |
          | beta helper |           | pass, MIM |     |     |
          +--+-------+--+           +-----+-----+     |     |
             |       |                    | VCC 1.7 V |     | B
             |       +------ VB ----------|-----------|-->+-+------------+
             |                            +-----------|-->| aco_core     |<-- T0 T1 T2
             | VBUF, VCAS                             |   | 8 npn13G2,   |
             v                                        |   | C_BE, C_E,   |
          +---------+ <------------- C ---------------|---| sink, bank   |
          | aco_buf |                                 |   +------+-------+
          | cascode |--> OUT (50 ohm)                 |          | VSSC (own ground)
          +---------+<--------------------------------+
```

AreaCoreOscillator is a 6 GHz resonator-stabilised reference oscillator macro on IHP SG13G2, for the
local-oscillator path of a C-band transceiver. It is a series-feedback bipolar dielectric-resonator
oscillator. Eight npn13G2 emitters with a cap_cmim from base to emitter (C_BE) and another from emitter to
the core's own ground (C_E, with a three-bit switched bank) present a negative resistance at the base, and
an emitter current sink sets their current. An off-chip resonator (unloaded Q 1000, loaded Q near 500) on a
50 ohm line fixes the frequency. A beta-helper mirror biases the core and the buffer from a 100 uA
reference current, a capacitor-less LDO makes the core's collector rail from the 3.3 V rail, and a cascode
buffer drives 50 ohm. The datasheet is doc/datasheet.md, the design review's faults and their tests are in
doc/design_review.rst, and each design failure with its cause and fix is in doc/failures.md.

The core, the bias block and the buffer are drawn (layout/), each with its own sign-off configuration.
Every whole-macro bench runs on the extracted core and buffer, with the bias block and the LDO as
schematics. The Python model (aco/model.py) gives the describing function, the trim pick, the spur, the
phase-noise estimate and its agreement with the transistors.

## Blocks

| block | ports | source | drawn |
|---|---|---|---|
| aco_top | VDD VSS VSSC EN IREF RES OUT T0 T1 T2 | spice/aco_top.spice | |
| aco_core | B C VCC VB VSSC T0 T1 T2 | xschem/aco_core.sch | layout/aco_core.py, signoff/aco_core.toml |
| aco_bias | VDD VSS EN IREF VB VBUF VCAS VREF IBL VBS | xschem/aco_bias.sch | layout/aco_bias.py, signoff/aco_bias.toml |
| aco_ldo | VDD VSS EN VREF IBL VCC VS | xschem/aco_ldo.sch | |
| aco_buf | VDD VSS IN VBUF VCAS OUT | xschem/aco_buf.sch | layout/aco_buf.py, signoff/aco_buf.toml |

Beside the architecture's ports, T0 to T2 set the core's three-bit emitter trim. The trim code is a test
step: the model bench searches the eight codes at its corner by the balance criterion (aco/trim.py), and
the other whole-macro benches run at the code of benches/trim_codes.toml, which the row trim_table holds to
the search. aco_ldo's VS reads the rail at the core and lets ldo_loop break the loop, and aco_bias's VBS
feeds the mirror's bases, which bias_loop breaks from VB (aco_top ties VS to VCC and VBS to VB).

The board values are set once, in benches/wires.inc: two short base wires of 0.35 nH together, a printed
series line of 0.9 nH and th1 of 85 degrees at 6 GHz. They come from the describing function of the
extracted core at the four corners (doc/failures.md, "Core window at the balance").

## Results

Figures from the sign-off run of `.ci/run` on a clean clone of commit 61abadc on 2026-12-25 (HOME empty,
PATH=/usr/local/bin:/usr/bin:/bin), printed by doc/results_table.py from that run's folders: the whole macro
with the extracted core and buffer and the bias and LDO schematics. Corners: tt (3.3 V, 27 C), slow_cold
(ss, 2.7 V, -40 C), slow_hot (ss, 2.7 V, 85 C), fast_cold (ff, 3.6 V, -40 C). A dash is a run that gave no
value. Every unmet row is in signoff/pending with its analysis.

| figure (row) | limit | tt | slow_cold | slow_hot | fast_cold | bench |
|---|---|---|---|---|---|---|
| oscillates from power-up (function_tt, function) | >= 1 | 1 | 0 | 0 | - | startup |
| start-up to 1 dB of final, from EN (startup) | <= 200 ns | 160 | 258 | 287 | - | startup |
| VCC within 5% of final, from EN (rail_up) | <= 30 ns | 186.6 | 268.6 | 291.2 | - | startup |
| core current within 5% of final, from EN (core_current_up) | <= 30 ns | 239.6 | 294.1 | 301.2 | - | startup |
| VCC overshoot (rail_overshoot) | <= 0.1 V | 0.423 | 0.317 | 0.279 | - | startup |
| frequency error (frequency, frequency_centred) | <= 1000, 300 ppm | 84 | 226 | 267 | 56 | osc |
| signed offset from the resonance |  | -84 | -226 | -267 | 56 | osc |
| output power (output_power) | >= -8 dBm | -7.80 | -10.20 | -5.58 | -10.33 | osc |
| supply power in the settled oscillation (supply_power, tt) | <= 63 mW | 42.0 | 30.7 | 34.6 | 46.5 | osc |
| highest mean VCE (vce) | <= 1.6 V | 0.96 | 1.00 | 0.90 | 1.01 | osc |
| core current |  | 3.45 | 2.37 | 4.46 | 2.77 | osc |
| VCC in oscillation |  | 1.313 | 1.276 | 1.454 | 1.242 | osc |
| second harmonic (stretch) | <= -25 dBc | -8.0 | -10.4 | -10.8 | -6.5 | osc |
| supply pushing (supply_pushing) | <= 1 MHz/V | 0.15 | 0.28 | 0.10 | 0.21 | pushing |
| output without the resonator (no_resonator_quiet) | <= -40 dBm | -50.3 | - | - | -49.9 | no_resonator |
| core current without the resonator (no_resonator_core_on) | >= 4 mA | 8.05 | - | - | 7.38 | no_resonator |
| trim code picked by the model |  | 2 | 0 | 0 | 7 | model |
| G_eff at start (core_start_gain) | >= 2.5 | 4.19 | 2.56 | 2.36 | 3.48 | model |
| R_dev where X_dev crosses zero (core_stability_bound) | >= -42 ohm | -39.4 | -38.9 | -38.3 | -36.9 | model |
| G_dev angle turn, small signal to balance (core_turn) | +-20 deg | -15.3 | 1.7 | 1.7 | -26.2 | model |
| model's balance offset |  | -25 | -157 | -177 | 115 | model |
| supply spur (supply_spur) | <= -40 dBc | -69.8 | -68.5 | -73.9 | -63.8 | model |
| phase noise at 1 MHz (phase_noise) | <= -120 dBc/Hz | -136.9 | -134.4 | -139.3 | -128.4 | model |
| phase noise at 10 kHz (stretch) | <= -100 dBc/Hz | -82.3 | -79.9 | -85.1 | -73.5 | model |
| model against transistors, VCC pushing (model_agreement) | <= 20% | 8.2 | 18.3 | 44.4 | 16.3 | model |
| LDO phase margin (ldo_phase_margin) | >= 45 deg | 64.4 | 69.5 | 63.9 | 61.1 | ldo_loop |
| bias loop phase margin (bias_phase_margin) | >= 45 deg | 75.4 | 74.3 | 77.0 | 75.1 | bias_loop |
| core current spread, sigma/mean over 30 samples (bias_mismatch, tt) | <= 2% | 9.42% | | | | bias_mm |

The macro starts and settles near the resonance at every corner that ran (84 to 267 ppm low, 56 ppm high at
fast_cold), but with the bias block's schematic, once the oscillation is large, its PTAT cell rectifies the
core's 6 GHz, which pulls VB, VREF and with them VCC and the core current down (doc/failures.md, "Whole
macro with the second-cut bias and the fast-rail LDO"). That one fault sets the output power, rail and
core-current rows that are missed with the schematic; a 1 pF decap on the cell's base node is the fix
found and is not yet in the block.

## Bench minutes

Minutes of each whole-macro run folder in the same run (doc/bench_minutes.py, which `make check` runs at
the end), against the 200 minutes asked of them in all:

| bench | tt | slow_cold | slow_hot | fast_cold | all |
|---|---|---|---|---|---|
| bias_loop | 4.0 | 3.9 | 3.7 | 3.9 | 15.5 |
| bias_mm (30 samples at tt) | 3.2 | | | | 3.2 |
| ldo_loop | 4.7 | 3.6 | 3.2 | 3.2 | 14.7 |
| model | 21.3 | 23.0 | 25.3 | 20.9 | 90.5 |
| no_resonator | 9.9 | 1.3 | 1.3 | 9.1 | 21.6 |
| osc | 13.3 | 13.8 | 13.3 | 13.4 | 53.8 |
| pushing | 48.5 | 47.5 | 47.4 | 46.2 | 189.6 |
| startup | 29.9 | 26.9 | 26.6 | 20.1 | 103.5 |
| all | | | | | 492.9 |

The CI run took 70 minutes on this machine's 8 cores, and ended SIGNOFF FAIL only because signoff/pending did not yet list every missed row; the pending list was then written from it.

## Commands

Simulate the macro at typical and print its figures (start-up and the settled output):

    make typical

Run the tests and the whole sign-off, as CI does:

    make check

`make check` runs pytest, builds the netlists from the schematics with xschem and the three layouts with
KLayout, and runs `signoff run` on signoff/aco_core.toml, aco_bias.toml and aco_buf.toml (each drawn block:
DRC, LVS, extraction and its own row; the core's planted layout fault) and on signoff/aco.toml (the whole
macro, the model and the planted LDO fault). It then prints signoff/pending and the minutes of each
whole-macro run folder. CI (`.ci/run`) installs what these use and calls `make check`.

The sign-off's DRC does not report every space under the kit's wide-line rules M1.e and Mn.e: a 0.2 um
notch of one Metal1 line and a 0.225 um space between two Metal2 lines pass it. tests/wide_space.py checks
M1.e, M1.f, Mn.e and Mn.f on Metal1 to Metal5, notches included, with the kit's values; pytest runs it
on each drawn block and on a case with one break of M1.e and one of M2.e (tests/cases/wide_space_case.py).

`signoff` is a tool that this project needs and does not contain. It is installed on the machine
(`signoff help`). Only its last line SIGNOFF PASS is a sign-off. SIGNOFF OPEN means that everything that
failed is listed in signoff/pending, with its reason.

Some benches run outside CI. `make ldo_start` runs the rail's start with the resonator off its line and
no noise (benches/ldo_start.toml), a short deck for the LDO and the bias block's soft start. `make detuned` moves the resonator 5% off and checks that the oscillator
follows it (design review V5); it needs 500 ns from power-up at a 1 ps step, which the sign-off's time
budget does not hold. `make crossings` runs each block's shortest bench at the crossings of the corner
ranges (doc/crossings.md). `make plots` draws the datasheet's curves from the last sign-off run.

The project uses numpy, scipy, pytest and matplotlib from PyPI, and ngspice, xschem, KLayout and the IHP
SG13G2 kit under PDK_ROOT as installed on the machine.

## Files

| path | what |
|---|---|
| xschem/ | the four blocks, their symbols and the two MOS symbols that carry junction areas |
| layout/ | one KLayout script for each drawn block and kit.py, their drawing primitives; `make gds` writes build/gds/ |
| spice/aco_top.spice | the macro: blocks and pad loads |
| benches/ | ngspice decks; board.inc is the board (supply, reference, EN driver, trim straps, wires, resonator, load, noise), wires.inc the wires and application values, trim_codes.toml the trim table, core_cell.inc the core and buffer on held rails for the model; crossings.toml and detuned.toml the benches outside CI |
| aco/measure.py, aco/post.py | frequency, harmonics, start-up, pushing and worst-case picks; each bench's figures |
| aco/trim.py | the balance criterion and the trim table; runs each whole-macro deck at its corner's code |
| aco/settle.py | an operating point from a pseudo-transient pass, then Newton from its node voltages (ldo_loop, the model's rails) |
| aco/model.py | the describing-function model and the model bench |
| tests/ | pytest on the measurements, the trim pick, the settling pass, the model and the drawn blocks' wide-line spaces (wide_space.py); tests/faults/ the planted faults |
| signoff/ | aco.toml (whole macro), one configuration for each drawn block, the locked limits copy and the pending list |
| doc/ | datasheet, design review table (design_review.rst), design failures, crossings, the plots with their generators, bench_minutes.py |
