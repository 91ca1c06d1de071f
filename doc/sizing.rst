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
the reference at 0.58 of its nominal current (design review R8). The rest of
the 10 us is left for the comparator delay, the linear part at I_max, and the
tail at I_min from the switching error down to the 5 mV band.

I_min is the least current that meets two budgets at the low end of the
reference spread. The first is the sine budget at ss_hot,
2 n U_T atanh(t_min) + (dVin/dt - t_min B I_min / C) t_delay under 30 mV,
with dVin/dt of a 0.5 Vpp 10 kHz sine, t_delay of 0.5 us and C of 10 pF plus
C_int. The second is the settling estimate at every corner. The idle current
at 1.62 times the nominal reference is then held against the specification's
1.5 uA. i_0 is one pfet finger off the reference's mirror, and the
reference's finger count is chosen so that i_0 stays at or below I_min/40.
The plan allows up to I_min/20, but every bit of i_0 raises t at the minimum
bias and with it the sine error. The copies that feed v_max, v_min and i_0
mirror the pair's diode, which carries more than I_ref because the nfet
mirror under it works at a drain voltage near vdd against its own diode's
few hundred millivolts. Sizing therefore takes every copy's current from the
diode's modelled current at the copy's own drain voltage, and the tail
fingers' current at 0.5 V of drain voltage (``tail_v`` in ``[ota]``), which
is where the tail sits with the input at 0.9 V. At rest X sits at the supply, so the
comparator's idle current is the tail copy plus what the rectifier sinks
from a replica mismatched by 3 sigma.

The output devices, the replica and C_int are solved together (R3, R5). The
output device grows in steps of k fingers until the 50 % latch point is
4 sigma at ff_cold. The sigma counts the replica against its output device in
both flavours, and half the gain spread of the rectifier, the folding mirror
and the 1/5 tail copy, because those move the latch point by a fraction of
itself. C_int then grows in 0.1 pF steps until the ratio of the slowest mirror
pole to the unity-gain frequency at 1 pF is at least 3. The ratio is taken at
both biases, every corner and both ends of the reference spread, with the
mirrors' gm from the EKV fit and their gate capacitance at their current, so
that a mirror moving toward moderate inversion at I_max is seen (R4). Because C_int changes the load of the
settling and sine budgets, the currents and C_int are iterated until they
agree. Cascode nodes and junction capacitance of the output are not counted
in the pole ratio; the loop bench measures the phase margin.

The folding mirror's capacitor C_fold is the least value for which the
comparator's reference current lags the sensed current (S1). Sizing
integrates the weak-inversion diode nodes of the OTA mirrors, the
rectifier and the folding mirror (C dI/dt = I (I_in - I) / (n U_T), with
the sensed nodes at their larger and the folding mirror at its smaller gate
capacitance) after
the tail steps from I_max to I_min and back, with the replica mismatched by
3 sigma in either sense. After the step down the reference must stay above
the rectified current throughout. After the step up, with the output current
at twice the switching point, the comparator's margin may dip by at most 5 %
of the reference current below its settled values. The small-signal ratio of
the reference's time constant to the sensed path's must also be at least 2.
Without C_fold the step down flips the comparator back at every corner, as
the test ``test_lag_at_both_biases_with_mismatch`` shows.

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
     - 6.51 uA
     - tail limit through M2
   * - i_min
     - 303 nA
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
     - 15
     - 15
     - pfet_01v8_lvt
   * - k
     - 5
     - 15
     - 3
     - both
   * - comparator_scale
     - 1/5
     - 90
     - 18
     - nfet_01v8_lvt
   * - rectifier_gain
     - 4
     - 3
     - 12
     - nfet_01v8_lvt
   * - n_max
     - 186
     - 1
     - 400
     - nfet_01v8_lvt
   * - i_min
     - 8.65
     - 5
     - 90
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
     - 1.3 pF
   * - C_fold
     - 2.45 pF
   * - bias decoupling added
     - 0 pF in the follower, where the gate load of M2 and M3 (7.4 pF and 1.5 pF) already exceeds the 0.18 pF needed
   * - decoupling in walp_reference
     - two 8 um units on each of v_max and v_min, which holds the 0.18 pF without the follower's gates

.. list-table:: Budgets
   :header-rows: 1

   * - budget
     - value
     - target
     - where
   * - idle at 1.62 I_ref (876 nA at tt)
     - 1.42 uA
     - at most 1.5 uA
     - tt
   * - sine error
     - 28.2 mV
     - at most 30 mV
     - ss_hot, 0.58 I_ref
   * - settling estimate
     - 9.91 us
     - at most 10 us
     - ss_hot, 0.58 I_ref
   * - latch point
     - 4.22 sigma
     - at least 4
     - ff_cold
   * - mirror pole ratio at 1 pF
     - 3.02
     - at least 3
     - maximum bias, tt
   * - lag ratio
     - 7.7
     - at least 2
     - maximum bias, ss_hot
   * - comparator margin after the step down
     - 23 %
     - above 0
     - ff_cold
   * - dip after the step up
     - 4.9 %
     - at most 5 %
     - ss_hot
   * - switching ratio t
     - 0.278 and 0.251
     - below 1
     - minimum and maximum bias
   * - t with the comparator scale at one
     - 1.28 and 1.25
     - unreachable, so the bias never rises
     - minimum and maximum bias

Every target is met, but with thin margins, because the solver stops at the
least size that meets each. The settling estimate, the pole ratio and the
dip are within 2 % of their targets, and the latch point, the sine error and
the idle budget within 4 % to 8 %. Three choices in ``walp/sizing.toml``
were made by running the sizing over a small grid of them (units of 2/2,
3/1.5 and 4/1 um, the slew's share of 10 % to 20 %, I_ref of 35 nA and
50 nA, i_0 at I_min/20 and I_min/40). With the plan's first values (I_ref of
50 nA and i_0 near I_min/20) the idle at 1.62 I_ref comes out between
1.51 uA and 1.89 uA, over the limit, because settling and the sine error at
0.58 I_ref need I_min above 310 nA. The cost of the chosen point is M2, which
has 400 fingers at about 16 nA each, because the v_max copy carries only that
much.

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
     - ``c_int``, ``c_fold`` (the folding mirror's gate, S1),
       ``bias_decoupling`` (added on v_max and v_min beyond their gate load)
   * - devices
     - per device of the follower, ``device`` and ``fingers``: ``pair`` (per
       side), ``mirror_p_diode``, ``mirror_p_out``, ``cascode_p_out``,
       ``mirror_n_diode``, ``mirror_n_out``, ``cascode_n``, ``replica_p``,
       ``replica_n``, ``rectifier_p``, ``rectifier_n_in``,
       ``rectifier_n_out``, ``m1``, ``m2``, ``m3``, ``m1_copy``, ``m2_copy``,
       ``m3_copy``, ``fold``, ``i0_source``, ``vmax_copy``, ``vmin_copy``,
       ``vmax_diode``, ``vmin_diode``
   * - budgets
     - ``idle_parts`` (per part at tt and at the spread's high end), and
       ``idle``, ``sine_error_v``, ``settle_s``, ``latch_sigma``,
       ``pole_ratio``, ``lag_ratio``, ``lag_down_margin``, ``lag_up_dip``,
       each with ``value``, ``limit``, ``sense``, ``met`` and the ``corner``
       or case of the worst value (``settle_s`` and ``latch_sigma`` list
       every corner, ``pole_ratio`` and ``lag_ratio`` every bias and corner);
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
wide side's body on vdd, and holds the resistor current within 10 % of I_ref and the resistor alone within
2 % of its hand value. It holds one unit finger of each flavour within 10 % of
the fit at 20 nA and 0.6 V of drain voltage. The pole ratio and the lag
ratio at the minimum bias must agree within 10 % with the weak-inversion hand
forms, (C_L + C_int) gm_p / (B C_mirror gm_n) and C n U_T / I per node.
Without C_fold the comparator must flip back after the step down at every
corner. Targets just past the latch
point, the pole ratio, the sine budget and the idle budget must come out
unmet with the best value. The design must not change when the corners are
given in the other order, and garbled inputs, kit files and simulator output
must fail. The committed ``sizing.json`` must equal a fresh run. The ngspice
runs use one thread, and the file takes about a minute.
