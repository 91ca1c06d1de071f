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


def combined_file(*parts, pdk_root=None, pdk=None):
    path = kit_root(pdk_root, pdk).joinpath("libs.tech", "combined", *parts)
    if not path.is_file():
        raise KitError(f"kit file missing: {path}")
    return path


def model_library(pdk_root=None, pdk=None):
    return combined_file("sky130.lib.spice", pdk_root=pdk_root, pdk=pdk)


def vth_mismatch(device, pdk_root=None, pdk=None):
    """Threshold mismatch coefficient of one device in V um (sigma of a single device times sqrt(W L))."""
    if device not in DEVICES:
        raise KitError(f"unknown device flavour {device!r}; expected one of {', '.join(DEVICES)}")
    path = combined_file("continuous", "models_global.spice", pdk_root=pdk_root, pdk=pdk)
    match = re.search(r"^\+\s*sw_mm_vth0_sky130_fd_pr__%s\s*=\s*([-+0-9.eE]+)\s*(;|$)" % re.escape(device),
                      path.read_text(), re.M)
    if not match:
        raise KitError(f"{path}: no threshold mismatch coefficient for {device}")
    return float(match.group(1))


# Expressions of the resistor model

EXPRESSION = re.compile(r"^[-+*/()., 0-9a-zA-Z_]*$")


def _evaluate(text, names, where):
    """A kit parameter expression, with the Monte Carlo terms at zero."""
    text = re.sub(r"[{}']", "", text).strip()
    if not EXPRESSION.match(text) or re.search(r"\.\s*[a-zA-Z_]", text):
        raise KitError(f"{where}: cannot read expression {text!r}")
    scope = {"max": max, "min": min, "sqrt": lambda x: x ** 0.5,
             "GAUSS": lambda *a: 0.0, "AGAUSS": lambda *a: 0.0}
    scope.update(names)
    try:
        return float(eval(text, {"__builtins__": {}}, scope))
    except Exception as error:
        raise KitError(f"{where}: cannot evaluate {text!r} ({error})") from None


def _parameter(path, name, names):
    match = re.search(r"^\.param\s+%s\s*=\s*(.+)$" % re.escape(name), Path(path).read_text(), re.M)
    if not match:
        raise KitError(f"{path}: no parameter {name}")
    return _evaluate(match.group(1), names, f"{path}, {name}")


def resistor(model, length, corner="nom", fet_corner="tt", pdk_root=None, pdk=None):
    """Body width, sheet resistance and resistance of one kit poly resistor of a given drawn length (um).

    The body and both heads are evaluated from the kit's model as ngspice sees it at tnom, so no
    temperature coefficient is applied.
    """
    corner_names = {"corner_factor": 1.0, "process_mc_factor": 0.0, "MC_PR_SWITCH": 0.0, "MC_MM_SWITCH": 0.0,
                    "mismatch_factor": 0.0}
    wrapper_file = combined_file("rescap", "sky130_fd_pr__model__res.model.spice", pdk_root=pdk_root, pdk=pdk)
    wrapper = re.search(r"^\.subckt\s+sky130_fd_pr__%s\s.*?\n(.*?)^\.ends" % re.escape(model),
                        wrapper_file.read_text(), re.S | re.M)
    if not wrapper:
        raise KitError(f"{wrapper_file}: no subcircuit sky130_fd_pr__{model}")
    instance = re.search(r"\s(sky130_fd_pr__\w+)\s+l=l\s+w=([0-9.]+)", wrapper.group(1))
    if not instance:
        raise KitError(f"{wrapper_file}: cannot read the body of sky130_fd_pr__{model}")
    base, width = instance.group(1), float(instance.group(2))

    models_file = combined_file("continuous", "models_resistors.spice", pdk_root=pdk_root, pdk=pdk)
    body = re.search(r"^\.subckt\s+%s\s.*?\n(.*?)^\.ends" % re.escape(base), models_file.read_text(), re.S | re.M)
    if not body:
        raise KitError(f"{models_file}: no subcircuit {base}")
    names = dict(corner_names)
    res_file = combined_file("continuous", f"parameters_res_{corner}.spice", pdk_root=pdk_root, pdk=pdk)
    fet_file = combined_file("continuous", f"parameters_fet_{fet_corner}.spice", pdk_root=pdk_root, pdk=pdk)
    sheet_name = f"sw_{base}_rs"
    names[sheet_name] = _parameter(res_file, sheet_name, names)
    names["sw_poly_head_res"] = _parameter(res_file, "sw_poly_head_res", names)
    names["sw_polycd"] = _parameter(fet_file, "sw_polycd", names)
    names["w"], names["l"] = width, float(length)

    wanted = ("leff", "weff", "rhead0", "rbody0")
    for line in body.group(1).splitlines():
        line = re.sub(r"^(\.param|\+)\s*", "", line.split(";")[0]).strip()
        for name, text in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|[-+0-9.eE]+)", line):
            if name in wanted:
                names[name] = _evaluate(text, names, f"{models_file}, {base} {name}")
    missing = [name for name in wanted if name not in names]
    if missing:
        raise KitError(f"{models_file}: {base} lacks {', '.join(missing)}")

    # the body term's denominator, with the kit's narrow-width crowding term
    body_width = names[sheet_name] * names["leff"] / names["rbody0"]
    head = names["rhead0"] * names["sw_poly_head_res"]
    return {
        "model": f"sky130_fd_pr__{model}",
        "width_um": width,
        "effective_width_um": body_width,
        "sheet_ohm": names[sheet_name],
        "length_offset_um": float(length) - names["leff"],
        "head_ohm": head,
        "resistance_ohm": names["rbody0"] + 2 * head,
    }
