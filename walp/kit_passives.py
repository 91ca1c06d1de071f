import ast
import math
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from walp.kit import KitError, kit_root

RESISTOR = "sky130_fd_pr__res_xhigh_po_0p35"
CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*|\.\d+)(e[-+]?\d+)?(meg|[tgkmunpf])?(?![\w.])")
ASSIGNMENT = re.compile(r"([a-z_][\w]*)\s*=(?!=)")
INCLUDE = re.compile(r"^\.include\s+[\"']?([^\"'\s]+)[\"']?", re.I)


def _agauss(nominal, *spread):
    return nominal


FUNCTIONS = {
    "max": max,
    "min": min,
    "abs": abs,
    "sqrt": math.sqrt,
    "log": math.log,
    "exp": math.exp,
    "tanh": math.tanh,
    # Statistical functions give their nominal value; the kit switches their spread off in tt.
    "gauss": _agauss,
    "agauss": _agauss,
}
OPERATORS = (ast.Add, ast.Sub, ast.Mult, ast.Div, ast.Pow, ast.USub, ast.UAdd)


class ModelError(KitError):
    pass


@dataclass(frozen=True)
class Subcircuit:
    name: str
    defaults: dict
    parameters: dict
    instances: tuple
    path: str


def _statements(text):
    """Logical lines with continuations joined, comments dropped, in lower case."""
    lines = []
    for raw in text.lower().splitlines():
        line = raw.split(";", 1)[0].split(" $ ", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if lines:
                lines[-1] += " " + stripped[1:]
            continue
        lines.append(stripped)
    return lines


def _assignments(text, where):
    """name = expression pairs from a .param body or a parameter list."""
    depth = 0
    starts = []
    for index, character in enumerate(text):
        if character in "({":
            depth += 1
        elif character in ")}":
            depth -= 1
        elif character == "=" and depth == 0:
            match = None
            for candidate in ASSIGNMENT.finditer(text, 0, index + 1):
                if candidate.end() == index + 1:
                    match = candidate
            if match and (match.start() == 0 or text[match.start() - 1] in " \t,"):
                starts.append(match)
    if depth != 0:
        raise ModelError(f"{where}: unbalanced brackets in {text.strip()!r}")
    pairs = {}
    for number, match in enumerate(starts):
        end = starts[number + 1].start() if number + 1 < len(starts) else len(text)
        expression = text[match.end():end].strip()
        if not expression:
            raise ModelError(f"{where}: parameter {match.group(1)} has no value")
        pairs[match.group(1)] = expression
    leftover = text[: starts[0].start()] if starts else text
    if leftover.strip():
        raise ModelError(f"{where}: cannot parse {leftover.strip()!r}")
    return pairs


def _read_file(path, found_params, found_subcircuits, seen):
    path = Path(path).resolve()
    if path in seen:
        return
    seen.add(path)
    if not path.is_file():
        raise ModelError(f"model file missing: {path}")
    subcircuit = None
    for statement in _statements(path.read_text(errors="replace")):
        include = INCLUDE.match(statement)
        if include and subcircuit is None:
            _read_file(path.parent / include.group(1), found_params, found_subcircuits, seen)
        elif statement.startswith(".subckt"):
            words = statement.split()
            if len(words) < 2:
                raise ModelError(f"{path}: subcircuit without a name")
            head = " ".join(words[2:])
            first = ASSIGNMENT.search(head)
            defaults = _assignments(head[first.start():], f"{path} {words[1]}") if first else {}
            subcircuit = {"name": words[1], "defaults": defaults, "parameters": {}, "instances": []}
        elif statement.startswith(".ends"):
            if subcircuit is not None:
                found_subcircuits.setdefault(subcircuit["name"], []).append(
                    Subcircuit(
                        subcircuit["name"],
                        subcircuit["defaults"],
                        subcircuit["parameters"],
                        tuple(subcircuit["instances"]),
                        str(path),
                    )
                )
            subcircuit = None
        elif statement.startswith(".param"):
            pairs = _assignments(statement[len(".param"):], str(path))
            if subcircuit is None:
                for name, expression in pairs.items():
                    found_params.setdefault(name, set()).add(expression)
            else:
                subcircuit["parameters"].update(pairs)
        elif subcircuit is not None and statement.startswith("x"):
            subcircuit["instances"].append(statement)


def library_file(pdk_root=None, pdk=None):
    path = kit_root(pdk_root, pdk) / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise ModelError(f"model library missing: {path}")
    return path


@lru_cache(maxsize=None)
def _library(path, corner):
    text = Path(path).read_text(errors="replace")
    match = re.search(r"^\.lib\s+%s\s*$(.*?)^\.endl\b" % re.escape(corner), text, re.S | re.M | re.I)
    if not match:
        raise ModelError(f"{path}: no section .lib {corner}")
    params, subcircuits, seen = {}, {}, set()
    for statement in _statements(match.group(1)):
        include = INCLUDE.match(statement)
        if include:
            _read_file(Path(path).parent / include.group(1), params, subcircuits, seen)
        elif statement.startswith(".param"):
            for name, expression in _assignments(statement[len(".param"):], f"{path} .lib {corner}").items():
                params.setdefault(name, set()).add(expression)
    return params, subcircuits


class Scope:
    """Names of one subcircuit instance, looked up lazily through to the library's globals."""

    def __init__(self, library, values, parent=None):
        self.library = library
        self.values = values
        self.parent = parent
        self.cache = {}

    def lookup(self, name, stack=()):
        if name in self.cache:
            return self.cache[name]
        if name in stack:
            raise ModelError(f"parameter {name} refers to itself")
        if name in self.values:
            value = self.values[name]
            if isinstance(value, str):
                value = evaluate(value, self, stack + (name,))
            self.cache[name] = value
            return value
        if self.parent is not None:
            return self.parent.lookup(name, stack)
        params = self.library[0]
        if name not in params:
            raise ModelError(f"parameter {name} is not defined in the kit's model library")
        if len(params[name]) > 1:
            raise ModelError(f"parameter {name} is defined more than once with different values")
        value = evaluate(next(iter(params[name])), self, stack + (name,))
        self.cache[name] = value
        return value


def _number(match):
    value = float(match.group(1) + (match.group(2) or ""))
    return repr(value * SUFFIXES.get(match.group(3) or "", 1.0))


def evaluate(expression, scope, stack=()):
    text = expression.strip().strip("'\"").replace("{", "(").replace("}", ")").replace("^", "**")
    text = NUMBER.sub(_number, text)
    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError:
        raise ModelError(f"cannot parse the expression {expression!r}") from None

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            return scope.lookup(node.id, stack)
        if isinstance(node, ast.BinOp) and isinstance(node.op, OPERATORS):
            left, right = walk(node.left), walk(node.right)
            operations = {ast.Add: left.__add__, ast.Sub: left.__sub__, ast.Mult: left.__mul__}
            if isinstance(node.op, ast.Div):
                if right == 0:
                    raise ModelError(f"division by zero in {expression!r}")
                return left / right
            if isinstance(node.op, ast.Pow):
                return left**right
            return operations[type(node.op)](right)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, OPERATORS):
            value = walk(node.operand)
            return -value if isinstance(node.op, ast.USub) else value
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and not node.keywords:
            function = FUNCTIONS.get(node.func.id)
            if function is None:
                raise ModelError(f"unknown function {node.func.id} in {expression!r}")
            try:
                return float(function(*[walk(argument) for argument in node.args]))
            except (TypeError, ValueError) as error:
                raise ModelError(f"cannot evaluate {expression!r}: {error}") from None
        raise ModelError(f"unsupported construct in {expression!r}")

    return walk(tree)


def subcircuit(name, corner="tt", pdk_root=None, pdk=None):
    library = _library(str(library_file(pdk_root, pdk)), corner)
    found = library[1].get(name.lower())
    if not found:
        raise ModelError(f"the kit's model library has no subcircuit {name}")
    if len(found) > 1:
        raise ModelError(f"subcircuit {name} is defined more than once")
    return library, found[0]


def instance_scope(name, values, corner="tt", pdk_root=None, pdk=None):
    """The scope of one instance of a kit subcircuit, with values for its parameters."""
    library, found = subcircuit(name, corner, pdk_root, pdk)
    unknown = set(values) - set(found.defaults)
    if unknown:
        raise ModelError(f"{name} has no parameter {', '.join(sorted(unknown))}")
    top = Scope(library, {})
    given = Scope(library, {**found.defaults, **{key: float(value) for key, value in values.items()}}, top)
    return Scope(library, dict(found.parameters), given), found


def wrapped(name, values, corner="tt", pdk_root=None, pdk=None):
    """Follow a fixed-size wrapper (x0 ... inner l=l w=0.35) down to the scalable model."""
    outer, found = instance_scope(name, values, corner, pdk_root, pdk)
    if len(found.instances) != 1:
        raise ModelError(f"{name} is not a wrapper around one scalable model")
    words = found.instances[0].split()
    first = next((index for index, word in enumerate(words) if "=" in word), len(words))
    inner = words[first - 1]
    pairs = _assignments(" ".join(words[first:]), f"{found.path} {name}")
    inner_values = {key: evaluate(expression, outer) for key, expression in pairs.items()}
    return instance_scope(inner, inner_values, corner, pdk_root, pdk)[0], inner_values


@dataclass(frozen=True)
class ResistorLeg:
    length: float
    width: float
    sheet: float
    effective_length: float
    effective_width: float
    head: float

    @property
    def body(self):
        return self.sheet * self.effective_length / self.effective_width

    @property
    def resistance(self):
        return self.body + 2 * self.head


def resistor_leg(length, corner="tt", pdk_root=None, pdk=None):
    """One leg of res_xhigh_po_0p35 at zero bias, from the kit's own equations."""
    scope, values = wrapped(RESISTOR, {"l": length}, corner, pdk_root, pdk)
    sheet = scope.lookup("sw_sky130_fd_pr__res_xhigh_po_rs")
    effective_length = scope.lookup("leff")
    body = scope.lookup("rbody")
    if body <= 0 or effective_length <= 0:
        raise ModelError(f"{RESISTOR} has no positive body at L = {length} um")
    return ResistorLeg(
        length=length,
        width=values["w"],
        sheet=sheet,
        effective_length=effective_length,
        effective_width=sheet * effective_length / body,
        head=scope.lookup("rhead"),
    )


@dataclass(frozen=True)
class MimUnit:
    width: float
    length: float
    per_area: float
    edge_growth: float
    capacitance: float


def mim_unit(width, length, corner="tt", pdk_root=None, pdk=None):
    """One cap_mim_m3_1 unit from the kit's equations: ca (W + dw) (L + dw)."""
    scope, _ = instance_scope(CAPACITOR, {"w": width, "l": length}, corner, pdk_root, pdk)
    return MimUnit(
        width=width,
        length=length,
        per_area=scope.lookup("sw_cap_mim_ca") * 1e12,
        edge_growth=scope.lookup("wc") - width,
        capacitance=scope.lookup("carea"),
    )


def magic_script(pdk_root=None, pdk=None):
    root = kit_root(pdk_root, pdk)
    path = root / "libs.tech" / "magic" / f"{root.name}.tcl"
    if not path.is_file():
        raise ModelError(f"Magic device script missing: {path}")
    return path


def _tcl_words(text):
    words, depth, current = [], 0, ""
    for character in text:
        if character == "{":
            depth += 1
            if depth == 1:
                continue
        elif character == "}":
            depth -= 1
            if depth < 0:
                raise ModelError(f"unbalanced braces in {text!r}")
            if depth == 0:
                words.append(current)
                current = ""
                continue
        if depth == 0 and character.isspace():
            if current:
                words.append(current)
            current = ""
        else:
            current += character
    if depth != 0:
        raise ModelError(f"unbalanced braces in {text!r}")
    if current:
        words.append(current)
    return words


@lru_cache(maxsize=None)
def _device_defaults(path, device):
    text = Path(path).read_text(errors="replace")
    match = re.search(r"proc\s+sky130::%s_defaults\s*\{\s*\}\s*\{\s*return\s*\{(.*?)\}\s*\}" % re.escape(device), text, re.S)
    if not match:
        raise ModelError(f"{path}: no defaults for {device}")
    words = _tcl_words(match.group(1).replace("\\\n", " "))
    if len(words) % 2:
        raise ModelError(f"{path}: the defaults of {device} are not name and value pairs")
    return dict(zip(words[0::2], words[1::2]))


def device_limit(device, key, pdk_root=None, pdk=None):
    """A size limit (lmin, wmin, lmax, wmax) of a kit device as its Magic generator gives it, in um."""
    defaults = _device_defaults(str(magic_script(pdk_root, pdk)), device)
    if key not in defaults:
        raise ModelError(f"the kit gives no {key} for {device}")
    try:
        return float(defaults[key])
    except ValueError:
        raise ModelError(f"{key} of {device} is not a number: {defaults[key]!r}") from None
