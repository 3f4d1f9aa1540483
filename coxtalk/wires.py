# ----------------------------------------------------------------------
# wires.py  Per-um parameters of a coupled wire pair
# ----------------------------------------------------------------------

import ast
import json
import math
import os
import re
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from decimal import ROUND_HALF_UP, Decimal
from pathlib import Path

import numpy as np

from .kit import CORNERS, Kit

SCRIPT = Path(__file__).resolve().parent.parent / "magic" / "wire_pair.tcl"
OUT_DIR  = Path("build/wires")
RUNS_DIR = Path("build/runs/wires")
TIMEOUT  = 600

EPS0           = 8.8541878128e-12   # F/m
SPEED_OF_LIGHT = 299792458.0        # m/s

LENGTHS_UM     = (100.0, 200.0, 400.0)   # two for the per-um values, the third as a check
MOVE_LIMIT_PCT = 1.0
LEF_LIMIT_PCT  = 10.0
SYMMETRY       = 1e-4
SUBSTRATE      = ("VSUBS",)

# spacings in multiples of the minimum
FIT        = (1.0, 2.0, 4.0)
VALIDATION = (1.3, 1.7, 2.6, 3.3)
SWEEP      = (5.0, 6.0)                  # linear-driver case on met1 reaches 6 times
REPORTED   = (1.0, 2.0, 4.0)


class WireError(Exception):
    pass


@dataclass(frozen=True)
class Level:
    name:      str
    length_um: float
    layer:     str
    multiples: tuple


LEVELS = (
    Level("local",        20.0,   "met1", tuple(sorted(FIT + VALIDATION + SWEEP))),
    Level("intermediate", 200.0,  "met3", tuple(sorted(FIT + VALIDATION))),
    Level("global",       4000.0, "met5", tuple(sorted(FIT + VALIDATION))),
)


def layer_names(layer):
    """Magic paint type, Magic extraction alias and kit resistor model of a routing metal."""
    match = re.fullmatch(r"met([1-5])", layer)
    if not match:
        raise WireError(f"layer '{layer}' is not a routing metal (met1 to met5)")
    number = match[1]
    return f"metal{number}", f"allm{number}", f"sky130_fd_pr__res_generic_m{number}"


def magic_variant(res, cap):
    """Variant of Magic's ngspice extraction style for a wire RC corner."""
    if (res, cap) == ("typical", "typical"):
        return ""
    if res not in ("high", "low") or cap not in ("high", "low"):
        raise WireError(f"no Magic extraction variant for res {res}, cap {cap}")
    return f"{res[0]}r{cap[0]}c"


# ----------------------------------------------------------------------
# Numbers
# ----------------------------------------------------------------------

SUFFIX = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?(?![\w.])",
                    re.IGNORECASE)


def spice_number(text):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise WireError(f"'{text}' is not a number")
    return float(match[1]) * SUFFIX[(match[2] or "").lower()]


def lef_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise WireError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise WireError(f"{where}: '{text}' is not a number")
    return value


def snap(value_um, grid_um):
    """Nearest point of the manufacturing grid, halves rounded up."""
    steps = (Decimal(repr(value_um)) / Decimal(repr(grid_um))).quantize(Decimal(1), ROUND_HALF_UP)
    return float(steps * Decimal(repr(grid_um)))


def on_grid(value_um, grid_um):
    return abs(snap(value_um, grid_um) - value_um) < 1e-9


# ----------------------------------------------------------------------
# Technology LEF
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class LefLayer:
    name:        str
    width_um:    float
    run_lengths: tuple           # PARALLELRUNLENGTH columns
    spacings:    tuple           # ((width, (spacing per column, ...)), ...)
    rpersq:      float

    def min_spacing(self, width_um, run_length_um):
        row = self.spacings[0][1]
        for threshold, values in self.spacings[1:]:
            if width_um > threshold:
                row = values
        column = 0
        for index, length in enumerate(self.run_lengths):
            if run_length_um > length:
                column = index
        return row[column]


# blocks skipped whole, each to END and its name (or the keyword itself)
LEF_NAMED_BLOCKS   = ("VIA", "VIARULE", "NONDEFAULTRULE", "MACRO", "SITE", "ARRAY")
LEF_KEYWORD_BLOCKS = ("UNITS", "PROPERTYDEFINITIONS", "SPACING", "NOISETABLE",
                      "CORRECTIONTABLE", "IRDROP")
LEF_TOKEN = re.compile(r'"[^"]*"|#[^\n]*|;|[^\s;"#]+')


def lef_layers(path):
    """(MANUFACTURINGGRID words, {layer: [statement words]}) of a technology LEF."""
    tokens = [token for token in LEF_TOKEN.findall(path.read_text(errors="replace"))
              if not token.startswith("#")]
    grids, layers, index = [], {}, 0

    def statement(start):
        end = start
        while end < len(tokens) and tokens[end] != ";":
            end += 1
        if end == len(tokens):
            raise WireError(f"{path}: statement '{' '.join(tokens[start:start + 4])}' has no ';'")
        return tokens[start:end], end + 1

    def block_end(start, name):
        for end in range(start, len(tokens) - 1):
            if tokens[end] == "END" and tokens[end + 1] == name:
                return end
        raise WireError(f"{path}: no END {name}")

    while index < len(tokens):
        token = tokens[index]
        if token == "END" and tokens[index + 1:index + 2] == ["LIBRARY"]:
            break
        if token == "LAYER" and index + 1 < len(tokens):
            name = tokens[index + 1]
            end = block_end(index + 2, name)
            if name in layers:
                raise WireError(f"{path}: LAYER {name} is defined twice")
            layers[name], index = [], index + 2
            while index < end:
                words, index = statement(index)
                if index > end:
                    raise WireError(f"{path}: statement '{' '.join(words[:4])}' of LAYER {name} "
                                    f"runs past END {name}")
                layers[name].append(words)
            index = end + 2
        elif token in LEF_NAMED_BLOCKS and index + 1 < len(tokens):
            index = block_end(index + 2, tokens[index + 1]) + 2
        elif token in LEF_KEYWORD_BLOCKS:
            index = block_end(index + 1, token) + 2
        else:
            words, index = statement(index)
            if words[:1] == ["MANUFACTURINGGRID"]:
                grids.append(words)
    return grids, layers


def read_lef(path, layer):
    """(manufacturing grid, LefLayer) of one routing layer of a technology LEF."""
    path = Path(path)
    if not path.is_file():
        raise WireError(f"technology LEF {path} not found")
    grids, layers = lef_layers(path)
    if len(grids) != 1 or len(grids[0]) != 2:
        raise WireError(f"{path}: {len(grids)} MANUFACTURINGGRID statements, not one")
    grid = lef_number(grids[0][1], f"{path}: MANUFACTURINGGRID")
    if layer not in layers:
        raise WireError(f"{path}: no LAYER {layer}")

    where = f"{path}: LAYER {layer}"
    width = rpersq = table = None
    for words in layers[layer]:
        if words[:1] == ["WIDTH"] and len(words) == 2:
            width = lef_number(words[1], f"{where} WIDTH")
        elif words[:2] == ["RESISTANCE", "RPERSQ"]:
            if len(words) != 3:
                raise WireError(f"{where}: garbled RESISTANCE RPERSQ")
            rpersq = lef_number(words[2], f"{where} RPERSQ")
        elif words[:1] == ["SPACINGTABLE"]:
            table = spacing_table(words, f"{where} SPACINGTABLE")

    if width is None:
        raise WireError(f"{where} has no WIDTH")
    if table is None:
        raise WireError(f"{where} has no SPACINGTABLE")
    if rpersq is None:
        raise WireError(f"{where} has no RESISTANCE RPERSQ")
    if grid <= 0 or width <= 0 or rpersq <= 0:
        raise WireError(f"{where}: grid {grid}, width {width} and RPERSQ {rpersq} must be positive")
    if not on_grid(width, grid):
        raise WireError(f"{where}: width {width} um is off the {grid} um grid")
    run_lengths, spacings = table
    return grid, LefLayer(layer, width, run_lengths, spacings, rpersq)


def spacing_table(words, where):
    if words[1:2] != ["PARALLELRUNLENGTH"] or "WIDTH" not in words:
        raise WireError(f"{where}: only a PARALLELRUNLENGTH table is read")
    first = words.index("WIDTH")
    run_lengths = tuple(lef_number(word, where) for word in words[2:first])
    if not run_lengths:
        raise WireError(f"{where}: no parallel run length")
    rows, rest = [], words[first:]
    while rest:
        if rest[0] != "WIDTH" or len(rest) < 2 + len(run_lengths):
            raise WireError(f"{where}: garbled WIDTH row")
        values = tuple(lef_number(word, where) for word in rest[2:2 + len(run_lengths)])
        if min(values) <= 0:
            raise WireError(f"{where}: spacings must be positive")
        rows.append((lef_number(rest[1], where), values))
        rest = rest[2 + len(run_lengths):]
    widths = [width for width, _ in rows]
    for name, values in (("parallel run lengths", run_lengths), ("widths", widths)):
        if values[0] != 0 or any(later <= earlier for earlier, later in zip(values, values[1:])):
            raise WireError(f"{where}: {name} {' '.join(f'{value:g}' for value in values)} "
                            f"do not rise from 0")
    return run_lengths, tuple(rows)


# ----------------------------------------------------------------------
# Magic technology file
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class MagicTech:
    variant:          str
    sidehalo:         float
    fringeshieldhalo: float
    heights:          dict       # alias: (bottom, thickness) in um
    areacaps:         dict       # alias: aF/um^2 to substrate

    def epsr(self, alias):
        """Relative permittivity under a layer from its area capacitance and height."""
        if alias not in self.areacaps or alias not in self.heights:
            raise WireError(f"Magic technology file gives no area capacitance or height for "
                            f"{alias} in variant ({self.variant})")
        return self.areacaps[alias] * 1e-6 * self.heights[alias][0] * 1e-6 / EPS0


def read_magic_tech(path, variant, style="ngspice"):
    """Halos, heights and area capacitances of one extraction style variant."""
    path = Path(path)
    if not path.is_file():
        raise WireError(f"Magic technology file {path} not found")
    section = style_now = None
    active, declared = "*", set()
    values = {"sidehalo": None, "fringeshieldhalo": None}
    heights, areacaps = {}, {}
    for line in path.read_text(errors="replace").splitlines():
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if section is None:
            section = "extract" if words == ["extract"] else (words[0] if len(words) == 1 else None)
            continue
        if words == ["end"]:
            section = None
            continue
        if section != "extract":
            continue
        if words[0] == "style":
            style_now, active = words[1], "*"
            if style_now == style:
                declared = {""}
                if "variants" in words:
                    declared = set(re.findall(r"\(([^)]*)\)",
                                              " ".join(words[words.index("variants"):])))
            continue
        if style_now != style:
            continue
        if words[0] == "variants":
            active = "*" if words[1:] == ["*"] else set(re.findall(r"\(([^)]*)\)", " ".join(words[1:])))
            continue
        if active != "*" and variant not in active:
            continue
        try:
            if words[0] in values and len(words) == 2:
                values[words[0]] = float(words[1])
            elif words[0] == "height" and len(words) == 4:
                for alias in words[1].split(","):
                    heights[alias] = (float(words[2]), float(words[3]))
            elif words[0] == "defaultareacap" and len(words) == 4:
                for alias in words[1].split(","):
                    areacaps[alias] = float(words[3])
        except ValueError:
            raise WireError(f"{path}: garbled line '{line.strip()}'") from None

    if variant not in declared:
        raise WireError(f"{path}: extraction style {style} has no variant ({variant})")
    for name, value in values.items():
        if value is None or value <= 0:
            raise WireError(f"{path}: style {style}({variant}) has no {name}")
    return MagicTech(variant, values["sidehalo"], values["fringeshieldhalo"], heights, areacaps)


# ----------------------------------------------------------------------
# Metal resistor models
# ----------------------------------------------------------------------

SPICE_NAME = re.compile(r"([A-Za-z_]\w*)\s*=(?!=)")


def spice_assignments(text):
    """{name: value text} of 'name = value' pairs, each value running to the next name."""
    text = text.strip()
    if text.startswith("(") and text.endswith(")"):
        text = text[1:-1]
    matches = list(SPICE_NAME.finditer(text))
    if text.strip() and (not matches or text[:matches[0].start()].strip()):
        raise WireError(f"'{text.strip()}' is not a list of name = value")
    values = {}
    for match, following in zip(matches, matches[1:] + [None]):
        value = text[match.end():following.start() if following else len(text)].strip()
        if not value:
            raise WireError(f"parameter {match[1]} has no value in '{text.strip()}'")
        values[match[1].lower()] = value
    return values


def spice_statements(path, depth=0):
    """(.param values, .model lines) of an ngspice file and the files it includes."""
    path = Path(path)
    if depth > 8:
        raise WireError(f"{path}: includes nest too deep")
    if not path.is_file():
        raise WireError(f"model file {path} not found")

    # comments go before continuation lines are joined
    lines = []
    for line in path.read_text(errors="replace").splitlines():
        if line.lstrip().startswith("*"):
            continue
        line = re.split(r";|\$ |//", line, maxsplit=1)[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip():
            lines.append(line.strip())

    params, models = {}, {}
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        try:
            if keyword == ".param":
                params.update(spice_assignments(line[len(words[0]):]))
            elif keyword == ".model" and len(words) >= 3:
                body = line.split(None, 3)[3] if len(words) > 3 else ""
                models[words[1].lower()] = (words[2].lower(), spice_assignments(body))
            elif keyword == ".include" and len(words) == 2:
                inner_params, inner_models = spice_statements(
                    path.parent / words[1].strip("\"'"), depth + 1)
                params.update(inner_params)
                models.update(inner_models)
        except WireError as error:
            if keyword == ".include":
                raise
            raise WireError(f"{path}: {error}") from None
    return params, models


def evaluate(expression, params, depth=0):
    """Value of a SPICE parameter expression (numbers, names, + - * / and brackets)."""
    if depth > 20:
        raise WireError(f"parameter expression '{expression}' nests too deep")
    text = expression.strip()
    if text[:1] == "{" and text[-1:] == "}":
        text = text[1:-1].strip()
    text = text.strip("\"'")
    text = NUMBER.sub(lambda match: repr(float(match[1]) * SUFFIX[(match[2] or "").lower()]), text)
    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError:
        raise WireError(f"parameter expression '{expression}' cannot be read") from None

    def value(node):
        if (isinstance(node, ast.Constant) and isinstance(node.value, (int, float))
                and not isinstance(node.value, bool)):
            return float(node.value)
        if isinstance(node, ast.Name):
            name = node.id.lower()
            if name not in params:
                raise WireError(f"parameter {name} of '{expression}' is not defined")
            return evaluate(params[name], params, depth + 1)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            inner = value(node.operand)
            return -inner if isinstance(node.op, ast.USub) else inner
        if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub, ast.Mult, ast.Div)):
            left, right = value(node.left), value(node.right)
            if isinstance(node.op, ast.Add):
                return left + right
            if isinstance(node.op, ast.Sub):
                return left - right
            if isinstance(node.op, ast.Mult):
                return left * right
            if right == 0:
                raise WireError(f"parameter expression '{expression}' divides by zero")
            return left / right
        raise WireError(f"parameter expression '{expression}' holds more than arithmetic")

    return value(tree.body)


@dataclass(frozen=True)
class Resistor:
    model:   str
    rsh:     float               # ohm per square
    dw_m:    float               # narrowing of each edge
    tc1:     float
    tc2:     float
    tnom:    float

    def ohm_per_um(self, width_um, temp):
        effective = width_um * 1e-6 - 2.0 * self.dw_m
        if effective <= 0:
            raise WireError(f"{self.model}: a {width_um} um wire narrows to {effective * 1e6:.4f} um")
        delta = temp - self.tnom
        return self.rsh * 1e-6 / effective * (1.0 + self.tc1 * delta + self.tc2 * delta * delta)


def metal_resistor(path, model, statements=None):
    """Sheet resistance, width bias and temperature coefficients of a kit resistor model.

    statements, where given, is what spice_statements read from path already.
    """
    params, models = statements or spice_statements(path)
    if model not in models:
        raise WireError(f"{path}: no .model {model} in it or its includes")
    kind, values = models[model]
    if kind != "r":
        raise WireError(f"{path}: .model {model} is of type {kind}, not r")
    found = {}
    for key, names in (("rsh", ("rsh",)), ("dw", ("dw",)), ("tc1", ("tc1r", "tc1")),
                       ("tc2", ("tc2r", "tc2")), ("tnom", ("tnom",))):
        name = next((name for name in names if name in values), None)
        if name is None:
            raise WireError(f"{path}: .model {model} has no {' or '.join(names)}")
        found[key] = evaluate(values[name], params)
    if found["rsh"] <= 0:
        raise WireError(f"{path}: .model {model} has a sheet resistance of {found['rsh']}")
    return Resistor(model, found["rsh"], found["dw"], found["tc1"], found["tc2"], found["tnom"])


# ----------------------------------------------------------------------
# Magic runs
# ----------------------------------------------------------------------

def parse_pair(netlist, lengths, spacing_um, sidehalo):
    """{length: (Cg of A, Cg of B, Cc)} in F from the ext2spice netlist of one run."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise WireError(f"Magic wrote no netlist {netlist}")
    totals = {}
    for line in netlist.read_text(errors="replace").splitlines():
        words = line.split("$", 1)[0].split()
        if not words or words[0][0] not in "Cc":
            continue
        if len(words) < 4:
            raise WireError(f"{netlist}: garbled capacitor '{line.strip()}'")
        value = spice_number(words[3])
        key = tuple(sorted(words[1:3]))
        totals[key] = totals.get(key, 0.0) + value
    if not totals:
        raise WireError(f"{netlist}: Magic wrote no capacitor")

    caps, known = {}, set()
    for length in lengths:
        a, b = f"A{length:g}", f"B{length:g}"
        ground = []
        for node in (a, b):
            keys = [tuple(sorted((node, substrate))) for substrate in SUBSTRATE]
            value = sum(totals.get(key, 0.0) for key in keys)
            known.update(keys)
            if value <= 0:
                raise WireError(f"{netlist}: no capacitor from {node} to the substrate")
            ground.append(value)
        pair = tuple(sorted((a, b)))
        known.add(pair)
        coupling = totals.get(pair, 0.0)
        if coupling <= 0 and spacing_um <= sidehalo:
            raise WireError(f"{netlist}: no coupling capacitor between {a} and {b} at "
                            f"{spacing_um:g} um, inside Magic's sidehalo of {sidehalo:g} um")
        if abs(ground[0] - ground[1]) > SYMMETRY * max(ground):
            raise WireError(f"{netlist}: the pair of {length:g} um is not symmetric "
                            f"({ground[0]:.6g} F and {ground[1]:.6g} F to the substrate)")
        caps[length] = (ground[0], ground[1], coupling)
    stray = sorted(set(totals) - known)
    if stray:
        raise WireError(f"{netlist}: unexpected capacitor between {' and '.join(stray[0])}")
    return caps


def ext_style(ext):
    ext = Path(ext)
    if not ext.is_file():
        raise WireError(f"Magic wrote no extraction file {ext}")
    for line in ext.read_text(errors="replace").splitlines():
        if line.startswith("style "):
            return line.split(None, 1)[1].strip()
    raise WireError(f"{ext} names no extraction style")


def run_pair(kit, layer, width_um, spacing_um, variant, folder, gap_um, sidehalo,
             lengths=LENGTHS_UM):
    """Draw and extract the pairs of one spacing; return ({length: caps}, seconds)."""
    paint, _, _ = layer_names(layer)
    style = f"ngspice({variant})"
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("pair.spice", "pair.ext", "magic.log"):
        (folder / name).unlink(missing_ok=True)

    environment = dict(os.environ, PDK_ROOT=str(kit.pdk.parent), LAYER=paint,
                       WIDTH=f"{width_um:g}", SPACING=f"{spacing_um:g}", GAP=f"{gap_um:g}",
                       LENGTHS=" ".join(f"{length:g}" for length in lengths), STYLE=style)
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc), str(SCRIPT)]
    log = folder / "magic.log"
    start = time.monotonic()
    try:
        with open(log, "w") as output:
            result = subprocess.run(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                    stdout=output, stderr=subprocess.STDOUT, timeout=TIMEOUT)
    except FileNotFoundError:
        raise WireError("magic not found on PATH") from None
    except subprocess.TimeoutExpired:
        raise WireError(f"magic took over {TIMEOUT} s (log {log})") from None
    seconds = time.monotonic() - start
    if result.returncode != 0:
        messages = [line for line in log.read_text(errors="replace").splitlines()
                    if line.startswith("wire_pair:")]
        raise WireError(f"magic failed on {layer} at {spacing_um} um: "
                        f"{'; '.join(messages) or f'exit status {result.returncode}'} (log {log})")

    # Magic falls back to its default style when a variant is unknown.
    used = ext_style(folder / "pair.ext")
    if used != style:
        raise WireError(f"magic extracted with style {used}, not {style} (log {log})")
    return parse_pair(folder / "pair.spice", lengths, spacing_um, sidehalo), seconds


# ----------------------------------------------------------------------
# Per-um values
# ----------------------------------------------------------------------

def per_um(caps, limit_pct=MOVE_LIMIT_PCT):
    """(Cg, Cc per um, and their moves in % from the two short lengths to the two long ones)."""
    if len(caps) != 3:
        raise WireError(f"per-um values need three lengths, not {len(caps)}")
    short, middle, long = sorted(caps)
    values, moves = [], []
    for index, name in ((0, "Cg"), (2, "Cc")):
        first = (caps[middle][index] - caps[short][index]) / (middle - short)
        second = (caps[long][index] - caps[middle][index]) / (long - middle)
        if first < 0 or (index == 0 and first == 0):
            raise WireError(f"{name} per um from {short:g} and {middle:g} um is {first:.4g} F/um")
        if first == second:
            move = 0.0
        else:
            move = 100.0 * abs(second - first) / first if first > 0 else math.inf
        if move > limit_pct:
            raise WireError(f"{name} per um moved by {move:.2f}% from {short:g}-{middle:g} um to "
                            f"{middle:g}-{long:g} um, over {limit_pct:g}%")
        values.append(first)
        moves.append(move)
    return values[0], values[1], moves[0], moves[1]


def inductance(cg, cc, epsr):
    """Loop self and mutual inductance per um, mu0 eps0 epsr times the inverse C matrix."""
    if not (cg > 0 and cc >= 0 and epsr > 0):
        raise WireError(f"inductance needs Cg > 0, Cc >= 0 and epsr > 0 (got {cg}, {cc}, {epsr})")
    matrix = np.array([[cg + cc, -cc], [-cc, cg + cc]])
    inverse = np.linalg.inv(matrix)
    scale = epsr / SPEED_OF_LIGHT ** 2 * 1e-12        # per-um units
    return scale * inverse[0, 0], scale * inverse[0, 1]


def check_trends(entries):
    """Cc must fall and Cg rise as the spacing grows; entries are (spacing, Cg, Cc)."""
    ordered = sorted(entries)
    for (near, cg_near, cc_near), (far, cg_far, cc_far) in zip(ordered, ordered[1:]):
        if far == near:
            raise WireError(f"spacing {near:g} um appears twice")
        if not cc_far < cc_near:
            raise WireError(f"Cc does not fall from {near:g} to {far:g} um "
                            f"({cc_near:.4g} to {cc_far:.4g} F/um)")
        if not cg_far > cg_near:
            raise WireError(f"Cg does not rise from {near:g} to {far:g} um "
                            f"({cg_near:.4g} to {cg_far:.4g} F/um)")


def lef_difference_pct(model_ohm, lef_ohm):
    if model_ohm <= 0 or lef_ohm <= 0:
        raise WireError(f"resistances {model_ohm} and {lef_ohm} ohm/um must be positive")
    return 100.0 * (lef_ohm - model_ohm) / model_ohm


# ----------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------

@dataclass
class Spacing:
    multiple:     float
    requested_um: float
    spacing_um:   float
    cg:           float          # F/um
    cc:           float          # F/um
    l:            float          # H/um
    m:            float          # H/um
    cg_move_pct:  float
    cc_move_pct:  float


@dataclass
class LevelTable:
    name:           str
    length_um:      float
    layer:          str
    width_um:       float
    min_spacing_um: float
    grid_um:        float
    height_um:      float
    epsr:           float
    r:              float        # ohm/um from the kit's resistor model
    r_lef:          float        # ohm/um from the LEF's RPERSQ over the width
    spacings:       list = field(default_factory=list)

    def at(self, spacing_um):
        for entry in self.spacings:
            if abs(entry.spacing_um - spacing_um) < 1e-6:
                return entry
        have = ", ".join(f"{entry.spacing_um:g}" for entry in self.spacings)
        raise WireError(f"{self.layer}: no spacing {spacing_um:g} um in the wire table (has {have})")

    def at_multiple(self, multiple):
        for entry in self.spacings:
            if abs(entry.multiple - multiple) < 1e-6:
                return entry
        raise WireError(f"{self.layer}: no spacing of {multiple:g} times the minimum in the table")


@dataclass
class WireTable:
    corner:  str
    kit:     str
    temp:    float
    res:     str
    cap:     str
    style:   str
    levels:  list = field(default_factory=list)

    def level(self, name):
        for level in self.levels:
            if name in (level.name, level.layer):
                return level
        raise WireError(f"corner {self.corner}: no level or layer '{name}' in the wire table")


def plan_level(level, grid, lef, requested=None):
    """Minimum spacing and [(multiple, requested, snapped)] of one level."""
    minimum = lef.min_spacing(lef.width_um, max(level.length_um, max(LENGTHS_UM)))
    if not on_grid(minimum, grid):
        raise WireError(f"{level.layer}: minimum spacing {minimum} um is off the {grid} um grid")
    if requested is None:
        requested = [multiple * minimum for multiple in level.multiples]
    planned = []
    for wanted in requested:
        if not (wanted > 0 and math.isfinite(wanted)):
            raise WireError(f"{level.layer}: spacing {wanted} um is not a positive number")
        snapped = snap(wanted, grid)
        if wanted < minimum - 1e-9:
            raise WireError(f"{level.layer}: spacing {wanted:g} um is under the minimum "
                            f"{minimum:g} um")
        if any(abs(snapped - other) < 1e-9 for _, _, other in planned):
            raise WireError(f"{level.layer}: two requested spacings snap to {snapped:g} um")
        planned.append((round(wanted / minimum, 4), wanted, snapped))
    return minimum, planned


def build_table(corner, kit=None, runs=RUNS_DIR, workers=1, levels=LEVELS, spacings=None):
    """Wire table of one corner, the count of Magic runs and their seconds.

    spacings, where given, maps a level's name to the spacings in um to use
    in place of its multiples of the minimum.
    """
    if corner not in CORNERS:
        raise WireError(f"unknown corner '{corner}' (known: {', '.join(CORNERS)})")
    kit = kit or Kit()
    condition = CORNERS[corner]
    variant = magic_variant(condition["res"], condition["cap"])
    tech = read_magic_tech(kit.magic_tech, variant)
    rc_models = kit.rc_models(condition["res"], condition["cap"])
    statements = spice_statements(rc_models)
    gap = 2.0 * max(tech.sidehalo, tech.fringeshieldhalo) + 1.0

    table = WireTable(corner, kit.name, condition["temp"], condition["res"], condition["cap"],
                      f"ngspice({variant})")
    unknown = sorted(set(spacings or {}) - {level.name for level in levels})
    if unknown:
        raise WireError(f"spacings given for {', '.join(unknown)}, which is not a level "
                        f"({', '.join(level.name for level in levels)})")
    jobs = []
    for level in levels:
        _, alias, model = layer_names(level.layer)
        grid, lef = read_lef(kit.techlef, level.layer)
        minimum, planned = plan_level(level, grid, lef, (spacings or {}).get(level.name))
        resistor = metal_resistor(rc_models, model, statements)
        epsr = tech.epsr(alias)
        entry = LevelTable(level.name, level.length_um, level.layer, lef.width_um, minimum, grid,
                           tech.heights[alias][0], epsr,
                           resistor.ohm_per_um(lef.width_um, condition["temp"]),
                           lef.rpersq / lef.width_um)
        table.levels.append(entry)
        for multiple, wanted, snapped in planned:
            folder = Path(runs) / corner / f"{level.layer}_s{snapped:g}"
            jobs.append((entry, multiple, wanted, snapped, folder))

    def run(job):
        entry, _, _, snapped, folder = job
        return run_pair(kit, entry.layer, entry.width_um, snapped, variant, folder, gap,
                        tech.sidehalo)

    with ThreadPoolExecutor(max_workers=max(1, min(workers, len(jobs)))) as pool:
        results = list(pool.map(run, jobs))

    seconds = 0.0
    for (entry, multiple, wanted, snapped, _), (caps, spent) in zip(jobs, results):
        seconds += spent
        cg, cc, cg_move, cc_move = per_um(caps)
        l, m = inductance(cg, cc, entry.epsr)
        entry.spacings.append(Spacing(multiple, wanted, snapped, cg, cc, l, m, cg_move, cc_move))
    for entry in table.levels:
        entry.spacings.sort(key=lambda item: item.spacing_um)
        check_trends([(item.spacing_um, item.cg, item.cc) for item in entry.spacings])
    return table, len(jobs), seconds


# ----------------------------------------------------------------------
# Table file
# ----------------------------------------------------------------------

LEVEL_KEYS = (("length_um", "length_um", 1.0), ("layer", "layer", None),
              ("width_um", "width_um", 1.0), ("min_spacing_um", "min_spacing_um", 1.0),
              ("grid_um", "grid_um", 1.0), ("height_um", "height_um", 1.0), ("epsr", "epsr", 1.0),
              ("r_ohm_per_um", "r", 1.0), ("r_lef_ohm_per_um", "r_lef", 1.0))
SPACING_KEYS = (("multiple", "multiple", 1.0), ("requested_um", "requested_um", 1.0),
                ("spacing_um", "spacing_um", 1.0), ("cg_af_per_um", "cg", 1e-18),
                ("cc_af_per_um", "cc", 1e-18), ("l_ph_per_um", "l", 1e-12),
                ("m_ph_per_um", "m", 1e-12), ("cg_move_pct", "cg_move_pct", 1.0),
                ("cc_move_pct", "cc_move_pct", 1.0))


def toml_value(value):
    if isinstance(value, str):
        return json.dumps(value)
    return repr(float(f"{value:.9g}"))


def write_table(table, path):
    lines = [f"# {Path(path).name}  generated by coxtalk wires, corner {table.corner}",
             f"corner = {toml_value(table.corner)}", f"kit = {toml_value(table.kit)}",
             f"temperature_c = {toml_value(table.temp)}", f"res = {toml_value(table.res)}",
             f"cap = {toml_value(table.cap)}", f"magic_style = {toml_value(table.style)}",
             f"lengths_um = [{', '.join(toml_value(length) for length in LENGTHS_UM)}]"]
    for level in table.levels:
        lines += ["", "[[level]]", f"name = {toml_value(level.name)}"]
        lines += [f"{key} = {toml_value(getattr(level, attribute))}"
                  for key, attribute, _ in LEVEL_KEYS]
        for entry in level.spacings:
            lines += ["", "[[level.spacing]]"]
            lines += [f"{key} = {toml_value(getattr(entry, attribute) / scale)}"
                      for key, attribute, scale in SPACING_KEYS]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def read_table(path):
    import tomllib
    path = Path(path)
    if not path.is_file():
        raise WireError(f"wire table {path} not found (run coxtalk wires)")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise WireError(f"{path}: {error}") from None

    def get(group, key, where, kind=float):
        if key not in group:
            raise WireError(f"{path}: {where} has no {key}")
        value = group[key]
        if kind is float and (isinstance(value, bool) or not isinstance(value, (int, float))
                              or not math.isfinite(value)):
            raise WireError(f"{path}: {where} {key} is not a number")
        if kind is str and not isinstance(value, str):
            raise WireError(f"{path}: {where} {key} is not a string")
        return value

    def groups(parent, key, where):
        found = parent.get(key)
        if not isinstance(found, list) or not found or not all(isinstance(item, dict)
                                                               for item in found):
            raise WireError(f"{path}: {where} has no [[{key}]] tables")
        return found

    table = WireTable(get(data, "corner", "table", str), get(data, "kit", "table", str),
                      get(data, "temperature_c", "table"), get(data, "res", "table", str),
                      get(data, "cap", "table", str), get(data, "magic_style", "table", str))
    for group in groups(data, "level", "table"):
        name = get(group, "name", "level", str)
        values = {attribute: get(group, key, f"level {name}", str if scale is None else float)
                  for key, attribute, scale in LEVEL_KEYS}
        level = LevelTable(name=name, **values)
        positive = ("length_um", "width_um", "min_spacing_um", "grid_um", "height_um", "epsr",
                    "r", "r_lef")
        low = [key for key, attribute, _ in LEVEL_KEYS
               if attribute in positive and getattr(level, attribute) <= 0]
        if low:
            raise WireError(f"{path}: level {name} has {', '.join(low)} not positive")
        for row in groups(group, "spacing", f"level {name}"):
            entry = Spacing(**{attribute: get(row, key, f"level {name} spacing") * scale
                               for key, attribute, scale in SPACING_KEYS})
            if not (entry.spacing_um > 0 and entry.cg > 0 and entry.cc >= 0 and entry.l > 0
                    and 0 <= entry.m < entry.l):
                raise WireError(f"{path}: level {name} spacing {entry.spacing_um:g} um needs "
                                f"Cg > 0, Cc >= 0 and 0 <= M < L")
            level.spacings.append(entry)
        table.levels.append(level)
    return table


# ----------------------------------------------------------------------
# Checks and report
# ----------------------------------------------------------------------

def lef_misses(table, limit_pct=LEF_LIMIT_PCT):
    """[(layer, difference in %)] where the LEF's resistance misses the model's.

    The LEF read is the nominal one, so only a typical corner is compared.
    """
    if (table.res, table.cap) != ("typical", "typical"):
        return []
    misses = []
    for level in table.levels:
        difference = lef_difference_pct(level.r, level.r_lef)
        if abs(difference) > limit_pct:
            misses.append((level.layer, difference))
    return misses


def magic_version():
    try:
        result = subprocess.run(["magic", "--version"], capture_output=True, text=True,
                                stdin=subprocess.DEVNULL, timeout=60)
    except (FileNotFoundError, subprocess.TimeoutExpired):
        raise WireError("magic --version did not answer") from None
    version = result.stdout.strip().splitlines()
    if result.returncode != 0 or not version:
        raise WireError("magic --version did not answer")
    return version[0]


def markdown(table, run):
    """Datasheet page of a typical-corner table; run holds command, date, version, counts."""
    if (table.res, table.cap) != ("typical", "typical"):
        raise WireError(f"the datasheet page compares the nominal LEF, so it is written at a "
                        f"typical RC corner, not {table.corner}")
    rows = table.levels
    lines = [
        "# Wire parameters of the coupled pair",
        "",
        f"This page is generated by `{run['command']}`, which rewrites it whole. It gives the "
        f"per-um parameters of two equal wires of minimum width at {table.corner}, from the run "
        "of section 2.",
        "",
        "## 1. Method",
        "",
        "Resistance per um is the sheet resistance of the kit's generic metal resistor model over "
        "the width less its width bias, at the corner's temperature through tc1r and tc2r about "
        "the model's tnom. Ground and coupling capacitance per um come from Magic, which draws "
        "each pair at 100, 200 and 400 um and extracts it with the kit's technology file. The "
        "difference of the first two lengths gives the per-um values without end effects, and "
        "the third shows how far they move. The loop inductance matrix is mu0 eps0 epsr times "
        "the inverse of the capacitance matrix, with epsr from the layer's area capacitance and "
        "height in the Magic technology file, so both modes travel at the speed of light in "
        "that dielectric. Spacings are snapped to the manufacturing grid.",
        "",
        "## 2. Run",
        "",
        "The run that made the figures is given in the table below.",
        "",
        "| item | value |",
        "|---|---|",
        f"| command | `{run['command']}` |",
        f"| date | {run['date']} |",
        f"| Magic | {run['magic']}, extraction style {table.style} |",
        f"| Magic runs | {run['runs']} runs, {run['seconds']:.1f} s inside Magic on "
        f"{run['workers']} workers |",
        f"| resistor models | libs.tech/ngspice/r+c/res_{table.res}__cap_{table.cap}.spice, "
        f"{table.temp:g} C |",
        "",
        "## 3. Levels",
        "",
        "The wires of each level are drawn at the LEF's minimum width on the layer given. The "
        "last two columns compare the model's resistance with the LEF's RPERSQ over the drawn "
        "width.",
        "",
        "| level | length (um) | layer | width (um) | minimum spacing (um) | height (um) | epsr "
        "| R (ohm/um) | R from LEF (ohm/um) | LEF against model |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for level in rows:
        lines.append(f"| {level.name} | {level.length_um:g} | {level.layer} | {level.width_um:g} "
                     f"| {level.min_spacing_um:g} | {level.height_um:g} | {level.epsr:.3f} "
                     f"| {level.r:.4g} | {level.r_lef:.4g} "
                     f"| {lef_difference_pct(level.r, level.r_lef):+.1f}% |")
    lines += [
        "",
        "## 4. Parameters",
        "",
        "The per-um parameters at 1, 2 and 4 times the minimum spacing are given in the table "
        "below.",
        "",
        "| level | spacing (x min) | spacing (um) | R (ohm/um) | Cg (aF/um) | Cc (aF/um) "
        "| L (pH/um) | M (pH/um) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for level in rows:
        for multiple in REPORTED:
            entry = level.at_multiple(multiple)
            lines.append(f"| {level.name} | {multiple:g} | {entry.spacing_um:g} | {level.r:.4g} "
                         f"| {entry.cg * 1e18:.2f} | {entry.cc * 1e18:.2f} "
                         f"| {entry.l * 1e12:.4f} | {entry.m * 1e12:.4f} |")
    moves = max(max(entry.cg_move_pct, entry.cc_move_pct) for level in rows
                for entry in level.spacings)
    lines += [
        "",
        "## 5. Checks",
        "",
        f"From the 100 to 200 um pair to the 200 to 400 um pair, no per-um capacitance of any "
        f"spacing moved by more than {moves:.4f}%, against a limit of {MOVE_LIMIT_PCT:g}%. "
        f"Every level's Cc falls and Cg rises as the spacing grows.",
        "",
    ]
    misses = lef_misses(table)
    if misses:
        named = ", ".join(f"{layer} ({difference:+.1f}%)" for layer, difference in misses)
        lines.append(f"The LEF's resistance misses the model's by more than {LEF_LIMIT_PCT:g}% on "
                     f"{named}. The model's width bias narrows the drawn wire, which the LEF's "
                     f"RPERSQ over the drawn width leaves out. The model's value is the one "
                     f"used, and the miss stands on the pending list.")
    else:
        lines.append(f"The LEF's resistance agrees with the model's within {LEF_LIMIT_PCT:g}% on "
                     f"every level.")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None):
    import argparse
    import sys
    from datetime import datetime, timezone

    from .runs import usable_cores
    from .kit import KitError

    parser = argparse.ArgumentParser(prog="python -m coxtalk.wires",
                                     description="Per-um parameters of the coupled wire pair.")
    parser.add_argument("corners", nargs="+", metavar="CORNER")
    parser.add_argument("--out", type=Path, default=OUT_DIR)
    parser.add_argument("--runs", type=Path, default=RUNS_DIR)
    parser.add_argument("--workers", type=int, default=usable_cores())
    parser.add_argument("--kit", default="sky130hd")
    parser.add_argument("--doc", type=Path, default=None, help="write the datasheet page")
    parser.add_argument("--budget", type=Path, default=None)
    arguments = parser.parse_args(argv)
    if arguments.workers < 1:
        parser.error(f"--workers must be at least 1, not {arguments.workers}")
    if arguments.doc and len(arguments.corners) != 1:
        parser.error("--doc takes exactly one corner")
    if arguments.doc and CORNERS.get(arguments.corners[0], {}).get("res") != "typical":
        parser.error("--doc takes a corner of typical wire RC, such as tt_025C_1v80")

    runs = seconds = 0
    try:
        kit = Kit(arguments.kit)
        for corner in arguments.corners:
            start = time.monotonic()
            table, count, spent = build_table(corner, kit, arguments.runs, arguments.workers)
            runs, seconds = runs + count, seconds + spent
            path = arguments.out / f"{corner}.toml"
            write_table(table, path)
            print(f"{corner}: {count} Magic runs, {spent:.1f} s inside Magic, "
                  f"{time.monotonic() - start:.1f} s wall, {path}")
            for layer, difference in lef_misses(table):
                print(f"{corner}: {layer} resistance from the LEF is {difference:+.1f}% off the "
                      f"model's, over {LEF_LIMIT_PCT:g}%")
            if arguments.doc:
                command = " ".join(["python -m coxtalk.wires", corner, "--doc", str(arguments.doc)])
                run = {"command": command, "runs": count, "seconds": spent,
                       "workers": arguments.workers, "magic": magic_version(),
                       "date": datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")}
                arguments.doc.parent.mkdir(parents=True, exist_ok=True)
                arguments.doc.write_text(markdown(table, run))
                print(f"{corner}: wrote {arguments.doc}")
    except (KitError, WireError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if arguments.budget:
        from .budget import record
        record("wires", runs, seconds, "split", arguments.budget)
    return 0


if __name__ == "__main__":
    import sys
    sys.exit(main())
