Design review
=============

The plan was reviewed twice before and during the first build. Each finding below is a failing case
worked through the plan, its severity, the fix taken (or the reason for none) and the run or test that
covers it. Bench and row names are those of ``signoff/aco.toml``.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1

   * - Case
     - Severity
     - Fix
     - Covered by
   * - R1: with C_pi alone the core's reflection gain at the pad is 1.2 to 1.5, below the 2 the resonator needs
     - blocking
     - C_BE swamps C_pi; the base wire tunes out the rest; the one-port is taken at the line
     - core_port, row core_start_gain
   * - R2: a small C_E against the ground wires swings R_dev past -50 ohm off resonance
     - blocking
     - emitter ground on four parallel wires (0.1 nH); R at every zero of X held above -42 ohm
     - detuned (row detuned_quiet), core_port (row core_stability_bound)
   * - R3: start-up counted in time constants and seeded by the simulator
     - major
     - budget in e-folds from a stated A_0; on-chip kick; seeded thermal sources; EN edge off the sinc nulls
     - startup (row startup); kick fault pending
   * - R4: gm and MIM spread move R_dev 2.3 times, the window is 1.5 times
     - major
     - rising core-current temperature coefficient from the bias; remaining spread shown
     - core_port at every corner; open
   * - R5: LDO output pole below the unity-gain frequency
     - blocking
     - Miller capacitor from VCC around the second stage and the pass device; UGF near 45 MHz
     - ldo_loop (row ldo_phase_margin)
   * - R6: spur and phase-noise budgets do not close through K_core
     - major
     - K_core target of 10 MHz/V; VCC and VB noise in the model's sum
     - model bench (not built)
   * - R7: LDO overshoot at enable takes Q1 past breakdown
     - blocking
     - soft-started VREF, pass current limited near 12 mA
     - startup (vcc_peak_v, vce_peak_v)
   * - R8: beta-helper puts the reference HBT near 2 V
     - blocking
     - NMOS level shift on the reference collector; VCE near 0.78 V
     - osc (row vce)
   * - R9: RF peaks reverse the core base current and VB cannot sink
     - major
     - mean VCE near 1.0 V; 80 uA bleed on VB
     - osc (vce_peak_v, ib_core_ua)
   * - R10: buffer out of headroom at 2.7 V
     - major
     - RL 120 ohm, 7.5 mA, cascode on a ground-referred gate
     - osc at the slow corners (row output_power); pushing
   * - R11: model pushing read in rad/s per volt as Hz/V
     - major
     - divide by 2 pi
     - pytest on a known resonator (model not built)

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1

   * - Case
     - Severity
     - Fix
     - Covered by
   * - S1: only a kind-models configuration exists, so neither DRC, LVS nor the extracted core is checked
     - blocking for release
     - a kind-analog configuration for each drawn block, and the whole-macro benches on the extracted core
     - not built: the layouts of aco_core, aco_bias and aco_buf are pending
   * - S2: with the reference at a lower current density than the core, the mirror makes the core current fall
       with temperature, so gm falls further at slow_hot
     - major
     - a PTAT term in the reference branch (not built); the measured fall is 6.5% from -40 to 85 C on the
       first cut of aco_bias
     - core_port at slow_hot and fast_cold; open and listed
   * - S3: the model's pushing uses only dX_dev/dV, so a change of R_dev on the VB path goes unseen
     - major
     - the model must solve both balance equations for df/dV, with the amplitude derivatives and dR_res/dw,
       and the VB path is compared with a transient run as well
     - model bench (not built)
   * - S4: R_dev goes with the product C_BE C_E, so the MIM spread alone spans 1.49 against a window of 1.4
     - major
     - emitter ground reduced to 0.1 nH; a core-current trim for the MIM spread is not built
     - core_port at every corner; open and listed
   * - S5: a small capacitor from EN cannot put 10 mV on a 265 pF resonator, and fires before the gain is up
     - major
     - kick delayed until the rail is up, four-stage driver, HBT current pulse; at tt it adds only about
       0.1 mV, so the case holds
     - startup at tt; open and listed
   * - S6: the beta-helper loop has no stability bench
     - major
     - the first cut of aco_bias shows about 90 degrees at tt with the IREF pin at 0.5 to 2 pF (block bench,
       loop broken at the reference base); no bench in sign-off yet
     - not built: bias_loop bench pending
