import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))

from walp import loop, waveforms  # noqa: E402

columns = {name: np.array(values) for name, values in
           waveforms.read_table(Path(os.environ["SIGNOFF_DIR"]) / "open_loop.txt").items()}
for name in ("plain", "loaded"):
    found = loop.crossings(columns["frequency"], columns[f"{name}_re"] + 1j * columns[f"{name}_im"])
    if len(found) != 1:
        sys.exit(f"open_loop_margin: {len(found)} unity crossings of the {name} loop gain")
    unity, margin = found[0]
    print(f"pm_{name}_deg = {margin:.4g}")
    print(f"ugf_{name}_khz = {unity * 1e-3:.4g}")
