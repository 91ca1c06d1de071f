Passive primitives
==================

The reference's resistor and the MIM capacitors (C_int on the output and the
decoupling of v_max and v_min) are drawn by two generators,
``walp/primitives/serpentine.py`` and ``walp/primitives/mim.py``. Each writes
one GDS cell and its own netlist, and the cells listed in ``walp/cells.py`` are
signed off in DRC and LVS by ``make`` like every other primitive.

Serpentine resistor
-------------------

walp_res_serpentine is a string of sky130_fd_pr__res_xhigh_po_0p35 legs. The
legs are 0.35 um wide, stand on a 0.70 um pitch and carry a 2 um contact slot
at each end, so each leg is one kit device whose drawn length runs between its
two slots. Metal 1 joins neighbouring legs at alternate ends. The two free
ends go up through vias to metal 2 pins (a on the first leg, b on the last).
The poly resistor marker covers each body, and npc, psdm and urpm cover the
whole string with the kit's enclosures. A p-tap guard ring from
``draw_ring(drawing, "substrate", ...)`` surrounds it at least one implant
spacing beyond our psdm and urpm, and carries the vss pin on metal 1. The netlist gives
every leg as one instance of the kit's subcircuit with its drawn L, in series
from a to b with the substrate on vss.

The resistor sets I_ref on its own and is matched to nothing, so the string
has no end dummies. Its spread comes from the sheet resistance, which no
layout measure removes.

The hand value uses the kit model's own equations for the 0p35 device. Each
leg is R_s (L - 0.0592 um) / w_eff plus a head resistance of about 112 ohm at
each end, with R_s = 2 kOhm per square. The generator evaluates w_eff from the
model (0.271 um, including the current-crowding term for widths under
0.69 um), which gives about 7.4 kOhm per micron of body. Twelve legs of 17 um
give 204 um of body and 1.502 MOhm, the plan's first value for the reference.
Hand sizing later settled the reference on 2.60 MOhm, which walp_reference
draws with the same generator (see Reference).

MIM array
---------

walp_mim_array is a grid of sky130_fd_pr__cap_mim_m3_1 units of equal size.
The bottom plates are one metal 3 sheet under the whole grid, with a 1 um strip
below it for the bottom pin. Each unit has a via 3 field under a metal 4 plate
of its own, and 1 um metal 4 straps join every plate to its right and upper
neighbours. The units stand 1.05 um apart, so that a strap between two plates
wider than 3 um keeps the wide-metal spacing. The top pin is the metal 4 plate
of the lower left unit. The netlist repeats one kit instance per unit with the
top plate first.

C_int and the decoupling capacitors are single capacitors, not ratios, so the
array has no dummy ring and no centring is claimed. A unit has
C = c_a (W + dw)(L + dw) in the kit model, with c_a = 2 fF/um^2 and
dw = 0.15 um. That is c_a W L for the area plus 0.15 fF per micron of
perimeter, plus 0.045 fF a unit.

.. list-table::
   :header-rows: 1

   * - cell
     - drawn as
     - use
   * - walp_res_serpentine
     - 12 legs of 17 um
     - the plan's first reference resistor
   * - walp_res_serpentine_odd
     - 5 legs of 10 um
     - an odd string, pins at opposite ends
   * - walp_res_serpentine_edge_min
     - 1 leg of 0.51 um
     - the shortest leg the generator draws
   * - walp_mim_array
     - 3 x 3 units of 10.4 x 10.4 um
     - the plan's first C_int (sizing now asks for 1.3 pF)
   * - walp_mim_decap
     - 2 x 1 units of 8 x 8 um
     - decoupling of v_max or v_min
   * - walp_mim_edge_min, walp_mim_edge_large
     - 1 unit of 2 x 2 um, 2 x 2 units of 30 x 2 um
     - the kit's smallest unit and longest side

.. list-table:: Ports
   :header-rows: 1

   * - cell
     - port
     - layer
     - place
   * - serpentine
     - a, b
     - metal 2
     - over the first and the last leg's free head
   * - serpentine
     - vss
     - metal 1
     - lower side of the guard ring
   * - MIM array
     - top
     - metal 4
     - plate of the lower left unit
   * - MIM array
     - bottom
     - metal 3
     - strip along the lower edge

Limits
------

Every parameter is checked before anything is drawn, and a value past a limit
stops the generator with an error that names the parameter. A leg must be at
least 0.51 um long. Magic's P+poly.1a check sees a body 0.16 um shorter
than the drawn length, and in a probe run with our limit lifted a leg of
0.50 um (the kit's own minimum) failed it while walp_res_serpentine_edge_min
at 0.51 um passes. The kit's 0.5 um minimum is checked as well. A MIM unit side must
lie within the kit's 2 um to 30 um. Lengths must be on the 5 nm grid, and
counts must be whole numbers of at least one. ``tests/test_passives.py``
holds a case just past each limit.

Placing in a larger cell
------------------------

``walp.primitives.footprint.place(cell, target, origin, labels=False)`` draws a
Serpentine or MimArray description into a gdstk cell with its own (0, 0) at
origin. It returns the outline and every pin as net, layer and box in the
target's coordinates. Labels are left out unless asked for, so that the larger
cell names its own nets. For example, the reference block would call
``place(Serpentine("r_ref", legs=12, leg_length=17.0), cell, (x, y))`` and
route to ``pins["a"]``, ``pins["b"]`` and ``pins["vss"]``.

Results
-------

The figures below come from ``make`` followed by
``signoff extract signoff/walp.toml`` with the seven passive cells and then
``build/venv/bin/python -m walp.checks.passives``, in tt with one ngspice
thread. Resistance is taken at 0.1 V across the string, capacitance from an AC
run at 1 MHz with the current taken in the bottom plate's return. The netlist
column is our own netlist, the devices column is the extracted netlist without
Magic's wiring capacitors, and the extracted column is the whole extracted
netlist. The pass mark is 5 % from the hand value.

.. list-table::
   :header-rows: 1

   * - cell
     - hand
     - netlist
     - devices
     - extracted
   * - walp_res_serpentine
     - 1502.14 kOhm
     - 1502.10 kOhm
     - 1502.10 kOhm
     - 1502.10 kOhm
   * - walp_res_serpentine_odd
     - 367.73 kOhm
     - 367.72 kOhm
     - 367.72 kOhm
     - 367.72 kOhm
   * - walp_res_serpentine_edge_min
     - 3.55 kOhm
     - 3.55 kOhm
     - 3.55 kOhm
     - 3.55 kOhm
   * - walp_mim_array
     - 2003.45 fF
     - 2003.44 fF
     - 2003.44 fF
     - 2100.07 fF
   * - walp_mim_decap
     - 265.69 fF
     - 265.69 fF
     - 265.69 fF
     - 278.26 fF
   * - walp_mim_edge_min
     - 9.25 fF
     - 9.24 fF
     - 9.24 fF
     - 9.71 fF
   * - walp_mim_edge_large
     - 518.58 fF
     - 518.58 fF
     - 518.58 fF
     - 548.07 fF

The same ``make`` run passed DRC and LVS for all seven cells, with areas of
270 um^2 for walp_res_serpentine, 1161 um^2 for walp_mim_array and 161 um^2
for walp_mim_decap.

The extracted total of each capacitor is 4.7 % to 5.7 % above the hand
value, and is printed but not judged. Magic adds metal 4 to metal 3 coupling
(about 0.1 fF/um^2) over the whole capm area, although in silicon the capm
plate lies between the two and carries the top plate's potential, and the
kit's dw already holds the fringe at the plate's edge. Simulations of the
extracted follower will therefore see C_int about 5 % high. The hand value
and our netlist use the same kit equations, so their agreement shows that
the netlist carries the right model, size and count. The extracted devices
show that the drawn plates are the intended size.

``make test`` runs the same comparisons for walp_res_serpentine,
walp_res_serpentine_odd, walp_mim_array and walp_mim_decap from freshly built
netlists, and for walp_res_serpentine and walp_mim_array from a fresh
``signoff extract``. A planted netlist with every leg of the odd string at
10.6 um instead of 10 um fails the 5 % mark, and one at 10.45 um passes.
