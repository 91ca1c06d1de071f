Hand sizing
===========

The follower is sized by ``walp/sizing.py``, which turns equations (1) and
(2) of the reference paper (the OTA with adaptive positive-feedback bias
control, Journal of Semiconductor Technology and Science, June 2015,
Section II) and the plan's budgets into finger counts, currents and
capacitors. ``make sizing`` (or ``python -m walp.sizing`` in the venv) prints
the floors and sizes and writes ``walp/sizing.json``, which the generators,
netlisters and benches read. Every figure on this page comes from
``make sizing`` on the branch that carries this page. The command exits with
1 when a target is unmet, after printing it as ``UNMET`` with the best value
reached and writing the file, and with 2 on bad input.

Design inputs are in ``walp/sizing.toml``. The corners, the supply range and
the specification's limits (idle current, settling, sine error) are read from
``signoff/walp.limits.toml``. Kit data are read from the kit under
``$PDK_ROOT``, so no model figure is typed in the project.

What comes from the kit
-----------------------

Each flavour has one unit finger, and every device of the follower and its
reference is a count of these fingers (design review R2). The unit finger is
characterised by ngspice on the kit's ``combined/sky130.lib.spice`` at the
three corners of the limits file (tt at 27 C, ss at 85 C and 1.71 V, ff at
-40 C and 1.89 V). Two DC sweeps of the gate, at half the supply and at 0.3 V
of drain voltage, give an EKV fit (specific current, threshold and slope
factor n between 1 nA and 1 uA) and the gate-voltage shift per volt of drain
voltage. A third pfet finger, with its source 0.1 V below its n-well, gives the
threshold's rise per volt of source below the well (the body coefficient,
0.26 at tt). Operating points at gate voltages of 0.2 V to 0.8 V give the gate
capacitance against drain current, because a finger's gate capacitance rises
by half or more between weak and moderate inversion. The drain capacitance
of the bias copies is taken in weak inversion, with 0.5 um of drain
diffusion as an estimate until extraction.

The threshold mismatch coefficients are read from
``combined/continuous/models_global.spice`` (``sw_mm_vth0_*``, the sigma of
one device times the square root of its area). The resistor's effective
width, sheet resistance and head resistance are evaluated from the
expressions of ``sky130_fd_pr__res_xhigh_po`` in
``combined/continuous/models_resistors.spice`` and the parameter files, at
the kit's nominal resistor corner.

.. list-table:: Unit fingers
   :header-rows: 1

   * - flavour
     - W (um)
     - L (um)
     - n at tt
     - specific current at tt
     - gate capacitance at tt, 10 nA and 1 uA
   * - nfet_01v8_lvt
     - 3
     - 1.5
     - 1.29
     - 870 nA
     - 14.7 fF and 20.9 fF
   * - pfet_01v8_lvt
     - 3
     - 1.5
     - 1.70
     - 299 nA
     - 9.2 fF and 17.2 fF

How the sizes are found
-----------------------

Equation (1) gives the ideal load power C Vdd Vsw f, and sizing prints it for
every bench and load. Equation (2) bounds the bias current from below by the
slew the load needs. We apply it to the settling row: I_max must slew
10 pF plus C_int through 0.5 V in 15 % of the 10 us settling limit, with
the reference at 0.58 of its nominal current (design review R8).

I_min is the least current, on a grid of 2 % steps, that meets the sine
budget at ss_hot and the settling estimate at every corner. Both come from
``walp/controller.py``. The sine budget is a transient of the two-state
controller over three periods of the 0.5 Vpp 10 kHz sine into 10 pF plus
C_int: the OTA gives B I_tail tanh(e / 2 n U_T), the comparator fires when
rect |i_out| / k exceeds the tail copy's current plus i_0, the tail switches
after a sensing delay, and the copy follows after the delay cell's time. The
sensing delay is a charge moved at the comparator's current, 72 fC over
I_min / 5 (1.3 us at tt), fitted so that the transient gives the schematic's
sine error at tt. That charge stands for two things that the follower study
measures separately (see Comparison with the schematic): about 0.5 us from
the error crossing the switching point to the tail switching, and a switching
point about 20 % above the ideal one. With those two put in separately the
transient reads 16 % low at ss_hot, and the search for I_min is no longer
monotonic (a few tens of nanoamps, with the bias on most of the time, meets
the budget too), so the fitted single charge is kept. The budget holds at the
nominal reference current. The crossing study, not the budget, covers the
reference's spread for the sine.

The settling estimate is the sensing delay, the slew at I_max and the linear
tail at I_max down to the 5 mV band, at 0.58 I_ref. The copy switch keeps the
maximum bias on for its delay after the error has passed the switching point,
so the schematic's edges settle at I_max without a tail at I_min; the first
estimate, which had one, read 9.9 us against the schematic's 3.1 us.

The idle current at 1.62 times the nominal reference is held against the
specification's 1.5 uA. It counts the reference, the OTA, the replica, the
comparator's branch, the bias copies and the follower's own biases (the pb and
nb lines, the comparator's input stage, the rectifier's gate stack, the
on-level stack and the cascode bias copies). i_0 is one pfet finger off the
reference's mirror, and the reference's finger count is chosen so that i_0
stays at or below I_min/40.

The output devices, the replica and C_int are solved together (R3, R5). The
output device grows in steps of 2k fingers, so that every count of the matched
rows is even, until the 50 % latch point reaches the target at ff_cold. The
sigma counts the replica against its output device in both flavours, and half
the gain spread of the rectifier, the folding mirror and the 1/5 tail copy.
The rectifier is one diode finger and five output fingers (a gain of 5): with
more fingers its diode recovered too slowly after each switch and the bias
cycled at rest (see Adaptive follower). Its one-finger pair is the largest
term of the sigma, so the static latch point reaches only 2.9 sigma at
ff_cold. The target is therefore 2.5, and the offset margin is judged where it
acts, by the idle and rest benches over mismatch: the follower study finds the
rest state switching only for offsets of 6 nA or more into the replica node,
about 3 sigma at 1 pF and ss_hot.

C_int then grows in whole MIM units of 10.4 um (0.223 pF) until the ratio of
the slowest mirror pole to the unity-gain frequency at 1 pF is at least 3.5 at
both biases, every corner and both ends of the reference spread. The target
was 3. In a loop-gain probe of the schematic at 1 pF and maximum bias, the
ratio of 2.5 that 1.3 pF gives left 47 degrees at ff_cold; 2.45 pF (ratio
3.64) leaves 61 degrees or more. Because C_int changes the load of the
settling and sine budgets, the currents and C_int are iterated until they
agree.

The comparator's reference must move after the sensed current (S1). The
first form of that lag, a MIM C_fold on the folding mirror's gate, is gone:
it kept the comparator blind for microseconds after each switch down (R13,
R18). The copy's switch now follows the tail's switch through a delay cell of
two starved inverters. ``controller.lag_margins`` integrates the weak-inversion
diode nodes of the OTA mirrors, the rectifier and the folding mirror after the
tail switches from I_max to I_min and back, with the replica mismatched by
3 sigma in either sense. At turn-off the tail and its copy fall along their
ramps (each starved pull-down takes its switch's gate down at a constant
rate, so the current falls by e for every n U_T), the copy's after the delay;
at turn-on both step. After the step down the reference must stay above the
rectified current throughout, and after the step up the margin may dip by at
most 5 % of the reference current. The least delay that holds at every corner
is 0.40 us.

The delay cell has two stages, each taking its 11 fF MIM from its rail to the
next stage's trip point, one threshold away. Each edge of the copy has its
own starving devices: four fingers of the bias line at turn-on (0.224 us at
tt) and two at turn-off (0.447 us); the first estimate, which swung half the
supply, read twice that. With four fingers on both edges the turn-off delay
was about half of what the lag model asks, the nominal rest state stayed
quiet, and the rest bench over mismatch then found a sample that kept
switching after a falling edge (design review N3). The model's 0.40 us at
turn-off was the right need; the turn-on delay stays short, because a copy
that rises late leaves short pulses of the switch uncovered. The sine
budget's transient follows the copy with each edge's own delay.
``sizing.json`` reports the turn-off delay beside the model's need and the
turn-on delay beside it, and the rest benches over mismatch judge the lag.

The reference is a weak-inversion beta multiplier with a pfet_01v8_lvt pair
in one n-well on vdd and an nfet_01v8_lvt mirror, as drawn in
walp_reference. The wide side's source sits the resistor's drop below its
well, so its threshold rises by the body coefficient times that drop. The
resistor is first found by solving the loop with the EKV fits, including the
drain voltages of the mirror and the pair and the body term, for a resistor
current of I_ref (``analytic_resistance_ohm``, 2.87 MOhm). That model still
reads the current about 10 % high, so two steps of R I_sim / I_ref on the
drawn circuit in ngspice at tt finish the resistor at 2.60 MOhm. The ideal
n U_T ln(K) / I_ref gives 2.62 MOhm, close by chance, because the drain
and body terms push in opposite directions. The body length follows from the
kit's resistor model (R7).

Changes after the schematic
---------------------------

The follower's schematic (see Adaptive follower) changed these inputs and
models, and ``make sizing`` regenerated ``sizing.json`` from them.

==========================  ===============  ===============  ==========================================
item                        before           now              reason
==========================  ===============  ===============  ==========================================
output and replica          15 and 3         20 and 4         even counts for the two-finger units
rectifier                   3 and 12         1 and 5          diode recovery after a switch (rest state)
rectifier gain              4                5                2 mV to 3 mV of sine error
pair                        27 per side      30 per side      even, and a tail cascode of 12
M1 and M1C                  5 and 1          10 and 2         even
C_int                       1.3 pF           2.45 pF          phase margin at 1 pF, ff_cold
C_fold                      2.45 pF          none             replaced by the delayed copy switch
sine budget                 closed form      transient        R13; fitted sensing charge
settling estimate           tail at I_min    none             the schematic has none
comparator delay            0.5 us           72 fC / (I_min / 5)  fitted to the schematic's sine error
latch target                4 sigma          2.5 sigma        one-finger rectifier; benches judge
pole-ratio target           3                3.5              loop probe at 1 pF
I_min, I_max                303 nA, 6.51 uA  277 nA, 7.16 uA  the new budgets and C_int
M3, M2, v_min diode         90, 400, 5       50, 440, 3       rounding of I_min and I_max
==========================  ===============  ===============  ==========================================

Results
-------

.. list-table:: Currents
   :header-rows: 1

   * - key
     - value
     - meaning
   * - i_ref
     - 35 nA
     - reference current through the resistor
   * - i_max
     - 7.16 uA
     - tail limit through M2
   * - i_min
     - 277 nA
     - minimum tail current through M3
   * - i_0
     - 6.7 nA
     - standing current into the comparator node X

.. list-table:: Counts of unit fingers
   :header-rows: 1

   * - key
     - ratio
     - from
     - to
     - flavour
   * - B
     - 1
     - 20
     - 20
     - pfet_01v8_lvt
   * - k
     - 5
     - 20
     - 4
     - both
   * - comparator_scale
     - 1/5
     - 50
     - 10
     - nfet_01v8_lvt
   * - rectifier_gain
     - 5
     - 1
     - 5
     - nfet_01v8_lvt
   * - n_max
     - 205
     - 1
     - 440
     - nfet_01v8_lvt
   * - i_min
     - 7.93
     - 3
     - 50
     - nfet_01v8_lvt
   * - i_0
     - 0.19
     - 9
     - 1
     - pfet_01v8_lvt
   * - bias_copies
     - 2/9
     - 9
     - 2
     - pfet_01v8_lvt

.. list-table:: Reference and capacitors
   :header-rows: 1

   * - item
     - value
   * - K, pair fingers
     - 8, 9 and 72
   * - resistor
     - sky130_fd_pr__res_xhigh_po_0p35, effective width 0.271 um
   * - resistance
     - 2.60 MOhm
   * - body length
     - 352 um, or 15 legs of 23.5 um with the kit's heads per leg
   * - C_int
     - 2.45 pF, eleven units of 10.4 um
   * - cancelling MIM, swb to v_max
     - 0.155 pF (8.66 um)
   * - delay cell MIMs
     - 11 fF each (2.2 um)
   * - on-level MIM
     - 0.51 pF (15.8 um)
   * - bias decoupling added
     - 0 pF in the follower, where the gate load of M2 and M3 already exceeds the 0.18 pF needed
   * - decoupling in walp_reference
     - two 8 um units on each of v_max and v_min, which holds the 0.18 pF without the follower's gates

.. list-table:: Budgets
   :header-rows: 1

   * - budget
     - value
     - target
     - where
   * - idle at 1.62 I_ref (898 nA at tt)
     - 1.46 uA
     - at most 1.5 uA
     - tt
   * - sine error, controller transient
     - 29.8 mV
     - at most 30 mV
     - ss_hot
   * - settling estimate
     - 4.23 us
     - at most 10 us
     - ss_hot, 0.58 I_ref
   * - latch point
     - 2.90 sigma
     - at least 2.5
     - ff_cold
   * - mirror pole ratio at 1 pF
     - 3.64
     - at least 3.5
     - maximum bias, tt
   * - delay of the copy switch at turn-off, drawn
     - 0.447 us (0.224 us at turn-on)
     - reported beside the lag model's 0.40 us
     - tt
   * - switching ratio t
     - 0.224 and 0.201
     - below 1
     - minimum and maximum bias
   * - t with the comparator scale at one
     - 1.024 and 1.001
     - unreachable, so the bias never rises
     - minimum and maximum bias

The idle budget is met by 3 % and the sine budget by 1 %. Note that the
comparator-scale fault leaves t only just above 1 at the maximum bias,
because the rectifier gain of 5 equals k.

Comparison with the schematic
-----------------------------

Each figure that ``signoff`` does not re-simulate is compared here with the
schematic. The schematic's figures come from ``signoff run`` on a clean clone
of commit f1f9d7b (idle, settling, sine, reference supply) and from one run
of ``make follower-study`` on commit f1f9d7b (switching point, sensing
delay), except the copy's delays, which come from a run of the study on
commit f7b37bf. Sizing's figures are at the nominal reference current.

==================================  ==========  ==========  ==========  ==========
figure                              sizing tt   schematic   sizing      schematic
                                                tt          ss_hot      ss_hot
==================================  ==========  ==========  ==========  ==========
idle, whole block (nA)              898         931                     837
reference with its bias copies (nA) 117         123                     112
settling, 10 pF (us)                2.41        1.94        2.47        2.92
sine error, 10 pF (mV)              26.7        27.1        29.8        32.4
switching error (mV)                15.2        18.2, 18.8  18.0        21.1, 21.0
sensing delay (us)                  1.30        0.51        1.30        0.65
copy delay at turn-on (us)          0.224       0.216       0.227       0.293
copy delay at turn-off (us)         0.447       0.782       0.454       0.750
==================================  ==========  ==========  ==========  ==========

Sizing gives the idle current at tt only. The bench cannot split the idle
current by part, except for the reference, whose own bench prints its supply
with the bias copies. The idle, settling and sine figures agree within 25 %.
The switching error reads 20 % to 24 % high in the schematic: the rectifier
passes about four fifths of the replica current at the switching point (its
output finger works at a lower drain voltage than its diode, and the
common-gate input gives up part of its standing current). The sensing delay
differs by 2.5 times on purpose: sizing's delay is one fitted charge that
stands for both that loss and the true delay (see How the sizes are found).
The copy's turn-on delay agrees at tt and is 29 % longer in the schematic at
ss_hot; its turn-off delay is 75 % and 65 % longer at tt and ss_hot. The bias
lines carry 12 % less at ss_hot, and the delay cell's logic devices, which are
not unit fingers, and the other trip points of the turn-off edge are not in
the estimate; the rest of the difference is not explained. The rest benches, not this estimate, judge the
lag.

Floors
------

.. list-table:: Ideal load power C Vdd Vsw f at 1.8 V and 0.5 V
   :header-rows: 1

   * - bench
     - load
     - frequency
     - floor
   * - square and sine
     - 1 pF
     - 10 kHz
     - 9 nW
   * - square and sine
     - 10 pF
     - 10 kHz
     - 90 nW
   * - square and sine
     - 100 pF
     - 10 kHz
     - 900 nW
   * - slope
     - 10 pF
     - 1, 5, 10 and 20 kHz
     - 9, 45, 90 and 180 nW

The floor is 0.9 nW/kHz/pF. The paper's 0.0438 uW/kHz/pF at 3 V is printed
beside it for comparison only.

Keys of sizing.json
-------------------

The first key, ``generated``, names the command that wrote the file. All
values are in SI units (amps, farads, ohms, volts, seconds) unless the key
names a unit, and are rounded to four significant figures.

.. list-table::
   :header-rows: 1

   * - section
     - content
   * - units
     - per flavour (nfet_01v8_lvt, pfet_01v8_lvt): ``width_um``,
       ``length_um``, and ``fit`` per corner with ``i_spec``, ``v_t0``, ``n``,
       ``fit_error`` (largest log error of the fit), ``vds`` and ``dibl``
       (gate-voltage shift per volt of drain voltage from ``vds``), ``cgg``
       and ``c_drain``, and for pfet_01v8_lvt ``body`` (threshold rise per
       volt of source below the well)
   * - currents
     - ``i_ref``, ``i_max``, ``i_min``, ``i_0``
   * - counts
     - per ratio (``B``, ``k``, ``comparator_scale``, ``rectifier_gain``,
       ``n_max``, ``i_min``, ``i_0``, ``bias_copies``): ``ratio``,
       ``device``, ``from`` and ``to`` fingers. For ``n_max``, ``i_min``,
       ``i_0`` and ``bias_copies`` the ratio is the current over I_ref and
       ``from`` is the finger count of the diode or mirror that sets the
       gate. ``bias_copies`` adds ``copies``, the number of copies (v_max and
       v_min)
   * - reference
     - ``k``, ``pair_device``, ``pair_fingers``, ``mirror_device``,
       ``mirror_fingers``, ``resistor_model``, ``w_eff_um``, ``sheet_ohm``,
       ``head_ohm``, ``resistance_ohm``, ``length_um`` (one body),
       ``legs`` and ``leg_length_um`` (a serpentine with the heads of every
       leg counted), ``ideal_resistance_ohm`` (n U_T ln(K) / I_ref),
       ``analytic_resistance_ohm`` (the model's value before the ngspice
       steps), ``startup`` (the start-up capacitor and kick device sizes and
       the sense fingers, from ``[startup]`` of ``walp/sizing.toml``) and
       ``decoupling`` (unit size and units on each bias node)
   * - capacitors
     - ``c_int`` and ``c_int_units`` (whole units of ``follower.c_int_unit_um``),
       ``c_cancel``, ``c_delay`` and ``c_on_level`` (the single MIMs of the
       follower), ``bias_decoupling`` (added on v_max and v_min beyond their
       gate load)
   * - devices
     - per device of the follower, ``device`` and ``fingers``: ``pair`` (per
       side), ``mirror_p_diode``, ``mirror_p_out``, ``cascode_p_out``,
       ``mirror_n_diode``, ``mirror_n_out``, ``cascode_n``, ``replica_p``,
       ``replica_n``, ``rectifier_p``, ``rectifier_n_in``,
       ``rectifier_n_out``, ``m1``, ``m2``, ``m3``, ``m1_copy``, ``m2_copy``,
       ``m3_copy``, ``tail_cascode``, ``fold``, ``i0_source``, ``vmax_copy``,
       ``vmin_copy``, ``vmax_diode``, ``vmin_diode``
   * - follower
     - the ``[follower]`` table of ``walp/sizing.toml`` as written there: the
       finger counts of the devices that set no ratio (rectifier gates and
       bias, cascodes on x, cascode bias copies, bias lines, comparator loads,
       switch starving, delay cells at the copy's turn-on and turn-off, ramps,
       on-level stack), the narrow
       cascode bias diodes, the sizes of the single comparator and logic
       devices as [width, length] in um, and the MIM sides in um
   * - budgets
     - ``idle_parts`` (per part at tt and at the spread's high end), and
       ``idle``, ``sine_error_v``, ``settle_s``, ``latch_sigma``,
       ``pole_ratio``, ``copy_delay_s`` (the turn-off delay as ``value``,
       with ``model_need``, the lag's least delay, and ``turn_on``), ``lag_down_margin``, ``lag_up_dip``, each with ``value``,
       ``limit``, ``sense``, ``met`` and the ``corner`` or case of the worst
       value (``settle_s`` and ``latch_sigma`` list every corner,
       ``pole_ratio`` every bias and corner);
       ``lag_cases``, ``switching_ratio`` and
       ``switching_ratio_comparator_scale_one`` at both biases;
       ``bias_step`` with the decoupling calculation
   * - conditions
     - ``tail_v`` and ``x_v``, the drain voltages at which the tail fingers
       and the i_0 source are taken
   * - floors
     - ``rows`` (``bench``, ``load_pf``, ``khz``, ``floor_nw``),
       ``per_khz_pf_nw``, ``paper_text``

Tests
-----

``tests/test_sizing.py`` runs in ``make test``. It holds the floor at 10 pF,
1.8 V, 0.5 V and 10 kHz to 90 nW. It simulates the beta multiplier with the
kit's res_xhigh_po_0p35 at the computed length and the sized pair at K, the
wide side's body on vdd, and holds the resistor current within 10 % of I_ref
and the resistor alone within 2 % of its hand value. It holds one unit finger
of each flavour within 10 % of the fit at 20 nA and 0.6 V of drain voltage.
The pole ratio must agree within 10 % with the weak-inversion hand form
(C_L + C_int) gm_p / (B C_mirror gm_n). The controller's sine transient must
give the hand value of a first-order follower within 5 % when the minimum
bias is too large for the comparator to fire, and the delay cell its hand
value at each edge, and the turn-off ramp's time constant its hand value.
The copy in the sine transient must rise and fall after each edge's own
delay, in either order of the two delays. Without the
copy's delay the lag must fail, and one step of 10 ns below the least delay
must fail too. Targets just past the latch point, the pole
ratio and the idle budget must come out unmet with the best value, the search
must return the least I_min on its grid that meets the sine budget, and a
budget of 1 mV must come out unmet. The design must not change when the
corners are given in the other order, and garbled inputs, kit files and
simulator output must fail. The committed ``sizing.json`` must equal a fresh run. The ngspice
runs use one thread, and the file takes about a minute.
