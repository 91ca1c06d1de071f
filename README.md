# WALP

WALP (Workload-Adaptive Layout Primitives) is an adaptive-bias unity-gain buffer for SKY130 sensor chips, and the layout library that it is drawn from. The buffer idles at a few hundred nanoamps and raises its own tail current only while the load demands it. A replica copies the output current, a rectifier takes its magnitude, and a current comparator sets the tail high when that current exceeds a fifth of the bias current, after the positive-feedback bias control OTA of the reference paper. It runs at 1.8 V with sky130_fd_pr devices.

Every cell is drawn in Python with gdstk from our own layer table, which is generated from the kit's KLayout layer properties. Each generator writes one GDS file and its own SPICE netlist under `build/`.

## Set-up

Before the two commands below, the machine needs the sky130A kit under `$PDK_ROOT` (with `PDK=sky130A`), Magic, netgen, KLayout, ngspice, Python 3.11 as `python3.11` (or named by `PYTHON311`), and the sign-off command `signoff`, which runs DRC, LVS, extraction and the benches. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

```
make        # build every layout and netlist, then signoff run signoff/walp.toml
make test   # run the tests
```

The first of them to run creates `build/venv` with the packages pinned in `requirements.txt` (all that the specification names are served at those versions), and either remakes it when `requirements.txt` is newer. Nothing is installed outside the project's folder. A failed install leaves no venv behind, so the next `make` starts again.

`.ci/run` checks that the tools and the kit are there, installs the system packages that it pins, and then runs exactly `make test`, prints `signoff/pending` and runs `make`.

## Cells

| cell | device | drawn as | status |
|---|---|---|---|
| walp_nfet | nfet_01v8 | 2 fingers, W = 1 um, L = 0.5 um, gate contacts on top | DRC and LVS clean |
| walp_pfet | pfet_01v8 | 4 fingers, W = 1 um, L = 0.5 um, gate contacts below | DRC and LVS clean |
| walp_nfet_lvt | nfet_01v8_lvt | 4 fingers, W = 4 um, L = 2 um | DRC and LVS clean |
| walp_pfet_lvt | pfet_01v8_lvt | 2 fingers, W = 2 um, L = 2 um | DRC and LVS clean |
| walp_*_edge_min, walp_*_edge_large | all four flavours | the smallest and largest drawn forms, one to six fingers, both gate sides | DRC and LVS clean |
| walp_mirror_cc_n_1to1, walp_mirror_cc_p_1to1 | nfet_01v8_lvt, pfet_01v8_lvt | 4 + 4 fingers in units BAAB, W = 4 um, L = 2 um, in a guard ring | DRC and LVS clean, ring check passes |
| walp_mirror_cc_n_1to4 | nfet_01v8_lvt | 2 + 8 fingers in units BBABB | DRC and LVS clean, ring check passes |
| walp_mirror_cc_p_1to5 | pfet_01v8_lvt | 4 + 20 fingers in units BBBABBBBABBB | DRC and LVS clean, ring check passes |
| walp_diffpair_4, walp_diffpair_8 | nfet_01v8_lvt | 2 x 4 and 2 x 8 fingers in units ABAB..., W = 4 um, L = 2 um, in a guard ring | DRC and LVS clean, ring check passes |
| walp_mirror_cc_*_edge_*, walp_diffpair_edge_* | both mirror forms and the pair | W = 1.99 um at the shortest L, and W = 7 um, L = 8 um | DRC and LVS clean, ring check passes |
| walp_ring_substrate | p-tap ring to vss | around one two-finger nfet_01v8_lvt unit | DRC and LVS clean, ring check passes |
| walp_ring_nwell | n-tap ring to vdd in its n-well | around one two-finger pfet_01v8_lvt unit | DRC and LVS clean, ring check passes |
| walp_res_serpentine | res_xhigh_po_0p35 | 12 legs of 17 um joined on metal 1, 1.50 MOhm, substrate ring | DRC and LVS clean |
| walp_mim_array, walp_mim_decap | cap_mim_m3_1 | 3 x 3 units of 10.4 um (2.0 pF) and 2 x 1 units of 8 um (0.27 pF) | DRC and LVS clean |
| walp_reference | a beta multiplier summed with a gate-source current, with start-up | pfet_01v8_lvt pair with K = 8 on one res_xhigh_po_0p35 string, a pfet's source-gate voltage across a second string, an output master whose copies give v_max, v_min and i0, sizes from `walp/sizing.json` | DRC, LVS and extraction clean, ring check passes, own rows startup_reference, reference_supply and reference_current_tc |
| walp_follower | the buffer, with walp_reference inside | a schematic written from `walp/sizing.json`, not laid out yet | idle, DC, settling, sine, power slope, phase margin, start-up, mismatch_idle, bias_return and own rows mismatch_rest, tail_limit, bias_start, rest_turn_ons, idle_current_tc, sine_error_tc, trip_ratio_min and trip_ratio_max met on the schematic at five corners; mismatch_sine misses at ss_hot, reference_current_tc misses by 0.6 % at ss_cold, and the sine misses at the crossing of fast devices, the high sheet, 85 C and 1.71 V; the misses, the layout and the other benches are listed in `signoff/pending` |

The passive cells and their figures are described in `doc/passives.rst`, the reference in `doc/reference.rst`, whose crossed-corner study runs outside CI by `make crossings`, and the follower in `doc/follower.rst`, whose study of each design fix and of the rest state's tolerance of replica offset runs outside CI by `make follower-study`. The primitive cells above carry test sizes, while walp_reference takes every count from `walp/sizing.json`, as the follower will. The single-device cells come from `walp/primitives/fet.py`, which takes the flavour, finger width, length, finger count and gate contact side. The fingers share diffusion. The gates are joined by a poly bar on the contact side, the sources by a metal 1 bus on the other side, and the drains by a metal 2 bus across the device. A body tap row runs beyond the source bus (a p-tap for the nfet, an n-tap in the pfet's own n-well). The ports are d, g, s and b, labelled on metal.

A size outside every bin of the kit's model, an off-grid value or an unknown flavour stops the generator with an error that names the parameter, and no file is written.

The edge cells are listed in `walp/cells.py` beside the test sizes. They hold each generator's geometry at its narrowest fingers with the kit's shortest L (0.15 um, and 0.35 um for pfet_01v8_lvt) and at large W and L, so that a change to the drawing that breaks a rule at either end fails CI.

### Matched cells

The mirror and the pair are rows of two-finger units on one diffusion, written by `walp/primitives/matched.py`. The two fingers of a unit share its drain, and every other region is the common source, so a row of n units has 2n fingers plus a dummy at each end. The dummies have their gates tied to the source and appear in the netlist as devices with drain, gate and source on s. Ratios are counts of identical units, never different widths.

The mirror's units are placed as a palindrome with the scarcer device spread evenly over each half, so both devices share one centroid. `Mirror(name, flavour, fingers_in, fingers_out, width=4.0, length=2.0)` takes even finger counts (A is the diode, B the output) and refuses two odd unit counts, which no single row can centre. `DiffPair(name, fingers, flavour="nfet_01v8_lvt", width=4.0, length=2.0)` alternates the units ABAB with the two gate bars on opposite sides. Note that ABAB puts the centroids of the two sides one unit apart, so a gradient along the row is not cancelled to first order as it is in the mirror. Three metal 2 tracks run over the fingers with the source in the middle, so W must be at least 1.99 um.

| cell | ports |
|---|---|
| walp_mirror_cc_* | in (diode drain and both gates), out, s, then vss for the nfet form or vdd for the pfet form |
| walp_diffpair_* | d1, d2, g1, g2, s, vss |
| walp_ring_substrate, walp_ring_nwell | d, g, s, then vss or vdd |

Every matched cell sits in its own guard ring, which is the only body tie of its devices. The ring comes from `draw_ring(drawing, kind, inner_box, net, width=None)` in `walp/primitives/ring.py`, which draws a closed band of tap, li and metal 1 (0.41 um wide unless given) with licon and mcon all round, 0.3 um clear of `inner_box`, and returns the box around everything it drew. A "substrate" ring is a p-tap and ties to vss, the only net that taps the substrate. An "nwell" ring is an n-tap that ties to vdd and fills the whole box with its n-well, so it guards p-devices only. The net is labelled on the ring's metal 1.

### Guard ring check

Extraction sees no substrate coupling, so `python3 -m walp.checks.guard_rings [--rings N] FILE.gds ...` checks the rings in a layout. It finds every loop of implanted tap and shows that tap, licon, li, mcon and metal 1 each close around the devices inside and that the loop reaches exactly one label, vss for a p-tap and vdd for an n-tap. A chain of cuts is closed while no two neighbours are more than twice the minimum space apart. Shapes that meet only at a corner are not connected. Loops that stand less than 2 um apart are told apart by their tap and reported as separate rings, while a loop with a tap bar across it stays one ring. A ring around no diffusion, poly or MIM plate at all fails as empty, so a resistor ring with its poly and no transistor passes. It prints one line per ring with the cell, kind, net and verdict, and exits with 1 on any open, empty or wrongly tied ring, on a cell without a ring, and on tap that lies in no ring (a ring opened more than 2 um wide is only seen that way). A missing or unreadable GDS or layer table gives 2.

`make test` builds every cell into a temporary folder and runs the check on each one, with `--rings 1` on those that have a ring, and on the layouts that `tests/cases/guard_rings/make_cases.py` writes.

`python3 -m walp.checks.antenna GDS CELL` runs `walp/checks/antenna.tcl` in Magic, which extracts the cell and runs `antennacheck` with the antenna ratios of the kit's tech file, because `signoff` runs no antenna rules. It exits with 1 on any violation and with 2 when Magic cannot run or the GDS or cell is missing. `make test` runs it on walp_reference and on a minimum gate with a metal 1 strap 35 um long, just past the kit's sidewall ratio of 400 (Magic fails it from 34.26 um on), which must fail; walp_follower has no layout yet.

## Hand sizing

`make sizing` (or `python -m walp.sizing` in the venv) characterises the unit fingers with ngspice on the kit, sizes the follower from equations (1) and (2) of the reference paper and the plan's budgets, prints the floors and sizes, and writes `walp/sizing.json`, which is committed. It exits with 1 when a target is unmet, after printing it with the best value. `doc/sizing.rst` describes the method, the results and every key of the file, and a test in `make test` checks that the committed file matches a fresh run.

## Follower and its benches

`python3 -m walp.blocks.follower_netlist` (run by `make cells`) writes walp_follower from `walp/sizing.json`, with walp_reference as an instance. It shares no code with any placement. `python3 -m walp.benches` renders the decks of `benches/` that need a size into `build/benches`: dc, step, sine, slope, startup, rest, loop and trip, the step, sine and slope decks also at 1 pF and 100 pF. No row names the 1 pF and 100 pF decks (step_1p, step_100p, sine_1p, sine_100p, slope_1p and slope_100p), so `signoff run` leaves them out to save CI time, and `signoff sim signoff/walp.toml BENCH` runs each for the datasheet, outside CI. Each starts from a supply ramp and places its first input edge at 300 us, after the startup bench's slower bias time (I_max at 90 % by 202 us at ss_hot). `benches/startup.py` is the startup bench's post script, `python3 -m walp.loop` the loop bench's, which prints the phase margins at the minimum and maximum bias, and `python3 -m walp.slope` the slope bench's, which fits the power slope and prints the ideal floor beside it. `python3 -m walp.waveforms BENCH` is the post script that turns each other deck's waveforms into its figures. `signoff run` runs every bench at the five corners of the locked limits (tt, and ss with high passives at 1.71 V and ff with low passives at 1.89 V, each at -40 C and 85 C), the rest bench (holds at 0.9 V, 1.15 V, 0.9 V, 1.4 V and 0.4 V) at 1 pF, 10 pF and 100 pF, the loop bench at 1 pF and 100 pF, the idle and rest benches over 20 mismatch samples at tt, the sine bench over 20 samples at ss_hot and at ss_cold, the offset bench over 30 samples at tt, and the trip bench for each sign of load; the figures are in `doc/follower.rst`.

ngspice applies no temperature coefficient to the body of res_xhigh_po, which the kit writes as a behavioural resistor, so `signoff`'s own benches see the resistor at its sheet value at every temperature (`tests/cases/resistor_tc/one_resistor.sp` shows it, and a 'tool:' row in `signoff/pending` says so). The bench resistor_tc, `python3 -m walp.resistor_tc`, stands in: `signoff` runs it at every corner on the netlist it hands over, and it lengthens each res_xhigh_po body by the kit's temperature term at the corner's temperature (the corner's sheet is already in `signoff`'s header), after checking the count and total length of the legs against `walp/sizing.json`. It runs the idle and sine decks on that netlist and prints `idle_supply_ua`, `sine_error_mv` and `reference_na`, which our own rows idle_current_tc, sine_error_tc and reference_current_tc hold. `walp/resistor_tc.py` is also the scaling of both crossing studies.

`make follower-study` runs, outside CI, the sine and rest-state benches with each design fix taken back, the rest state's tolerance of an offset current in the replica, the switching point, the copy's delays, the static I_max, and the idle, sine and startup benches at the reference's crossing points, with each resistor leg lengthened by the kit's temperature coefficient as the resistor_tc bench does; `python3 -m walp.blocks.follower_study --crossings-only` runs the crossing points alone.

`make montecarlo BENCH=sine CORNER=ss_cold SAMPLES=300 SEED=1` runs `signoff sim` on one bench at one corner with that many mismatch samples and that seed, outside CI, and writes a summary of the bench's mismatch row into `build/montecarlo/` (least, median, greatest, sigma, the count past the row's limit and the worst sample); `SCHEMATIC=1` adds `--schematic` and `JOBS=N` sets the cores. `python3 -m walp.blocks.sine_mismatch` runs the sine bench with mismatch on one group of the follower's or the reference's devices at a time (`doc/follower.rst`, The sine over mismatch).

## Layer table

`python3 -m walp.layermap` (or `make layers`) reads `$PDK_ROOT/$PDK/libs.tech/klayout/tech/$PDK.lyp` and writes `walp/layers.tsv`. The table is committed, and a test regenerates it and compares.

## Notes on the runs

`.ci/run` on a clean clone of commit b46d2fd, with an empty HOME and restricted to two cores (`taskset -c 0,1`), took 2278 s in all, while other work ran on the machine's other cores: the Python install into `build/venv`, 697 tests in 739 s (the sizing tests run the sizing several times, and the stand-in's tests run it and the idle and sine benches through `signoff sim`), the build of the cells and netlists, and `signoff run`, 1496 s of it in the benches at five corners. It ended with `SIGNOFF OPEN`, because the follower has no layout yet and the rows that need it, the rows that miss at ff_hot and over mismatch at the slow corners, and the benches not yet written, are listed in `signoff/pending`. The figures in `doc/follower.rst` and `doc/design_review.rst` marked CI come from that run.

`.ci/run` on a clean clone of commit 9c13626, which adds the loop, slope, offset and trip benches, the trip rows and three fault entries and leaves the 1 pF and 100 pF points out of `signoff run`, took 861 s with an empty HOME on all eight cores: 840 tests in 401 s, the benches in 348 s and the faults in about 90 s, ending with `SIGNOFF OPEN`. It was not timed on two cores. Scaled by the two-core run above (the benches took 4.4 times as long on two cores as on eight, the tests 1.8 times), it comes to about 46 minutes on two cores.

One run of each follower bench on one core, on the schematic at ss_cold (the budget script's schematic timing on commit 99a5ee5, with the machine shared), takes about 7.6 s for idle (300 us), 41 s for dc (2.3 ms of ramps), 19 s for step (two followers), 32 s for sine, 9.2 s for startup (500 us), 15 s for rest (600 us) 36 s for resistor_tc (idle and sine), 18 s for loop, 4 s for offset (120 us) and 9 s to 13 s for trip (450 us, run once for each sign of load), and about the same for the other loads; the slope deck (3.9 ms in four transients) takes 76 s at tt. `signoff run` runs each at five corners, rest at three loads, idle and rest also over 20 mismatch samples at tt, and sine over 20 samples at each slow corner. Each device of the follower and the reference is one kit instance with `m` and `mult` set to its finger count; with every finger as its own instance the same benches ran about ten times slower.

`.ci/run` on a clean clone of commit bfea04b, with the flat reference, took 2842 s with an empty HOME on eight cores shared with a review's simulations: 897 tests in 637 s, the benches in 1717 s and the five faults in 467 s, ending with `SIGNOFF OPEN`. It was not timed on two cores; the sizing fixture of the tests now takes about two minutes of it. The power slope in that run is 9.98 to 13.33 nW/kHz/pF over the five corners.

`.ci/run` on a clean clone of commit ae412e1, whose rest bench holds the input also at 1.4 V and 0.4 V (800 us a run instead of 600 us) and whose tests add the antenna check, passed with an empty HOME but took 5323 s, over the 60 minutes, on eight cores shared with 300-sample mismatch runs (four to nine simulations at a time beside it) and a review's simulations: 933 tests in 708 s, the drc, lvs and pex groups in about 150 s each, the benches in 4095 s and the five faults in 496 s, ending with `SIGNOFF OPEN`. No run of it on an unshared machine or on two cores was made; `walp/ci_budget_times.toml` still holds the rest bench's time for 600 us.

`.ci/run` on two clean clones of commit 5c0d801, side by side with an empty HOME each, passed on both, ending with `SIGNOFF OPEN`, and both took over the 60 minutes. On six cores (`taskset -c 2-7`) it took 3878 s: 939 tests in 746 s, the drc, lvs and pex groups in 37 s, 32 s and 32 s, the benches in 2494 s and the five faults in 618 s. On two cores (`taskset -c 0,1`) it took 9664 s, 2.7 times the limit: the tests in 828 s, the benches in 7686 s and the faults in 1129 s. Commit 51b2ca4 runs the signoff sims of two tests side by side (the stand-in's agreement with the plain benches, 341 s to 170 s; the loop's second method, 105 s to 88 s); `.ci/run` on a clean clone of it, on six cores beside the two-core run, took 3766 s, with the tests in 591 s and the benches in 2632 s.

`.ci/run` on a clean clone of commit 2ece572 on all eight cores, with nothing else running and an empty HOME, passed in 3245 s, inside the 60 minutes on eight cores: the tests in 538 s, the drc, lvs and pex groups in 39 s, 35 s and 35 s, the benches in 2032 s and the five faults in 649 s, ending with `SIGNOFF OPEN`.

`make ci-budget` (`python3 -m walp.ci_budget`) predicts the CI time on two cores for when every bench runs on the follower's extraction, from the times in `walp/ci_budget_times.toml`, and exits with 1 when the prediction is over 45 minutes. It counts the runs of every row as signoff does (each corner and `at` combination, samples in place of a row's plain runs, runs shared between rows of one bench, and each fault's row again), costs every corner at ss_cold's time, and adds the other steps of `.ci/run`. `--measure` writes the follower and the reference with one instance per finger into `build/ci_budget/` and times one run of each bench at ss_cold, one ngspice thread per run and up to four runs at once; `--measure-steps FOLDER` times the install, `make test` and the cell build, and replays the DRC, LVS and extraction runs that a signoff run recorded in FOLDER. The benches that the lock names but that are not written yet carry estimates in the table, each with how it was derived.

The prediction misses by far. `make ci-budget` on commit 0380f48 gives 467.7 minutes on two cores against 45, for the rows and faults of today's configuration on a follower with one instance per finger (1159 kit instances, 528 of their fingers in the M2 group). Each bench runs 12 to 18 times slower on that netlist than on the schematic at ss_cold (sine 500 s a run against 32 s, dc 700 s against 41 s, both with the machine shared and about 20 % apart from run to run), and the sine bench, which mismatch_sine runs 40 times, takes 188 of the minutes. The slope, loop and offset benches, timed the same way (862 s, 197 s and 48 s a run), add 64 minutes; the trip bench, written since, is counted from its old estimate (700.8 s a run, for 2000 us of ramps against the 150 us it simulates now), because its deck takes `load_sign` from its rows, which `--measure` does not set. Wire resistance is not modelled. No cut was made, because the cuts that leave the circuit and every corner, sample and binding row alone fall short even together. By the script's arithmetic, with overlaps:

| cut | saves (min) |
|---|---|
| first edge at 210 us instead of 300 us, after a precharge of v_max at power-up | 48 |
| sine measured after one period instead of two | 60 |
| dc ramps at 2 mV/us | 13 |
| the four datasheet-only load points (step and sine at 1 pF and 100 pF) moved to a run outside CI | 52 |
| offset read from idle's mismatch samples | 16 |

The slope and offset benches were timed on that netlist on commit 33e69f9: one slope run (3.9 ms of simulated time in four transients) takes 862 s and one offset run (120 us) 48 s at ss_cold, which puts `make ci-budget` at 452.6 minutes. A first timing of the same slope run, with the test suite running beside it, took 1059 s.

The lever is the instance count. `signoff` simulates the extraction that Magic writes, with one device a finger; a project's own extraction with the parallel fingers merged (its `extracted` setting, which must match the schematic and keep at least half of Magic's capacitance) would bring the benches back near the schematic's time, and a unit finger four times as wide for the M2 group would cut 396 of the 1124 fingers. Both are changes for the follower's layout, outside this step.
