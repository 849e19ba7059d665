Design review
=============

The plan was reviewed before the first build (R, S), the first whole circuit was reviewed at typical (V),
and the revised plan once more (W). Each finding is a failing case worked through the plan or the circuit,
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
     - core_port, row core_start_gain
   * - R2
     - Off resonance the line is 50 ohm, so a core with R_dev below -50 ohm where X_dev crosses zero
       oscillates without the resonator
     - blocking
     - emitter ground on four parallel wires; R at every zero of X held above -42 ohm at the picked trim code
     - core_port (row core_stability_bound); no_resonator (rows no_resonator_quiet, no_resonator_core_on)
   * - R3
     - Start-up counted in time constants and seeded by the simulator
     - major
     - budget in e-folds from a stated A_0; seeded thermal sources; EN edge off the sinc nulls
     - startup (row startup)
   * - R4
     - gm and MIM spread move R_dev 2.3 times against a window of 1.5 times
     - major
     - constant-gm core current, C_BE and C_E sized for the most -R, two-bit emitter trim (V1)
     - core_port at every corner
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
     - core_port at every corner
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
       th1 set from the corners, two-bit emitter trim. Start gain is met at every corner; the settled
       frequency is not (1100 to 2600 ppm low): at full amplitude the loop phase lags the small-signal
       phase, and the bank's span is short of the corners' reactance spread (doc/failures.md)
     - core_port, startup, osc at every corner; frequency and function in signoff/pending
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
     - two-bit switched MIM bank in the emitter network, searched by every whole-macro bench
     - core_port (trim_code) at every corner
   * - W1
     - The wire and MIM tolerances alone exceed the window
     - major
     - base wire cut to two in parallel (0.6 nH), printed series line carries the rest
     - core_port at every corner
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
     - core_port (row core_start_gain, loop_phase_deg)
   * - W5
     - The frequency figure is unsigned, and a no_resonator bench could pass with the core off
     - major
     - osc prints the signed offset and loop phase; no_resonator keeps the DC block and prints the core current
     - osc; no_resonator (row no_resonator_core_on)
