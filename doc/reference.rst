Reference
=========

walp_reference is the follower's neighbour block. It sums two currents that
move in opposite senses with temperature: a weak-inversion beta multiplier
(PTAT over its resistor) and the source-gate voltage of a pfet across a second
resistor (CTAT). Both resistors are res_xhigh_po_0p35, whose value falls by
about a quarter from -40 C to 85 C. The sum feeds an output master whose copies
give the maximum-limit bias v_max for M2, the minimum-current bias v_min for M3
and a small current i_0 for the comparator. A start-up circuit kicks the beta
multiplier and draws no current once it runs. Every size comes from
``walp/sizing.json``.

Ports
-----

========  =========  ======================================================
pin       direction  meaning
========  =========  ======================================================
vdd       supply     1.71 V to 1.89 V
vss       ground     substrate tie, the only net that taps the substrate
v_max     output     gate bias of M2, a diode-connected unit finger
v_min     output     gate bias of M3 and the bias copies, a diode of unit fingers
i0        output     current i_0 sourced from vdd, for node X of the comparator
========  =========  ======================================================

Circuit
-------

The core is the beta multiplier of the first design at half its current. The
degenerated pair is pfet_01v8_lvt: the diode MPD (9 unit fingers) and MPK
(72 fingers, K = 8) share the gate vp, and MPK's source sits on the core's
string to vdd. A 1:1 nfet_01v8_lvt mirror (MND, MNO) closes the loop. In weak
inversion the string's drop is about n U_T ln(K), so its current is
n U_T ln(K) / R to first order, and it rises with temperature both through U_T
and because R falls. All pfets share one n-well on vdd, so MPK's threshold
rises with the string's drop, and MNO works at a drain voltage near vdd while
MND sits at a few hundred millivolts, so MPD carries more than the string.
Sizing models both terms and finishes the string with two ngspice steps on this
circuit.

The gate-source loop holds the source-gate voltage of MC (one pfet_01v8_lvt of
W = 0.42 um, L = 4 um) across the second string, from vdd to c. The follower
MF (4 unit pfet fingers, source on c, gate on MC's drain d) closes the loop:
when MC carries more than its sink MNB, d rises, MF passes less and c rises
until MC's current falls back. The string's current flows through MF into the
long nfet diode MNS (5 fingers of W = 3 um, L = 4 um), and MPJ (one finger on
vp) adds the core's share there. MNS therefore carries the sum, and MNB (one
finger of the same device) returns a fifth of it to MC. Because MC runs near
its threshold, its source-gate voltage falls by about 2 mV per kelvin, faster
than the string's resistance falls, so the string's current is CTAT. MC's
threshold is also higher at the slow corner, which goes with the high sheet,
so the gate-source share offsets part of the sheet's spread as well.

MNC (2 fingers like MNS) copies the sum into the output master MPO, a pfet of
W = 3 um and L = 6 um, whose copies drive the outputs:

=================  ==================  ==========================================
device             fingers             output
=================  ==================  ==========================================
MPX into MNX       2 into 1 unit       v_max, I_max through M2's fingers
MPN into MNN       2 into the v_min    v_min, I_min through M3's fingers
                   diode's count
MPI                1                   i_0 into X
=================  ==================  ==========================================

The master and its copies are 6 um long and MNS, MNB and MNC 4 um long,
because in weak inversion a unit finger's current changes by tens of percent
between a diode's drain voltage and the copies' (an ngspice probe of unit
fingers in that place gave 1.4 to 1.8 times the diode's current per finger,
against 1.2 to 1.4 at these lengths). What remains of that gain differs by
corner (about 7 % higher at ff than at ss) and sets much of the residual spread.

Sizing chooses the gate-source string's length. It scans the leg count,
simulates the drawn reference at the five corners with every string lengthened
by the kit's temperature coefficient at the corner's sheet, and keeps the count
with the least ratio of the greatest to the least i_0. A short string leaves
the sum CTAT-heavy and low at the fast and hot corner; a long one leaves the
core's share too large at the cold corners. Hand sizing prints the scan and the
per-corner currents, and a hand model of the sum at tt over temperature: the
string's current V_SG(T) / (R t(T)), with V_SG simulated on MC alone and t the
kit's temperature term, plus the core's share scaled as T / t(T). The test
``test_temperature_model_against_simulation`` compares that model with the drawn
circuit in ngspice.

Two 8 um MIM units decouple each of v_max and v_min to vss, which holds the
0.18 pF that sizing asks of a bias node without the follower's gates on it.

Start-up
--------

A MIM capacitor CS (10 um by 5 um, about 0.1 pF) couples st to vdd. While
the supply rises and the loop is still off, st follows vdd and the kick device
MST (W = 0.42 um, L = 1 um) pulls vp down, which turns the PMOS devices on. As
soon as the loop carries current, vn rises and sixteen sense fingers MSS
discharge st, so MST turns off.
At rest st sits at vss and MST carries only leakage, so the start-up adds
nothing measurable to the idle current (the reference bench prints st as
startup_gate_mv). The sizes of CS, MST and MSS are in the reference's startup
section of ``sizing.json``.

The gate-source loop has a state at zero current of its own: with MC off, d
and c sit near vdd and MF and MNS carry nothing. Two paths take it out of that
state. A second kick device MSG, the same size as MST and on the same st,
pulls d down while the supply rises, which turns MF on and draws current
through the string, so that c falls and MC follows; MSS turns it off with MST.
Once the core runs, the core's share through MPJ also drives current into MNS,
so the loop cannot rest at zero while the core does. The share alone starts it
slowly, because c moves only as fast as MF charges the string's capacitance:
on the extracted block at ss_hot, without MSG, the reference took 9.49 us to
come within 10 % of its final current, and 0.20 us with it (``signoff sim
signoff/walp.toml startup_reference``). The loop_startup_open fault ties MSG's
gate to vss in both the layout and the schematic and must fail
startup_reference.

Without its start-up the core still starts from leakage and the ramp's
displacement current, which is why the start-up row is our own
startup_reference at 5 us and not the follower's 100 us. The startup_open fault
ties MST's gate to vss in both the layout and the schematic and must fail that
row.

A supply that rises far more slowly than 10 us couples less charge into st. In
schematic runs of the first design with 100 us and 1 ms ramps the reference
still reached 90 % of its final current before the ramp ended, at tt, ss and
ff; those runs were not repeated on this design. The start-up does not restart
a reference that stops while the supply is steady, and no bench covers that
case.

Layout
------

The n devices form one row in a substrate ring, gates up, and the p devices two
rows in an n-well ring, gates down. MPK is split over the two p rows. The row
nearest the channel holds one half of MPK and the output master MPO between
its copies MPX and MPN, with MPI at the end. The outer row holds MPD, the other
half of MPK, the follower MF, MC beside it and MPJ. MC is the only device
narrower than the unit, and it sits in the outer row, whose taps all reach the
ring. The n row holds the core's mirror, the start-up devices, the output
diodes, and MNS between MNB and MNC. Each device is drawn by the finger
generator with its own body tap row. That generator draws no dummies, so MNS,
MNB and MNC stand side by side without them. A single implant joins the outer
taps to their ring, and the inner p row's taps reach vdd through the channel,
with their implant carried across to the ring's sides.
Between the rows runs a channel with one metal 2 track per net. Every pin
reaches its track by a metal 3 drop at an x position of its own, so that no
two drops can touch. The narrowest pins are placed first, and a one-finger
device's gate bar and drain bus are carried out along the device so that each
has room for its drop. The two strings, each a serpentine in its own ring, sit
side by side above the p rows, the core's over the pair, and their drops cross
the p rows. The MIM arrays stand in a row below the n row, their top plates
strapped up on metal 4, each keeping 2 um of clearance to any other metal 3.
The layout is written by ``walp/blocks/reference_layout.py``,
and the LVS netlist by ``walp/blocks/reference_netlist.py``, which imports
nothing of the layout code, so a device dropped from the layout cannot drop out
of the reference too. A test holds that. The cell is 9362 um^2 with 657 fF of
wiring capacitance (walp_reference.area_um2 and wiring_fF from the drawn checks
of ``make``), against 7643 um^2 and 431 fF before the gate-source loop. Of the
226 fF added, 87 fF is on the strings' inner nodes, 111 fF between the supplies
and other nets, and 28 fF between signal nets.

Results
-------

The figures below are from ``signoff sim signoff/walp.toml reference`` and
``signoff sim signoff/walp.toml startup`` on the extracted netlist, with the
sizes of ``sizing.json`` at commit 71b1667 (unchanged up to 9e50ace, whose CI
run gives the same supply current and start-up times). I_ref is
the string's current, read from its drop and a copy of the string in the
bench. I_max and I_min are one unit finger on v_max and on v_min, at 0.5 V of
drain voltage, times the finger counts of M2 and M3. The supply current
includes i_0, which the bench sinks at 0.9 V, and the bias copies.

==========================  =======  =======  ========  =========
figure                      tt       ss_hot   ff_cold   sizing
==========================  =======  =======  ========  =========
I_ref (nA)                  35.0     33.1     39.2      35
I_max (uA)                  7.10     6.28     8.64      7.16
I_min (nA)                  275      244      334       277
i_0 (nA)                    6.70     5.94     8.17      6.69
supply (nA)                 123      112      145
supply change, 1.71 V to
1.89 V (%)                  7.2      6.5      8.3
reference_us (us)           1.73     2.04     1.29
==========================  =======  =======  ========  =========

The own rows startup_reference (at most 5 us) and reference_supply (at most
200 nA, the reference's share of the idle budget) hold at all three corners
in ``make``. The reference bench also prints st at rest (startup_gate_mv),
which stays within a microvolt of vss, so MST draws only leakage. The test
``test_currents_against_sizing_in_ngspice`` holds the schematic's I_ref,
I_max, I_min and i_0 at tt within 10 % of ``sizing.json``.

The supply sensitivity is that of single devices without cascodes, at L of
1.5 um. i_0 moves by about 11 % over the supply range, because its own source
sees the full change in drain voltage.

Bounds of the output current
----------------------------

Our own row reference_current_tc holds i_0 in the idle bench of the stand-in
resistor_tc, where every string carries the kit's temperature coefficient, to
5.8 nA to 7.25 nA at every corner. Every output of the reference is a copy of
the same master, so i_0 stands for I_max and I_min as well.

The bounds come from the follower's budgets. Hand sizing scales every
reference current together and finds the window in which the follower's rows
still hold in its models: down to 0.645 times the nominal currents the sine
error at ss_hot stays within the 40 mV of the sine row, and up to 1.746 times
the idle current at tt stays within 1.5 uA (``make sizing``, budget
reference_window). With sizing's i_0 of 6.47 nA the window is 4.17 nA to
11.3 nA. The bounds lie inside it, at 0.9 and 1.12 times 6.47 nA, so that their
ratio is the 1.25 of the flatness target. The window is wider than the bounds
on both sides, because sizing's models of the sine and idle rows are not
exact; the follower's own benches hold both rows at the five corners, with and
without the coefficient.

Crossed corners
---------------

ngspice 45 does not apply the kit's tc1 and tc2 to this resistor, so the
resistance does not move with temperature in any signoff run. The crossing
study runs the schematic netlist with each leg's body lengthened, by the same
code as the follower's resistor_tc bench: it finds the legs by their model,
checks their count and total length against ``sizing.json``, and senses the
string's current at its top, which is I_ref below. Its deck loads the kit's
``.lib`` section of the process, which loads the nominal sheet, so the scale
is the corner's sheet over the nominal one times 1 + tc1 dT + tc2 dT^2 at the
corner's sheet, both read from the kit's model files (tc1 = -2.47e-3 per K
and tc2 = 2.7e-6 per K^2 at the nominal sheet). The follower's benches load
the corner's own sheet and take the temperature term alone. The study uses
the start-up bench's supply ramp.

The table is the output of ``make crossings`` (``python3 -m
walp.blocks.reference_crossings``) on commit a484bfa, which reads the same to
every digit as the study's run before it took the shared code. MST is the kick
device's drain current at rest, sensed in the schematic.

==============================  =======  =====  ======  ========  =======  ========  ============  =======
point                           process  vdd    temp    resistor  R scale  I_ref     reference_us  MST
==============================  =======  =====  ======  ========  =======  ========  ============  =======
tt                              tt       1.80   27      nom       0.995    35.2 nA   0.38          1.8 pA
ss_hot                          ss       1.71   85      high      0.980    39.0 nA   0.31          3.3 pA
ff_cold                         ff       1.89   -40     low       0.988    33.3 nA   0.36          1.6 pA
slow and cold                   ss       1.71   -40     high      1.359    20.7 nA   1.12          1.3 pA
fast and hot, low supply        ff       1.71   85      low       0.740    57.8 nA   0.05          13 pA
slow devices, low resistor      ss       1.71   85      low       0.740    52.0 nA   0.13          3.3 pA
fast devices, high resistor     ff       1.89   -40     high      1.359    23.6 nA   0.78          1.6 pA
==============================  =======  =====  ======  ========  =======  ========  ============  =======

The spread runs from 0.59 to 1.64 times tt. The budgets carry 0.58 to 1.62,
so fast and hot at low supply lies 1 % beyond them. Sizing's idle at the
spread's high end (1.42 uA against 1.5 uA) scales to about 1.44 uA there,
but the follower's idle bench at that crossing reads 1.87 uA, over the row
(Adaptive follower, Crossings). The start-up holds its 5 us at every point.
Note that the CI corners pair the hot corner with the high resistor and the
cold one with the low, so with tc1 and tc2 applied their resistance is within
2 % of nominal, and I_ref moves by only -5 % to +11 % between them.

On the extracted walp_reference (``signoff extract`` of the layout, then
``python3 -m walp.blocks.reference_crossings --netlist`` on it, commit
a484bfa) I_ref and the supply current are the same to 0.1 nA at every point,
while reference_us is 0.69 us to 3.02 us, longest at slow and cold, and MST
draws 1.2 pA to 13.6 pA.
