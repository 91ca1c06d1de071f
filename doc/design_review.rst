Design review
=============

The plan was reviewed before any design work by working concrete cases through
it at the worst corner. Each finding below names the case that failed, the fix
taken into the plan, and the test or run that will show the fix holds. A row
stays open until that test exists and passes in CI. R1 to R12 come from the
first review. S1 and S2 came from a second reading of the plan and the
specification, in which nothing was simulated. Neither has been simulated at
transistor level here yet, because the blocks they concern are not built.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 30 18

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covering test or run, and status
   * - R1
     - Idle at 0.9 V. The 1/5 tail copy is NMOS and the rectifier sinks, so
       nothing pulls X up. M1 stays on and idle is about 8.8 uA.
     - critical
     - The tail copy is folded by a 1:1 pfet_01v8_lvt mirror and sources
       into X.
     - idle bench at three corners and mismatch_idle. Open, the follower is
       not built.
   * - R2
     - Idle at 0.9 V. A replica drawn at 1/10 of the width carries 26 nA in
       the PMOS and 7.5 nA in the NMOS instead of 10 nA, because narrow and
       wide devices differ per micron in weak inversion. The bias latches
       high.
     - critical
     - Every ratio is a count of identical unit fingers. The finger
       primitives draw one unit finger that other cells repeat.
     - trip bench with the own row trip_ratio, and the idle bench, open.
       Sizing gives every ratio as a count of unit fingers
       (test_stable_sections), and test_unit_finger_current_against_ngspice
       holds the unit finger's model within 10 % of ngspice. Both pass.
   * - R3
     - Loop at 1 pF. Mirror gates sized for replica matching load the mirror
       node with 0.2 pF to 1.5 pF and the phase margin falls to 3 to 27
       degrees.
     - critical
     - B = 1, k = 5, an internal MIM capacitor C_int of about 2 pF on the
       output, mirrors kept in weak inversion, and sizing that solves the
       latch probability and the pole ratio together.
     - loop bench at 1 pF and 100 pF, both biases, three corners, open. The
       sizing tests test_pole_ratio_just_past_reach, test_pole_ratio_cases,
       test_pole_ratio_against_hand_value and
       test_latch_sigma_just_past_reach pass (pole ratio 3.02, latch point
       4.19 sigma, from make sizing).
   * - R4
     - Loop at 1 pF and maximum bias with 4/2 um mirrors. The mirrors leave
       weak inversion and the margin is 36 to 38 degrees.
     - critical
     - As R3, and sizing checks the maximum bias at every corner.
     - loop bench, pm_max_bias at 1 pF, open. test_pole_ratio_cases holds
       the sizing's pole ratio at the maximum bias at every corner, with the
       mirrors' gm from the kit's fits, and passes.
   * - R5
     - Idle under mismatch. With small replicas 13 % to 23 % of samples latch
       at the maximum bias, so 20 samples fail mismatch_idle with about 93 %
       probability.
     - critical
     - The replica, rectifier and folding mirrors are sized so that the 50 %
       latch point is 4 sigma at ff_cold.
     - mismatch_idle with 20 samples in CI, make montecarlo with 300, open.
       test_latch_sigma_just_past_reach and test_kit_mismatch_coefficients
       pass (4.22 sigma at ff_cold from the kit's coefficients).
   * - R6
     - 10 kHz sine at ss_hot. With i_0 at 0.1 to 0.2 of I_min and the
       comparator delay left out of the budget, the peak error reaches 41 mV
       to 56 mV.
     - critical
     - i_0 at or below I_min/20, X isolated by cascodes, comparator delay
       under 0.5 us, and sizing keeps the budgeted error under 30 mV at
       ss_hot.
     - sine bench at three corners and the crossing study, open.
       test_sine_budget_just_past_reach and test_switching_ratio pass
       (28.2 mV budgeted at ss_hot, i_0 at I_min/45, from make sizing).
   * - R7
     - Reference at 750 squares. The model's effective width of 0.271 um
       makes 262 um of res_xhigh_po_0p35 1.93 MOhm, so every bias is 22 %
       low.
     - major
     - The body length is computed from the model and checked by simulating
       the resistor alone.
     - The reference bench gives I_ref of 35.0 nA at tt on the extracted
       walp_reference against 35 nA sized (signoff sim, see Reference).
       test_currents_against_sizing_in_ngspice holds I_ref, I_max, I_min
       and i_0 of the drawn schematic within 10 % of sizing.json. The
       serpentine's simulated resistance is within 5 % of the hand value
       (tests/test_passives.py, see Passive primitives).
       test_reference_current_against_ngspice passes: the resistor alone is
       within 2 % of the hand value and the beta multiplier's current within
       10 % of I_ref. test_resistor_from_a_small_kit holds the reading of
       the model.
   * - R8
     - Reference over temperature. ngspice 45 ignores tc1 and tc2 of
       res_xhigh_po, so the CI corners show I_ref within 46 nA to 52 nA while
       the crossings span 0.58 to 1.62 times nominal.
     - major
     - The crossing study scales R explicitly, and every budget carries the
       spread.
     - The reference's crossing study (make crossings, see Reference) gives
       0.59 to 1.64 times tt, so fast and hot at low supply lies 1 % beyond
       the budgets' 1.62. Open until the follower's idle bench runs there.
       test_budgets_carry_the_reference_spread and test_idle_just_past_limit
       pass: sizing holds idle at 1.62 I_ref and the sine and settling
       budgets at 0.58 I_ref.
   * - R9
     - Start-up with the start-up device open. The beta multiplier starts
       from leakage in 13 us to 63 us, so the 100 us start-up row passes and
       the fault goes unseen.
     - major
     - Own row startup_reference holds the reference to 90 % within 5 us of
       the supply settling, and the startup_open fault names it.
     - The startup bench holds startup_reference at 1.3 us to 2.0 us on the
       extracted reference, and the startup_open fault fails it at ff_cold
       (9.49 us), both in make. Without its start-up the loop starts within
       about 1 us at tt and ss_hot, far sooner than the 13 us to 63 us found
       here, so the fault is seen at one corner only.
   * - R10
     - min_device_removed. If the LVS reference is written by the placement
       code, M3 vanishes from both sides and LVS still matches.
     - major
     - The follower's reference netlist is written from sizing.json by a
       netlister that shares no code with the placement.
     - the min_device_removed fault, failing lvs, open. For the reference
       the same split holds: test_netlister_shares_no_code_with_the_placement
       checks that its netlister imports nothing of the layout code.
   * - R11
     - Slope budget. The supply current at the maximum bias is 9 uA to 13 uA,
       not 5 uA.
     - minor
     - Budget corrected. The estimate stays near 8 nW/kHz/pF.
     - slope bench. Open.
   * - R12
     - CI time. Each ngspice run spends 4 s to 5 s loading models, and a full
       run holds about 200 simulations.
     - minor
     - Short benches, and the time of every full run is recorded with its
       figures.
     - the first full signoff run in CI. Open, the run of the primitives and
       the reference, with its two benches at three corners, is recorded in
       the README.
   * - S1
     - At rest after a step, M1 opens and the tail falls from 5.2 uA to
       0.2 uA. The i_bias/5 copy follows through one small mirror, while the
       replica current reaches the rectifier through the slower OTA mirrors
       (about 0.3 pF of gate each). For tens of nanoseconds the rectified
       current exceeds the comparator reference, M1 closes again, and the
       bias can cycle with in = out. The same lead opens M1 early at turn-on.
     - critical if it holds
     - To be built into the comparator: the i_bias/5 copy must lag the
       rectified current on both transitions (for example a capacitor on the
       folding mirror's gate), and sizing must check that lag at both biases
       with replica mismatch.
     - own row bias_return, listed in signoff/pending, open, the controller
       is not built. test_lag_at_both_biases_with_mismatch and
       test_lag_ratio_against_hand_value pass: with C_fold of 2.45 pF the
       reference lags at both biases and every corner with 3 sigma of
       replica mismatch, and without it the comparator flips back.
   * - S2
     - No row shows the bias back at its minimum after a step. A buffer that
       stays at 13 uA after every falling edge adds about the same power at
       1 kHz and 20 kHz, so the slope passes, and settling and sine error
       improve. The idle bench reaches 0.9 V only from power-up.
     - major
     - Own row bias_return: supply current at most 1.5 uA, measured well
       after a rising and a falling step to 0.9 V, at 1 pF, 10 pF and 100 pF
       and every corner.
     - own row bias_return with its bench rest, listed in signoff/pending.
       Open, the follower is not built.
