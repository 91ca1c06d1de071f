Adaptive follower
=================

walp_follower is the adaptive-bias unity-gain buffer. A symmetrical OTA with
an nfet_01v8_lvt input pair runs at a minimum tail current I_min. A replica of
the output stage copies the output current at 1/k, a rectifier takes its
magnitude, and a current comparator sets the adaptive path of the tail (M1 in
series with the limiter M2) when the rectified current exceeds a fifth of the
tail current. The bias then jumps to I_max and falls back once the error has
gone. walp_reference, the beta multiplier, sits inside the block and gives the
bias voltages v_max and v_min and the small current i_0.

The block exists as a schematic, written from ``walp/sizing.json`` by
``python3 -m walp.blocks.follower_netlist`` into
``build/netlist/walp_follower.spice``. It is not laid out yet, so every row
below is held on the schematic.

Ports
-----

====  =========  ===================================================
pin   direction  meaning
====  =========  ===================================================
in    input      non-inverting input, 0.4 V to 1.4 V
fb    input      inverting input, tied to out in use
out   output     buffer output, for a capacitive load of 1 pF to
                 100 pF; a DC load current moves out and switches
                 the bias: at tt the trip bench turns the bias on
                 at 69 nA of load with 18.1 mV of error on the
                 277 nA minimum tail, so tens of nanoamps already
                 move out by more than the DC error's 10 mV, and
                 a load between that point and the turn-off at
                 1.10 uA keeps switching the bias on and off
                 (Switching ratio)
vdd   supply     1.71 V to 1.89 V
vss   ground     the only net that taps the substrate
====  =========  ===================================================

A resistor from out to vss shows the same at tt, in at 0.9 V and 10 pF (an
exploration run on the follower study's deck, commit 2db4535, from 300 us to
400 us): 20 MOhm, 44 nA, holds out 11.5 mV below in with no turn-on, and
4 MOhm, 221 nA, turns the bias on 34 times in 100 us and draws 5.06 uA.
By hand, the pair's I_min tanh(e / 2 n U_T) through the trip bench's turn-on
point (0.2498 of 276.5 nA at 18.1 mV, so 2 n U_T = 70.9 mV) gives 11.5 mV
for 44.4 nA, against the 11.5 mV of the run.

Circuit
-------

Every current ratio is a count of identical unit fingers (3 um by 1.5 um of
nfet_01v8_lvt or pfet_01v8_lvt). The devices that set no ratio (the
comparator, the logic and the bias diodes) are single devices of their own
size. The counts below are those of ``sizing.json``. The node voltages quoted
in this section come from the exploration runs described under The sine
study.

OTA core
~~~~~~~~

The pair MA/MB (30 fingers each) sits on the tail node. M3 (75 fingers, gate
v_min) carries I_min, and M1 (10 fingers) in series with M2 (360 fingers,
gate v_max) forms the adaptive path. The in-side diode MPA (20 fingers) drives
the output device MPO, and the fb-side diode MPB drives the left copy MPL into
the cascoded NMOS mirror MND/MNO, so both output devices are cascoded (MPOC,
MNOC) and so is the left copy (MPLC, design review R20). C_int is ten MIM
units of 10.4 um on out, 2.23 pF.

The cascode gates vcp and vcn follow the tail current. One finger on each of
da and db feeds a narrow diode MKN (0.42 um by 8 um), whose copy MKM feeds the
PMOS diode MKP. Both diodes run at a far higher current density than the
mirrors, so the cascodes leave the NMOS mirror about 0.15 V and the PMOS
output device about 0.25 V of drain voltage at the minimum bias in tt
(exploration runs), and the margin moves with the current up to I_max. A
fixed bias cannot follow a 26 to 1 change in current: with a fixed vcn the NMOS diode's cascode starved at I_max, its gate
rose to 0.85 V, and the charge it had to shed at every turn-off pulled the
output down by up to 40 mV.

Replica, rectifier and comparator reference
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The replica MPR/MNR (4 fingers each, k = 5) shares the gates and cascode
gates of the output devices, and its drains meet on node r. Two common-gate
devices take r's current: MRP passes current out of r into the rectifier
diode MRD, and MRN draws current into r from the PMOS diode MRPD, whose
cascoded copy MRPO/MRPC feeds the same MRD. Both signs therefore reach MRD
with the same gain, and MRO (5 fingers, through the cascode MROC) sinks
5 abs(i_out) / k from the comparator node x. The gates vbn and vbp come from a
stack of the same flavours (MBT, MBN, MBP on one v_min finger), so the common
gates carry a standing current of about 1 nA at every corner, and r rests
near 1.2 V.

The rectifier's devices are one unit finger (and five for MRO) on purpose.
With four and twenty, the diode node held a few hundred femtofarads, and
after each switch it recovered as C n U_T / t for microseconds, long enough
to fire the comparator again with the output at rest.

The comparator's reference comes from a copy of the tail at a fifth (M3C,
M1C, M2C with 15, 2 and 72 fingers). Its cascode MTC (12 fingers, the pair's
current density) has its gate on in, so the copy's drain follows the tail
node (R14). The folding mirror MFD/MFO (15 fingers each, cascoded) sources the
copy into x through the small cascode MFOC, and walp_reference's i_0 joins
below that cascode on node fold_source (R15).

Current comparator
~~~~~~~~~~~~~~~~~~

x is held at low impedance (R18, R21). MCN (0.42 um by 1 um) with a one-finger
load from the bias line pb is a small gain stage; its output y drives the
source followers MXN and MXP back into x. While the reference wins, MXP sinks
the excess and y sits at vss; when the rectified current wins, y rises to
about 0.9 V and MXN supplies the deficit. x moves by about 0.2 V between the
two states, from near 0.57 V to near 0.39 V at tt. A second stage MSN with a
two-finger load gives z, and a starved inverter gives the switch signal sw
(high = adaptive path on) and its complement swb.

Switch drive and the delayed copy
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

M1 is driven between vss and a low on-level von (R19). von is a follower MVF
on a stack of three diode-connected unit fingers, with a 0.5 pF MIM, and
leaves M2's drain (net path) at 0.2 V to 0.3 V while on. M1 is switched off by
a ramp: its pull-down is starved by four fingers on nb, so M1's gate falls at
about 0.2 V/us and the tail current by e every 0.15 us once M1 takes over
from M2, slowly enough that the mirrors follow. A MIM of 0.16 pF from swb to
v_max takes back what M2's gate-drain overlap couples into v_max at each
turn-on.

The copy's switch M1C is driven through two starved inverters on 11 fF MIMs
and the same kind of driver and ramp. Each edge has its own starving devices:
four fingers on the bias lines for the copy's turn-on (ME1S, ME2T) and two for
its turn-off (ME1T, ME2S). The reference of the comparator therefore moves
after the sensed current on both transitions (S1, R13), and after a turn-off
it stays up longer, until the sensing path has recovered (see The rest
state). The follower study measures 0.22 us at turn-on and 0.78 us at
turn-off at tt, 0.29 and 0.75 us at ss_hot, and 0.13 and 0.38 us at ff_cold.
Sizing's estimate at tt is 0.22 us and 0.45 us, against the 0.40 us that the
lag model asks for at turn-off; the turn-off edge runs through other devices
of the delay cell than the estimate assumes, and the difference is not
explained.

Biases
~~~~~~

All biases come from walp_reference. pb is a PMOS diode fed by two v_min
fingers; nb is an NMOS diode fed from pb. The comparator loads, the switch's
starving device, the delay cells and the ramps run on pb and nb. Their
standing current counts in the idle bench.

Nets that the benches probe
~~~~~~~~~~~~~~~~~~~~~~~~~~~

========  ==========================================================
net       meaning
========  ==========================================================
x         comparator node, where the fold sources and the rectifier sinks
sw        switch signal, high while the adaptive path is on
tail      the pair's common source
path      drain of M2, the adaptive path between M1 and M2
v_max     gate of M2 and M2C
v_min     gate of M3 and M3C
da, po    gate and drain of the output device MPO, below its cascode
nd, nos   gate and drain of the output device MNO, below its cascode
========  ==========================================================

Benches
-------

The benches are ngspice decks in ``benches/``, rendered into
``build/benches`` by ``python3 -m walp.benches`` where they need a size, and
run by ``signoff run`` at the five corners of the limits file. Each starts from a supply
ramp of 10 us. The first input edge waits until 300 us. The startup bench
shows I_max, the slower of the two bias currents, at 90 % of its final value
at most 202 us after the supply (ss_hot), and the deck of every bench with an
edge says so (R16). ``python3 -m walp.waveforms``, ``benches/startup.py``
and ``python3 -m walp.loop`` turn the written waveforms into figures.

===========  ===================================================================
bench        setup and figures
===========  ===================================================================
idle         in at 0.9 V, 10 pF, 300 us from power-up; ``supply_ua`` is the mean
             supply current over the last 20 us. Also run over 20 mismatch samples.
dc           in ramps from 0.9 V to 0.4 V, up to 1.4 V and back at 1 mV/us;
             ``error_mv`` is the largest abs(in - out) with in within 0.4 V to 1.4 V.
             The ramp itself costs about 3 mV of tracking error at the minimum bias.
step         0.65 V to 1.15 V and back into 10 pF (and 1 pF and 100 pF in
             step_1p and step_100p); ``settle_us`` is the worse edge to 5 mV, and
             ``path_on_ua`` the median current of the adaptive path while sw is
             high, read from a copy of M2 at M2's own gate and drain voltages,
             set by behavioural sources so that the copy loads no node.
             A second follower in the same deck sits at 0.9 V with its sw held
             high by a bench source; ``static_ua`` is its path current after
             the first edge, and ``tail_ratio`` is path_on_ua over static_ua.
startup      vdd from 0 V in 10 us, in at 0.9 V, 10 pF. ``settle_us`` runs from
             the supply's final value until abs(in - out) stays within 5 mV.
             ``i_max_us`` and ``i_min_us`` are the times until copies of M2
             and M3 (gates set to v_max and v_min by behavioural sources,
             drains at 0.5 V) stay above
             90 % of their final values, and ``bias_us`` is the later of the
             two. ``reference_us`` reads the reference on a copy of its nfet
             diode.
rest         in steps from 0.65 V up to 0.9 V, up to 1.15 V, down to
             0.9 V, up to 1.4 V and down to 0.4 V, 100 us apart, at 1 pF,
             10 pF and 100 pF, and over 20 mismatch samples at 10 pF. ``supply_ua`` is the largest mean
             supply current over the last 20 us before each next edge, and
             ``turn_ons`` counts the switch's turn-ons from 50 us after each
             edge to the next.
loop         two followers at in = 0.9 V into 1 pF and 100 pF, one with sw held
             low and one with sw held high by a bench source, each with a probe
             between out and fb. After 300 us from power-up, ``pm_min_deg`` and
             ``pm_max_deg`` are the phase margins at the minimum and maximum
             bias, and ``ugf_min_khz`` and ``ugf_max_khz`` the unity-gain
             frequencies (see Loop gain).
sine         0.5 Vpp 10 kHz about 0.9 V into 10 pF (and 1 pF and 100 pF);
             ``error_mv`` is the peak abs(in - out) after two periods. Also run
             over 20 mismatch samples at ss_hot and at ss_cold.
slope        0.65 V to 1.15 V square into 10 pF at 1, 5, 10 and 20 kHz, one
             transient per frequency in one deck, each from the supply ramp and
             two periods long. ``python3 -m walp.slope`` prints the mean supply
             power over each second period (``power_1khz_nw`` to
             ``power_20khz_nw``), their least-squares slope against frequency
             per pF of load (``slope_nw``), and the ideal floor C Vdd Vsw f per
             pF and kHz (``floor_nw``) from the supply and swing in the records.
             slope_1p and slope_100p are the same deck at 1 pF and 100 pF; no
             row names them, so only ``signoff sim`` runs them.
offset       in at 0.9 V, 10 pF, 120 us from power-up; ``offset_mv`` is the
             mean of out - in over the last 20 us. Run over 30 mismatch samples
             at tt.
trip         in at 0.9 V, 10 pF, and a load that is a fraction of the tail
             current, drawn from out (``load_sign`` 1) or pushed into it (-1).
             The fraction rises from 0 to 0.8 in 100 us and falls to 0.05 in
             50 us, slowly between 0.16 and 0.48 (0.004 per us rising, 0.008
             per us falling). ``ratio_min`` is abs(i_out) / I_tail as sw
             leaves vss (passes 10 % of the supply) at its first turn-on,
             ``ratio_max`` the same as sw leaves vdd at its first turn-off
             after the fraction starts to fall. i_out is MPO's current less
             MNO's and I_tail is M3's plus the path's, each from a copy of one
             finger set by behavioural sources. ``tail_min_na``,
             ``tail_max_ua``, ``error_min_mv`` and ``error_max_mv`` give the
             tail current and abs(in - out) at the two readings.
resistor_tc  ``python3 -m walp.resistor_tc``, a command that ``signoff`` runs
             at every corner on the netlist it hands over. It lengthens every
             res_xhigh_po body by the kit's temperature term at the corner's
             temperature and runs the idle and 10 pF sine decks on that
             netlist. It prints ``idle_supply_ua``, ``sine_error_mv`` and
             ``reference_na``, the reference's output unit i_0 in the idle
             bench.
===========  ===================================================================

Results
-------

The follower now runs on the reference flat over temperature (Reference).
The figures below come from ``signoff run signoff/walp.toml`` on a clean clone
of commit 1c28882, on the schematic, at the five corners of the limits file
(ss with high passives at 1.71 V, ff with low passives at 1.89 V, each at
-40 C and 85 C, and tt). Sizing re-derived the follower from the new
reference: I_max fell from 7.1 uA to 5.1 uA at tt, because sizing's lowest
reference current rose from 0.58 to 0.8 times nominal, I_min stayed at
271 nA, and M2 and M3 now have 360 and 75 fingers (were 440 and 50). The rows
marked "tc" come from the stand-in bench resistor_tc, which gives every
res_xhigh_po body the kit's temperature coefficient (see below). The slope
bench's figures of that run are not given here, because its post script did
not run in that clone; the CI run named in the README holds them.

==================================  ======  ======  =======  =======  ======  ======
figure                              tt      ss_hot  ss_cold  ff_cold  ff_hot  limit
==================================  ======  ======  =======  =======  ======  ======
idle supply current (uA)            0.900   0.756   0.932    1.173    0.960   1.5
idle, tc (uA)                       0.905   0.894   0.788    1.006    1.082   1.5
dc error (mV)                       3.75    5.16    3.86     2.52     4.54    10 at tt
settling, 10 pF (us)                2.64    3.95    2.67     1.80     3.33    10
sine error, 10 pF (mV)              29.1    37.4    27.5     23.0     33.8    40
sine error, tc (mV)                 28.7    33.5    30.2     24.5     30.7    40
start-up settling (us)              72.2    81.6    71.4     54.3     54.3    100
I_max at 90 % (us)                  174     209     148      128      184     300
rest supply, worst load (uA)        0.950   0.791   0.998    1.254    0.999   1.5
turn-ons at rest                    0       0       0        0        0       0
adaptive path while on / static     1.00    0.88    0.85     1.11     1.00    1.5
phase margin, min bias, 1 pF (deg)  71.4    72.8    72.8     68.5     71.5    45
phase margin, max bias, 1 pF (deg)  65.2    67.3    68.3     62.8     62.0    45
reference i_0, tc (nA)              6.02    5.93    5.76     6.79     5.95    5.8 to 7.25
reference i_0 into 0.9 V (nA)       6.47    5.29    7.52     8.80     5.57
reference supply (nA)               119.2   103.5   119.3    150.2    131.7   200
reference start-up (us)             0.65    0.20    1.35     1.09     0.42    5
==================================  ======  ======  =======  =======  ======  ======

Every row of the table holds at every corner, idle, rest and idle with the
coefficient included, which missed at ff_hot before (1.824 uA, 1.903 uA and
2.024 uA). The reference's i_0 spans 1.18 to 1 over the five corners with the
coefficient and 1.66 to 1 without it, where ss_hot reads the least, as
design review R28 expected, so the slowest sine is now at ss_hot (37.4 mV).
The spread row reference_current_tc misses its lower bound at ss_cold by
0.6 % (Reference, Bounds of the output current). Over 20 mismatch samples at
tt the idle current spreads from 0.734 uA to 1.009 uA and the rest supply from
0.774 uA to 1.065 uA. The rest row of the table and these spreads are those
of the rest bench before it held the input at 1.4 V and 0.4 V; with those
holds (CI run of commit ae412e1) the rest supply reads 0.999, 0.826, 1.063,
1.335 and 1.037 uA at the five corners, the same at every load, and 0.813 uA
to 1.122 uA over the 20 samples at tt. Over 20 samples at each slow corner the sine error
spreads from 35.2 mV to 44.5 mV at ss_hot (12 samples over 40 mV) and from
26.5 mV to 35.1 mV at ss_cold (none over); before the change 1 and 7 samples
were over. mismatch_sine stays listed in ``signoff/pending`` (see The sine over
mismatch). Outside the five corners, the sine misses at the crossing of fast
devices, the high sheet, 85 C and 1.71 V (Crossings).

Before the change, on the beta-multiplier reference alone (CI run of b46d2fd):

==================================  ======  ======  =======  =======  ======  ======
figure                              tt      ss_hot  ss_cold  ff_cold  ff_hot  limit
==================================  ======  ======  =======  =======  ======  ======
idle supply current (uA)            0.931   0.837   0.544    1.106    1.824   1.5
idle, tc (uA)                       0.935   0.971   0.461    0.954    2.024   1.5
dc error (mV)                       3.82    4.91    6.44     2.80     2.28    10 at tt
settling, 10 pF (us)                1.93    3.00    3.49     1.39     3.35    10
settling, 1 pF (us)                 2.89    3.74    2.59     2.31     1.62
settling, 100 pF (us)               31.4    45.0    43.0     19.9     19.5
sine error, 10 pF (mV)              27.7    33.3    36.1     23.7     24.7    40
sine error, tc (mV)                 27.7    30.7    39.8     24.8     24.6    40
sine error, 1 pF (mV)               15.0    28.5    29.3     9.6      8.1
sine error, 100 pF (mV)             35.9    42.6    30.9     29.5     35.4
start-up settling (us)              47.0    56.7    52.8     32.1     23.0    100
I_max at 90 % (us)                  170     202     196      126      105     300
rest supply, 1, 10 and 100 pF (uA)  0.980   0.875   0.580    1.179    1.903   1.5
turn-ons at rest                    0       0       0        0        0       0
adaptive path while on / static     1.19    1.07    0.99     1.32     1.22    1.5
reference string current, tc (nA)   35.2    39.0    20.7     33.4     59.1
reference supply (nA)               122.9   112.0   82.1     144.9    196.1   200
==================================  ======  ======  =======  =======  ======  ======

Over 20 mismatch samples at tt the idle current spreads from 0.775 uA to
1.094 uA and the rest supply from 0.815 uA to 1.152 uA, against 1.5 uA.

Two rows missed at ff_hot, idle (1.824 uA) and the rest supply (1.903 uA), and
the idle row missed there by more with the coefficient (2.024 uA). The
weak-inversion reference draws the most current when hot, and with it every
bias copy of the follower (design review R24). The sine row was met at every
corner, but with the coefficient it held at ss_cold by 0.18 mV, where the
reference string carried 20.7 nA against 35.2 nA at tt.

Over 20 mismatch samples at each slow corner (row mismatch_sine), the sine
error spreads from 31.2 mV to 40.1 mV at ss_hot (median 35.1 mV, sigma
2.7 mV, 1 sample over 40 mV) and from 30.9 mV to 47.7 mV at ss_cold (median
37.9 mV, sigma 4.1 mV, 7 samples over). Both misses are listed in
``signoff/pending`` (design review R24, R25).

The rest supply is the same at the three loads to within 0.3 nA. It rises
with the input level (0.881, 0.931 and 0.980 uA at 0.65 V, 0.9 V and 1.15 V
at tt), so the largest mean is the one at 1.15 V. After both edges to 0.9 V
the mean equals the idle bench's figure to four digits at every corner. The static
I_max of the tail-limit row comes from a second follower in the step deck,
with sw held high by a bench source and in at 0.9 V. It reads 6.46, 5.67 and
7.91 uA at tt, ss_hot and ff_cold, where the follower study's own deck, with
the switch's driver cut from sw, gave 6.46, 5.65 and 7.91 uA. The plan's probe
saw four times I_max before the low on-level and the cancelling MIM.

The 100 pF load is slower than the specification's 10 us, because the step
slews 100 pF on about 7 uA, and the switch opens at 12 mV to 20 mV of error,
from where I_min settles 100 pF with a time constant of about 27 us. Since
the longer turn-off delay of the copy (see The rest state), a second turn-on
near the end of the edge comes later, so 100 pF settles in 45 us at ss_hot
against 33 us before, and its sine error is 42.6 mV against 37.3 mV. The dc error at ss_hot (4.9 mV) is mostly the
ramp's own tracking error. Held at DC, out - in is -0.02 mV to -0.48 mV
from 0.4 V to 1.4 V at all three corners (follower study).

Power slope
-----------

The slope bench runs each frequency as its own transient from the supply
ramp, so the bias start and the first edge's charge of the output from 0.65 V
are the same at every frequency. The first period is left out and the second
averaged, from the start of its rising edge to the start of the next, so each
window holds exactly one rising and one falling edge. That makes 2.3 ms of
simulated time at 1 kHz and 3.9 ms in all. One run of the deck takes 76 s on
one core at tt on the schematic, and 862 s at ss_cold on the netlist with one
instance per finger that ``make ci-budget`` times. The figures below come from ``signoff sim
signoff/walp.toml slope --corner C`` at each corner on commit a4ebf39, on the schematic.

==========================  ======  ======  =======  =======  ======  ==============
figure                      tt      ss_hot  ss_cold  ff_cold  ff_hot  limit
==========================  ======  ======  =======  =======  ======  ==============
power at 1 kHz (nW)         1794    1539    1062     2227     3614
power at 5 kHz (nW)         2264    1971    1585     2790     4282
power at 10 kHz (nW)        2847    2504    2236     3487     5096
power at 20 kHz (nW)        4035    3571    3536     4868     6778
slope (nW/kHz/pF)           11.80   10.68   13.02    13.89    16.64   45, stretch 15
ideal floor (nW/kHz/pF)     0.900   0.855   0.855    0.945    0.945
slope over floor            13.1    12.5    15.2     14.7     17.6
==========================  ======  ======  =======  =======  ======  ==============

The slope meets the specification's 45 nW/kHz/pF at every corner and the
stretch goal of 15 at every corner but ff_hot. The reference paper reports
0.0438 uW/kHz/pF at 3 V, and the post script prints it beside our figure as
text, never as a bound. The powers lie on a straight line: at tt the slopes
between neighbouring points are 11.75, 11.66 and 11.88 nW/kHz/pF.

At tt the slope is about 1.5 times the estimate of the architecture (8
nW/kHz/pF, two edges a period at about 13 uA for about 1.5 us). An
exploration run of the 10 kHz case with sw written shows the switch on for
1.15 us and 1.31 us on the two edges, but at 22.3 uA and 19.4 uA of supply
current above rest, and a further 10.7 pC and 8.3 pC drawn after it opens,
while the off ramp and the copy's held turn-off run down. The edges draw
36.3 pC and 33.8 pC above rest, where the estimate takes about 20 pC. How much
of it is the switch's crossing current (design review R21) was not separated.

ngspice's own ``meas tran avg`` of v(vdd) times the supply current over the
same windows at tt reads 1794.2, 2264.4, 2847.4 and 4035.7 nW, the post
script's figures to four digits, and the least-squares slope through them by
hand is 117.96 nW/kHz, 11.80 nW/kHz/pF at 10 pF. At ss_hot, where the bias
starts slowest, runs of three and four periods give 1539.2 nW at 1 kHz over
both the second and the third period, 1970.8, 1968.3 and 1970.1 nW at
5 kHz, 2503.9, 2504.0 and 2504.0 nW at 10 kHz, and 3570.9, 3596.4 and
3585.6 nW at 20 kHz. The 20 kHz spread of 0.7 % is no trend but a difference
from edge to edge, and it moves the slope by at most 0.14 nW/kHz/pF.

The same deck at 1 pF and 100 pF (slope_1p and slope_100p, ``signoff sim``
at each corner, schematic) gives the slopes below. At tt the powers are 1734,
1970, 2260 and 2830 nW at 1 pF and 2381, 5205, 8695 and 15570 nW at 100 pF,
at 1, 5, 10 and 20 kHz. Per edge the bias costs more with a larger load,
because the step slews longer at I_max, but far less per pF. Each of the two
decks takes about as long as the 10 pF one. They stay out of ``signoff run``,
whose predicted time is already far over CI's budget (design review R31), and
are run for the datasheet by ``signoff sim signoff/walp.toml slope_1p
slope_100p``.

============================  ======  ======  =======  =======  ======
slope (nW/kHz/pF)             tt      ss_hot  ss_cold  ff_cold  ff_hot
============================  ======  ======  =======  =======  ======
1 pF                          57.62   51.47   74.74    75.73    58.30
10 pF                         11.80   10.68   13.02    13.89    16.64
100 pF                        6.935   6.770   6.673    7.355    7.495
============================  ======  ======  =======  =======  ======

Offset
------

The offset bench holds in at 0.9 V into 10 pF and reads out - in as the mean
over the last 20 us of a 120 us run from the supply ramp. In runs of 300 us
(30 mismatch samples at tt and three at each other corner) the mean over
100 us to 120 us lies within 1 uV of the mean over 280 us to 300 us, while
80 us to 100 us is still up to 37 uV off at tt and 22 uV at ss_hot. The post
script fails when the input moves within the window or the window's two
halves differ by more than 50 uV. One run takes 4 s on one core at tt on the
schematic, and 48 s at ss_cold with one instance per finger.

Over 30 mismatch samples at tt (``signoff sim signoff/walp.toml offset
--corner tt --samples 30`` on commit a4ebf39), on the schematic:

=======================================  ===========
figure                                   value
=======================================  ===========
mean (mV)                                -0.03
sigma (mV)                               2.28
least, sample 17 (mV)                    -4.75
greatest, sample 3 (mV)                  5.28
mean - 3 sigma and mean + 3 sigma (mV)   -6.87, 6.81
stretch limit (mV)                       -10, 10
=======================================  ===========

Without mismatch the deck reads -0.192 mV at tt, inside the -0.02 mV to
-0.48 mV that the follower study held at DC (design review R20), and ngspice's
own ``meas tran avg`` of v(out) - v(in) over the same window reads
-0.1921 mV.
Switching ratio
---------------

The adaptive path switches on when the rectified replica current exceeds the
comparator's reference, rect abs(i_out) / k > I_tail / scale + i_0, with the
rectifier gain rect = 5, k = 5 and scale = 5. With B = 1 the pair gives
abs(i_out) = I_tail tanh(e / 2 n U_T), so at the switching point::

    t = |i_out| / (B I_tail) = tanh(e / 2 n U_T) = k / (rect B scale) (1 + scale i_0 / I_tail)

which sizing puts at 0.224 at I_min and 0.201 at I_max. The trip bench reads
the two currents of that ratio in the follower itself: i_out from copies of
the output devices MPO and MNO, and I_tail from copies of M3 and M2, read as
the switch leaves its rail. Every gain between the output and x (replica,
rectifier, tail copy, folding mirror and i_0) is then in the figure, while
the current into the capacitors on out, which parts the load current from
i_out while the output moves, is not.
The reading is taken where sw passes 10 % of the supply from its rail,
because M1's gate follows within about 0.1 us: in a first trial at tt the
path already carried 2.4 uA when sw passed mid-supply.

The load is a fraction of the tail current rather than a fixed current. The
maximum tail current spans 4.03 uA at ss_hot to 6.70 uA at ff_cold in the
run below, and a fraction keeps the load below I_tail at every corner and
gives one clean edge at each bias. Under a fixed load
ramp at ff_hot (a first trial, load drawn from out), the bias did not hold at
its maximum anywhere between 0.7 uA and 5 uA. It switched on and off every
0.8 us to 1.1 us, and held only once a faster ramp to a plateau of 8 uA or
11 uA had passed 7.1 uA or 5.6 uA. A run of that trial with sense sources in a copy of the netlist,
with the load at 4 uA, showed the replica node r at 1.62 V to 1.69 V, less
than 0.3 V below vdd, where the PMOS replica copies only 0.10 to 0.14 of the
output current instead of 1/k = 0.2; the comparator then lets the bias fall
with the output at about 0.3 of the tail current. With the proportional load
the bias held at ff_hot once the fraction passed about 0.31 (a trial with a
single ramp at twice the rising rate), and ratio_max for the load drawn from
out reads 0.283 there against 0.214 to 0.239 at every other corner and sign.

The comparator's delay moves both readings. Halving both slow rates at tt
moves ratio_min from 0.2446 to 0.2430 (load drawn from out) and from 0.2481
to 0.2462 (pushed in), and ratio_max from 0.2215 to 0.2223 and from 0.2171
to 0.2179. The delay therefore adds about 0.003 to 0.004 to ratio_min
(1.5 %) and takes about 0.002 from ratio_max (0.7 %) at the bench's rates,
twice what one halving removes.

The figures below come from ``signoff sim signoff/walp.toml trip
--schematic`` on commit 491ec9f, each corner with both signs of load.

==========================  ======  ======  =======  =======  ======
figure                      tt      ss_hot  ss_cold  ff_cold  ff_hot
==========================  ======  ======  =======  =======  ======
ratio_min, drawn from out   0.2498  0.2449  0.2641   0.2642   0.3115
ratio_min, pushed into out  0.2556  0.2459  0.3028   0.2805   0.3079
ratio_max, drawn from out   0.2220  0.2324  0.2234   0.2249   0.2834
ratio_max, pushed into out  0.2192  0.2137  0.2386   0.2296   0.2184
I_min at the turn-on (nA)   277     230     303      365      249
tail at the turn-off (uA)   4.95    4.03    5.68     6.70     4.34
error at the turn-on (mV)   18.1    20.4    17.3     16.3     25.6
==========================  ======  ======  =======  =======  ======

The last three rows are for the load drawn from out. At tt, ratio_min reads
0.250 and 0.256, 12 % and 14 % above sizing's 0.224, and the error at the
turn-on, 18.1 mV, is 0.5 % below the follower study's switching error of
18.2 mV from a plain current ramp (Switching point and sensing delay). The
sink side reads 0.303 at ss_cold against 0.264 for the source side, and
ff_hot reads highest, 0.312 and 0.308 for the two signs, 0.003 under the
row's 0.315.

Bounds
~~~~~~

The rows trip_ratio_min and trip_ratio_max hold t between 0.175 and 0.315 at
every corner and both signs. The upper bound comes from the sine row.
Sizing's sine budget puts the peak error at 2 n U_T atanh(t) + (dVin/dt -
t B I_min / C) t_delay. A larger t adds switching error at 2 n U_T / (1 -
t^2) per unit of t, 0.84 mV per 0.01 at ss_hot, and takes back I_min t_delay
/ C, 0.17 mV per 0.01 there (I_min 249 nA, t_delay 0.83 us from the follower
study, C 12.45 pF). We leave the second term out, which lowers the bound at
ss_hot from 0.335 to 0.317. From the sine bench's error e and the larger ratio_min of the two
signs at each slow corner, the error reaches the specification's 40 mV at
atanh(t) = atanh(t_meas) + (40 mV - e) / (2 n U_T). At ss_hot (2 n U_T =
78.8 mV, e = 33.26 mV, t_meas = 0.238) that is t = 0.317, and at ss_cold
(53.2 mV, 36.13 mV, 0.301) t = 0.366. The smaller, rounded down, is 0.315.
It bounds ratio_max as well, because the bias falls back at an error of 2 n
U_T atanh(t_max), from where the output runs on I_min until the comparator
turns the bias on again. The bound is tight for the sink side at ss_cold,
0.301, although that corner's own bound would be 0.366. Note that it rests
on the plain sine bench; with the resistor's temperature coefficient the sine
error at ss_cold is already 40.0 mV (Results), and there no rise of t is left.

The lower bound comes from the latch point. At rest a replica offset of
delta times one replica branch's current looks to the comparator like an
output current of delta I_tail / 2, so the bias latches high when delta >
2 t, at either bias. Sizing holds that static latch point at 2.5 sigma of
delta or more, and sigma is 0.139 at ss_cold, its worst corner (2t = 0.4 at
2.877 sigma). t must therefore stay at or above 2.5 x 0.139 / 2 = 0.174,
rounded up to 0.175. The rest state switches at smaller offsets than the
static latch point (see The rest state), which the mismatch benches judge.

The design reads 0.245 to 0.312 at the minimum bias and 0.214 to 0.283 at
the maximum (the trip run of commit 491ec9f above). With the replica
devices at half their finger width (the fault below, run on commit 2e41b87)
ratio_min fell to 0.119 to 0.202 with the load drawn from out, and with the
load pushed in the switch never turned on up to a fraction of 0.8, except at
ff_hot, where it read 0.669. In weak inversion at tt a finger
of half width carries 0.46 of a whole finger's current as nfet_01v8_lvt and
0.70 to 0.77 as pfet_01v8_lvt (an operating-point run of single fingers), so
the narrow replica's PMOS side outweighs its NMOS side at zero output. The
bias then turns on early with the load drawn from out and hardly at all with
it pushed in.

Planted faults
--------------

Two faults of the follower are patches in ``tests/faults/`` with their
[[fault]] entries. comparator_scale_one gives the tail copy M1C, M2C and M3C
as many fingers as M1, M2 and M3 (10, 360 and 75) in ``walp/sizing.json``.
The netlister and, once it is drawn, the follower's layout both take their
counts from that file, so the patch will change both alike. replica_half_width
writes the replica devices MPR, MPRC, MNR and MNRC with fingers of half the
unit width in the schematic netlister, because every finger of the follower
shares the unit width of ``sizing.json``. Once the follower has a layout,
this patch must change its generator too.

The figures below come from the faults check of ``.ci/run`` on a clean
clone of commit 9f9a3bf (eight cores, 1156 s, ``SIGNOFF OPEN`` with all four
faults caught).

Two of the posts read a bound where a plain figure does not exist. An edge of
the step bench that is still outside its 5 mV band when its 50 us segment ends
reads the segment's length as settle_us, which the settling time is at least,
and the post prints unsettled_edges beside it. A trip run whose switch never
turns on while the load rises reads the ratio at the load's peak as ratio_min,
which the true ratio exceeds, prints turned_on = 0 and leaves ratio_max out, so
that the trip_ratio_max row has no value and fails. Neither bound is taken
when it could pass a row: a segment shorter than 20 us, or a peak ratio below
0.5, stops the post. Likewise the step post leaves tail_ratio out when the
adaptive path is never on, which fails the tail_limit row.

.. list-table:: Planted faults of the follower
   :header-rows: 1

   * - fault
     - row
     - under the fault
     - verdict
   * - comparator_scale_one
     - settling
     - the switch never turns on at any corner, and the output slews on
       I_min: the worse edge settles in 31.88 us at tt, 37.45 us at
       ss_hot, 25.69 us at ff_cold and 17.06 us at ff_hot; at ss_cold the
       falling edge is still outside the band after its 50 us segment and
       reads 49.99 us
     - caught, 5 of 5 values over 10 us
   * - replica_half_width
     - trip_ratio_min
     - drawn from out 0.136, 0.146, 0.202, 0.145 and 0.119 (tt, ss_hot,
       ss_cold, ff_cold, ff_hot); pushed in, no turn-on up to the load's
       peak, which reads 0.656, 0.633, 0.609 and 0.683, and 0.669 at ff_hot,
       where it turns on
     - caught, 9 of 10 values outside 0.175 to 0.315
   * - replica_half_width_sine
     - sine_error
     - 59.1, 65.9, 93.1, 40.5 and 31.1 mV
     - caught, 4 of 5 values over 40 mV

The resistor's temperature coefficient
--------------------------------------

The kit writes the body of res_xhigh_po as a behavioural resistor, and ngspice
applies no tc1 or tc2 to it. Under ``signoff``'s tt models the one-leg deck
``tests/cases/resistor_tc/one_resistor.sp`` reads 173.19 kOhm, 173.19 kOhm
and 173.18 kOhm at -40 C, 27 C and 85 C, so no figure of ``signoff``'s own
benches moves the resistor with temperature. The kit's coefficient is
tc1 = -1.47e-3 - 5e-7 R_sheet per K and tc2 = 2.7e-6 per K^2 about 25 C.

The bench resistor_tc stands in for it. ``signoff`` hands it the corner's
header, which already carries the corner's sheet, and the netlist it would
simulate. The bench finds every leg by its model name, checks the count (15)
and the total length (352.65 um) against ``walp/sizing.json``, and lengthens
each body by the temperature term alone, 1 + tc1 (T - 25) + tc2 (T - 25)^2 at
the header's sheet. That term is 1.182 at ss_cold and 0.871 at ff_hot, which
with the sheet is 1.359 and 0.740 times the nominal leg. A single leg scaled
this way reads 1.3587 and 0.7401 times its tt value in ``signoff``'s models,
against 1.3589 and 0.7400 by the kit's formula (tests/test_resistor_tc.py).
The leg on vdd gets a zero-volt sense, whose current is written on a global
node, so the string current can be read on a flat extraction too. At tt the
stand-in reads 35.2 nA of string current, 0.935 uA of idle and 27.65 mV of
sine error, against the hand sizing's 35 nA and the plain benches' 0.931 uA
and 27.73 mV. The stand-in's sine runs on the netlist without the sense,
because the sense alone moved ngspice's time steps enough to shift the sine
error by 0.10 mV to 0.32 mV (Crossings, below).

Start-up
--------

At ss_hot the output waits about 20 us after the supply before it moves (an
exploration run of the startup deck with the inner nodes written). The cascode
gates vcn and vcp are fed by single fingers of the OTA mirrors at I_min, and
until they are up the output's cascodes do not conduct. The output then slews
to 0.9 V on I_min, because v_max is still low. I_min itself is at 90 % of
its final value when the supply settles at tt and ff_cold, and 10 us later at
ss_hot (CI).

v_max takes longest. Its diode MNX is fed by two pfet fingers of the
reference (16.5 nA at tt) and carries the gates of M2 and M2C, 528 fingers
of about 15 fF each in weak inversion, with the MIMs about 8.3 pF. The hand
slope of 16.5 nA over 8.3 pF is 2.0 mV/us, or 1.5 mV/us less the diode's own
current at 100 us (3.9 nA); the startup bench at tt (CI) shows 1.3 mV/us
between 60 us and 120 us. Rising from 0.13 V to 0.32 V at that rate takes about
130 us, and the last exponential approach, with a time constant C/g_m of
about 17 us, adds some 35 us; the bench gives 170 us to 90 % of I_max at tt.

The startup_reference row is held on walp_reference's own bench, which
has its layout and extraction; the follower's bench prints the same figure
from inside the follower.

Loop gain
---------

The loop bench breaks the loop between out and fb with Middlebrook's double
injection. A zero-volt source from out to fb carries 1 V of AC in a first
analysis, and a current source into out carries 1 A in a second. The first
gives T_v = -v(out)/v(fb), the second T_i = i_out/i_fb, the ratio of the
currents into the two sides of the break, and the return ratio is
T = (T_v T_i - 1)/(T_v + T_i + 2). Unlike T_v alone, it counts the load of
fb's own input (0.37 pF, mostly MB's gate) on out, as the closed loop does.
The sweep runs from 0.1 Hz to 1 GHz at 20 points a decade, which reads every
margin within 0.03 deg of 50 points a decade. The margin is 180 deg plus the
phase of T where abs(T) crosses 1, interpolated in log f. With more than one
crossing the post script takes the least margin, gives the frequency of that
crossing, and prints the count as ``crossings_min`` and ``crossings_max``. A
loop gain that does not start above 1 with a phase within 45 deg of zero, or
does not end below 1, fails the run.

The AC analyses linearise about an operating point that ngspice finds afresh,
not about the end of a transient. With the switch held the bias loop has one
state, but the reference keeps its zero-current state. The deck therefore
runs the usual 300 us from the supply ramp first and writes the reference
current and the tail and path currents at its end (from copies of one finger
of the reference's nfet diode, M3 and M2), then runs ``op`` and writes the
same. The supply source carries ``dc {vdd}`` beside its ramp, because
ngspice 45 takes the DC value for ``op`` and ``ac`` and the ramp's value at
time zero for the start of the transient. ``python3 -m walp.loop`` fails the
run when the operating point's reference or tail current is more than 5 %
from the ramp's, when the reference carries less than 1 nA, or when the
adaptive path carries more than 5 % of the tail with sw held low or less
than 50 % with sw held high. In the runs below the operating point was the
ramp's state at every corner and load, with the reference equal to six
digits and the tails within 0.7 %.

The figures come from the loop bench of ``.ci/run`` on a clean clone of
commit 5c0d801, on the schematic, at each corner and both loads (post.log of
each run). Every sweep crossed unity once.

=================================  ======  ======  =======  =======  ======  =====
figure                             tt      ss_hot  ss_cold  ff_cold  ff_hot  limit
=================================  ======  ======  =======  =======  ======  =====
margin, minimum bias, 1 pF (deg)   71.44   72.77   72.84    68.46    71.49   45
margin, maximum bias, 1 pF (deg)   65.23   67.27   68.32    62.79    62.01   45
margin, minimum bias, 100 pF       89.37   89.38   89.37    89.32    89.43   45
margin, maximum bias, 100 pF       89.13   89.15   89.19    89.11    89.08   45
unity gain, minimum, 1 pF (kHz)    174.4   117.2   195.5    291.0    152.7
unity gain, maximum, 1 pF (kHz)    2654    1792    3051     4280     2286
unity gain, minimum, 100 pF (kHz)  6.171   4.462   7.487    9.625    4.980
unity gain, maximum, 100 pF (kHz)  97.02   70.36   120.0    146.5    77.87
tail, minimum bias (uA)            0.277   0.230   0.304    0.366    0.250
tail, maximum bias (uA)            4.95    4.03    5.67     6.70     4.30
=================================  ======  ======  =======  =======  ======  =====

The least margin is 62.0 deg, at ff_hot, 1 pF and the maximum bias. At
100 pF the load puts the unity gain far below the mirror poles, and every
margin is close to 90 deg. On commit bec340c, before the flat reference, one
run of the deck (both followers, one load) took 18.4 s on one core at tt and
16.5 s at ss_cold, with the machine shared (load average 12). The ``op`` and
the two sweeps alone took 2.9 s at tt; the ramp takes the rest.

A second method
~~~~~~~~~~~~~~~

``tests/test_loop.py`` runs the bench at tt and 1 pF, and a second deck,
``tests/cases/loop/open_loop.sp``, on one follower with sw held high. There
a 1 GH inductor from out to fb closes the loop for the operating point and
opens it above a few mHz, a 1 F capacitor feeds the AC source into fb, and
T = -v(out)/v(fb). On commit 5c0d801 (``signoff sim
tests/cases/loop/second_method.toml open_loop --corner tt``) it reads
62.73 deg at 2.932 MHz against the bench's 65.23 deg at 2.654 MHz, and the
test holds the two within 3 deg. In that deck out drives no fb, so its unity
gain is higher and its margin lower. With fb's input capacitance, 0.368 pF
read from the same deck's first analysis, added on out, it reads 65.25 deg at
2.654 MHz, and the test holds that within 0.5 deg and 1 %. The same probe on two linear loops of known return ratio in
ngspice (``tests/cases/loop/linear_loop.sp``) gives the hand margins within
0.05 deg, where the voltage injection alone reads 18 deg and 21 deg too high.

Against the sizing
~~~~~~~~~~~~~~~~~~

Sizing holds r, the ratio of the slowest mirror node's pole to the unity-gain
frequency at 1 pF, at 3.5 or more at the high end of the reference's spread
(``budgets.pole_ratio`` in ``walp/sizing.json``). For one non-dominant pole
the margin is about 90 - atan(1/r). At tt that is
90 - atan(1/3.842) = 90 - 14.6 = 75.4 deg at the maximum bias and
90 - atan(1/5.006) = 90 - 11.3 = 78.7 deg at the minimum, against 65.2 and
71.4 deg from the bench. The single pole leaves out about half of the lag. A
change of fb reaches out by two paths, each with half of the pair's current:
through the tail and the in-side diode MPA (one mirror node), and through the
fb-side diode MPB and the NMOS mirror (two nodes). With every node at the
ratio r the lag at the crossing is (1 + 2)/2 atan(1/r), 1.5 x 14.6 = 21.9 deg
at the maximum bias and 1.5 x 11.3 = 16.9 deg at the minimum, which gives
68.1 and 73.1 deg, 2.9 and 1.6 deg above the bench. The ratios are those
of ``sizing.json``; the bench figures are those of the loop table above (CI
run of commit 5c0d801).

.. list-table:: Margin at 1 pF from sizing's ratio r and from the bench (deg)
   :header-rows: 1

   * - corner
     - r, maximum bias
     - 90 - atan(1/r)
     - 90 - 1.5 atan(1/r)
     - bench
     - r, minimum bias
     - 90 - atan(1/r)
     - 90 - 1.5 atan(1/r)
     - bench
   * - tt
     - 3.842
     - 75.4
     - 68.1
     - 65.23
     - 5.006
     - 78.7
     - 73.1
     - 71.44
   * - ss_hot
     - 3.951
     - 75.8
     - 68.7
     - 67.27
     - 5.089
     - 78.9
     - 73.3
     - 72.77
   * - ss_cold
     - 3.610
     - 74.5
     - 66.8
     - 68.32
     - 4.762
     - 78.1
     - 72.2
     - 72.84
   * - ff_cold
     - 3.638
     - 74.6
     - 66.9
     - 62.79
     - 4.750
     - 78.1
     - 72.2
     - 68.46
   * - ff_hot
     - 3.842
     - 75.4
     - 68.1
     - 62.01
     - 4.965
     - 78.6
     - 72.9
     - 71.49

The count lies within 4.2 deg of the bench everywhere but at ff_hot and the
maximum bias, where the bench reads 6.1 deg less. The tail there is 4.30 uA,
below tt's 4.95 uA, so a larger current does not explain it; the cause was
not found. The cascode gates vcn and vcp, which follow da and db through
their own copies, are a path that the count leaves out; it was not checked.

The rest state
--------------

The rest bench found a mismatch sample that the design as of f1f9d7b did
not hold. At tt, 10 pF, sample 14 of 20, the bias kept switching every
1.5 us for 90 us after the falling edge to 0.9 V, and the supply over the
last 20 us was 5.29 uA. The replica and rectifier carry up to 1.7 uA while
the bias is high. After the switch opens, the rectifier's diode node decays
as its own current falls, so its output into x falls off slowly, roughly as
1/t. The copy of the tail, which sets the comparator's reference, fell 0.25
us after the switch and ramped down within another 0.3 us. In this sample
the rectified current was still 84 nA to 103 nA when the reference had
dropped to 74 nA to 96 nA, and x fell through the comparator's threshold
again. This is the case of design review S1 with mismatch added, and the lag
model of sizing had asked for 0.40 us at turn-off.

The fix holds the copy on longer after a turn-off, with the turn-on delay
unchanged. The attempts below are fixed-seed runs of the rest and sine
benches (``signoff sim``, seeds 1 to 20, or 1 to 60 where the table says so)
on copies of the tree of commit f1f9d7b with the delay cell split and
``sizing.json`` edited; sine errors are at 10 pF, and the first row's sine
figures are from the CI run of f1f9d7b.

.. list-table:: Rest state over mismatch and sine error (mV), by copy delay
   :header-rows: 1

   * - copy's starving fingers, on and off
     - worst rest supply over 20 samples at tt (uA)
     - sine tt
     - sine ss_hot
     - sine ff_cold
   * - 4 and 4 (as of f1f9d7b)
     - 5.29 (sample 14, 30 turn-ons); 1 of 60 samples
     - 27.1
     - 32.4
     - 23.8
   * - 2 and 2
     - 1.15, no turn-on
     -
     -
     -
   * - 1 and 1
     - 16.9 (samples 1 and 13); the copy never turned on during short
       pulses, so the turn-off kick had no cover
     -
     -
     -
   * - 4 and 4, main ramp on 2 fingers instead of 4
     - 13.1 (93 turn-ons)
     -
     -
     -
   * - 4 and 2 (chosen)
     - 1.15, no turn-on; none in 60 samples, and none in 20 samples at
       ss_hot and ff_cold (1 pF and 10 pF)
     - 27.7
     - 33.3
     - 23.7
   * - 4 and 1
     - 1.15, no turn-on
     - 30.2
     - 37.0
     - 24.3
   * - 2 and 1
     - 1.15, no turn-on
     -
     -
     -

A turn-off delay of two fingers costs under 1 mV of sine error, while one
finger costs 4.6 mV at ss_hot. At ff_cold the rest supply reaches 1.40 uA
over 20 samples at 10 pF and at 1 pF (not a row; mismatch_rest runs at tt),
with no turn-on. That is the spread of the standing current at 1.15 V
(sigma 0.13 uA), not a bias that cycles. A 100 pF load can
still toggle the switch a few times in the last millivolts of an edge, which
the 50 us hold-off of the turn-on count leaves out.

The sine study
--------------

The sine row has the least margin, and the rest state's tolerance of replica
offset is what the fast comparator costs. Both were followed together while
the circuit was settled.

Attempts during the design
~~~~~~~~~~~~~~~~~~~~~~~~~~

The first attempts ran on an exploration netlist written outside the
repository, at the schematic level with the same kit models and multiplied
fingers, from a start with the reference's nodes initialised instead of a
supply ramp. They are recorded here for the reasoning; the runs of the follower
study below can be repeated from the tree.

.. list-table:: Sine error at 10 pF (mV) and the rest state, in the order tried
   :header-rows: 1

   * - attempt
     - tt
     - ss_hot
     - ff_cold
     - rest state after a step
   * - first complete controller: copy delay of 1.3 us on both edges, fixed cascode biases, rectifier of 4 and 16 fingers
     - 34.1
     - 41.6
     - 78.8
     - switching every few microseconds
   * - turn-on delay cut to 0.3 us, turn-off kept at 1.3 us
     - 39.0
     - 42.9
     - 31.3
     - one extra turn-on after each edge
   * - both delays at 0.3 us
     - 22.4
     - 27.4
     - 20.5
     - switching without end, about 1 uA to 15 uA
   * - rectifier cut to 1 and 4 fingers
     - 48.9
     - 40.9
     - 46.2
     - quiet; the output now jumps by up to 40 mV at every turn-off
   * - cascode gates that follow the tail
     - 29.2
     - 34.5
     - 26.3
     - quiet at 10 pF
   * - small cascodes on x, cancelling MIM of 0.15 pF, rectifier gain 5
     - 26.4
     - 31.9
     - 22.9
     - switching at 1 pF and ss_hot
   * - M1 and M1C switched off by a ramp
     - 25.9
     - 30.8
     - 22.6
     - quiet at 1 pF, 10 pF and 100 pF
   * - C_int raised from 1.3 pF to 2.45 pF for the phase margin
     - 25.9
     - 31.3
     - 22.8
     - quiet
   * - resized by ``make sizing`` (I_min 277 nA, M3 50 and M2 440 fingers)
     - 27.0
     - 32.0
     - 23.7
     - quiet (signoff run above)

The loop gain at 1 pF and maximum bias, probed by breaking the loop with a
large inductor in the same exploration netlist, gave a phase margin of 47
degrees at ff_cold with C_int of 1.3 pF, 59 degrees at tt with 2.0 pF and 61
degrees or more at every corner with 2.45 pF. That is why C_int grew; the
sine barely moved.

Each fix taken back
~~~~~~~~~~~~~~~~~~~

``make follower-study`` (``python3 -m walp.blocks.follower_study``) runs the
final design and the design with one fix taken back at a time, as an edit of
``sizing.json`` or of the netlist, from a supply ramp as the benches do. The
rest state is a step from 0.65 V to 1.15 V, back to 0.65 V and then to
0.9 V; the table counts the switch's turn-ons from 20 us after each edge to
the next, and gives the supply current over the last 15 us. The figures come
from one run of the study on commit f7b37bf; a run of
``make follower-study JOBS=3`` on commit 0e5e102 gave the same.

.. list-table:: Sine error at 10 pF (mV); turn-ons at rest after the edges at 1 pF / 10 pF, with the supply current at the end (uA)
   :header-rows: 1

   * - variant
     - tt
     - ss_hot
     - ff_cold
     - rest at tt
     - rest at ss_hot
     - rest at ff_cold
   * - the design
     - 27.7
     - 33.3
     - 23.7
     - 0 / 0 (0.93 / 0.93)
     - 0 / 0 (0.84 / 0.84)
     - 0 / 0 (1.11 / 1.11)
   * - both copy delays on 1 finger (four times the turn-on delay)
     - 29.3
     - 35.4
     - 23.8
     - 46 / 0 (11.72 / 0.93)
     - 0 / 0 (0.84 / 0.84)
     - 33 / 0 (15.91 / 1.11)
   * - rectifier of 4 and 20 fingers
     - 26.1
     - 31.7
     - 22.7
     - 0 / 0 (0.93 / 0.93)
     - 33 / 11 (5.20 / 0.84)
     - 0 / 0 (1.11 / 1.11)
   * - rectifier gain 4
     - 30.6
     - 35.8
     - 26.9
     - 0 / 0 (0.93 / 0.93)
     - 0 / 0 (0.84 / 0.84)
     - 0 / 0 (1.11 / 1.11)
   * - no turn-off ramp
     - 28.0
     - 34.5
     - 24.0
     - 0 / 0 (0.93 / 0.93)
     - 39 / 0 (5.22 / 0.84)
     - 0 / 0 (1.11 / 1.11)
   * - no cancelling MIM on v_max
     - 28.1
     - 32.3
     - 25.1
     - 0 / 0 (0.93 / 0.93)
     - 0 / 0 (0.84 / 0.84)
     - 0 / 0 (1.11 / 1.11)
   * - C_int of 1.34 pF (6 units)
     - 27.3
     - 32.5
     - 23.7
     - 0 / 0 (0.93 / 0.93)
     - 0 / 0 (0.84 / 0.84)
     - 0 / 0 (1.11 / 1.11)

With the longer turn-off delay of the copy, the rest state without the
turn-off ramp or with the larger rectifier now switches at ss_hot only; on
commit f1f9d7b both switched at every corner. Both fixes stay.

The offset tolerance of the rest state is the smallest bench current into the
replica node r (standing for replica mismatch) at which the bias keeps
switching at rest, swept over 4 nA to 16 nA of either sign. One replica
device carries about 28 nA at rest, and sizing puts one sigma of the replica's
offset at 7 % to 9 % of that, 2 nA to 2.5 nA.

.. list-table:: Offset into the replica node at which the bias first keeps switching at rest (nA, into / out of the node; above 16 means none up to 16 nA)
   :header-rows: 1

   * - variant
     - load
     - tt
     - ss_hot
     - ff_cold
   * - the design
     - 1 pF
     - 12 / 16
     - 6 / 12
     - 16 / above 16
   * - the design
     - 10 pF
     - 12 / 16
     - 8 / 12
     - 16 / above 16
   * - rectifier gain 4
     - 1 pF
     - 16 / above 16
     - 12 / 16
     - above 16 / above 16
   * - rectifier gain 4
     - 10 pF
     - 16 / above 16
     - 12 / 16
     - above 16 / above 16

A rectifier gain of 4 instead of 5 raises the switching point by a quarter
and so the current that the offset must supply, at the cost of about 3 mV of
sine error at ss_hot. The design keeps 5, because the sine row is the one
with the least margin, and mismatch_idle and mismatch_rest (20 samples each)
judge the offset margin over real mismatch. Note that a bench current into r
is not the whole of the mismatch: sample 14 of the rest bench (see The rest
state) kept switching with the old copy delay, although its replica offset
need not have been near 12 nA.

Switching point and sensing delay
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The switching point and the sensing delay come from the same study run. A
slow ramp of load current into or out of out (4 nA/us, in at 0.9 V, 10 pF)
gives the error at which the switch first turns on; the sensing delay is the
median time, over the turn-ons of the sine's third period, from the error
rising through that point to the switch turning on; the copy's delays are
the median times by which swbd follows swb on its falling edge (the copy
turning on) and on its rising edge (turning off).

==========================================  ======  ======  =======
figure                                      tt      ss_hot  ff_cold
==========================================  ======  ======  =======
switching error, load into / out of (mV)    18.2 /  21.0 /  20.0 /
                                            18.7    20.8    12.9
sensing delay (us)                          0.61    0.83    0.45
copy switch delay at turn-on (us)           0.22    0.29    0.13
copy switch delay at turn-off (us)          0.78    0.75    0.38
==========================================  ======  ======  =======

The sensing delay reads longer than on commit f1f9d7b (0.51, 0.65 and 0.41 us),
most likely because a turn-on that the held copy delays counts from the same
crossing.
At ff_cold the two signs differ by 7 mV. The ramp out of out makes the NMOS
output sink, and the trip comes earlier on that side; the cause was not
found. The trip bench (see Switching ratio) reads 16.0 mV and 16.4 mV of
error at ff_cold for the two signs as the switch leaves vss; the study reads
the error where sw passes mid-supply, when M1 already conducts, and the
difference between the two decks was not followed further.

Crossings
~~~~~~~~~

The study also runs the idle, sine and startup benches at the reference's
crossing points. ngspice gives the res_xhigh_po body no temperature
coefficient, so each leg's body is lengthened by the kit's term
1 + tc1 dT + tc2 dT^2 at the corner's own sheet, with the code of the
resistor_tc bench. The study's header already loads the corner's sheet, so
the term alone scales the length (R scale below); R against nominal is that
times the corner's sheet over the nominal one. Before commit 0e5e102 the
study lengthened the legs by the sheet ratio as well and so counted the sheet
twice (design review R29): its slow and cold point ran at 1.56 times nominal
R instead of 1.36.

With the reference flat over temperature the study runs at the five corners
and the six crossings of the reference's study (Reference, Crossed corners):
slow devices with the low sheet and fast devices with the high sheet, each at
-40 C and 85 C, and fast devices at 85 C and 1.71 V with each sheet. The
capacitors take the resistor's corner. The figures come from ``python3 -m
walp.blocks.follower_study --crossings-only --jobs 5`` on commit 2db4535,
whose schematic is that of 491ec9f.

================  =====  =====  ========  =======  =====  =========  =========
point             idle   sine   start-up  I_max    R      R against  limit met
                  (uA)   (mV)   (us)      at 90 %  scale  nominal
                                          (us)
================  =====  =====  ========  =======  =====  =========  =========
tt                0.905  29.13  71.9      173      0.995  0.995      yes
ss_hot            0.894  33.25  70.8      182      0.853  0.980      yes
ss_cold           0.788  30.23  72.9      161      1.182  1.359      yes
ff_cold           1.006  24.34  58.9      143      1.162  0.988      yes
ff_hot            1.080  30.91  48.6      164      0.871  0.740      yes
ss_low_cold       1.087  25.27  67.2      138      1.162  0.988      yes
ss_low_hot        1.201  27.30  53.2      143      0.871  0.740      yes
ff_high_cold      0.726  30.44  63.3      166      1.182  1.359      yes
ff_high_hot       0.856  38.35  62.7      199      0.853  0.980      yes
ff_hot_1v71       1.003  32.84  52.3      178      0.871  0.740      yes
ff_high_hot_1v71  0.796  40.73  67.5      217      0.853  0.980      sine no
================  =====  =====  ========  =======  =====  =========  =========

Idle and start-up hold at all eleven points, and the sine at ten. At fast
devices with the high sheet, 85 C and 1.71 V the sine error is 40.73 mV
against the 40 mV of sine_error. There the reference's i_0 is 4.47 nA, 0.69
times its tt value and the least of all points, and the minimum tail current
follows it. The same point reads 38.35 mV at 1.89 V and 32.84 mV with the
low sheet at 1.71 V. The miss is listed under sine_error and
plan:study:corner_crossings in ``signoff/pending``.

Before the change, on the beta-multiplier reference alone:

The figures come from ``python3 -m walp.blocks.follower_study
--crossings-only --jobs 3`` on commit 11af5ce, whose netlists carry no sense of
the string current. Runs with that sense in the netlist (commit a484bfa)
gave the same idle figures and sine errors 0.10 mV to 0.32 mV apart, so the
sine error carries about that much numerical spread from ngspice's time
steps alone.

===========================  =====  =====  ========  =======  =====  =========  =========
point                        idle   sine   start-up  I_max    R      R against  limit met
                             (uA)   (mV)   (us)      at 90 %  scale  nominal
                                                     (us)
===========================  =====  =====  ========  =======  =====  =========  =========
tt                           0.935  27.65  46.9      170      0.995  0.995      yes
ss_hot                       0.971  30.70  51.1      179      0.853  0.980      yes
ff_cold                      0.954  24.84  31.6      135      1.162  0.988      yes
slow_cold                    0.461  39.82  39.1      193      1.182  1.359      yes, by 0.18 mV
fast_hot_low_supply          1.868  25.00  22.7      104      0.871  0.740      idle no
slow_devices_low_resistor    1.263  26.85  41.2      147      0.871  0.740      yes
fast_devices_high_resistor   0.697  29.39  18.3      128      1.182  1.359      yes
===========================  =====  =====  ========  =======  =====  =========  =========

Fast and hot at 1.71 V draws 1.87 uA against 1.5 uA, because the
reference's current rises with temperature and falls with the resistor, 1.64
times its nominal value there (Reference, Crossed corners). Slow and cold
gives 39.82 mV of sine error against 40 mV, where the reference carries 0.59
times its current, a margin no larger than the numerical spread above. With
the copy's turn-off delay of commit f1f9d7b (four starving fingers instead of
two) slow and cold gives 38.93 mV (an exploration run with that one edit of
``sizing.json``, with the sense). The earlier figures of 2.12 uA and 43.9 mV
(41.5 mV on commit f1f9d7b) counted the sheet twice.

Every crossing has I_max at 90 % by 193 us, before the first edge at
300 us, and the output settles within 52 us. Both rows at the crossings
stand in ``signoff/pending`` (design review N1 and N2). Lengthening the logic
pfets from 0.35 um to 1 um took 126 nA of leakage away at fast and hot.

The sine over mismatch
----------------------

The sine row holds on the nominal schematic at every corner, but not over
mismatch at ss_hot. In the CI run of commit bfea04b (schematic, samples 1 to
20) the sine error at ss_hot spread from 35.2 mV to 44.5 mV, median 41.5 mV
and sigma 2.8 mV, 12 samples over 40 mV; at ss_cold it stayed at or below
35.1 mV. The mismatch raises the median by about 4 mV over the nominal
37.4 mV, because the error is the larger of the two half-cycles' peaks and a
mismatch that delays one sign's turn-on shows in full.

Where the spread comes from
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``python3 -m walp.blocks.sine_mismatch`` runs the sine bench with mismatch on
one group of devices at a time. The kit scales each device's threshold
mismatch by 1/sqrt(l w mult), and mult does nothing else in the model, so the
other devices get mult = 1e12 and keep their size. With every device so
quieted the deck reads 37.43 mV, against 37.37 mV from ``signoff sim`` at
ss_hot. The table comes from ``--corners ss_hot --samples 10 --seed 1`` (seeds
10001 to 10010, the same draw for every group) on the design of commit
6185776, the reference's subgroups from a second run with the same seeds.

======================  =====================================================  ==========  ===========  =============  ==========
group                   devices                                                least (mV)  median (mV)  greatest (mV)  sigma (mV)
======================  =====================================================  ==========  ===========  =============  ==========
reference               all of walp_reference                                  35.43       37.39        40.76          1.81
reference: output loop  MC, MF, MNS, MNB, MPJ, MNC, MPO                        35.76       37.73        40.07          1.39
reference: v_min copy   MPN, MNN                                               35.15       37.49        39.45          1.34
reference: v_max copy   MPX, MNX                                               37.25       37.85        38.21          0.31
reference: core         MPD, MPK, MND, MNO, start-up                           37.03       37.70        37.86          0.29
reference: i_0 copy     MPI                                                    37.33       37.72        38.08          0.25
rectifier               MRN, MRP, MRPD, MRPO, MRPC, MRD, MRO, MROC, gate bias  36.58       37.31        39.52          1.04
output mirrors          MPA, MPB, MPO, MPL, MND, MNO, cascodes                 36.88       38.73        40.34          1.02
bias lines              MPBN, MPBD, MNBS, MNBD                                 36.42       37.41        39.34          0.94
replica                 MPR, MPRC, MNR, MNRC                                   37.19       38.19        39.24          0.77
pair                    MA, MB                                                 37.31       38.11        39.28          0.70
switch drive            on-level, drivers, delay cell                          37.35       37.62        38.61          0.39
tail copy               M3C, M1C, M2C, MTC                                     37.07       37.74        38.10          0.32
fold                    MFD, MFDC, MFO, MFOC                                   37.23       37.63        38.13          0.30
tail                    M3, M1, M2                                             37.36       37.76        38.21          0.25
cascode bias            MKA, MKB, MKN, MKM, MKP                                37.42       37.62        38.10          0.23
comparator              MCN, MCL, MXN, MXP, MSN, MSL, inverters                37.22       37.57        37.78          0.22
all                     every device                                           35.52       39.01        44.68          2.62
======================  =====================================================  ==========  ===========  =============  ==========

The groups' variances add up to 2.80 mV against 2.62 mV with every device at
once. The reference moves the error most, through I_min and the bias lines,
which follow v_min: its output loop and its v_min copy carry about equal
shares. The rectifier, the output mirrors, the bias lines, the replica and the
pair come next, each 0.7 mV to 1.0 mV. No single group dominates, so no one
change of area halves the spread: making the reference's share vanish
altogether would leave 1.9 mV.

What sets the error
~~~~~~~~~~~~~~~~~~~

A run of the sine deck at ss_hot that writes the inner nodes (outside the
repository, the follower study's header and netlist) shows one cycle of the
switch near the steepest part of the sine. The switch opens at 497.8 us with
the error at 7 mV, and the error grows again at about 11 mV/us. The copy of
the tail stays on: swbd rises after the copy's turn-off delay, and g1c only
falls through M1C's threshold from about 498.9 us on, so the comparator's
reference stays above the sensed current. The error passes the static
switching point (about 20 mV at ss_hot) at 498.9 us, but x falls and the
switch closes only at 500.4 us, with the error at 35 mV; the peak is 37.4 mV
at 500.7 us. The comparator itself takes about 0.2 us of that. The hold of
the copy after a turn-off, about 1.5 us at ss_hot, therefore costs about
15 mV of the sine error.

That hold is what keeps the bias at its minimum at rest (see The rest
state): after a turn-off the sensed current decays slowly, and a copy that
turns off sooner lets the comparator fire again. The sine error and the rest
state pull the same delay in opposite directions.

What was tried
~~~~~~~~~~~~~~

Exploration runs of the sine at ss_hot (10 pF) and of the held input at
ff_cold (0.9 V, 10 pF, the idle current), each with ``sizing.json`` edited,
on the follower study's header and decks from a script outside the
repository. The design reads 37.37 mV and 1.173 uA there.

======================================================================================================  ================  =================
change                                                                                                  sine ss_hot (mV)  idle ff_cold (uA)
======================================================================================================  ================  =================
I_min +20 % (M3 90 fingers, tail copy and fold 18)                                                      34.61             1.359
I_min +27 % (M3 95, tail copy and fold 19)                                                              33.90             1.420
comparator load on 2 fingers                                                                            36.95
switch inverter starved by 4 fingers                                                                    36.93
driver load on 4 fingers                                                                                38.20
bias lines pb and nb at twice the current                                                               34.85
I_min +27 %, bias lines at twice the current                                                            31.66
I_min +27 %, copy's turn-on on 8 fingers                                                                34.78
I_min +27 %, copy's turn-off on 4 fingers                                                               31.81
I_min +27 %, both ramps on twice the fingers                                                            33.67
I_min +20 %, bias lines at 1.5 times                                                                    33.02             1.390
I_min +20 %, bias lines at 1.5 times, copy's turn-on on 2 fingers                                       32.22
I_min +20 %, copy's turn-off on 3 fingers                                                               33.09
I_min +20 %, comparator scale 6                                                                         33.58
I_min +7 %, bias lines at 1.5 times, delay MIMs of 2.7 um, copy's turn-on on 2 fingers, main ramp on 2  33.74             1.267
======================================================================================================  ================  =================

Three ways were followed to the rows that they touch:

1. I_min up by 27 %, as ``make sizing`` gives with a sine budget of 26 mV
   instead of 30 mV. The sine reads 33.9 mV at ss_hot, 26.5, 25.1, 21.2 and
   31.0 mV at tt, ss_cold, ff_cold and ff_hot, but the idle current at
   ff_cold rises to 1.420 uA, and the rest bench at ff_cold reads 1.626 uA
   at its 1.4 V hold, so bias_return misses. The held 1.4 V raises the tail
   node by 0.5 V, and with the unit fit's 0.0102 V/V of drain-induced shift
   M3 carries about a fifth more at -40 C (5.1 mV over n U_T = 26.6 mV).
2. The controller's timing (the last row): a shorter hold and a faster
   comparator. Over 20 samples at ss_hot (seeds 10001 to 10020) the sine
   error spread from 29.5 mV to 38.4 mV, median 33.1 mV, so mismatch_sine
   would hold. But the rest bench over mismatch found samples that keep the
   bias switching with the input held at 0.4 V: sample 18 of 20 at tt
   (8.29 uA over the last 20 us, about 40 % of the time on), and samples 3, 5,
   8 and 9 of the 13 that ran at ff_cold (5.6 uA to 6.4 uA; the run was stopped there); the design holds
   the same 40 samples without a turn-on.
3. The switching point: a comparator scale of 6 instead of 5 takes 1 mV off
   at ss_hot, but it lowers the switching ratio by a sixth, to about 0.18 at
   the maximum bias against the trip rows' lower bound of 0.175, and with it
   the replica offset that the rest state tolerates.

The design is left as it is. mismatch_sine stays listed in
``signoff/pending`` with its figure, and the nominal sine error of 37.4 mV at
ss_hot misses the 34 mV that the issue on the sine over mismatch asked for.
Meeting both needs a controller whose hold after a turn-off depends on what
went before (long after a large step, short between the sine's small
pulses), or a rectifier whose sensed current recovers fast enough for a short
hold; neither was tried.

A fresh review of the controller (design review G2 to G7) reached the same
account of the error and broke sample 17 of mismatch_sine at ss_hot
(44.49 mV) down by group: without the reference's mismatch it reads 38.57 mV,
without the output mirrors' 42.43 mV. Of its candidates, a comparator load on
two fingers with the switch's inverter starved by eight fingers shortens only
the comparator's latency: 35.96 mV at ss_hot, the same rest threshold under an
offset current into r, and 0.02 uA more idle current at ff_cold. It was not
taken this time, because the other rows were not run on it.

Long runs
~~~~~~~~~

``make montecarlo BENCH=sine CORNER=ss_hot SAMPLES=300 SEED=1`` runs
``signoff sim`` with those samples and seed outside CI (``SCHEMATIC=1`` adds
``--schematic``, ``JOBS`` the cores) and writes the summary into
``build/montecarlo``: least, median, greatest, sigma, the count past the
row's limit and the worst sample.

``make montecarlo BENCH=sine CORNER=ss_hot SAMPLES=300 SEED=1 JOBS=4
SCHEMATIC=1`` on the design of this section (the follower of commit 6185776,
from the tree of commit ae412e1):

======  ====  =======  ==========  ===========  =============  ==========  ==========  ============
corner  seed  samples  least (mV)  median (mV)  greatest (mV)  sigma (mV)  over 40 mV  worst sample
======  ====  =======  ==========  ===========  =============  ==========  ==========  ============
ss_hot  1     300      33.42       39.48        48.11          2.49        114         10243
======  ====  =======  ==========  ===========  =============  ==========  ==========  ============

``signoff sim`` prints the same least, greatest, sigma, count and worst
sample for that run. At ss_hot 38 % of the samples miss the row. For 20
samples to hold with some confidence the median should lie about 2.5 sigma
under 40 mV, which asks for about 6 mV less error at ss_hot, or 3 mV less
with half the spread.

The 300-sample run at ss_cold was not finished: with mismatch the sine at
ss_cold took about two minutes a sample against 85 s at ss_hot (eight runs
on eight cores), and the
run was stopped for time after 19 samples of seed 1 (10001 to 10019). Read
from their run folders, they lie between 26.02 mV and 35.14 mV, median
29.33 mV, sigma 2.44 mV, none over 40 mV; the CI run's 20 samples at ss_cold
read 26.46 mV to 35.10 mV.

The rest at the ends of the input range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The paper's buffer kept its bias high outside its input range (design review
N5). The rest bench now also steps the input up to 1.4 V and down to 0.4 V
and holds each for 100 us, under bias_return, rest_turn_ons and mismatch_rest.
The CI run of commit ae412e1 (schematic), at 10 pF; 1 pF and 100 pF read
the same to within 0.5 nA:

===============================  =====  ======  =======  =======  ======
figure                           tt     ss_hot  ss_cold  ff_cold  ff_hot
===============================  =====  ======  =======  =======  ======
rest supply, worst hold (uA)     0.999  0.826   1.063    1.335    1.037
turn-ons after 50 us             0      0       0        0        0
===============================  =====  ======  =======  =======  ======

The worst hold is now the one at 1.4 V at every corner (1.254 uA at ff_cold
was the hold at 1.15 V). Over 20 samples at tt the rest supply spreads from
0.813 uA to 1.122 uA with no turn-on. The same 20 samples at ff_cold
(``signoff sim signoff/walp.toml rest --corner ff_cold --at cload=10p
--samples 20`` on the tree of commit 771af65), which no row runs, spread from 1.067 uA to 1.511 uA, also without a turn-on: two
samples draw 1.511 uA at the 1.4 V hold, the standing current of a bias at its
minimum, and not a bias that stays high. That leaves the design without idle
margin at fast devices, -40 C and the top of the input range over mismatch.

Simulation notes
----------------

Each device is one instance of the kit's model with ``m`` equal to its finger
count and ``mult`` equal to it too, because the kit scales its mismatch by
``mult`` while ``m`` multiplies the device. An earlier version of the circuit
with every finger as its own instance gave the same idle current to five
digits and took 225 s instead of 23 s for 200 us at tt (exploration runs),
which the CI time cannot hold. LVS merges the parallel fingers
of a layout, so the layout can still draw every finger.

Runs outside ``signoff`` need its ngspice settings (``set ngbehavior=hsa``
and one thread in ``.spiceinit``). Without them the mismatch of a sample is
not applied the same way, and sample 14 above did not switch at all.

The transient benches use ``method=gear`` and a time step of at most 50 ns.
With 100 ns, one exploration run jumped the reference into a state with
milliamps of supply current that does not satisfy Kirchhoff's law, and it
did not come back.
