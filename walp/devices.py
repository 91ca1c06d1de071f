import math
import os
import subprocess
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

FLAVOURS = ("nfet_01v8_lvt", "pfet_01v8_lvt")
NFET, PFET = FLAVOURS
BOLTZMANN_OVER_CHARGE = 8.617333262e-5

# characterisation of one finger
FIT_CURRENT_RANGE = (1e-9, 1e-6)
CAP_GATE_V = (0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8)


class SizingError(Exception):
    pass


def thermal_voltage(temp):
    return BOLTZMANN_OVER_CHARGE * (temp + 273.15)


# Weak-inversion model of one finger

def _shift(fit, vds):
    return 0.0 if vds is None else fit["dibl"] * (vds - fit["vds"])


def finger_current(fit, vgs, u_t, vds=None):
    x = (np.asarray(vgs, dtype=float) + _shift(fit, vds) - fit["v_t0"]) / (2 * fit["n"] * u_t)
    return fit["i_spec"] * np.logaddexp(0.0, x) ** 2


def finger_vgs(fit, current, u_t, vds=None):
    q = math.sqrt(current / fit["i_spec"])
    return fit["v_t0"] + 2 * fit["n"] * u_t * math.log(math.expm1(q)) - _shift(fit, vds)


def finger_gm(fit, current, u_t):
    q = math.sqrt(current / fit["i_spec"])
    return current * (-math.expm1(-q)) / (q * fit["n"] * u_t)


def finger_cgg(fit, current):
    """Gate capacitance of one finger at a drain current, interpolated in log current and held at the table's ends."""
    table = np.asarray(fit["cgg_table"], float)
    return float(np.interp(math.log(current), np.log(table[:, 0]), table[:, 1]))


def diode_vgs(fit, current, u_t):
    vgs = finger_vgs(fit, current, u_t)
    for _ in range(6):
        vgs = finger_vgs(fit, current, u_t, vds=vgs)
    return vgs


def dibl(fit, vgs, current_high, current_low, vds_high, vds_low, u_t):
    """Gate-voltage shift per volt of drain voltage, from two sweeps in weak inversion."""
    vgs, high, low = (np.asarray(a, float) for a in (vgs, current_high, current_low))
    keep = (np.abs(low) > 1e-9) & (np.abs(high) < fit["i_spec"] / 10)
    if keep.sum() < 3:
        raise SizingError("too few weak-inversion points to read the drain-voltage shift")
    ratio = np.log(np.abs(high[keep]) / np.abs(low[keep]))
    return float(np.median(ratio) * fit["n"] * u_t / (vds_high - vds_low))


def fit_finger(vgs, current, u_t):
    vgs, current = np.asarray(vgs, float), np.abs(np.asarray(current, float))
    keep = (current > FIT_CURRENT_RANGE[0]) & (current < FIT_CURRENT_RANGE[1])
    if keep.sum() < 8:
        raise SizingError(f"too few points between {FIT_CURRENT_RANGE[0]} A and {FIT_CURRENT_RANGE[1]} A to fit")
    vgs, current = vgs[keep], current[keep]

    def residual(p):
        fit = {"i_spec": math.exp(p[0]), "v_t0": p[1], "n": p[2]}
        return np.log(finger_current(fit, vgs, u_t)) - np.log(current)

    start = [math.log(current.max()), float(vgs[np.argmin(abs(current - current.max() / 4))]), 1.4]
    result = least_squares(residual, start, bounds=([-40, -1, 1.0], [0, 2, 3]))
    if not result.success:
        raise SizingError(f"finger fit failed: {result.message}")
    return {"i_spec": math.exp(result.x[0]), "v_t0": float(result.x[1]), "n": float(result.x[2]),
            "fit_error": float(np.max(np.abs(result.fun)))}


# ngspice runs

def run_ngspice(deck, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.spice").write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True, text=True,
                                env=environment, timeout=300)
    except FileNotFoundError:
        raise SizingError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SizingError(f"ngspice in {folder} did not finish within 300 s") from None
    if result.returncode != 0:
        raise SizingError(f"ngspice in {folder} failed:\n{result.stdout[-1500:]}\n{result.stderr[-1500:]}")
    return result.stdout


def printed_values(text, names):
    values = {}
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() in names:
            try:
                values[parts[0].strip()] = float(parts[1])
            except ValueError:
                raise SizingError(f"ngspice printed an unparsed value: {line!r}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise SizingError(f"ngspice output lacks {', '.join(missing)}")
    return values


def printed_series(text, names):
    """Every printed value of each name, in order; all names must be printed equally often."""
    series = {name: [] for name in names}
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() in series:
            try:
                series[parts[0].strip()].append(float(parts[1]))
            except ValueError:
                raise SizingError(f"ngspice printed an unparsed value: {line!r}") from None
    lengths = {len(values) for values in series.values()}
    if lengths != {len(CAP_GATE_V)}:
        raise SizingError(f"ngspice printed {sorted(lengths)} operating points, expected {len(CAP_GATE_V)} of each value")
    return series


def finger_line(name, flavour, drain, gate, source, body, unit, diffusion):
    width, length = unit["width_um"], unit["length_um"]
    area, perimeter = width * diffusion, 2 * (width + diffusion)
    return (f"x{name} {drain} {gate} {source} {body} sky130_fd_pr__{flavour} w={width} l={length} "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")
