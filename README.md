# AreaCoreOscillator

AreaCoreOscillator is a 6 GHz resonator-stabilised reference oscillator macro on IHP SG13G2, for the
local-oscillator path of a C-band transceiver. It is a series-feedback bipolar dielectric-resonator
oscillator: sixteen npn13G2 emitters with a cap_cmim from base to emitter and another from emitter to the
core's own ground present a negative resistance at the base, and an off-chip resonator (unloaded Q 1000,
loaded Q near 500) on a quarter-wave 50 ohm line fixes the frequency. A beta-helper mirror biases the core
and the buffer from a 100 uA reference current, a capacitor-less LDO makes the core's 2.0 V collector rail
from the 3.3 V rail that the modem's logic shares, and a cascode buffer drives 50 ohm.

This is the first whole circuit. Every block is on kit transistors and simulated as a schematic; nothing is
drawn yet, and the Python model is not built (see signoff/pending).

## Block diagram

```
 VDD 3.3 V (2.7..3.6 V)                                                      board (off chip)
   |            |                       |                                 .....................................
   |     +------+------+  VREF (soft    +-----------+  VCC 2.0 V          : 1.75 nH   50 ohm line            :
 IREF -->|  aco_bias   |  start), IBL   |  aco_ldo  |------+--VS          :   |    th1 = l/4   DR (Q0 1000)  :
 EN  --->| beta-helper |--------------->| EA + hv   |      |              RES --+--~~~~~~~~~===[RLC]===~~~50 :
   |     | mirror      |                | PMOS pass |  30 pF decap        |  :.....................................
   |     |             |---- VB ---+    +-----------+      |              |
   |     +-------------+           |                 +-----+----+         |
   |        | VBUF, VCAS           +---------------->| aco_core |---------+  kick at EN (delayed)
   |        |                                        | Q1 CBE CE|
   |        v                                        | RE RB RC |--- C (collector)
   +----> aco_buf <----------------------------------+----+-----+
          npn + hv cascode --> OUT -- 1 nH -- 50 ohm      |
                                                        VSSC -- 0.1 nH (four wires) -- ground
```

| block | ports | file |
|---|---|---|
| aco_top | VDD VSS VSSC EN IREF RES OUT | spice/aco_top.spice |
| aco_core | B C VCC VB VSSC EN | xschem/aco_core.sch |
| aco_bias | VDD VSS EN IREF VB VBUF VCAS VREF IBL | xschem/aco_bias.sch |
| aco_ldo | VDD VSS EN VREF IBL VCC VS | xschem/aco_ldo.sch |
| aco_buf | VDD VSS IN VBUF VCAS OUT | xschem/aco_buf.sch |

aco_ldo has a sense input VS beside the specification's ports: the divider reads the rail at the core, and
the loop-gain bench breaks the loop between VCC and VS. aco_top ties VS to VCC.

## Results

All figures are from the schematics (no layout yet), made by `signoff run signoff/aco.toml` unless a row says
otherwise; "tt" is 3.3 V, 27 C. The other corners are listed in signoff/pending with their figures.

| figure | limit | value | run, corner |
|---|---|---|---|
| whole macro oscillates from power-up (function_tt) | 1 | 1 (met) | startup, tt |
| start-up, within 1 dB of final from EN | 200 ns | 274 ns (unmet) | startup, tt |
| start-up with the kick disabled (kick HBT base tied to VSSC) | | 277 ns | `signoff sim ... startup --corner tt` on a copy with the kick HBT's base on VSSC |
| frequency error | 1000 ppm | 580 ppm (low) | osc, tt |
| output power into 50 ohm | -8 dBm | -0.6 dBm | osc, tt |
| supply pushing, worst neighbour slope over 2.7 to 3.6 V | 1 MHz/V | 0.014 MHz/V | pushing, tt |
| supply power | 63 mW | 56.8 mW | osc, tt |
| second harmonic (stretch) | -25 dBc | -14.4 dBc | osc, tt |
| highest mean VCE of any npn13G2 | 1.6 V | 1.36 V (kick HBT, off) | osc, tt |
| core VCE peak, settled | | 1.71 V | osc, tt |
| core base current, settled | | 12.1 uA (forward) | osc, tt |
| VCC peak from enable (vcc_peak_v) | | 2.16 V: 6 GHz ripple once oscillating; 2.016 V at enable, before the oscillation | startup, tt (the second figure read from the same run's waveform) |
| core VCE peak from enable (vce_peak_v) | | 1.70 V | startup, tt |
| LDO phase margin, loaded by the core | 45 deg | 91.5 deg at 44 MHz | ldo_loop, tt |
| LDO rejection at 1 MHz | | -32.9 dB | ldo_loop, tt |
| core current mismatch, sigma/mean | 0.02 | 0.0072 | bias_mm, tt, 30 samples |
| device resistance at the line at 6 GHz | | -34.0 ohm, X -0.1 ohm | core_port, tt |
| small-signal loop gain at resonance | 2 (own row) | 2.63 | core_port, tt |
| output with the resonator 5% off (own row) | -40 dBm | -15.9 dBm: follows the resonator to 6.29 GHz (unmet) | detuned, tt |

![start-up at tt](doc/startup_tt.png)

The plot is made by doc/plot_startup.py from the two start-up runs at tt named in the table (with the kick,
and with it disabled); VCC is read against the board ground, so it carries the ground wires' 6 GHz bounce.
The kick adds only 3 ns: its current pulse, some hundreds of ps wide, carries little charge at 6 GHz, so start-up grows from the
thermal floor set by the seeded noise sources in both runs. The model rows (supply spur, phase noise, model
agreement) have no bench yet.

## Commands

Simulate the macro at typical and print its figures (start-up and the settled output):

    make typical

Run the tests and the whole sign-off, as CI does:

    make check

`make check` runs pytest on the measurement code, builds the netlists from the schematics with xschem, and
runs `signoff run signoff/aco.toml`. `signoff` is a tool this project needs and does not contain (it is
installed on the machine, `signoff help`); only its last line SIGNOFF PASS is a sign-off. SIGNOFF OPEN means
that everything that failed is listed in signoff/pending, with its reason.

The project uses numpy, scipy and pytest from PyPI, and ngspice, xschem and the IHP SG13G2 kit under
PDK_ROOT as installed on the machine.

## Files

| path | what |
|---|---|
| xschem/ | the four blocks, their symbols and the two MOS symbols that carry junction areas |
| spice/aco_top.spice | the macro: blocks and pad loads |
| benches/ | ngspice decks; board.inc is the board (supply, reference, EN driver, wires, resonator, load, noise) |
| aco/measure.py, aco/post.py | frequency, harmonics, start-up, pushing and worst-case picks; each bench's figures |
| tests/ | pytest on the measurements (known tones, both orders of worst picks, garbled waveforms) |
| signoff/ | aco.toml, the locked limits copy and the pending list |
| docs/ | design review table, design failures |
| doc/design_review.rst | the review findings with severity, fix and coverage |
