Design review
=============

The plan was reviewed before any design work by working concrete cases through
it at the worst corner. Each finding below names the case that failed, the fix
taken into the plan, and the test or run that will show the fix holds. A row
stays open until that test exists and passes in CI. R1 to R12 come from the
first review. S1 and S2 came from a second reading of the plan and the
specification. R13 to R23 come from later reviews of the sized plan and a
transistor-level probe of it. N1 and N2 come from a review of the follower as
built in schematic, given only the specification, the plan and the follower's
design document. N3 was found by the rest bench. N4 to N9 come from a second
such review of the start-up and rest benches and of the copy's separate
turn-off delay; the reviewer ran two small probes of single devices and
reasoned the rest from the documents. R24 to R31 come from a review of the
follower's schematic at 63baab9 at crossed corners and new mismatch seeds,
and from one reviewer's reading of the plan changed for them. F1 to F6 come
from a review of the flat reference at commit 941fd7e, given only the
specification and the plan, with the reviewer's own start-up, supply and
mismatch runs. G1 comes from the study of the sine over mismatch, and G2 to G7 from a
review of the controller at commit 771af65, given only the specification and
the plan, with the reviewer's own ngspice runs on ``signoff``'s decks. Figures marked "CI" are from ``signoff run`` in ``.ci/run``
on a clean clone of the commit named in the README; figures marked "study"
are from one run of ``make follower-study`` on commit f7b37bf. The failing
cases keep the figures that were found when each row was written.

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
     - idle bench at three corners and mismatch_idle: 0.93, 0.84 and 1.11 uA at
       tt, ss_hot and ff_cold, and 0.78 uA to 1.09 uA over 20 samples (CI, on
       the schematic). Open only for the layout.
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
     - loop bench (double injection between out and fb, switch forced by a
       bench source on sw), ``signoff sim`` at five corners on commit
       bec340c: at 1 pF the least margin is 69.8 deg at the minimum bias
       (ff_cold) and 57.2 deg at the maximum (ff_hot); at 100 pF at least
       88.8 deg. At tt, 1 pF and the maximum bias an open-loop run with the
       loop broken by 1 GH and 1 F reads 63.1 deg against 65.4 deg, and
       65.4 deg once fb's 0.375 pF is put on out (tests/test_loop.py). Open
       for the extraction. The
       sizing tests test_pole_ratio_just_past_reach, test_pole_ratio_cases,
       test_pole_ratio_against_hand_value and
       test_latch_sigma_just_past_reach pass (pole ratio 3.02, latch point
       4.19 sigma, from make sizing).
   * - R4
     - Loop at 1 pF and maximum bias with 4/2 um mirrors. The mirrors leave
       weak inversion and the margin is 36 to 38 degrees.
     - critical
     - As R3, and sizing checks the maximum bias at every corner.
     - loop bench, pm_max_bias at 1 pF: 57.2 deg to 70.2 deg over five
       corners (``signoff sim``, commit bec340c). At ff_hot the bench reads
       9 deg below the hand count from sizing's pole ratio (90 - 1.5
       atan(1/r)), and sizing's node model at that tail current gives
       67.6 deg; the cause is not found (Adaptive follower, Loop gain).
       Open for the extraction. test_pole_ratio_cases holds
       the sizing's pole ratio at the maximum bias at every corner, with the
       mirrors' gm from the kit's fits, and passes.
   * - R5
     - Idle under mismatch. With small replicas 13 % to 23 % of samples latch
       at the maximum bias, so 20 samples fail mismatch_idle with about 93 %
       probability.
     - critical
     - The replica, rectifier and folding mirrors are sized so that the 50 %
       latch point is 4 sigma at ff_cold.
     - mismatch_idle with 20 samples in CI: no sample latches (0.78 uA to
       1.09 uA, CI, schematic). The static latch point is now 2.9 sigma at
       ff_cold, because the rectifier is one finger (see R22); the rest
       state's offset tolerance is 6 nA to 16 nA into the replica node
       (study), about 3 to 7 sigma of the replica's offset. make montecarlo
       with 300 samples is not written yet (pending).
   * - R6
     - 10 kHz sine at ss_hot. With i_0 at 0.1 to 0.2 of I_min and the
       comparator delay left out of the budget, the peak error reaches 41 mV
       to 56 mV.
     - critical
     - i_0 at or below I_min/20, X isolated by cascodes, comparator delay
       under 0.5 us, and sizing keeps the budgeted error under 30 mV at
       ss_hot.
     - sine bench at five corners: 27.7, 33.3, 36.1, 23.7 and 24.7 mV at tt,
       ss_hot, ss_cold, ff_cold and ff_hot (CI, schematic).
       i_0 is I_min/41, x sits behind cascodes, and the sensing delay from the
       switching point to the tail measures 0.61 us at tt and 0.83 us at
       ss_hot (study). At the slow and cold crossing it is 39.82 mV (study,
       commit 11af5ce), inside the limit by no more than the bench's
       numerical spread (N2, N7), and over mismatch 8 of 40 samples at the
       slow corners miss (R25). Open for the extraction and R25.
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
       the budgets' 1.62. The follower's idle there is 1.87 uA (study, commit
       11af5ce), and the stand-in bench resistor_tc reads 2.024 uA at ff_hot
       (R26). Open.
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
     - The startup_reference bench holds startup_reference at 1.3 us to 2.0 us
       on the extracted reference, and the startup_open fault fails it at
       ff_cold (9.49 us), both in make. Without its start-up the loop starts within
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
     - slope bench (``signoff sim`` at five corners, commit a4ebf39): 11.80
       nW/kHz/pF at tt and 10.68 to 16.64 over the corners, against 45 (and
       the stretch row's 15, missed at ff_hot); the floor is 0.86 to 0.95.
       The measured slope is 1.5 times the estimate: each edge holds the
       switch on for about 1.2 us at 19 uA to 22 uA above rest and draws
       34 pC to 36 pC in all, where the estimate took about 20 pC. Open for
       the extraction.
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
     - The lag is a delayed copy switch (R13, R18) with its own delay on each
       edge. With both at 0.25 us the rest bench found one sample in 60 at tt
       that kept switching after a falling edge (N3). The turn-off delay is
       now 0.45 us by sizing's estimate, against the lag model's 0.40 us.
       test_lag_at_both_biases_with_mismatch holds that without the delay the
       lag fails. bias_return: 0.87 uA to 1.18 uA at every corner and load,
       with no turn-on at rest, and mismatch_rest: at most 1.15 uA over 20
       samples (CI, schematic). Open only for the layout.
   * - S2
     - No row shows the bias back at its minimum after a step. A buffer that
       stays at 13 uA after every falling edge adds about the same power at
       1 kHz and 20 kHz, so the slope passes, and settling and sine error
       improve. The idle bench reaches 0.9 V only from power-up.
     - major
     - Own row bias_return: supply current at most 1.5 uA, measured well
       after a rising and a falling step to 0.9 V, at 1 pF, 10 pF and 100 pF
       and every corner.
     - own row bias_return with the rest bench: 0.98, 0.87 and 1.18 uA at tt,
       ss_hot and ff_cold at 1 pF, 10 pF and 100 pF, with no turn-on from
       50 us after any edge (CI, schematic). Open only for the layout.
   * - R13
     - 0.5 Vpp 10 kHz sine at ss_hot with C_fold of 2.45 pF: the comparator is
       blind for about 3 us after each switch down; 36 mV to 45 mV.
     - critical
     - C_fold replaced by a delayed copy switch; sizing's sine budget is a
       transient of the controller (``walp/controller.py``).
     - sine bench: 27.7, 33.3 and 23.7 mV (CI, schematic). The budget's
       transient gives 26.7 and 29.8 mV at tt and ss_hot; its sensing charge is
       fitted to the schematic (see Hand sizing).
   * - R14
     - The tail copy's drain on the folding diode near 1.5 V while the tail
       sits at 0.1 V to 1.1 V: the copy carries 1.3 to 1.7 times i_bias/5.
     - major
     - The copy MTC is cascoded with its gate on in, at the pair's current
       density (12 fingers).
     - trip bench and own rows trip_ratio_min and trip_ratio_max (bounds
       0.175 to 0.315, derived below), ``signoff sim`` at five corners and
       both signs of load on commit 2e41b87: ratio_min 0.238 to 0.301 and
       ratio_max 0.209 to 0.277, against sizing's 0.224 and 0.201; at tt
       the bench reads 9 % to 11 % above sizing, and its error at the
       turn-on (17.7 mV) is within 3 % of the study's. Open for the
       extraction. The
       switching error from a slow load ramp is 18.2 mV and 18.7 mV at tt,
       21.0 mV and 20.8 mV at ss_hot and 20.0 mV and 12.9 mV at ff_cold
       (study, load into and out of the output), against 15.2, 18.0 and 12.1 mV by hand (see Hand sizing).
   * - R15
     - i_0 routed to x adds about 15 fF and doubles the comparator delay.
     - major
     - i_0 joins the folded current below the cascode MFOC, on fold_source.
     - test_pins_and_reference holds the connection in the netlist. The
       capacitance of x from the extraction waits for the layout (see N2).
   * - R16
     - Power-up: v_max reaches 90 % some 200 us after the reference, so a
       bench edge before that reports a false settling failure.
     - major
     - Every bench's first edge is at 300 us, printed as first_edge_us.
     - The startup bench prints the 90 % times of I_max and I_min: I_max is
       the later, at 170, 202 and 126 us at tt, ss_hot and ff_cold, and the
       stretch row bias_start holds it below the first edge at 300 us, which
       every bench deck states (CI, schematic). The output settles within 5 mV
       of the input 47, 57 and 32 us after the supply (start-up row, limit
       100 us). It becomes a binding row once the follower is laid out.
   * - R17
     - Stretch area: about 17000 um2 before rings and routes.
     - minor
     - Printed against the stretch row and explained where it misses.
     - walp_follower.area_um2, waits for the layout.
   * - R18
     - Sine on a transistor-level probe: 46, 52 and 40 mV; a smaller C_fold
       made the bias cycle at rest.
     - critical
     - Delayed copy switch, a current comparator that keeps x's swing small,
       and a sine budget from a transient.
     - sine bench (CI) as in R13; the rest state is quiet at 1 pF, 10 pF and
       100 pF at every corner (CI, rest bench) and over 20 samples at tt (CI,
       mismatch_rest). The attempts that led there are in Adaptive
       follower.
   * - R19
     - M1 driven to vdd: M2's drain jumps 0.5 V, v_max rises 50 mV to 60 mV
       and the path carries four times I_max.
     - major
     - M1 and M1C driven to a low on-level von, and a 0.155 pF MIM from swb
       onto v_max.
     - step bench: the path's median current while on is 1.19, 1.07 and
       1.32 times a static I_max of 6.46, 5.67 and 7.91 uA with the switch
       held on (CI; the study's own deck gives 6.46, 5.65 and 7.91 uA). In the exploration
       runs the MIM brought the path's median current at tt from 11.3 uA to
       6.7 uA (see Adaptive follower); without it the sine error at ff_cold
       is 25.1 mV against 23.7 mV (study). This is our own row tail_limit,
       against 1.5 (CI, schematic). The loop bench's state with the switch
       forced on reads a tail of 6.73 uA at tt (``signoff sim``, commit
       bec340c), the step deck's static 6.46 uA plus I_min. Open only for
       the layout.
   * - R20
     - out - in of -8.6 mV to -10.3 mV at 0.9 V with the left copy uncascoded.
     - major
     - MPLC cascodes the left copy.
     - dc bench: 3.8 mV at tt, 4.9 mV at ss_hot and 2.8 mV at ff_cold (CI),
       most of it the ramp's own tracking. Held at DC, out - in is -0.02 mV to
       -0.48 mV from 0.4 V to 1.4 V at all three corners (study). The offset
       bench reads -0.19 mV nominal at tt, and over 30 samples a mean of
       -0.03 mV with a sigma of 2.28 mV (``signoff sim``, commit a4ebf39).
   * - R21
     - A minimum inverter on x conducts 10 uA to 21 uA for about 0.4 us at
       every switch; the comparator's delay was 0.45 us to 0.8 us.
     - minor
     - The first inverter after the comparator is starved on pb, and the
       comparator holds x near one level.
     - slope bench (``signoff sim``, commit a4ebf39): 10.68 to 16.64
       nW/kHz/pF over five corners; the inverter's crossing current is not
       separated from the rest of each edge's charge. The sensing delay is
       0.45 us to 0.83 us over the corners (study).
   * - R22
     - Rest state against replica offset with a fast comparator: 4 nA to
       6 nA into the replica node made the bias cycle at ss_hot.
     - critical
     - Both signs of the rectifier reach one diode with the same gain, its
       gates come from a stack of its own flavours (about 1 nA standing), and
       the rectifier is one diode finger so that it recovers quickly.
     - The bias first cycles at rest with 6 nA into the replica node at
       ss_hot and 1 pF, 8 nA at 10 pF, and 12 nA to 16 nA elsewhere (study).
       A rectifier gain of 4 would move these to 8 nA to over 16 nA and cost
       about 3 mV of sine error at ss_hot. mismatch_rest over 20 samples at
       tt and 10 pF: at most 1.15 uA, no turn-on (CI, schematic), after the
       fix of N3.
   * - R23
     - 1 pF at ss_hot with a fast comparator: the bias keeps switching after
       every edge.
     - major
     - M1 and M1C are switched off by a ramp, so that the mirrors follow the
       falling tail and the output is not kicked.
     - The rest bench at 1 pF: no turn-on at rest at any corner, supply as
       at 10 pF (CI, schematic); without the ramp there are 39 turn-ons at
       ss_hot and 1 pF (study; 47 to 66 at every corner before the longer
       turn-off delay of the copy, N3). Settling at 1 pF is 2.9, 3.7 and 2.3 us and at 100 pF 31, 45
       and 20 us (CI, printed without a limit).
   * - R24
     - Idle at fast and hot. ``signoff sim`` at 63baab9 with fast devices, low
       passives and 85 C gave 1.69 uA at 1.71 V and 1.82 uA at 1.89 V,
       bias_return 1.90 uA at 1 pF and reference_supply 196 nA, while the
       three CI corners of the time read at most 1.11 uA. The lock had paired
       slow devices with heat only.
     - critical
     - The lock adds ss_cold and ff_hot, and every row runs at five corners.
       The reference is to be made flat over temperature; not done yet.
     - CI, schematic: idle 1.824 uA and bias_return 1.903 uA at ff_hot (at
       1, 10 and 100 pF), reference_supply 196.1 nA. With the reference flat
       over temperature (signoff run of commit 1c28882, schematic): idle at
       most 1.173 uA, bias_return at most 1.254 uA, both at ff_cold, and
       reference_supply at most 150.2 nA at every corner. Closed.
   * - R25
     - Sine over mismatch at the slow corners: 29.2 mV to 42.1 mV over 40
       samples of seed 4242 at ss_hot, 30.9 mV to 47.7 mV over 20 fixed
       seeds at ss_cold (7 over). No row ran the sine over samples.
     - critical
     - Locked row mismatch_sine, 20 samples at ss_hot and at ss_cold, runs in
       CI. The design change and ``make montecarlo`` belong to the issue on
       the sine over mismatch; not done yet.
     - mismatch_sine (CI, schematic): 31.2 mV to 40.1 mV at ss_hot (1 over),
       30.9 mV to 47.7 mV at ss_cold (7 over), sigma 2.7 mV and 4.1 mV.
       With the flat reference, ss_hot misses in 12 of 20 and ss_cold holds
       (G1). ``make montecarlo`` exists; its 300-sample run at ss_hot is in
       Adaptive follower, The sine over mismatch, and the one at ss_cold was
       not finished. Listed in signoff/pending. Open.
   * - R26
     - The resistor's temperature coefficient. The kit's res_xhigh_po body is
       a behavioural resistor, and ngspice applies no tc1 or tc2 to it, so no
       figure of ``signoff`` includes it.
     - major
     - A signoff/pending row whose reason starts with 'tool:' states what
       the one-leg deck shows. The bench resistor_tc, a command that
       ``signoff`` runs at every corner on the netlist it hands over, scales
       each body by the kit's temperature term and holds the idle and sine
       rows there (idle_current_tc, sine_error_tc; reference_current_tc
       printed without a bound).
     - tests/cases/resistor_tc/one_resistor.sp under ``signoff``'s tt models:
       173.19, 173.19 and 173.18 kOhm at -40, 27 and 85 C
       (test_signoff_models_give_the_body_no_temperature_coefficient). CI,
       schematic: idle_current_tc misses at ff_hot (2.024 uA), sine_error_tc
       holds (at most 39.82 mV at ss_cold), string current 20.7 nA to
       59.1 nA. The study's crossings with the mended scaling give 1.87 uA
       and 39.82 mV (R29). Open for the idle miss.
   * - R27
     - Flattening by a series resistor. The kit's positive coefficients are
       small (n-well +1.48e-3 per K); only metal would do, at about 16 MOhm.
     - major
     - The plan drops the series option in favour of a CTAT share. No change
       here.
     - reference_current_tc spread (CI, schematic): 20.7 nA at ss_cold to
       59.1 nA at ff_hot, 2.86 to 1, on the beta multiplier alone. With the
       gate-source share (signoff run of 1c28882): i_0 5.764 nA to 6.790 nA,
       1.18 to 1; the row's lower bound of 5.8 nA misses at ss_cold by 0.6 %,
       listed in signoff/pending. Closed for the spread.
   * - R28
     - A flat reference in ``signoff``'s models reads about 1.39 times more
       current at -40 C than at 85 C, so ss_hot becomes the slowest corner
       there, and a sine row over samples at ss_cold alone would miss it.
     - critical
     - mismatch_sine runs at both slow corners. The idle and sine rows run
       both without the coefficient (signoff's models) and with it
       (resistor_tc), at every corner.
     - mismatch_sine at ss_hot and ss_cold, idle_current and sine_error beside
       idle_current_tc and sine_error_tc at five corners (CI, schematic).
       With the flat reference (signoff run of 1c28882) i_0 reads 0.82 times
       its tt value at ss_hot without the coefficient, the sine there is
       37.4 mV against 30.2 mV at ss_cold, and 12 of the 20 samples of
       mismatch_sine at ss_hot miss (worst 44.5 mV). Open, with R25.
   * - R29
     - The follower study loaded the corner's sheet and then lengthened each
       leg by a scale that held sheet over nominal again, so its slow and
       cold point ran at 1.56 times nominal R instead of 1.36. Its netlist
       edit found resistors by instance name, which an extraction renumbers.
     - critical
     - Both studies and the stand-in share walp/resistor_tc.py. It scales by
       the temperature term alone on top of the header's sheet (the
       reference's study, whose .lib loads the nominal sheet, multiplies by
       the sheet ratio in one function), finds legs by model name and checks
       their count (15) and total length (352.65 um) against sizing.json.
     - tests/test_resistor_tc.py: one scaled leg in ``signoff``'s models
       reads 1.3587 and 0.7401 times nominal at ss_cold and ff_hot against
       1.3589 and 0.7400 by the kit's formula; the scaling on
       walp_reference's own extraction finds all 15 legs; a netlist with no
       leg, another count or length, a model without the coefficients and an
       unreadable temperature fail. The follower study's crossings rerun on
       commit 11af5ce: slow and cold 0.461 uA and 39.82 mV, fast and hot at
       1.71 V 1.868 uA (were 0.401 uA, 43.9 mV and 2.12 uA). Closed.
   * - R30
     - Benches started by ``.ic`` to save the 300 us lead-in. ngspice drops
       an ``.ic`` on a missing node without a message, extracted and faulted
       netlists rename inner nets, and a run at full supply can hold a beta
       multiplier at zero current.
     - critical
     - No ``.ic`` start. Every bench, the stand-in's idle and sine decks
       included, powers up from a supply ramp.
     - No deck in benches/ holds an ``.ic``; resistor_tc runs the idle and
       sine decks unchanged. The new loop's start-up fault belongs to the
       issue on the flat reference. Holds.
   * - R31
     - CI time after extraction: about 12,000 s of CPU, some 100 minutes on
       two cores, once every bench runs on a netlist with one instance per
       finger.
     - critical
     - The budget is measured before the layout by walp/ci_budget.py.
       It writes the follower with one instance per finger, times each bench
       at ss_cold on one core, counts every row's runs as ``signoff`` does
       and adds the other steps of ``.ci/run``. No cut was made here, because
       every cut that leaves the circuit alone falls far short (README, Notes
       on the runs).
     - ``make ci-budget`` on commit bfa90eb: 1159 instances, each bench 12 to
       18 times slower than on the schematic (sine 500 s a run), 473.8 min on
       two cores against 45 min, 188 min of it the sine bench with
       mismatch_sine; 467.7 min on commit 0380f48 with the slope, loop and
       offset benches timed. Listed in signoff/pending. Open for the layout.
   * - N1
     - Idle at fast and hot (85 C) at 1.71 V with the resistor's temperature
       coefficient applied: 2.1 uA against 1.5 uA (study, fast_hot_low_supply;
       1.87 uA once the study's double count of the sheet was mended, R29).
       The reference current rises with temperature and falls with R, and the
       starved logic leaked when hot.
     - major
     - The logic pfets were lengthened to 1 um, which took 126 nA of leakage
       away at that point. A reference flat over temperature is needed to
       meet the row there; not done yet.
     - the study on commit 11af5ce gave 1.868 uA there. With the flat
       reference (study on commit 1c28882, nine points with the
       coefficient) idle is at most 1.201 uA (slow devices, low sheet,
       85 C), and in the signoff run of 1c28882 at most 1.173 uA. Closed.
   * - N2
     - Sine at slow and cold (crossing): 41.5 mV with the resistor's
       temperature coefficient applied (study, slow_cold), where the reference
       carries 0.59 times its current. That study counted the sheet twice
       (R29); mended, it reads 39.82 mV (commit 11af5ce). With small wiring capacitances added on
       x (15 fF) and the rectifier nodes (20 fF each) the reviewer's runs gave
       41 mV to 44 mV there, and 36.8 mV at ss_hot; those runs were made with
       the double-counted sheet and were not repeated.
     - major
     - The layout must keep x at or below about 5 fF of wiring and the
       rectifier nodes local, and the sine is re-run on the extraction. The
       crossing needs a reference flat over temperature, as N1; not done yet.
     - with the flat reference the study on commit 1c28882 gives 30.23 mV at
       slow and cold and at most 38.35 mV over the nine points (fast devices,
       high sheet, 85 C). Closed for the reference; the sine bench on the
       extraction waits for the layout.
   * - N3
     - Rest after a falling edge to 0.9 V, tt, 10 pF, mismatch sample 14:
       the bias switched every 1.5 us for 90 us and the supply over the last
       20 us was 5.29 uA (rest bench). After a turn-off the rectifier's
       output into x fell more slowly than the copy of the tail, which had
       turned off 0.25 us after the switch.
     - critical
     - The copy switch's turn-off delay is set apart from its turn-on delay
       and doubled (two starving fingers instead of four). Doubling both
       delays also held the 20 samples, while four times both let the copy
       miss short pulses and failed two samples; the attempts are in
       Adaptive follower, The rest state. Cost: under 1 mV of sine error at
       10 pF, and 100 pF settles in 45 us instead of 33 us at ss_hot.
     - mismatch_rest: at most 1.15 uA over 20 samples (CI, schematic); no
       sample switching over 60 samples at tt and 20 each at ss_hot and
       ff_cold, at 1 pF and 10 pF (signoff sim runs recorded in the same
       section).
   * - N4
     - Sine at ss_hot over mismatch. The switching point moves by about 25 %
       per sigma of the one-finger rectifier and replica (reviewer's probe:
       14 % for a one-finger pfet pair), about 3 mV of sine error per sigma
       against 6.7 mV of margin. Over 20 fixed seeds at ss_hot the sine bench
       gives 31.2 mV to 40.1 mV (sigma 2.7 mV); sample 15 reads 40.13 mV.
     - major
     - None yet. The specification's sine row is given at the corners, and
       CI holds it there; the spread needs more sine margin or larger
       rectifier and replica devices, traded against the rest state that made
       them one finger.
     - ``signoff sim`` of the sine bench at ss_hot with 20 samples on commit
       f7b37bf, outside CI. Open; the long Monte Carlo target is pending
       (plan:bench:monte_carlo_target).
   * - N5
     - Rest over mismatch: 20 samples find a case of 1 in 60 with a
       probability of only 29 %, and the rest bench has no 0.5 V falling
       edge and no rest at 0.4 V or 1.4 V.
     - major
     - Not closed. No sample switched at rest in 60 at tt and in 20 at ss_hot
       and ff_cold, at 1 pF and 10 pF. The highest rest supply, 1.40 uA at
       ff_cold, is the standing current at 1.15 V (sigma 0.13 uA), with no
       turn-on. A per-sample margin figure (the least offset current into r
       that starts the switching) is not written.
     - ``signoff sim`` runs of the rest bench on commit f7b37bf (Adaptive
       follower, The rest state). The rest bench now also holds the input at
       1.4 V and at 0.4 V after a step to each, under bias_return,
       rest_turn_ons and mismatch_rest: at most 1.335 uA (ff_cold, 1.4 V)
       over five corners at 10 pF, 0.813 uA to 1.122 uA over 20 samples at
       tt, no turn-on (``signoff sim`` on commit 79ccd0e with the new
       bench). The same 20 samples at ff_cold, which no row runs, reach
       1.511 uA in two samples at the 1.4 V hold, a standing current with
       no turn-on. Open for the per-sample margin and the idle margin at
       ff_cold.
   * - N6
     - A switch pulse shorter than the copy's turn-on delay (0.13 us at
       ff_cold) leaves the turn-off kick without the copy's cover, as when
       both delays were four times longer.
     - major
     - None; an interlock that holds M1 on until the copy is on was proposed
       and not built, because no case was found: at ff_cold and 1 pF over 20
       samples the rest bench shows no turn-on at rest.
     - ``signoff sim`` of the rest bench at ff_cold, 1 pF, 20 samples, on
       commit f7b37bf. Open until a bench counts pulses shorter than the
       copy's delay.
   * - N7
     - While the copy is held on after a turn-off, the reference is I_max/5
       and no input can turn the bias on again. At slow and cold the sine
       error rises from 41.5 mV to 43.9 mV with the longer turn-off delay
       (study with the sheet counted twice; mended, 38.93 mV to 39.97 mV,
       both runs with the string sense in the netlist).
     - major
     - The crossing already missed the row because of the reference's
       temperature dependence (N2); the fix stays there.
     - follower study on commits f7b37bf and a484bfa; listed under
       plan:study:corner_crossings.
   * - N8
     - The tail-limit figure is a median while on, taken from the step bench
       only; a MIM at its low corner would leave more of M2's kick on v_max.
     - minor
     - The ff_cold corner already takes the MIM low (1.32 against 1.5). The
       copies of M2 are set by behavioural sources and load no node. Peaks
       and the sine bench are not measured.
     - tail_limit in the step bench (CI, schematic). Partly open.
   * - N9
     - Start-up at the slowest reference: I_max might not be at 90 % by the
       first edge at 300 us.
     - minor
     - None needed: at every crossing point I_max is at 90 % by 193 us, and
       the output settles within 52 us (follower study).
     - follower study on commit 11af5ce, crossings table in Adaptive
       follower.
   * - F1
     - The flat reference's start-up row times the supply current to its own
       end value, so a reference that settles in a wrong state passes it:
       with MST open at ss_cold on the schematic the core stayed at zero and
       the supply settled at 444 nA in 3.97 us.
     - major
     - None yet. startup_reference should also time the core current and
       i_0 and hold their end values to the reference bench's within a band.
     - reviewer's runs on commit 941fd7e (schematic and extraction). Open;
       no pending row carries it, because the locked list of pending rows
       holds none for it.
   * - F2
     - loop_startup_open (MSG's gate to vss) is caught at ss_hot only
       (8.105 us against 5 us, extraction); MPJ alone starts the loop at the
       other corners within 1.24 us.
     - major
     - None yet; the row of F1 on i_0 would see it at more corners (i_0 to
       10 % of its end value takes 9.9 us at ss_hot with the fault and 4.2 us
       without).
     - reviewer's ``signoff run --only faults`` on 941fd7e; the faults check
       of .ci/run. Open with F1.
   * - F3
     - MSS is turned on by pfet leakage on vn before the core runs, so with a
       10 ms ramp at ss_cold the kick fires at only 0.32 V and the core starts
       from leakage.
     - minor
     - None needed for the rows: every ramp of 10 us to 10 ms reached the
       intended state before the ramp ended. Slow ramps rely on leakage.
     - reviewer's runs with 1 ms, 3 ms and 10 ms ramps (schematic). Holds;
       no bench covers ramps beyond 10 us.
   * - F4
     - Mismatch of the outputs: i_0 sigma 9.1 % and I_max 9.4 % at tt over 30
       samples, set by the copy chain (MPI, MPO, MNC, MNS) and for I_max by
       the one-finger v_max diode MNX (7.4 % alone), not by the core.
     - major
     - None yet. About four times the area in the master, its copies and the
       v_max diode would halve it; this belongs to the issue on the sine over
       mismatch, whose samples include the reference.
     - reviewer's 30 samples at tt (seeds 1 to 30); mismatch_sine in CI.
       Open, with R25.
   * - F5
     - Supply sensitivity: every output moves 6.3 % to 8.3 % from 1.71 V to
       1.89 V, 4 to 5 points of it from MNC's drain following vdd.
     - minor
     - None needed: every corner runs at its own supply and the rows hold.
       A cascode on MNC would bring i_0 to 2.5 % at tt.
     - reference bench, i0_change_pct (CI); reviewer's runs with an ideal
       cascode. Holds.
   * - F6
     - Without the resistor's coefficient i_0 spans 1.66 to 1 (ss_hot to
       ff_cold).
     - minor
     - None needed: the follower holds its rows in signoff's models at the
       five corners (idle at most 1.173 uA, sine at most 37.37 mV).
     - signoff run of commit 1c28882. Holds.
   * - G1
     - Sine at ss_hot over mismatch with the flat reference: 35.2 mV to
       44.5 mV over samples 1 to 20 (12 over 40 mV), median 41.5 mV against
       the nominal 37.4 mV. After each turn-off the copy of the tail holds
       the comparator's reference up for about 1.5 us at ss_hot, while the
       error grows at about 11 mV/us; that hold is about 15 mV of the error.
       No one group of devices dominates the spread (reference 1.81 mV,
       rectifier 1.04 mV, output mirrors 1.02 mV, bias lines 0.94 mV,
       replica 0.77 mV, pair 0.70 mV, all 2.62 mV).
     - critical
     - None that holds the other rows. I_min 27 % higher gives 33.9 mV at
       ss_hot but 1.626 uA of rest supply at ff_cold and 1.4 V. A shorter
       hold and a faster comparator give 33.7 mV and a sample spread of
       29.5 mV to 38.4 mV over 20 samples, but a mismatch sample at tt and
       four at ff_cold keep the bias switching with the input at 0.4 V.
       A hold that depends on the pulse before it, or a rectifier that
       recovers fast enough for a short hold, is the next step.
     - ``python3 -m walp.blocks.sine_mismatch`` (groups, seeds 10001 to
       10010 at ss_hot), exploration runs and ``signoff sim`` of the rest
       bench over 20 samples (Adaptive follower, The sine over mismatch).
       mismatch_sine listed in signoff/pending. Open.
   * - G2
     - Sizing's model of the sine treats the copy as a step after the delay
       cell's delay and leaves out the copy's ramp and the fold's recovery:
       it budgets 29.9 mV at ss_hot where the schematic reads 37.37 mV. At
       ss_hot the reference lets go about 2.2 us after the tail, and over
       the 2.69 us off phase the error grows from 6.76 mV to 35.50 mV.
     - medium
     - Take the off phase from a transient of the schematic (swbd's edge,
       g1c's ramp, fc's recovery). Not done.
     - Reviewer's ss_hot sine run with inner nets. Open.
   * - G3
     - ss_hot is the worst corner because the turn-off error and the
       minimum bias's transconductance scale with U_T (30.9 mV at 85 C
       against 20.1 mV at -40 C): the bias turns off at 6.76 mV against
       3.84 mV, the off phase lasts 2.69 us against 2.29 us, and the error
       grows at 10.7 mV/us against 9.0 mV/us. Why the lag is longer when hot
       was not shown.
     - info
     - None.
     - Reviewer's ss_hot and ss_cold sine runs. Noted.
   * - G4
     - Sample 17 at ss_hot (44.49 mV, reproduced) with one group's mismatch
       removed at a time: 38.57 mV without the reference's, 42.43 mV without
       the output mirrors' (the error then turns symmetric), 44.4 mV to
       45.0 mV without the rectifier's, replica's, tail copy's and fold's,
       or switch drive's. Only this sample was broken down.
     - high
     - Find which of the reference's devices dominate and give them area
       (with G1's group study: the output loop and the v_min copy). Not
       done.
     - Seven reviewer's runs of sample 17. Open, with G1.
   * - G5
     - Candidate F (the copy's turn-off stages and ramp on four fingers, the
       comparator load on two, the switch's starving on eight) reads
       32.70 mV at ss_hot and 34.65 mV on sample 17, but keeps switching at
       rest from 8 nA of offset into r at ss_hot and 1 pF, where the design
       starts at 10 nA.
     - high
     - Not adopted: it spends the rest margin.
     - Reviewer's offset runs at 0, 6, 8 and 10 nA. Closed, not taken.
   * - G6
     - Candidate lat (comparator load on two fingers, the switch's starving
       on eight) shortens only the comparator's latency: 35.96 mV at ss_hot
       (-1.41 mV), 41.52 mV on sample 17, the same rest threshold as the
       design, idle at ff_cold 1.194 uA (+0.02 uA). The copy's off delay
       halved reads 35.44 mV, a faster copy ramp 35.62 mV, both 34.73 mV,
       and a longer hold of M1 37.62 mV.
     - low
     - Worth taking, but it does not close mismatch_sine alone; the trip
       rows, settling, slope, loop and ss_cold were not run on it. Not done.
     - Reviewer's sine, offset and idle runs. Open.
   * - G7
     - The replica node r stays at 1.19 V to 1.20 V while out holds 0.4 V,
       0.9 V or 1.4 V, against the plan's replica drain near the output's
       voltage. With 6 nA to 8 nA of offset into r the design turns on once
       or twice within 15 us of the step to 0.4 V, which rest_turn_ons, from
       50 us after each edge, does not count. No failing case.
     - low
     - Make r follow out or correct the plan; run mismatch_rest also at
       ss_hot and 1 pF, where the rest margin is least. Not done.
     - Reviewer's rest and offset runs at ss_hot. Open.
   * - G8
     - Sine at fast devices, high sheet, 85 C, 1.71 V, a crossing left out
       of the study: 40.73 mV, i_0 4.47 nA.
     - minor
     - None; the specification allows listing it.
     - Crossing study on commit 2db4535; listed in signoff/pending. Open.

Switching ratio bounds
----------------------

The rows trip_ratio_min and trip_ratio_max hold the switching ratio t between
0.175 and 0.315 at both biases, at every corner and for both signs of load.

The upper bound comes from the sine row. Sizing's sine budget puts the peak
error at 2 n U_T atanh(t) + (dVin/dt - t B I_min / C) t_delay, and a larger t
adds switching error at 2 n U_T / (1 - t^2) per unit of t, 0.84 mV per 0.01
at ss_hot. Leaving out the second term's small relief (0.17 mV per 0.01
there), the sine bench's error e reaches 40 mV at atanh(t) = atanh(t_meas) +
(40 mV - e) / (2 n U_T). At ss_hot (2 n U_T = 78.8 mV, e = 33.26 mV, t_meas
= 0.238) that gives 0.317, and at ss_cold (53.2 mV, 36.13 mV, 0.301) 0.366,
so the bound is 0.315. It holds ratio_max too, because the bias falls back
at an error of 2 n U_T atanh(t_max) and the output then runs on I_min until
the comparator turns the bias on again. Note that ss_cold with the load
pushed into out reads 0.301, and that the sine error there with the
resistor's coefficient (39.82 mV) leaves no room at all.

The lower bound comes from the latch point. At rest a replica offset delta,
as a fraction of one replica branch's current, looks to the comparator like
an output current of delta I_tail / 2, so the bias latches high when delta
exceeds 2 t at either bias. Sizing holds that point at 2.5 sigma or more,
with sigma 0.139 at its worst corner (ss_cold), which gives t at least
2.5 x 0.139 / 2 = 0.174, rounded up to 0.175. The design reads 0.238 to
0.301 at the minimum bias and 0.209 to 0.277 at the maximum; the half-width
replica of the planted fault reads 0.119 to 0.202 with the load drawn from
out (``signoff sim`` on commit 2e41b87 and on a patched copy of it).
