Reference
=========

walp_reference is the follower's neighbour block. It is a weak-inversion beta
multiplier with a res_xhigh_po_0p35 resistor and a start-up circuit that draws
no current once the loop runs. It gives the maximum-limit bias v_max for M2,
the minimum-current bias v_min for M3 and a small current i_0 for the
comparator. Every size comes from ``walp/sizing.json``.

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

The degenerated pair is pfet_01v8_lvt. The diode MPD (3 unit fingers) and MPK
(24 fingers, K = 8) share the gate vp, and MPK's source sits on the resistor
string to vdd. A 1:1 nfet_01v8_lvt mirror (MND, MNO) forces equal currents, so
that I_ref = n U_T ln(K) / R. The pair's n-well is tied to vdd, so MPK sees the
body effect of the resistor's drop, which sizing includes in R. Copies of the
PMOS diode feed the two output diodes and i_0:

=================  ==================  ==========================
device             fingers (unit)      current
=================  ==================  ==========================
MPX into MNX       2 into 1            v_max, 2/3 I_ref in one finger
MPN into MNN       2 into 5            v_min, 2/3 I_ref in five fingers
MPI                1                   i_0 = I_ref / 3
=================  ==================  ==========================

The resistor is one walp_res_serpentine string with the legs and leg length of
``sizing.json``. Two small MIM arrays decouple v_max and v_min to vss.

Start-up
--------

A MIM capacitor CS couples st to vdd. While the supply rises and the loop is
still off, st follows vdd and the kick device MST (W = 0.42 um, L = 1 um)
pulls vp down, which turns the PMOS devices on. As soon as the loop carries
current, vn rises and eight sense fingers MSS discharge st, so MST turns off.
At rest st sits at vss, MST carries only leakage and the start-up draws no
static current (the reference bench prints st as startup_gate_mv). The sizes
of CS, MST and MSS are in the reference's startup section of ``sizing.json``.

The capacitor was first 0.6 pF with two sense fingers. The sense devices then
took about 20 us to discharge st, and MST held the current high meanwhile,
so the start-up itself missed the 5 us row. A 0.2 pF capacitor with eight sense
fingers settles within the ramp. These were schematic runs of a deck like the
start-up bench at the three corners, made before the layout existed and not
kept.

Without its start-up the loop still starts from leakage and the ramp's
displacement current, which is why the start-up row is our own
startup_reference at 5 us and not the follower's 100 us. The startup_open fault
ties MST's gate to vss in both the layout and the schematic and must fail that
row.

A supply that rises far more slowly than 10 us couples less charge into st.
In schematic runs with 100 us and 1 ms ramps the reference still reached 90 %
of its final current before the ramp ended, at tt, ss and ff. The start-up does
not restart a reference that stops while the supply is steady, and no bench
covers that case.

Layout
------

The n devices form one row in a substrate ring, gates up, and the p devices one
row in an n-well ring, gates down. Each device is drawn by the finger generator
with its own body tap row, and a single implant joins the taps to their ring.
Between the rows runs a channel with one metal 2 track per net. Every pin
reaches its track by a metal 3 drop at an x position of its own, so that no
two drops can touch. The serpentine with its own ring sits beside the p row,
and the MIM arrays beside the n row, each keeping 2 um of clearance to any
other metal 3. The layout is written by ``walp/blocks/reference_layout.py``,
and the LVS netlist by ``walp/blocks/reference_netlist.py``, which imports
nothing of the layout code, so a device dropped from the layout cannot drop out
of the reference too. A test holds that.

Results
-------

RESULTS

Crossed corners
---------------

ngspice 45 does not apply the kit's tc1 and tc2 to this resistor, so the
resistance does not move with temperature in any signoff run. The crossing
study runs the schematic netlist with each leg's body scaled by the kit's sheet
resistance at the resistor corner and by 1 + tc1 dT + tc2 dT^2, both read from
the kit's model files (tc1 = -2.47e-3 per K and tc2 = 2.7e-6 per K^2 at the
nominal sheet). It uses the start-up bench's supply ramp and reads I_ref from
i_0.

CROSSINGS
