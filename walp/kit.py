import os
import re
from functools import lru_cache
from pathlib import Path

DEVICES = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt")
BIN_PATTERN = re.compile(r"\b(lmin|lmax|wmin|wmax)\s*=\s*([-+0-9.eE]+)")

# ngspice picks a bin with lmin <= L < lmax; the kit's edges sit a few nm off round sizes
BIN_TOLERANCE = 1e-9


class KitError(Exception):
    pass


def kit_root(pdk_root=None, pdk=None):
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    pdk = pdk or os.environ.get("PDK")
    if not pdk_root or not pdk:
        raise KitError("PDK_ROOT and PDK must be set")
    root = Path(pdk_root) / pdk
    if not root.is_dir():
        raise KitError(f"kit {pdk!r} not found under {pdk_root}")
    return root


def fet_models_file(pdk_root=None, pdk=None):
    path = kit_root(pdk_root, pdk) / "libs.tech" / "combined" / "continuous" / "models_fet.spice"
    if not path.is_file():
        raise KitError(f"FET model file missing: {path}")
    return path


@lru_cache(maxsize=None)
def _bins(path, device):
    text = Path(path).read_text()
    match = re.search(r"^\.subckt\s+sky130_fd_pr__%s\s.*?^\.ends" % re.escape(device), text, re.S | re.M)
    if not match:
        raise KitError(f"{path}: no subcircuit sky130_fd_pr__{device}")
    bins = []
    for model in re.split(r"^\.model\s", match.group(0), flags=re.M)[1:]:
        values = dict(BIN_PATTERN.findall(model))
        if set(values) != {"lmin", "lmax", "wmin", "wmax"}:
            raise KitError(f"{path}: a bin of {device} lacks one of lmin, lmax, wmin, wmax")
        bins.append(tuple(float(values[key]) * 1e6 for key in ("lmin", "lmax", "wmin", "wmax")))
    if not bins:
        raise KitError(f"{path}: no model bins for {device}")
    return tuple(bins)


def model_bins(device, pdk_root=None, pdk=None):
    """Bins of a kit FET as (lmin, lmax, wmin, wmax) in um, from the kit's continuous models."""
    if device not in DEVICES:
        raise KitError(f"unknown device flavour {device!r}; expected one of {', '.join(DEVICES)}")
    return _bins(str(fet_models_file(pdk_root, pdk)), device)


def out_of_range(device, width, length, pdk_root=None, pdk=None):
    """None for a size that some bin covers, else the parameter to blame."""
    slack = BIN_TOLERANCE * 1e6
    bins = model_bins(device, pdk_root, pdk)
    fits_length = [lmin - slack <= length <= lmax + slack for lmin, lmax, _, _ in bins]
    fits_width = [wmin - slack <= width <= wmax + slack for _, _, wmin, wmax in bins]
    if any(a and b for a, b in zip(fits_length, fits_width)):
        return None
    if not any(fits_length):
        return "length"
    if not any(fits_width):
        return "width"
    return "width/length"


def in_model_range(device, width, length, pdk_root=None, pdk=None):
    return out_of_range(device, width, length, pdk_root, pdk) is None


def minimum_size(device, pdk_root=None, pdk=None):
    bins = model_bins(device, pdk_root, pdk)
    return min(b[2] for b in bins), min(b[0] for b in bins)
