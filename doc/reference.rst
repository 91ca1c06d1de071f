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
startup_reference. It does so at ss_hot only, where the review's run read
8.105 us (design review F2).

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

The figures below are from ``signoff run signoff/walp.toml`` on a clean clone
of commit 1c28882, on the extracted netlist of walp_reference, in ``signoff``'s
models, which give the strings no temperature coefficient. I_ref is the core
string's current, read from its drop and a copy of the string in the bench.
I_max and I_min are one unit finger on v_max and on v_min, at 0.5 V of drain
voltage, times the finger counts of M2 and M3. The supply current includes
i_0, which the bench sinks at 0.9 V, and the bias copies.

==========================  =======  =======  ========  ========  =======  =========
figure                      tt       ss_hot   ss_cold   ff_cold   ff_hot   sizing
==========================  =======  =======  ========  ========  =======  =========
I_ref, core (nA)            17.5     16.8     12.1      19.1      27.0     17.5
I_max (uA)                  5.16     4.24     5.85      6.95      4.53     5.12
I_min (nA)                  275      226      311       370       242      271
i_0 (nA)                    6.47     5.29     7.52      8.80      5.57     6.47
supply (nA)                 119.2    103.5    119.3     150.2     131.7
supply change, 1.71 V to
1.89 V (%)                  5.5      5.1      5.9       6.1       5.3
reference_us (us)           0.65     0.20     1.35      1.09      0.42
==========================  =======  =======  ========  ========  =======  =========

Without the coefficient i_0 spans 1.66 to 1, least at ss_hot and greatest at
ff_cold: the gate-source string keeps its value when hot, so its current falls
with V_SG, while the core's share rises only with U_T. With the coefficient the
same corners span 1.18 to 1 in the follower's idle bench (resistor_tc) and
1.19 to 1 in the crossing study below. The rows startup_reference (at most
5 us) and reference_supply (at most 200 nA) hold at all five corners.

The first design, a beta multiplier alone at 35 nA, read 123 nA, 112 nA and
145 nA of supply at tt, ss_hot and ff_cold, and its string current spanned
0.59 to 1.64 times nominal over the crossings with the coefficient.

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

ngspice 45 does not apply the kit's tc1 and tc2 to these resistors, so the
resistance does not move with temperature in any signoff run. The crossing
study runs the schematic netlist with each leg's body lengthened, by the same
code as the follower's resistor_tc bench: it finds the legs of both strings
by their model, checks their count and total length against ``sizing.json``,
and senses i_0 at the reference's port. Its deck loads the kit's ``.lib``
section of the process, which loads the nominal sheet, so the scale is the
corner's sheet over the nominal one times the temperature term at the
corner's sheet. Besides the five corners it runs six crossings: slow devices
with the low sheet and fast devices with the high sheet, each at -40 C and
85 C, where the threshold no longer moves with the sheet, and fast devices at
85 C and 1.71 V with each sheet, the fast and hot point at low supply.

The table is the output of ``make crossings`` (``python3 -m
walp.blocks.reference_crossings --jobs 3``) on commit 2db4535, whose
schematic is that of 491ec9f. MST is the kick device's drain current at
rest.

================  =======  =====  ====  ========  =======  ======  ========  =========  ============  =======
point             process  vdd    temp  resistor  R scale  i_0     relative  supply     reference_us  MST
================  =======  =====  ====  ========  =======  ======  ========  =========  ============  =======
tt                tt       1.80   27    nom       0.995    6.50    1.000     119.8 nA   0.04          1.8 pA
ss_hot            ss       1.71   85    high      0.980    6.29    0.968     122.5 nA   0.03          3.4 pA
ss_cold           ss       1.71   -40   high      1.359    6.32    0.972     100.2 nA   1.50          1.3 pA
ff_cold           ff       1.89   -40   low       0.988    7.50    1.154     128.0 nA   0.03          1.6 pA
ff_hot            ff       1.89   85    low       0.740    6.39    0.982     150.6 nA   1.54          14 pA
ss_low_cold       ss       1.71   -40   low       0.988    8.80    1.353     139.8 nA   0.27          1.3 pA
ss_low_hot        ss       1.71   85    low       0.740    8.56    1.316     165.1 nA   0.01          3.3 pA
ff_high_cold      ff       1.89   -40   high      1.359    5.35    0.823     91.2 nA    7.04          1.6 pA
ff_high_hot       ff       1.89   85    high      0.980    4.86    0.747     115.0 nA   3.34          14 pA
ff_hot_1v71       ff       1.71   85    low       0.740    5.88    0.904     142.6 nA   1.86          13 pA
ff_high_hot_1v71  ff       1.71   85    high      0.980    4.47    0.687     108.9 nA   3.60          13 pA
================  =======  =====  ====  ========  =======  ======  ========  =========  ============  =======

i_0 spans 1.19 to 1 over the five corners and 1.97 to 1 over all eleven
points, inside the 2 to 1 of the plan. The crossings spread it most: with the
threshold no longer paired with the sheet, the gate-source share follows the
sheet alone, and the least, 4.47 nA, lies at fast devices with the high sheet,
85 C and 1.71 V. At fast devices with the high sheet and -40 C the schematic
takes 7.04 us to come within 10 % of its final current, over the 5 us of
startup_reference, which runs at the five corners only. The laid-out
walp_reference, which is what ships, misses the 5 us there by far more: its
extraction (``signoff extract`` of the layout of commit 491ec9f, run through
the study of commit 2db4535 with ``--netlist``) takes 22.50 us at that point, while every other point of
it starts within 1.58 us. Both misses are listed under
plan:study:corner_crossings. The study's deck uses ``.options
method=gear`` like every bench since this change. On an earlier sizing of
this design that moved the start-up time at tt from 38.4 us to 0.04 us and
left i_0 unchanged, so the start-up column is not comparable with the first
design's.
