Design review
=============

The plan was reviewed before the first build (R, S), the first whole circuit was reviewed at typical (V),
the revised plan once more (W), the drawn macro on its sign-off run (X) and the third revision of the plan
(Y). Each finding is a failing case worked through the plan or the circuit,
with its severity, the fix taken or the reason for none, and the run or test that covers it. Bench and row
names are those of ``signoff/aco.toml``; a row still unmet is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 8 34 10 30 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With C_pi alone the core's reflection gain at the pad is 1.2 to 1.5, below the 2 the resonator needs
     - blocking
     - C_BE swamps C_pi; base wires and a printed series line tune out the rest; the one-port is taken at the line
     - model, row core_start_gain
   * - R2
     - Off resonance the line is 50 ohm, so a core with R_dev below -50 ohm where X_dev crosses zero
       oscillates without the resonator
     - blocking
     - emitter ground on four parallel wires; R at every zero of X held above -42 ohm at the picked trim code
     - model (row core_stability_bound); no_resonator (rows no_resonator_quiet, no_resonator_core_on)
   * - R3
     - Start-up counted in time constants and seeded by the simulator
     - major
     - budget in e-folds from a stated A_0; seeded thermal sources; EN edge off the sinc nulls
     - startup (row startup)
   * - R4
     - gm and MIM spread move R_dev 2.3 times against a window of 1.5 times
     - major
     - constant-gm core current, C_BE and C_E sized for the most -R, emitter trim bank (V1, X1)
     - model at every corner
   * - R5
     - LDO output pole below the unity-gain frequency
     - blocking
     - Miller capacitor from VCC around the second stage and the pass device
     - ldo_loop (row ldo_phase_margin)
   * - R6
     - Spur and phase-noise budgets do not close through K_core
     - major
     - K_core target of 10 MHz/V; VCC and VB noise in the model's sum
     - model bench (rows supply_spur, phase_noise, met at every corner; K_vcc 1.3 to 3.3 MHz/V); VCC noise
       at 1 MHz is 180 to 186 nV/rtHz against the 45 nV/rtHz budget, from the bias block's VREF (rails
       deck's .noise, run outside the sign-off), and phase_noise holds 1.6 dB of margin at tt
   * - R7
     - LDO overshoot at enable takes Q1 past breakdown
     - blocking
     - soft-started VREF, pass current limited
     - startup (vcc_peak_v, vce_peak_v)
   * - R8
     - Beta-helper puts the reference HBT near 2 V
     - blocking
     - hv NMOS cascode on the reference collector
     - osc (row vce covers every npn13G2)
   * - R9
     - RF peaks reverse the core base current and VB cannot sink
     - major
     - mean VCE near 1 V; VB sinks through a bleed
     - osc (vce_peak_v, ib_core_ua) at every corner
   * - R10
     - Buffer out of headroom at 2.7 V
     - major
     - load near 110 to 120 ohm, ground-referred cascode gate
     - osc at the slow corners (row output_power); pushing's 2.7 V point
   * - R11
     - Model pushing read in rad/s per volt as Hz/V
     - major
     - divide by 2 pi
     - tests/test_model.py: a series resonator and a known reactance change (a factor of 2 pi or a sign fails)
   * - S1
     - Only a kind-models configuration, so neither DRC, LVS nor the extracted core is checked
     - blocking for release
     - ``signoff/aco_core.toml`` of kind analog; aco_core's layout key in ``signoff/aco.toml``
     - aco_core DRC, LVS, pex; every whole-macro row on the extracted core
   * - S2
     - A reference at lower current density makes the core current fall with temperature
     - major
     - core current close to PTAT from the bias block
     - bias_mm, osc (icore_ma) at every corner
   * - S3
     - The model's pushing uses only dX_dev/dV, so the VB path goes unseen
     - major
     - both balance equations with the amplitude derivatives and dR_res/dw
     - model bench: the VB path printed against a transistor run (k_vb_model, k_vb_tran)
   * - S4
     - R_dev goes with C_BE C_E, so the MIM spread alone spans the window
     - major
     - emitter trim bank picked at each corner
     - model at every corner
   * - S5
     - A small capacitor from EN cannot put 10 mV on a 265 pF resonator
     - major
     - the kick is judged at slow_hot by the e-folds it saves, and removed where it saves fewer than two (V3):
       restored in a copy it saved 36 ns (234 against 270 ns), 1.7 e-folds, and is out of the design
     - startup at slow_hot with and without the kick (doc/failures.md, Core)
   * - S6
     - The beta-helper loop has no stability bench
     - major
     - bias_loop: loop broken by Middlebrook injection, core and buffer as loads, IREF pin at 0.5 and 2 pF
     - bias_loop (row bias_phase_margin)
   * - V1
     - X_dev moves from -38 to +29 ohm over the corners, four times what the resonator absorbs
     - blocking
     - two parallel base wires and a printed series line, eight emitters with C_BE sized for the most -R,
       th1 set from the corners, an emitter trim bank; the settled frequency missed until the device
       line was made radial at the balance (X1)
     - model, startup, osc at every corner
   * - V2
     - The LDO drops out at 2.7 V: the pass gate's diode caps VSG
     - blocking
     - gate drive to within 0.3 V of VSS, no diode on the gate
     - pushing and osc (vcc_v) at the slow corners
   * - V3
     - Start-up spent waiting for the rail and growing from the thermal floor
     - major
     - soft start of 20 to 30 ns; start gain raised; the kick removed, as it saves fewer than two e-folds
       at slow_hot
     - startup at every corner; startup at slow_hot with and without the kick (README, doc/failures.md)
   * - V4
     - The fast corner gives no figures
     - major
     - the stalls were at the noise sources' sample times (5 ps RC on each sample) and in the buffer's
       saturating HBTs (VCAS 2.4 V); osc and pushing start from power-up; ldo_loop's Newton starts from a
       settled pass's nodesets; no tolerance loosened
     - every bench at fast_cold
   * - V5
     - The detuned row asserted the wrong behaviour: the oscillator follows its resonator
     - major
     - no_resonator bench with the quiet row; detuned kept and prints how the frequency follows. The old row's
       miss at tt (-15.9 dBm at 6.29 GHz) was a case whose expected answer was wrong
     - no_resonator, detuned
   * - V6
     - bias_mm fed the core from an ideal 2.0 V rail
     - major
     - the real LDO feeds the core
     - bias_mm (row bias_mismatch)
   * - V7
     - The core's settled VCE peaks at 1.71 V at tt
     - major
     - base current kept forward at every corner, peak printed beside the mean
     - osc (vce_peak_v, ib_core_ua)
   * - V8
     - The schematics were written by programs
     - minor
     - generators and their equality test removed; the .sch files are the source
     - none needed
   * - V9
     - CI installed into the system Python and stopped with a plain PATH
     - blocking for CI
     - a virtual environment under build/, python3-venv from apt where missing
     - ``.ci/run`` with an empty HOME and PATH=/usr/local/bin:/usr/bin:/bin
   * - V10
     - The core limits its amplitude by saturating
     - major
     - smaller collector load
     - osc (vce_peak_v, vce_min_v) at every corner
   * - V11
     - The IREF pin leaves the reference source no headroom at 2.7 V
     - major
     - IREF pin at least 0.5 V below VDD at slow_cold
     - bias_mm and osc (iref_pin_v)
   * - V12
     - Process, not temperature, sets most of the reactance spread
     - major
     - switched MIM bank in the emitter network (three bits since X1), searched once a corner in the model bench (Y3)
     - model (trim_code) at every corner
   * - W1
     - The wire and MIM tolerances alone exceed the window
     - major
     - base wire cut to two in parallel (0.6 nH), printed series line carries the rest
     - model at every corner
   * - W2
     - A Miller capacitor around a non-inverting path closes a positive loop
     - major
     - inverting path around the Miller capacitor; closed-loop load step
     - ldo_loop (step figures)
   * - W3
     - A PTAT core current against a flat VCC moves the core's VCE
     - major
     - VREF from the target VCE plus a copy of the core current in rppd
     - osc (vce_core_v, vcc_v) at every corner
   * - W4
     - The start gain ignored the loop phase
     - major
     - G_eff = Re(G_dev G_res) at the resonance with th1 and the resonator in place
     - model (row core_start_gain, loop_phase_deg)
   * - W5
     - The frequency figure is unsigned, and a no_resonator bench could pass with the core off
     - major
     - osc prints the signed offset and loop phase; no_resonator keeps the DC block and prints the core current
     - osc; no_resonator (row no_resonator_core_on)
   * - X1
     - The balance lands on the resonance's skirt: at tt, code 1, Z_dev goes from -45.8-16.6j ohm at
       small signal to about -17.4+6.6j ohm at the balance and the G_dev angle turns by about 100
       degrees, so the settled offset is 1650 to 2660 ppm low at every corner
     - blocking
     - an emitter current sink in place of RE, whose RF loss gave the device line its AM-PM; C_BE 0.73 pF,
       C_E 0.85 pF and a three-bit emitter bank; board values chosen on the describing function
     - model (rows core_turn, core_start_gain, core_stability_bound; z_small, z_balance, turn and
       offset printed), osc (rows frequency, frequency_centred), doc/device_line.png
   * - X2
     - The trim search picks the largest small-signal gain, which favours codes beside Z_dev = -50 ohm
     - major
     - the search picks by the balance criterion: among codes with G_eff >= 2.5, R_dev >= -42 ohm where
       X_dev crosses zero and a turn within 20 degrees, the balance nearest the resonance (aco/trim.py)
     - model (trim_code, row trim_table); tests/test_trim.py
   * - X3
     - Start-up waits for the rail: at tt VCC is within 5% 63 ns after EN, and the ring that EN leaves in
       the tank decays by 22 dB before growth begins
     - major
     - soft start of VREF and VB within 20 ns, LDO slew for a 30 ns rail
     - startup (rows rail_up, core_current_up, rail_overshoot, startup)
   * - X4
     - The bias block holds 83 HBTs (223 extracted), its PTAT pair runs with a forward base-collector
       junction, and Newton from zero finds a second DC state
     - major
     - second cut of the bias block (aco_bias)
     - aco_bias's sign-off; bias_alone; ldo_loop (operating point from zero and from power-up)
   * - X5
     - The Leeson floor used a noise factor of 0.87, below 1: the loop's own loss was left out
     - minor
     - F = 1 + T_dev/T0
     - model (noise_factor)
   * - X6
     - CI took 87 minutes of the 120-minute landing limit, about 560 bench-minutes
     - major
     - no trim search in the whole-macro benches (one in the model bench, a committed code table for
       the rest); the detuned bench out of CI; a smaller bias block
     - README (bench minutes of the sign-off run)
   * - X7
     - README has no block diagram
     - minor
     - README opens with one
     - README
   * - X8
     - The frequency pending reason called the row out of reach on small-signal data alone
     - minor
     - pending reasons rewritten from the runs of the describing function and osc
     - signoff/pending
   * - X9
     - The base wire was two 0.6 nH wires in README and one 0.6 nH in the deck
     - minor
     - one value, 0.35 nH for the two wires together, in benches/wires.inc, README and datasheet
     - benches/wires.inc
   * - X10
     - The detuned bench had no row, so CI never ran it, and nothing said so
     - minor
     - detuned leaves aco.toml for benches/detuned.toml (make detuned), with its reason there and in README
     - make detuned
   * - Y1
     - Growth from the thermal floor at G_eff 2.5 takes about 262 ns at slow_hot, and the rail's edge
       seeds only about 2 uV
     - major
     - the rail and the core current are up about 30 ns after EN (fast-rail LDO, soft-started bias),
       so growth starts from the thermal floor at once; with a fast rail the EN edge's own ring was
       about -116 dBV at the load, below the floor, so it seeds nothing
     - startup at every corner (row startup: 160 ns at tt in the run of 61abadc; the slow corners and the
       rail's sag in oscillation are in signoff/pending)
   * - Y2
     - An inductive X_dev at 6 GHz moves its zero crossing near 5.6 GHz, where R_dev is about -52 ohm
     - blocking
     - the emitter sink cuts the AM-PM, so X_dev at small signal stays near zero and the crossing near
       6 GHz; the bound is judged at the crossing (1 to 20 GHz) at every code and the search passes
       over codes that fail it; the worst over every code is printed
     - model (row core_stability_bound, r_dev_worst_every_code_ohm); no_resonator at the code picked
   * - Y3
     - A describing-function trim search in every bench doubles the CI time
     - major
     - one search a corner, in the model bench; the other benches read benches/trim_codes.toml, and
       the row trim_table holds the table to the search
     - model (row trim_table)
   * - Y4
     - The 30 ns rail is set by the LDO's slew, 31 to 44 mV/ns
     - major
     - LDO slew of at least 80 mV/ns at slow_hot, soft start within 20 ns
     - startup (row rail_up); ldo_loop
   * - Y5
     - th1 was steered on the 1 ps trapezoidal error, which reads the frequency about 118 ppm low
     - major
     - th1 from the balance angles of the model, not from osc; osc held to 300 ppm at the 1 ps step (the
       review's 0.5 ps check was not run)
     - model (loop_phase_balance_deg); osc (row frequency_centred)
