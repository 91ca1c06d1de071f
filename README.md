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
| walp_follower | the buffer | not drawn yet | listed in `signoff/pending` |

The finger sizes above are test sizes until `walp/sizing.json` exists. Every cell in the table but the follower comes from one generator, `walp/primitives/fet.py`, which takes the flavour, finger width, length, finger count and gate contact side. The fingers share diffusion. The gates are joined by a poly bar on the contact side, the sources by a metal 1 bus on the other side, and the drains by a metal 2 bus across the device. A body tap row runs beyond the source bus (a p-tap for the nfet, an n-tap in the pfet's own n-well). The ports are d, g, s and b, labelled on metal.

A size outside every bin of the kit's model, an off-grid value or an unknown flavour stops the generator with an error that names the parameter, and no file is written.

## Hand sizing

`make sizing` (or `python -m walp.sizing` in the venv) characterises the unit fingers with ngspice on the kit, sizes the follower from equations (1) and (2) of the reference paper and the plan's budgets, prints the floors and sizes, and writes `walp/sizing.json`, which is committed. It exits with 1 when a target is unmet, after printing it with the best value. `doc/sizing.rst` describes the method, the results and every key of the file, and a test in `make test` checks that the committed file matches a fresh run.

## Layer table

`python3 -m walp.layermap` (or `make layers`) reads `$PDK_ROOT/$PDK/libs.tech/klayout/tech/$PDK.lyp` and writes `walp/layers.tsv`. The table is committed, and a test regenerates it and compares.

The edge cells are listed in `walp/cells.py` beside the four test sizes. They hold the generator's geometry at W = 0.42 um with the kit's shortest L (0.15 um, and 0.35 um for pfet_01v8_lvt) and at large W and L, so that a change to the drawing that breaks a rule at either end fails CI.

## Notes on the runs

`.ci/run` on a clean clone of commit 3288ae7, with an empty HOME on an 8-core machine, took 21 s in all. That covers the Python install into `build/venv` by `make test`, 69 tests, the build of the ten cells and `signoff run`, whose DRC, LVS and extraction of the ten cells took about 5 s. It ended with `SIGNOFF OPEN`, because no bench exists yet and every row of the specification is listed in `signoff/pending`.
