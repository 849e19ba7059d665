# AreaCoreOscillator datasheet

AreaCoreOscillator is a 6 GHz reference oscillator macro on IHP SG13G2 for the local-oscillator path of a
C-band transceiver. A series-feedback npn13G2 core presents a negative resistance at its base pad, and an
off-chip dielectric resonator on a 50 ohm line fixes the frequency. An LDO makes the core's collector rail
from the 3.3 V rail that the modem's logic shares, a beta-helper mirror biases the core with a PTAT current,
and a cascode buffer drives 50 ohm.

Every figure below names its source: **extracted** (transistor benches on the drawn and extracted core and
buffer, with the bias block and the LDO as schematics), **model** (aco/model.py on block simulations of the same corner)
or **estimate**. They come from the sign-off run of `.ci/run` on a clean clone of commit d8469e2 on 2026-12-24.

## Block diagram

```
 VDD 3.3 V (2.7..3.6 V)                                               board (off chip)
   |            |                       |                        ..........................................
   |     +------+------+  VREF (soft    +-----------+  VCC       : 2 x 0.6 nH  1.45 nH   50 ohm line     :
 IREF -->|  aco_bias   |  start), IBL   |  aco_ldo  |----+       :  wires     printed   th1 135 deg DR  :
 EN  --->| PTAT mirror |--------------->| EA + hv   |    |    RES --+--^^^^----^^^^----~~~~~~~===[RLC]~50:
   |     | beta helper |                | PMOS pass |  decap      :..........................................
   |     |             |---- VB ---+    +-----------+    |          |
   |     +-------------+           |            +------+-----+      |
   |        | VBUF, VCAS           +----------->|  aco_core  |------+
   |        |                                   | Q1 CBE CE  |
   |        v                                   | RE RB RC   |--- C (collector)
   +----> aco_buf <-----------------------------+ trim T0 T1 |
          npn + hv cascode --> OUT -- 1 nH -- 50 ohm  +---+--+
                                                    VSSC -- 0.1 nH (four wires) -- ground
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
| T0, T1 | input | two-bit reactance trim, each strapped to VDD or ground through 1 kohm |

## Application circuit

| element | value | note |
|---|---|---|
| base wires | two of 0.6 nH in parallel | shortest wires, so that their +-20% moves the reactance least |
| printed series line | 1.45 nH | a short high-impedance trace between the wires and th1 |
| th1 | 135 degrees at 6 GHz | 50 ohm line from the printed line to the resonator |
| resonator | Q0 1000, coupling 1 | series-inserted in the 50 ohm line (R = 100 ohm), loaded Q near 500 |
| th2 and termination | 20 ps, 10 pF DC block, 50 ohm | beyond the resonator |
| load | 50 ohm through a 1 nH wire | |
| IREF source | 100 uA | losing its current within 0.2 V of VDD |
| trim straps | T0, T1 | the code with the largest start gain at test; the benches search it at each corner |

The printed line and th1 are board values chosen for the largest start gain at the worst corner. The trim
code is a test step: the core's reactance varies over about 68 ohm between corners, more than one setting
of the board can absorb.

## Electrical characteristics

Over the four corners of the sign-off: tt (3.3 V, 27 C), slow_cold and slow_hot (ss with wcs passives and
HBT, 2.7 V, -40 and 85 C, bond wires +20%) and fast_cold (ff with bcs, 3.6 V, -40 C, bond wires -20%). The
typical column is tt; min and max are taken over all four.

| parameter | min | typ | max | unit | source | specification |
|---|---|---|---|---|---|---|
| output power into 50 ohm | -4.5 | -1.1 | -1.1 | dBm | extracted, osc | at least -8 |
| frequency offset from the resonance | -2656 | -2061 | -1655 | ppm | extracted, osc | within +-1000 (not met) |
| start-up to within 1 dB of final, from EN | 224 | 224 | 280 | ns | extracted, startup | at most 200 (not met) |
| supply pushing, worst neighbour slope | 0.32 | 0.65 | 0.65 | MHz/V | extracted, pushing | at most 1 |
| supply power | | 57.9 | | mW | extracted, osc | at most 63 at tt |
| second harmonic | -20.7 | -11.8 | -7.7 | dBc | extracted, osc | stretch: -25 (not met) |
| highest mean VCE of any npn13G2 | 0.95 | 0.98 | 1.06 | V | extracted, osc | at most 1.6 |
| core VCE peak | 1.25 | 1.43 | 1.44 | V | extracted, osc | |
| core current | 5.33 | 7.99 | 7.99 | mA | extracted, osc | |
| VCC | 1.59 | 1.79 | 1.88 | V | extracted, osc | |
| spur, 10 mV at 1 MHz on VDD | -55.7 | -54.8 | -48.2 | dBc | model | at most -40 |
| phase noise at 1 MHz | -125.2 | -123.0 | -122.2 | dBc/Hz | model, estimate | at most -120 |
| phase noise at 10 kHz | -84.4 | -79.1 | -78.4 | dBc/Hz | model, estimate | stretch: -100 (not met) |
| core pushing on VCC, model against transistors | 1.4 | 7.5 | 14.9 | % | model | at most 20 |
| rejection from VDD to VCC at 1 MHz | -19.6 | -19.1 | -6.5 | dB | ldo_loop | |
| the LDO's own share of it (VREF's part taken out) | -69.0 | -65.5 | -48.3 | dB | ldo_loop | |
| LDO phase margin | 80.1 | 82.8 | 84.8 | deg | ldo_loop | at least 45 |
| bias loop phase margin | 106.6 | 109.6 | 116.4 | deg | bias_loop | at least 45 |

The LDO and the bias block enter the whole-macro benches as schematics.

## Phase noise estimate

The phase noise is an estimate. The model converts the low-frequency noise of the rail, of the bias line and
of the core's own devices (the .noise of the core referred to its bias line, flicker and shot noise of the
npn13G2 and thermal noise of its resistors) into frequency noise through the pushing factors that the
balance equations give, and adds a Leeson floor. The macro departs from the discrete design of "C Band DROs Using
Microwave Bipolar Devices" (sections IV and V) in these ways:

- **Resonator Q.** The paper's dielectric resonator has an unloaded Q of 12000; the application circuit's is a resonator
  with Q0 of 1000 and a loaded Q near 500. Seen at the base through th1, the oscillation runs on the
  resonance's skirt (the settled frequency is 1600 to 2600 ppm low), where the loop's Q at the line is only 45
  (slow_hot) to 137 (fast_cold). Every converted term and the floor move with it.
- **Device and bias.** The paper biases one discrete device at 25 mA and 1.8 V VCE. This core runs eight
  npn13G2 emitters at about 8 mA and 1 V VCE, below their breakdown near 1.6 V, so the carrier power in the
  loop is lower and the floor higher.
- **The rail's noise.** The paper feeds the collector from a clean supply. Here the collector rail carries
  the noise and the logic's ripple of the LDO's reference, VREF from the bias block, which the LDO copies
  to VCC with its gain of 2. At 1 MHz the LDO's own share of the rejection is -65.5 dB at tt against -19.1 dB
  in all (ldo_loop), and its loop hardly matters there: with its Miller capacitor or its
  decoupling taken out of a copy, VCC's transfer from VDD stays 0.111 at tt (0.112 with both in; the model's
  rails deck at tt, run outside the sign-off), while VREF follows VDD by 0.24 at slow_hot. The bias block's
  PTAT resistor (R1), the helper mirror's PB and its degeneration RSB give most of the rail's 180 to 186 nV/rtHz
  at 1 MHz (.noise of the rails deck at tt and slow_hot, run outside the sign-off; by device at slow_hot), four times the architecture's 45 nV/rtHz, and
  the bias line's noise comes from the same devices. At 1 MHz the bias line's term leads at tt (-125.1 of
  -123.0 dBc/Hz, VCC -128.4, Leeson -133.3; model at tt), and at 10 kHz the two terms are each near
  -82.5 dBc/Hz. The bias loop's bandwidth sets both the noise and the ripple there: with its Miller
  capacitor a hundred times larger (the planted bias fault, its copy in the same sign-off run), the model at
  tt gave -130.7 dBc/Hz at 1 MHz but a spur of -35.0 dBc. The model adds the rail's and the bias line's terms as powers, although they come from the
  same devices and their frequency effects partly cancel, as the ripple's do (K_vcc T_vcc + K_vb T_vb at
  1 MHz is +0.02-0.22j MHz/V at tt against 0.37 and 0.58 MHz/V apart, with the model's pushing of the run
  of 9adbe3c); the estimate is pessimistic there.
- **Leeson floor.** The paper gives measured and harmonic-balance figures. The model adds Leeson's floor with the
  noise factor taken as the device's noise measure at the line (its open-circuit noise voltage over
  4kT|R_dev|) and the loop's carrier power from the describing function.

![phase-noise estimate at tt with its contributions](phase_noise.png)

## Curves

![start-up at the four corners](startup_tt.png)

![output spectrum at tt](spectrum_tt.png)

![LDO loop gain at the four corners](ldo_loop.png)

| aco_core | aco_bias | aco_buf |
|---|---|---|
| ![core layout](layout_aco_core.png) | ![bias layout](layout_aco_bias.png) | ![buffer layout](layout_aco_buf.png) |

The curves come from doc/plot_datasheet.py and doc/plot_layout.py run on the same sign-off run.

## Limits not met

The oscillator starts at every corner but settles 1650 to 2660 ppm below the resonance, so the function
rows are not met. The model shows the cause: from small signal to full amplitude the core's reactance at the
line rises by about 11 ohm (its reflection phase turns by about 65 degrees), and the balance lands on the
resonance's skirt. Start-up (224 to 280 ns) and the stretch rows are not met either. signoff/pending holds each with its analysis, and
doc/failures.md the attempts.
