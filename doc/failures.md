# Design failures

Each note gives the cause and the fix. Figures name the run that showed them. Where a note says "one-port AC
at tt" or "core transient at tt", the run was an exploration deck around the core alone, with ideal VCC and
VB sources, that was not kept in the project; every other figure comes from a bench of signoff/aco.toml.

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
  at 6 GHz is small. On the final, drawn core at slow_hot (th1 135 degrees, code 0) the kick, restored as a
  subcircuit on B, EN and VCC in a copy of the start-up deck, lifts the envelope by 21 dB when it fires
  (about 150 ns) and gives startup_ns 234 against 270 without it: 36 ns, 1.7 e-folds of the 21.7 ns
  e-folding time that both runs show after 200 ns. It also raises the core's VCE peak from 1.50 to 1.70 V
  and VCC's from 2.05 to 2.20 V (startup at slow_hot, both runs). Fix: the kick stays out of aco_core,
  as it saves fewer than two e-folds (design review V3).

## Benches

- **Lossless T lines stalled the transient** at about 0.39 ns with femtosecond steps (core transient at tt).
  Fix: the 50 ohm lines are ten-section LC ladders (cut-off near 76 GHz).
- **A 100 pF DC block on the termination charged through RB for hundreds of ns**, so the core came up slowly and
  the kick landed on an unbiased device. Fix: 10 pF (2.7 ohm at 6 GHz).
- **"Timestep too small" at PWL corners.** The trrandom sources put breakpoints on a 5 ps grid that met the
  round-number PWL corners within rounding. Fix: a 1.3 ps delay on every trrandom source.
- **"Timestep too small" in the emitter sink at a noise sample.** With the sink in the core, startup and
  no_resonator stopped 9 to 16 ns after EN (39.4, 40.1 and 50.1 ns, each on a 20 ps sample of the noise
  sources) in one of the sink's HBTs, while VCC was still below 20 mV and VB already up, so the sink sat
  saturated with its collector near ground (startup and no_resonator at tt, the bias block of the time
  and the new one). Gear integration stopped the same way at 45.6 ns; with the noise off, or with the
  sources starting at 60 ns, the run went through. Fix: the sources start 30 ns after EN (tquiet in
  benches/board.inc), once the rail and the core current are up (rows rail_up and core_current_up);
  before that the core has no gain to grow from them.
- **Reference pin at 19 V during the supply ramp.** An ideal 100 uA source into an unpowered chip has no
  compliance. Fix: the bench source loses its current within 0.2 V of the rail, as a real source on that
  rail would.
- **Gear integration pulled the oscillation 360 ppm low** against trapezoidal at a 1 ps step (core transient
  at tt), and damps a Q of 1000 noticeably. Fix: trapezoidal integration in every RF bench.

- **KLU lost the operating point of the enabled macro** (osc at tt after the core's capacitors changed). Fix: the
  default solver in the osc and pushing decks while they started from an operating point; since they start
  from a ramped supply, they use KLU like the other transient decks.
- **A 60 mA start burst overdrove the buffer** and ngspice stopped with "timestep too small" (osc at tt). Fix:
  30 mA, which starts the resonator just below its final amplitude.
- **Runs stopped at the noise sources' sample times.** With the bias and LDO of the first cuts in place,
  no_resonator, startup and osc at tt stopped with "timestep too small" in an npn13G2 of the buffer or the
  core, and every stop (23.7413, 30.7613, 83.6213, 98.0613, 213.6613 ns) fell on a sample time of the
  trrandom sources (1.3 ps plus a multiple of 20 ps); a 100 kohm leak on the buffer's collector node did not
  move the first stop. Fix: each held sample reaches the circuit through a 5 ps RC, and the decks that a start
  burst starts (osc, pushing) run with the noise sources off (noise = 0: one sample a second). no_resonator
  then runs at all four corners.
- **The enabled macro's operating point fell into the bias block's zero-current state** (osc and pushing at
  tt: gmin and source stepping and the default pseudo-transient all failed; VBUF 0.05 V, VREF 0.12 V). The
  ldo_loop deck had used nodesets taken from an op of an earlier netlist, which no longer matched the blocks.
  First fix: a 300 ns pseudo-transient with the sources ramped over 100 ns (optran) before every analysis,
  with gmin 1 nS.
- **An AC analysis after the pseudo-transient operating point was wrong.** core_port at tt, code 0, gave
  Z_dev +16.5-18.5j ohm after optran and -51.1-36.9j ohm after Newton alone (gmin 1 nS in both), at the
  same operating point (VCC 1.792 and 1.793 V, core current 7.75 and 7.76 mA); with optran and gmin 1 nS it
  gave -37.0-39.6j. The sign-off run before this change judged core_start_gain on those figures. Fix:
  core_port and ldo_loop solve their operating point by Newton with gmin 1 nS and no optran; osc and
  pushing start from the unpowered macro (supply ramp, EN, then the start burst at 60 ns), as startup does,
  so that no operating point of the enabled macro is solved. osc at tt gives the same figures both ways
  (offset -2123 ppm from power-up, -2120 ppm after optran), so the transient itself was sound.
- **core_port's operating point was not Newton's after all.** The resonator's own copy on node rline ends
  in a DC block, so its line floats at DC, the matrix is singular (xres.xth1.n7), gmin and source stepping
  fail and ngspice falls back to its built-in pseudo-transient operating point at every corner, although the
  deck's comment said Newton. Its answers match Newton's (tt, code 0, -51.1-36.9j ohm). A 1 Gohm DC path
  from rline let Newton converge at tt (code 1, -46.1-17.0j ohm, G_eff 2.74), but at fast_cold gmin
  stepping ended in NaN and the fallback then stalled for 26 minutes (model at fast_cold). The copy stays
  floating and the comment now says what runs.
- **The whole-macro benches ran past their time limits in a full run.** With every bench of the sign-off
  sharing the machine, startup (500 ns, 1 ps maximum step, noise sources on) had not finished after 25
  minutes at any corner (signoff run of the whole macro). Fix: time limits of 60 minutes for startup and
  pushing, 30 for osc and 40 for no_resonator; the step and the tolerances stay.
- **bias_loop found no crossing at slow_hot.** The loop gain was 0.65 at 4 MHz, the lowest tone of the
  0.5 us window, so the bench printed no margin. A 1 MHz tone in a 1 us window sat one bin from the 2 MHz
  tone and read |T| 1.0 at -180 degrees through leakage. Fix: tones from 2 MHz, each at least two 1 MHz bins
  from the next, in a 1 us window: 103.2 degrees at 2.5 MHz at slow_hot (bias_loop).
- **The settling pass of ldo_loop stopped at ff, 3.6 V, wcs passives** (crossing ff_wcs_cold) with timestep
  too small, after 300 ns with 100 ps steps and a 100 ns ramp. Fix: 500 ns, 50 ps and a 200 ns ramp.
- **The pushing deck wrote one file for four rails:** ngspice read `$rail.txt` as a variable named `rail.txt`.
  Fix: file names without a suffix.
- **Four pushing runs overran the bench's time limit.** One operating point and one 140 ns transient for
  each of the four rails took about 44 minutes at tt against the 40 allowed. Fix: one transient from
  power-up with the rail stepped through the four values, 80 ns a step, the last 40 ns of each measured.
- **The stepped pushing run measured its steps before they settled.** At fast_cold the slope from 2.7 to
  3.0 V read 1.09 MHz/V, past the row. The frequency in 10 ns slices of that run dips by about 0.9 MHz
  after each rail step and recovers with a time constant near 17 ns, so the 3.0 V window (40 to 80 ns after
  the step) read 0.2 MHz low. Two separate osc runs of the same corner at 2.7 and 3.0 V (copies with the
  rail set) gave -1585.6 and -1608.4 ppm, 0.46 MHz/V, and core currents of 7.546 and 7.566 mA. The core
  current's 4.6% rise that the stepped run showed from 2.7 to 3.0 V was the same unsettled transient, not the
  bias block's headroom, as signoff/pending had said. The same runs show that VSS itself carries 101 mV of
  6 GHz against the board, from the buffer's current in its bond wire, while VB and VREF carry 9.5 and
  2.1 mV against VSS. Fix: each step is held 120 ns and its last 40 ns are measured (the run ends at 555 ns).
- **The stepped pushing run measured its 2.7 V point before the start had settled** (supply_pushing, the
  second recorded attempt). The row read 1.59 and 1.38 MHz/V at slow_cold and slow_hot, all of it between
  2.7 and 3.0 V, while the model's small-signal sum of the rails at 2.7 V was -0.27 MHz/V (model at
  slow_hot: VCC and VB follow VDD by 0.021 and 0.011 at 1 kHz, VCAS by 0.59) and a DC sweep of the rails'
  deck at slow_hot moved VCC by only 2.7 mV from 2.7 to 3.0 V. The frequency in 20 ns slices of a slow_cold run with a
  longer first hold still rose after the burst: 5984.50 MHz at 150 ns, 5984.62 at 190 ns and 5984.81 at
  230 ns, so the old window (155 to 195 ns, 95 to 135 ns after the burst) read the 2.7 V point about
  0.4 MHz low. Fix: the 2.7 V rail is held to 255 ns and its point measured from 215 ns, 155 ns after the
  burst (the run ends at 615 ns); pushing at slow_cold then reads 5984.818, 5984.958, 5984.901 and 5984.876
  MHz at 2.7, 3.0, 3.3 and 3.6 V, 0.47 MHz/V (pushing at slow_cold), with the 2.7 V point still rising
  by about 0.06 MHz in 20 ns. The run took 55 minutes with three other runs on the machine, and the bench's
  time limit is now 90 minutes.
- **The detuned run was too short to judge.** At 300 ns the tt output was -44 dBm and passed the -40 dBm row,
  but it was growing 9 dB per 100 ns. Fix: 500 ns and a printed growth rate; the oscillator follows the 5%
  detuned resonator at tt (listed in signoff/pending).

## Core window: three recorded attempts

The figure of merit is the worst start gain G_eff = Re(G_dev G_res) over the four corners, with the printed
series line and th1 chosen for that worst case. The first two attempts were judged in an exploration deck that
was not kept: the whole macro of the first cut with the core replaced, its emitter current held by an outer
loop of operating points (7.9 mA at 27 C, proportional to absolute temperature) and, from the second attempt
on, its mean VCE held at 0.95 V, so that the core itself is judged and not the first cut's bias.

- **Before.** The first cut (sixteen emitters, C_BE 0.6 pF, C_E 1.18 pF, one 1.75 nH base wire, th1 a quarter
  wave) gave Z_dev -34.0-0.1j, -25.0+25.7j, -21.6+28.6j and -47.9-38.4j ohm at tt, slow_cold, slow_hot and
  fast_cold (core_port); with the loop phase counted, G_eff is 2.63, 0.47, 0.37 and -0.43.
- **Attempt 1: constant-gm current, two base wires (0.6 nH), a printed series line and th1 chosen.** Best
  G_eff 1.45, 0.88, 0.85 and 0.85 (printed line 1.9 nH, th1 turning the loop by 92 degrees). The chip alone
  still moves from -53 to -94 ohm of reactance: the MIM corner (+8/-10 ohm at tt), the HBT corner (+4/-4 ohm)
  and the cold fast corner set it, and a 14% change of the core current moves R_dev by only 4%, because the
  emitter resistances and C_pi limit the effective gm.
- **Attempt 2: the emitter network resized.** A grid over C_BE (0.15 to 0.6 pF), C_E (0.4 to 1.9 pF), 8 to 24
  emitters and 6.5 to 9 mA found that fewer, denser emitters (eight, at 1 mA each) and C_BE of 0.38 pF give the
  most -R at the slow corners (-36 ohm against -26). With one C_E for all corners the best is G_eff 1.26, 0.91,
  0.81 and 0.81 (C_E 1.0 pF): R_dev peaks near a C_E that differs by a factor of two between slow and fast.
- **Attempt 3: a two-bit emitter trim.** Switched cap_cmim in parallel with C_E, picked at each corner by the
  trim search of every whole-macro bench. In the same exploration deck: G_eff 3.67, 3.09, 2.93 and 3.02 at
  codes 1, 0, 0 and 3 (printed line 1.85 nH, th1 87.5 degrees). This is the design.

## Core window on the drawn core

- **The drawn core's wiring moved the window.** With the core extracted (C only, 272 fF of wiring), the board
  values chosen on the schematic core (printed line 1.85 nH, th1 87.5 degrees) gave Z_dev -46.0-2.6j,
  -40.2+6.1j, -39.3+7.3j ohm and G_eff 7.65, 3.29, 2.82 at tt, slow_cold and slow_hot, and at fast_cold no
  trim code with a positive start gain (code 3: -51.3-8.4j ohm); R_dev at an X_dev crossing reached -47.9 ohm
  there, past the stability bound (core_port, signoff sim on the extracted core). Fix (board values only,
  not a fourth attempt on the core): a grid over the printed line and th1 on the drawn core's port data
  gave 1.45 nH, and th1 135 degrees gives the largest worst-corner start gain: G_eff 2.64, 2.47, 2.15 and
  2.09 at codes 1, 0, 0 and 3 (core_port on the extracted core, every code at every corner, th1 rotated
  on the resonator's reflection); R_dev at any crossing is no lower than -41.0 ohm.
- **The settled frequency is 1100 to 2600 ppm low, and th1 cannot centre it.** osc at th1 135 degrees, each
  trim code forced, gave these signed offsets (ppm; "-" where the burst-started oscillation died):

  | corner | code 0 | code 1 | code 2 | code 3 |
  |---|---|---|---|---|
  | tt | -1376 | -2023 | -2854 | -2818 (-32.5 dBm) |
  | slow_cold | -2483 | - | - | - |
  | slow_hot | -2574 | - | - | - |
  | fast_cold | -698 | -1103 | -1400 | -1636 |

  Against core_port's small-signal loop phase at the same code, the settled oscillation lags by about 90
  degrees of loop phase, and th1 moves the offset by 34 to 39 ppm a degree (tt code 1 and fast_cold code 3
  at 135 and 137.5 degrees). Centring the slow corners needs th1 near 90 degrees, where fast_cold has no
  code with a positive start gain; centring tt at code 1 needs about 107 degrees, where its start gain is
  1.65. With the core's reactance spread (68 ohm between slow_cold and fast_cold at one code) wider than
  the bank's 41 ohm, no th1 and code choice meets both the frequency and the start gain at every corner.
  A 0.15 V higher VREF (VCE 1.17 to 1.31 V, VCE minimum 0.44 to 0.90 V) moved the offsets by under 90 ppm
  (osc at tt codes 0 and 1, slow_cold code 0, fast_cold code 3, with a source added in series with the
  LDO's reference in a copy), so saturation is not the cause. Open (signoff/pending): the next step is
  the core's large-signal reactance and a wider bank, not a board value. th1 stays at 135 degrees, where
  every corner starts.
## Core trim bank

- **The thick-oxide switch loses the bank's Q when off.** An sg13_hv_nmos of 520 um in series with a 0.47 pF
  MIM measured 27.7-153j ohm at 6 GHz when off (Q 5.5), and R_dev at the slow corners fell from -36 to -31 ohm.
  A thin-oxide sg13_lv_nmos of the same capacitance is nearly lossless when off (Q over 1000) and has half the
  on resistance for its off capacitance. Fix: lv switches, their gates fed from T0 and T1 through an 18k/10k
  rppd divider (1.0 to 1.3 V over 2.7 to 3.6 V) and held at RF ground by 0.6 pF.
- **The gate's series resistor made the switch's overlap capacitance lossy.** With the gate fed through 2 kohm
  alone, code 0 was 8 ohm more capacitive. Fix: the gate capacitors above.
- **A local VCC decoupling capacitor to VSSC makes R_dev too negative now.** 9.6 pF from VCC to VSSC moved
  Z_dev at tt from -39-1j to -65-14j ohm (core_port with the capacitor added to a copy of the netlist), past
  the stability bound, and a grid with the capacitor in place gave no better worst G_eff (2.76). The
  collector's RF current keeps returning through the LDO's decoupling to VSS, so VCC carries about 0.27 V of
  6 GHz ripple at tt (osc).

## Drawn core, second cut

The second cut (emitter sink in place of RE, three-bit bank) passed the sign-off's DRC and LVS at its
first run. One space under the kit's wide-line rule M2.e, which the sign-off's DRC does not report, was
mended later (the first note below). The second note is on what its wiring does to the core.

- **The VT stack's Metal2 stood 0.225 um from a QT emitter strap** (M2.e: 0.24 um beside Metal2 wider
  than 0.39 um over a run of more than 1.0 um). The stack (3.45 um wide) and the strap (1.85 um) ran
  side by side for 1.9 um. Fix: the stack's left edge 0.05 um further right, 0.275 um from the strap.
  tests/test_layout.py checks the wide-line rules on each drawn block.

- **The wiring takes 7.5 ohm of R_dev at tt.** core_alone at tt (VB 1.52 V behind 200 ohm) gives
  -48.0 ohm on the schematic core, -47.2 ohm on the extracted devices without their wiring capacitance
  and -40.5 ohm with it. The extraction holds 341.7 fF of wiring (274.7 fF in the first cut): 22.8 fF on
  B (8.7 to VSSC), 67.6 on E (36.1 to VSSC), 27.8 on C and 17.9 on VT. Taking one net's wiring out of
  the extracted netlist at a time gives back 2.6 ohm for B, 2.0 for E, 2.0 for D1 and D2 together and
  0.5 for C. B's share sits in the array's base taps and tree and in RB's feed, which this cut keeps as
  drawn. The worst corner is slow_hot, at -24.5 ohm against the row's -20 ohm (-40.5, -28.8, -24.5 and
  -66.9 ohm at tt, slow_cold, slow_hot and fast_cold). Not fixed.

## Drawn bias

- **The long PMOS fingers lay too far from the well tie** (DRC LU.a, 20 um). The 20 um fingers of PA,
  MPSU and MPR reached 21.6 um from the tie along the PMOS row's edge. Fix: an ntap strip beside every
  device with fingers over 12 um. Drawn up to the row's tie, its buried layer left a 1.1 um notch against
  the tie's (NBL.b, 1.5 um), so the strip ends 0.6 um short of the row's edge.
- **Two stubs of one net put their vias 0.15 um apart** (DRC V2.a and V2.b): MCB's source and the first QB
  collector column both land on CC within 0.4 um. Fix: a stub that lands beside another of its net shares
  that one's via.
- **The drawn wiring is heavier than the estimates in the schematic.** The extraction gives 239 fF on VBS
  (estimate 40 fF), 218 on EC (40), 197 on CC (60), 134 on XA (30) and 75 on XB (10), 1617 fF in all:
  VBS, EC and CC run the height of the 220-cell array in every column. With the drawn bias in the macro, bias_loop at tt gives
  113.9 degrees at 66.9 MHz against 109.6 degrees at 100.7 MHz on the schematic, and 105.0 degrees at
  slow_hot (bias_loop on a copy of the macro's configuration with the bias's layout key added).
- **The extracted bias simulates three times slower.** bias_loop at tt took 9.8 minutes with the drawn bias
  against 3.1 with the schematic, and 13.3 minutes at slow_hot, past the bench's 10-minute limit. The kit's
  npn13G2 cell has one emitter, so QA and QB are 160 devices in the extraction instead of 80, and the ring
  adds 60 dummies. Not fixed: the macro's configuration does not yet simulate the drawn bias.

## Corners (first whole run)

- **Loop gain below 2 away from tt** (core_port at slow_cold, slow_hot and fast_cold: 1.10, 0.96, 1.37).
  R_dev itself stays between -22 and -48 ohm, but the 1.75 nH base wire (+-20%) and the MIMs (+-10%) move the
  reactance at 6 GHz by up to 38 ohm, and a reactance at the line lowers the reflection gain. Not fixed yet: a
  smaller device reactance (a larger share of it tuned on chip or on the board, where the tolerance is tighter)
  is the next step.
- **LDO in dropout at 2.7 V.** At the slow corners the 2.0 V rail sags to 1.7 V and the rejection at 1 MHz is
  +5 dB (ldo_loop, startup). The rail was raised from 1.5 to 2.0 V for the core's emitter resistor after the
  LDO was sized. Not fixed yet.

## Blocks (first cuts)

- **aco_buf:** a 720 um cascode had a low fT and gave -8.1 dBm. Fix: 440 um with a 15 ohm bypassed part of the
  emitter resistor. The input HBT saturates briefly at peak current (H2 near -22 dBc).
- **aco_bias:** base-current copy resistors made the mirror overshoot 9 to 13% at start-up (removed); 5 pF
  directly on VB left 25 to 36 degrees of loop margin (helper current raised, 0.5 pF on the buffer loop).
- **The buffer's HBTs saturated for 60 ns at power-up.** VCAS charged the buffer's 1.5 pF cascode-gate
  capacitor from a 50 uA feed, and VBUF, driven by its follower, came up first: at 98 ns after the supply
  ramp the buffer's collector node stood 0.11 V above its emitter, with VCAS at 1.27 V of its 2.0 V
  (no_resonator at tt, buffer nodes saved), and ngspice stopped there. Fix: a 150 uA feed (15 PMOS fingers),
  RV 7.3 kohm and the replica NMOS at three fingers, so that VCAS keeps its 2.0 V and comes up in about 20 ns.
- **The buffer's HBTs saturated at every 6 GHz peak.** With VCAS at 2.0 V the input HBT's VCE swung from
  0.20 to 1.09 V (osc at tt), and startup at tt stopped in the buffer's HBT. Fix: RV 10 kohm, so that
  VCAS is 2.4 V and the HBTs sit at VCE 1.0 V; the swing is then 0.38 to 1.32 V at fast_cold (osc).
- **aco_bias soft start too slow.** VREF is half of VCAS, and the buffer's 3.75 pF VCAS decoupling charged
  through 5 kohm, so VCC reached 1.8 V some 110 ns after EN. The decoupling was cut to 1.5 pF.
- **aco_ldo:** a lightly damped inner Miller loop (1 um stage-1 devices) was fixed with 0.5 um devices and a
  1.4 kohm zero resistor; a 194 mV enable overshoot at low bias current was fixed with a replica clamp on the
  second-stage input.
- **Netlists lost their MOS.** With PDK=sky130A in the environment the kit's xschemrc stopped early and every
  project symbol came out missing. Fix: the Makefile sets PDK and refuses a netlist that names a missing symbol.

## Drawn buffer

- **Two decoupling capacitors failed TM1.b.** The cmim PCell insets its TopMetal1 by 0.44 um at 16 um but by
  only 0.02 um at 58 um, so the two 58 um top plates, 1.2 um apart, stood 1.24 um apart on TopMetal1 against
  the 1.64 um rule. A TopMetal1 strip that joined them over part of their height left two notches. Fix: the
  script reads each cap's top plate from the PCell, and the strip spans the plates' whole height.
- **The buffer bench stopped on an undefined parameter.** Its bias sources picked the bias block's values by
  temperature in a .param, where ngspice does not know temper. Fix: behavioural sources, which do.

## Model

- **The drive pulled the core's base to ground.** The first describing-function runs drove the line from
  a source at 0 V through 100 ohm, which is a DC path from the base: every amplitude gave +6.4+13.3j ohm,
  a core without bias (model at tt). Fix: a 100 pF DC block that starts charged from the operating point.
  The small-signal end of the sweep then reads -45.7-16.4j ohm against -46.6-17.3j from the AC run.
- **The rails' settling pass started the oscillator.** With the resonator on its line, the 500 ns
  pseudo-transient of model_rails had not finished after 5 minutes at tt. Fix: the resonator is taken off
  its line there, as in no_resonator; the rails' operating point and transfers do not depend on it.
- **The model bench ran past 30 minutes at tt.** Two transistor runs of 260 ns (VCC, then VB) took 13
  minutes each with the machine shared. Fix: one run in which VCC, then VB, step, and seven drive amplitudes.
- **The first transistor window came too early after the start burst.** At slow_hot the frequency still
  fell by 0.25 MHz between 60 and 90 ns after the burst, so the VCC pushing read low (1.71 against the
  model's 3.04 MHz/V). Fix: the first window starts 105 ns after the burst.
- **The model found no operating point of the core at slow_hot.** model_core carried its own copy of the
  resonator, whose line floats at DC behind the termination's DC block; the singular matrix sent ngspice to
  its built-in pseudo-transient, which stopped there with timestep too small, and a 1 Gohm DC path in that
  deck stalled at fast_cold (above, Benches). Fix: the resonator's one-port comes from a deck of its own,
  model_res (the resonator alone with a 1 Gohm DC path), and model_core holds the core alone, whose operating
  point Newton then finds with gmin stepping at slow_hot (model at slow_hot: spur -48.7 dBc, phase noise
  -121.95 dBc/Hz at 1 MHz, VCC pushing 3.04 MHz/V against 2.94 from transistors, 3.4%).
- **The planted bias fault crashed the model at fast_cold.** With the bias block's Miller capacitor a
  hundred times too large (tests/faults/bias_miller_typo.patch), the sign-off run of d8469e2 gave spurs of
  -35.0, -33.7 and -41.6 dBc at tt, slow_cold and slow_hot, but model_rails' settling pass failed at
  fast_cold (transient op failed, timestep too small), so signoff counted no catch and the run failed. Its
  four model runs also took 17 minutes of a 123-minute run. Not fixed: the entry runs with --release, and
  the miss is in signoff/pending (fault_bias_miller_typo).
- **The model's core pushing disagreed with the transistors at tt and fast_cold** (model_agreement). The
  sign-off run of 9adbe3c gave 3.34 and 2.76 MHz/V on VCC from the model against 2.52 and 1.81 MHz/V from
  the transistor run (32.6% and 52.4%), and on VB -8.20 and -8.12 against -4.97 and -4.74 MHz/V, while
  slow_hot agreed on VCC (3.04 against 2.94 MHz/V, 3.4%) but not on VB (-4.47 against -2.33). Three
  attempts are recorded.
  - Attempt 1 (analysis). Self-heating was ruled out: the kit's npn13G2 (VBIC, selft 1) at Nx = 2 has rth
    6.1 K/mW and cth 0.83 pJ/K, a thermal time constant of 5 ns. An unsettled window after the VCC step was
    ruled out at tt: in 10 ns slices of model_push the frequency recovers with a time constant near 12 ns
    and moves by 0.003 MHz across the window, for a 0.255 MHz step.
  - Attempt 2 (the drive's DC block). A copy of model_push at tt that saves the line's voltage and the
    resonator's current gave the core's impedance in the oscillator within 1 ohm of the describing
    function, but the line's DC sat 18 mV lower than in the drive runs: the 100 pF block held the base at
    its small-signal operating point, while on the resonator the base self-biases through RB. Fix: a 2 pF
    block, which the base's DC follows within 10 ns, and 18 ns drive runs. The model at tt then gave
    2.98 MHz/V (18.2%), and drive runs at fast_cold 2.66 MHz/V against 1.81 (all outside the sign-off).
  - Attempt 3 (the transistor run). Its first window started on the start burst's slow tail (at
    fast_cold the frequency fell 0.02 MHz from 110 to 140 ns, and held within 0.003 MHz from 150 ns), and
    VB sat 10 mV below its value while VCC stepped. Drive runs at fast_cold with VB 10 mV low gave the
    core's dZ/dVCC at fixed amplitude as -3.99-7.73j ohm/V, against -5.19-9.28j at VB's value, and at the
    transistor run's own amplitude, frequency and rails they matched the oscillator's impedance within
    0.03 ohm. Fix: two transistor runs, each stepping one rail about its value with the other at its own,
    measured from 150 ns. They gave 2.33 and 2.98 MHz/V on VCC and -6.76 and -2.72 MHz/V on VB at
    fast_cold and slow_hot (the two runs alone, outside the sign-off), against the model's 2.66 and 2.93
    MHz/V on VCC from the new drive runs. In the sign-off run of d8469e2 the agreement was 7.5, 1.8, 1.4 and 14.9% at
    tt, slow_cold, slow_hot and fast_cold, and the row is met.

## Core window at the balance

The three attempts before this section judged the window on the small-signal port; the frequency row needs
it judged at the balance. Figures below come from drive runs of the model's describing function
(benches/model_drive.sp) and from model_port's AC sweep, run outside the sign-off on the core cell with its
rails held at the macro's operating point, and from a grid over the printed line and th1 evaluated on that
data (the balance, the turn of the G_dev angle, G_eff and R_dev where X_dev crosses zero).

- **Attempt 4: board values alone.** On the drawn core of 579c316 at its four codes, no printed line from
  1.45 to 2.6 nH with any th1 met the turn, G_eff and the stability bound together. A printed line of
  2.25 nH with th1 55 degrees gave offsets of -61 and +62 ppm, turns of 9 and 27 degrees and G_eff 3.5 and
  5.9 at tt and fast_cold, but R_dev at the crossing was -50.8 and -52.7 ohm: the added inductance moves
  the crossing to 5.7 GHz, where the series feedback's -R is larger (design review Y2).
- **Attempt 5: an emitter current sink.** RE's loss at 6 GHz (w RE C_E near 1.3) gave the device line its
  AM-PM: dX/dR along the describing function was 0.5 to 1.35 between codes and corners. With RE replaced by
  an ideal current source the same core's dX/dR fell to about 0.2, and an HBT sink (two Nx=2 devices with
  a mirror from VB) matched it within 1 ohm at tt. With the sink the device is about 25 ohm more negative
  at one C_E, so C_E can rise, which cuts the AM-PM further. The corner spread stayed: with C_BE at
  0.38 pF, equal R_dev at slow_hot and fast_cold left 14 to 16 ohm of reactance between them, and the best
  grid point still missed G_eff at fast_cold (2.28) and offset by up to 346 ppm.
- **Attempt 6: C_BE 0.73 pF and a three-bit bank.** C_BE's MIM corner sets much of the reactance spread
  (X_CBE was -70 ohm); at 0.73 pF with a smaller C_E the spread at equal R_dev halved, and a three-bit bank
  of 0.19 pF steps on 0.85 pF covers slow to fast. Two short base wires of 0.35 nH together cut the wire's
  share. On the schematic core with the PTAT current set by VB, a printed line of 0.85 nH and th1 of 85
  degrees meet every criterion at every corner: G_eff 3.24, 2.94, 3.47 and 3.48, predicted offsets +21,
  +238, -89 and -94 ppm, turns -6, -19, 3 and 1 degrees, R_dev at the crossing -37.3, -34.5, -41.0 and
  -40.8 ohm at tt (code 3), fast_cold (code 7), slow_hot and slow_cold (code 0). The model bench at tt on
  the schematic core picked code 3 (G_eff 3.32, turn -6.6 degrees, balance +21 ppm) and osc settled
  102 ppm low, of which about 118 ppm is the 1 ps step's own error (signoff sim of both benches at tt).

- **Attempt 7: the drawn core at its final C_E and RB.** The extracted core (C_E 0.68 pF fixed, RB
  1.4 kohm, the board's DC block 4.7 pF) was driven at the four corners with the printed line at 1.5 nH,
  and the grid was evaluated on that data. A printed line of 0.9 nH with th1 85 degrees meets every
  criterion: codes 2, 0, 0 and 7 at tt, slow_cold, slow_hot and fast_cold, G_eff 4.34, 2.92, 2.93 and
  3.01, predicted offsets -22, -176, -163 and +131 ppm, turns -16, 1, 3 and -18 degrees, R_dev at the
  crossing -39.6, -40.4, -40.7 and -35.1 ohm. A printed line of 1.5 nH left every code without a balance
  (the model bench at tt, no trim code starts and balances). With 0.9 nH the model bench at tt (signoff
  sim, the bias block and LDO of main) picked code 2 at G_eff 4.46, a turn of -17.1 degrees and a balance
  24 ppm low.

## Emitter sink mismatch

- **The sink mirror's HBTs set the core current's spread.** With VB held at 1.44 V, 30 mismatch samples
  of the core alone at tt (operating point only, the kit's mismatch libraries, run outside the sign-off)
  give 4.4% sigma/mean of the core current: 3.7% with only the HBTs mismatched and 0.96% with only the
  resistors. With VT held by an ideal source the sink devices QT1 and QT2 alone give 3.4%: their emitters
  are degenerated by 95 mV (RT, 20 ohm), so a VBE spread of about 4 mV between samples moves the current
  by 3%. Doubling RR's, RREF's or RT's area or QR's emitters changed nothing (4.37 to 4.55%). The fix is
  more degeneration or more sink emitters; the sink's VCE (0.5 V, its base-collector junction forward by
  0.35 to 0.6 V) leaves no room for the first at today's VB, and the second adds collector capacitance to
  the emitter node, which the bank's steps would have to absorb. Not fixed (signoff/pending,
  aco:spec:bias_mismatch).

## Bias block, second cut

The second cut has 2 QA and 18 QB units at equal currents (RA = RB), so R1 carries VT ln 9, about 57 mV.
It has 21 HBTs in the schematic and 23 in the extraction, against 83 and 223 before. Figures are from
bias_alone at the four corners unless another bench is named.

- **The core current ran 12% high once the core drew its current through a sink.** VB now sets the
  current through RREF into the sink's reference, and R1 at 4.1 um gave 8.86 mA at tt and 10.47 mA at
  fast_cold, over the 9.5 mA bar. Fix: R1 at 4.6 um, which gives 7.73 mA at tt and 6.47 to 9.15 mA over
  the corners (scaled to 27 C).
- **VB stalled at slow_hot and overshot at fast_cold.** The floor follower stepped VB to about 0.95 V
  within 5 ns, and the step kicked G2 up through the 0.3 pF Miller capacitor (to 3.0 V at slow_hot, 4.0 V
  at fast_cold). VB then waited while the amplifier slewed G2 back down through CC. VREF reached its 5%
  band 42.5 ns after EN at slow_hot and overshot 5.8% at fast_cold. Fix: the floor device pulls G2
  instead of lifting VB, and ML holds G2 at PI until DL, which follows EN through RD and CD, lets it go.
  VB then rises through the helper at a rate set by CC.
- **The extracted block settled 2.7 ns later and overshot 1.3% more than the schematic.** The extraction
  puts 69 fF on G2 and 58 fF on VB beside a 45 fF Miller capacitor. With ML at 4 um, VREF reached its 5%
  band 22.1 ns after EN at slow_hot and overshot 3.1% at fast_cold. Fix: ML at 24 um and CC at 5 um. The
  extracted block then settles VREF in 13.8, 16.0, 19.6 and 8.9 ns at tt, slow_cold, slow_hot and
  fast_cold, with at most 0.8% overshoot.
- **The core current's mismatch spread is far over its bar** (bias_mm at tt). The amplifier's offset and
  the VBE mismatch of the QA and QB units both add straight to the 57 mV across R1, so 1 mV of either
  moves the core current by about 2%. Under the kit's mismatch models (30 seeds of bias_alone at tt) the
  MOS devices alone give 7.9%, the HBTs alone 5.5% and the resistors alone 1.9%. The first cut's amplifier
  (240 um pair, 32 um NMOS mirror over 5.2 kohm) brings the MOS share to 2.9%, but VB then overshoots by
  12 to 16%. Not fixed: a larger VBE difference (IA above IB, or more QB units per QA unit) and an
  amplifier with less than 0.5 mV of offset are both needed.
- **QRB's ring left a 0.2 um notch on Metal1 above the NMOS row's VSS tap bar** (M1.e: 0.22 um beside
  Metal1 wider than 0.3 um over a run of more than 1.0 um). The ring's lower strip (0.5 um) and the tap
  bar (0.6 um) were one VSS shape, joined at the ring's left end, with a 0.2 um gap between them over
  5.8 um; the sign-off's DRC does not report it. Fix: Metal1 fills the gap over the ring's length.

## LDO, fast rail

The start figures below come from benches/ldo_start.sp and from a copy of it kept outside the project
in which bench sources give VREF (5% of final 17 ns after EN), IBL (1 ns after EN) and VB, so that the
LDO could be judged against the faster bias block before it exists.

- **The rail waited for the LDO's own bias lines.** IBL's 20 uA charged about 0.37 pF of gates (MNB's 30
  units of 4u/1u and the other 4u/1u mirrors), then MB1 charged the PB line and the clamp's 10 uA charged
  a 40u/1u replica. With IBL present 1 ns after EN, G began to fall 5 ns later and the clamp came up
  8 ns after that. Fix: mirror units of 1u/0.5u (NMOS) and 5u/0.5u (PMOS), an 8u/0.5u clamp replica,
  and the clamp fed from VDD through RCL behind an EN switch, so that it holds A from EN on.
- **A fell to VSS while the rail caught up.** With no clamp yet, the first stage pulled A to 0 V, MN5 and
  MP4 turned off and the pass ran at its 18 mA limit until CC had lifted A by about 1.1 V, which took
  1.3 to 1.7 V of rail. The rail overshot the rising target by 0.2 V, then sagged 0.19 V below it when
  the core current arrived (tt). Fix: the clamp above. The rail then rises at the loop's slew.
- **CFF lifted FB ahead of the rail.** 0.4 pF against the 30 kohm divider passed 0.9 of a fast VCC edge to
  FB, so the loop shut the pass in mid-rise and waited for FB to relax (6.5 ns). On a ramp the rail
  lagged twice VREF by about 5.5 ns: with the start fixes but the old compensation VCC reached 5% of its
  final value 35.7 ns after EN at tt. Fix: CFF 45 fF, close to the FB node's own capacitance, and CC
  0.5 pF for the crossover that the larger CFF had given. VCC then reaches 5% 21 ns after EN.
- **A smaller pass device left saturation at slow_hot.** 300 um raised the phase margin with 5 mA of the
  core's current taken over by a bench source from 47 to 58 degrees (tt), but at 2.7 V, with VCC at
  1.94 V, the load step regulated to -13 mV against -2 mV. The pass stays at 600 um.
- **MPD at a twentieth of the pass lost regulation.** The limit fell to 12 mA, MP4 turned off at tt and
  VCC sat 14 mV low with -30 dB of the LDO's own rejection at 1 MHz. MPD stays at a thirtieth.
- **The crossover moves by 2.1x over the corners** (37 MHz at slow_hot, 77 MHz at fast_cold), mostly with
  the input pair's gm. Degeneration resistors in the pair narrowed this only to 1.8x and cost gain margin
  at fast_cold; a capacitor on A lowered the margin to 41 degrees. CC is set so that slow_hot keeps
  35 MHz. Fast_cold then has 7.7 dB of gain margin against 9.6 dB before, and the 2 mA load step
  overshoots by 20 mV after a 52 mV dip, against 11.5 mV before. Open.
- **Short mirror units run above their diode.** At G's drain voltage a 1u/0.5u unit of MNB carried 11%
  more than MB0, and the LDO drew 1.00 mA at tt. Fix: 28 units (0.62 mA); the LDO draws 0.94 mA.
- **The rail now passes VREF's own overshoot.** With today's bias block at fast_cold, VREF rises to
  0.97 V and settles near 0.79 V; the old LDO was too slow to follow it (0.11 V on VCC), the new one
  follows it and VCC peaks 0.33 V above its settled value (ldo_start). Open: the overshoot limit of
  0.1 V needs a VREF that does not overshoot, which the bias block's redesign is to give.
- **The dropout helper stayed off at slow_cold.** The clamp held MN5 near 23 uA there, above the 20 uA at
  which XR rises, so with VREF raised until the loop asked for more than 2.7 V, G stopped at 1.02 V
  (a copy of the start deck, 4 mA added to the core's load). Fix: MPXR at 9 uA, so that XR rises below
  45 uA of MN5. G then reaches 0.30 V with the pass carrying 9.6 mA and VCC 0.12 V below VDD. At
  slow_hot the headroom detector keeps the helper off down to 0.38 V of headroom: G stops at 1.13 V with
  11.3 mA in the pass, well beyond the core's 7.3 mA.
- **The current core oscillates with the resonator off its line.** With the emitter current sink and
  the three-bit bank, the core oscillates near 5.3 GHz on the bare line at tt (trim codes 1 and 2), with
  this LDO and with the earlier one alike. ldo_start then read every 5% time as 170 ns and 0.12 V of
  overshoot, all of it the tone on the rail and on VREF (ground bounce on the bond wires). Fix: ldo_start
  reads the rail, VREF and the core current through two 0.5 ns RC sections.
- **The rail's last 0.3 V waits for the loop at slow_hot.** On the current core, with VREF at 5% of final
  18.7 ns after EN, VCC gets there 29.0 ns after EN at slow_hot, against 25.9 ns at tt. The core's
  current rises by 5 mA while VCC climbs its last 0.3 V, and the Miller capacitor then takes most of the
  input pair's current. The pair is not fully steered even at 0.3 V of error, because MP1 runs into
  triode with N1 near 1 V, so A rises and the pass falls back to 4.4 mA. The clamp is not involved (MNCL
  is off from 40 ns on), and a clamp replica at MN5's channel length (MNC2 16u/1u) moved the time by
  0.06 ns. Fix: a fifth tail unit (116 uA at tt). VCC then reaches 5% 27.9 ns after EN at slow_hot and
  24.9 ns at tt, the LDO draws 0.97 mA at tt, and fast_cold keeps 66 degrees of phase margin with
  7.2 dB of gain margin (91 MHz crossover).
- **The dropout helper fell short on the current core.** At 2.7 V and slow_cold, with VREF raised by
  0.5 V and 4 mA added to the core's 5.4 mA, G stopped at 0.32 V against MPD. Fix: MNXE and MNXB of
  three 10 um fingers each. G then reaches 0.29 V with VCC 0.12 V below VDD, and the loop at fast_cold
  keeps 65.6 degrees of phase margin.

## Whole macro with the second-cut bias and the fast-rail LDO

- **The bias block's PTAT cell rectifies the core's 6 GHz.** Once the oscillation is large, VREF falls from
  0.870 to 0.740 V, VB from 1.472 to 1.261 V, and with them VCC from 1.694 to 1.479 V and the core current
  from 8.0 to 5.4 mA (a copy of startup at tt with the osc bench's burst and no noise, run to 200 ns outside
  the sign-off). The LDO is not the cause: FB equals VREF within 1 mV and the pass gate sits at 2.2 V.
  QA, the cell's two-unit side, carries about 100 mV peak to peak of 6 GHz across its base-emitter
  junction and QB much less, so the cell's 57 mV VBE difference shrinks by about 15 mV and the PTAT
  current by about 27%. The ripple reaches BI directly and not through VB: 10 pF from VB to VSS took VB's
  ripple to 1 mV but left QA's at 99 mV and VCC at 1.508 V. A cap_cmim of 1 pF from BI to VSS in a copy of
  the extracted bias took QA's ripple to 24 mV, VCC to 1.675 V and the core current to 7.69 mA (0.3 pF:
  48 mV, 1.648 V, 7.37 mA). Not yet in the block: with RF (5.3 kohm) it puts a pole near 30 MHz in the
  bias loop, whose phase margin and VREF's start then need their own runs, and the drawn bias must
  follow. In the sign-off run of 61abadc the macro settled with 2.4 to 4.5 mA in the core and VCC 1.24 to
  1.45 V (osc), and the output power missed the row at slow_cold and fast_cold.
- **The stall moved to the oscillation.** With the noise sources starting 30 ns after EN, startup at tt
  stopped at 402.3 ns on a noise sample, where the core's VCE peaks and the sink's VCE bottoms out near
  0.25 V, at the edge of saturation. startup now runs to 350 ns; in the sign-off run of 61abadc it still
  stopped at fast_cold.
