# Design failures

Each note gives the cause and the fix. Figures name the run that showed them.

## Core

- **Negative resistance a third of the hand estimate.** The first core (8 emitters, 6 mA, C_BE = C_E = 2 pF,
  RE = 36 ohm) gave only -1.5 ohm at the line (one-port AC at tt). The npn13G2 emitter resistance (7.1 ohm
  times 4/Nx a device) halves the effective gm, the bias resistor RE in parallel with C_E adds loss, and the
  base pad capacitance scales the real part down through the L-section of pad and bond wire. Fix: 16 emitters
  (eight Nx=2 devices), 7.9 mA, RE raised to 73 ohm (0.6 V), RB raised to 2 kohm, C_BE = C_E = 0.86 pF and a
  1.9 nH base wire to tune out the -48 ohm that remains. Result: -31.8 ohm, G = 2.22 at tt (core_port).
- **Ground wire cancels the emitter capacitor.** With a single 0.25 nH VSSC wire the emitter network was nearly
  resonant and R_dev swung with every corner (design review R2). Fix: four parallel wires, 0.1 nH.
- **A local VCC decoupling capacitor to VSSC cut |R_dev| from 31.5 to 19 ohm** (one-port AC at tt). The
  collector's RF return then shares the emitter's ground wire. Fix: no local capacitor; the rail is decoupled
  by the LDO's 30 pF to VSS. The sensitivity is noted for layout.
- **Kick too weak.** A two-stage inverter into 0.1 pF gave a 600 ps edge and no base current. Four tapered
  stages give a 170 ps edge and a 36 mA pulse in the kick HBT, but the pulse is some 280 ps wide and its charge
  at 6 GHz is small: in the tt start-up run the kick raised the output from 0.2 to 0.3 mV only. Open: see
  signoff/pending.

## Benches

- **Lossless T lines stalled the transient** at about 0.39 ns with femtosecond steps (core transient at tt).
  Fix: the 50 ohm lines are ten-section LC ladders (cut-off near 76 GHz).
- **A 100 pF DC block on the termination charged through RB for hundreds of ns**, so the core came up slowly and
  the kick landed on an unbiased device. Fix: 10 pF (2.7 ohm at 6 GHz).
- **"Timestep too small" at PWL corners.** The trrandom sources put breakpoints on a 5 ps grid that met the
  round-number PWL corners within rounding. Fix: a 1.3 ps delay on every trrandom source.
- **Reference pin at 19 V during the supply ramp.** An ideal 100 uA source into an unpowered chip has no
  compliance. Fix: the bench source loses its current within 0.2 V of the rail, as a real source on that
  rail would.
- **Gear integration pulled the oscillation 360 ppm low** against trapezoidal at a 1 ps step (core transient
  at tt), and damps a Q of 1000 noticeably. Fix: trapezoidal integration in every RF bench.

## Blocks (first cuts)

- **aco_buf:** a 720 um cascode had a low fT and gave -8.1 dBm. Fix: 440 um with a 15 ohm bypassed part of the
  emitter resistor. The input HBT saturates briefly at peak current (H2 near -22 dBc).
- **aco_bias:** base-current copy resistors made the mirror overshoot 9 to 13% at start-up (removed); 5 pF
  directly on VB left 25 to 36 degrees of loop margin (helper current raised, 0.5 pF on the buffer loop).
- **aco_bias soft start too slow.** VREF is half of VCAS, and the buffer's 3.75 pF VCAS decoupling charged
  through 5 kohm, so VCC reached 1.8 V some 110 ns after EN. The decoupling was cut to 1.5 pF.
- **aco_ldo:** a lightly damped inner Miller loop (1 um stage-1 devices) was fixed with 0.5 um devices and a
  1.4 kohm zero resistor; a 194 mV enable overshoot at low bias current was fixed with a replica clamp on the
  second-stage input.
- **Netlists lost their MOS.** With PDK=sky130A in the environment the kit's xschemrc stopped early and every
  project symbol came out missing. Fix: the Makefile sets PDK and refuses a netlist that names a missing symbol.
