# AreaCoreOscillator datasheet

AreaCoreOscillator is a 6 GHz reference oscillator macro on IHP SG13G2 for the local-oscillator path of a
C-band transceiver. A series-feedback npn13G2 core presents a negative resistance at its base pad, and an
off-chip dielectric resonator on a 50 ohm line fixes the frequency. An LDO makes the core's collector rail
from the 3.3 V rail that the modem's logic shares, a beta-helper mirror biases the core with a current
near PTAT, and a cascode buffer drives 50 ohm.

Every figure below names its source: **extracted** (transistor benches on the drawn and extracted core and
buffer, with the bias block and the LDO as schematics), **model** (aco/model.py on block simulations of the
same corner) or **estimate**. They come from the sign-off run of `.ci/run` on a clean clone of commit 61abadc on 2026-12-25,
printed by doc/results_table.py.

## Block diagram

```
 VDD 3.3 V (2.7 to 3.6 V)                                              board (off chip)
   |             |                     |                        ..................................
   |      +------+------+ VREF (soft   +-----------+  VCC        : 0.35 nH  0.9 nH   th1 85 deg   :
 IREF --->|  aco_bias   | start), IBL  |  aco_ldo  |--1.7 V-+   RES--^^^^----^^^^----=====[DR]==50:
 EN  ---->| PTAT cell,  |------------->| EA + hv   |        |    :..............................:
   |      | beta helper |              | PMOS pass |  decap |      |
   |      |             |---- VB --+   +-----------+   +----+------+-----+
   |      +------+------+          +------------------>|    aco_core     |<-- T0 T1 T2
   |             | VBUF, VCAS                          | Q1..Q4 C_BE C_E |
   |             v                                     | sink, bank, RB  |--- C ---+
   +-------> aco_buf <---------------------------------+--------+--------+         |
             npn + hv cascode --> OUT -- 1 nH -- 50 ohm          VSSC (four wires)  |
                 ^---------------------------------------------------------------+
```

## Pins

| pin | direction | function |
|---|---|---|
| VDD | supply | 2.7 to 3.6 V, shared with logic |
| VSS | ground | bias, LDO and buffer ground (one 0.3 nH wire) |
| VSSC | ground | the core's emitter ground, its own pad and four wires in parallel |
| EN | input | enable, active high, rail to rail |
| IREF | input | 100 uA reference current into the pin, from a source on VDD |
| RES | RF | the core's base: resonator line through the base wires and printed line |
| OUT | RF output | 50 ohm, AC-coupled on chip |
| T0, T1, T2 | input | three-bit emitter trim, each strapped to VDD or ground through 1 kohm |

## Application circuit

| element | value | note |
|---|---|---|
| base wires | two in parallel, 0.35 nH together | short wires, so that their +-20% moves the reactance least |
| printed series line | 0.9 nH | a short high-impedance trace between the wires and th1 |
| th1 | 85 degrees at 6 GHz | 50 ohm line from the printed line to the resonator |
| resonator | Q0 1000, coupling 1 | series-inserted in the 50 ohm line (R = 100 ohm), loaded Q near 500 |
| th2 and termination | 20 ps, 4.7 pF DC block, 50 ohm | beyond the resonator; the block charges through RB within 10 ns of EN |
| load | 50 ohm through a 1 nH wire | |
| IREF source | 100 uA | losing its current within 0.2 V of VDD |
| trim straps | T0 to T2 | the code that the test step picks (below) |

The printed line and th1 were chosen on the describing function of the extracted core at the four
corners: at each corner's code the G_dev angle turns by at most 20 degrees from small signal to the
balance, the balance lies near the resonance, G_eff is at least 2.5, and R_dev stays above -42 ohm where
X_dev crosses zero (doc/failures.md, "Core window at the balance", attempt 7).

The trim code is a test step. The core's reactance moves by more between the corners than one setting of
the board can absorb, so a three-bit bank of 0.19 pF steps on the emitter's 0.68 pF is set once at test.
The model bench searches the eight codes by the balance criterion (among codes that start, stay stable
off resonance and turn little, the one whose balance lies nearest the resonance), and the benches run at
the codes of benches/trim_codes.toml: 2 at tt, 0 at slow_cold and slow_hot, 7 at fast_cold.

## Electrical characteristics

Over the four corners of the sign-off: tt (3.3 V, 27 C), slow_cold and slow_hot (ss with wcs passives and
HBT, 2.7 V, -40 and 85 C, bond wires +20%) and fast_cold (ff with bcs, 3.6 V, -40 C, bond wires -20%).
A dash is a figure that the run did not give; signoff/pending holds each such row with its reason.
The whole-macro rows are taken with the bias block's schematic. The drawn bias block, which ships, is not
yet in the macro's sign-off, and its extracted capacitance on the PTAT cell changes the state that the
oscillation settles in.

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

Before the oscillation builds up, the core draws its quiescent 8 mA (8.05 mA at tt without the resonator,
no_resonator in the same run), so the macro draws more than in oscillation.

## Phase noise estimate

The phase noise is an estimate. The model converts the low-frequency noise of the rail, of the bias line
and of the core's own devices (the core's .noise referred to its bias line: flicker and shot noise of the
npn13G2 and thermal noise of its resistors) into frequency noise through the pushing factors that the
balance equations give, and adds a Leeson floor whose noise factor is F = 1 + T_dev/T0, T_dev being the
device's noise temperature at the line (its open-circuit noise voltage over 4k|R_dev|). The macro departs
from the discrete design of "C Band DROs Using Microwave Bipolar Devices" (sections IV and V) in these ways:

- **Resonator Q.** The paper's dielectric resonator has an unloaded Q of 12000, the application circuit's
  1000 with a loaded Q near 500. With the balance now near the resonance the loop's Q at the line is near
  the loaded Q (640 to 689 over the corners, model, sign-off run of 61abadc), against 45 to 137 when the
  balance sat on the skirt. The noise factor of the Leeson floor is 2.1 to 3.3.
- **Device and bias.** The paper biases one discrete device at 25 mA and 1.8 V VCE. This core runs eight
  npn13G2 emitters at about 8 mA and 1 V VCE, below their breakdown near 1.6 V, from an emitter current
  sink, so the carrier power in the loop is lower and the floor higher.
- **The rail's noise.** The paper feeds the collector from a clean supply. Here the collector rail carries
  the noise of the LDO's reference, VREF from the bias block, which the LDO copies to VCC with its gain of
  2, and the bias line carries the bias block's noise; at 10 kHz these two terms lead.
- **Leeson floor.** The paper gives measured and harmonic-balance figures. The model adds Leeson's floor,
  with the loop's carrier power from the describing function.

![phase-noise estimate at tt with its contributions](phase_noise.png)

## Curves

![device lines against the resonator circle](device_line.png)

![start-up at the four corners](startup_tt.png)

![output spectrum at tt](spectrum_tt.png)

![LDO loop gain at the four corners](ldo_loop.png)

| aco_core | aco_bias | aco_buf |
|---|---|---|
| ![core layout](layout_aco_core.png) | ![bias layout](layout_aco_bias.png) | ![buffer layout](layout_aco_buf.png) |

The curves come from doc/plot_datasheet.py and doc/plot_layout.py run on the same sign-off run.

## Limits not met

The oscillator starts at every corner that ran and settles near the resonance (84 to 267 ppm low at tt,
slow_cold and slow_hot, 56 ppm high at fast_cold; osc), but with the bias block's schematic the output
power, the rail and the core current miss their rows. Once the oscillation is large, the schematic's PTAT
cell rectifies the core's 6 GHz on its base node, so VB and VREF fall, and with them VCC (1.24 to 1.45 V
against about 1.7 V before the oscillation) and the core current (2.4 to 4.5 mA against 8 mA). A 1 pF decap
on that node held VCC at 1.675 V at tt in a copy of the block, and is the next change. Start-up misses its
row at the slow corners (258 and 287 ns), the start gain at slow_hot and the angle turn at fast_cold miss
theirs because the second-cut bias sets VB away from the values that the board was chosen with, and the core
current's mismatch spread is 9.4% against 2%. Two benches stopped at a noise sample in the core's emitter
sink (startup at fast_cold, no_resonator at the slow corners). signoff/pending holds each row with its
analysis, and doc/failures.md the attempts.
