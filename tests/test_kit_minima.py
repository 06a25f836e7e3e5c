# =============================================================================
# test_kit_minima.py  kit device sizes against the PDK minima
# =============================================================================

import ast
import json
import math
import operator
import os
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
NETLISTS = [path for pattern in ("spice/*.spice", "benches/*.sp", "benches/*.inc", "model/*.sp")
            for path in sorted(ROOT.glob(pattern))]

# SPICE subcircuit name and the PCell it is drawn with
PCELLS = {
    "rppd":         "rppd",
    "rhigh":        "rhigh",
    "rsil":         "rsil",
    "cap_cmim":     "cmim",
    "cap_rfcmim":   "rfcmim",
    "npn13g2":      "npn13G2",
    "sg13_lv_nmos": "nmos",
    "sg13_lv_pmos": "pmos",
    "sg13_hv_nmos": "nmosHV",
    "sg13_hv_pmos": "pmosHV",
}
COUNTS = ("ng", "nx")

# -----------------------------------------------------------------------------
# Expressions
# -----------------------------------------------------------------------------
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*")
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv, ast.Pow: operator.pow,
             ast.USub: operator.neg, ast.UAdd: operator.pos}
FUNCTIONS = {"sqrt": math.sqrt, "pow": pow, "min": min, "max": max, "abs": abs}


def walk(node, scope):
    if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
        return node.value
    if isinstance(node, ast.Name):
        value = scope.get(node.id, f"{node.id} is not defined")
        if isinstance(value, str):
            raise ValueError(value)
        return value
    if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
        return OPERATORS[type(node.op)](walk(node.operand, scope))
    if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
        return OPERATORS[type(node.op)](walk(node.left, scope), walk(node.right, scope))
    if isinstance(node, ast.Call) and getattr(node.func, "id", None) in FUNCTIONS and not node.keywords:
        return FUNCTIONS[node.func.id](*(walk(argument, scope) for argument in node.args))
    raise ValueError(f"{ast.unparse(node)} is not simple arithmetic")


def resolve(raw, scope):
    """Value of a SPICE number or {expression}, or the reason it has none."""
    text = raw.strip().lower()
    if text[:1] + text[-1:] in ("{}", "''"):
        text = text[1:-1]
    text = NUMBER.sub(lambda m: repr(float(m[1]) * SUFFIX.get(m[2], 1)), text.replace("^", "**"))
    try:
        return float(walk(ast.parse(text, mode="eval").body, scope))
    except (SyntaxError, ValueError, TypeError, ArithmeticError) as error:
        return f"{raw}: {error}"


# -----------------------------------------------------------------------------
# Netlist reading
# -----------------------------------------------------------------------------
ASSIGN = re.compile(r"([\w.]+)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s{}']+)")


def logical_lines(path):
    """Lines with continuations joined and comments cut, each with its first line number."""
    lines, control = [], False
    for count, text in enumerate(path.read_text().splitlines(), 1):
        text = text.strip()
        control = control or text.lower().startswith(".control")
        # $ starts a variable, not a comment, inside a control block
        if not control:
            text = re.split(r"(?:^|\s)[$;]", text)[0].strip()
        if text.startswith("+") and lines:
            lines[-1][1] += " " + text[1:]
        elif text and not text.startswith("*"):
            lines.append([count, text, control])
        control = control and not text.lower().startswith(".endc")
    return lines


def parse(path):
    """Top-level statements, subcircuits and control-loop .param values of one file."""
    deck = {"top": [], "subckts": {}, "sweeps": {}}
    body, loops = deck["top"], {}
    for count, text, control in logical_lines(path):
        words = text.split()
        head = words[0].lower()
        assigns = [(name.lower(), value) for name, value in ASSIGN.findall(text)]
        if control:
            if head == "foreach":
                loops[words[1]] = words[2:]
            elif head == "alterparam":
                for name, value in assigns:
                    values = loops.get(value[1:], []) if value.startswith("$") else [value]
                    deck["sweeps"].setdefault(name, []).extend(values)
        elif head == ".subckt":
            body = []
            deck["subckts"][words[1].lower()] = (assigns, body)
        elif head == ".ends":
            body = deck["top"]
        elif head == ".param":
            body.append(("param", count, assigns))
        elif head == ".include":
            body.append(("include", count, words[1].strip("'\"")))
        elif head.startswith("x"):
            model = ASSIGN.sub("", text).split()[-1].lower()
            body.append(("instance", count, (words[0], model, assigns)))
    return deck


# -----------------------------------------------------------------------------
# Kit minima
# -----------------------------------------------------------------------------
def load_kit():
    """Allowed range of each checked size, from the PCell declarations and tech file."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        pytest.fail("PDK_ROOT is not set")
    python = Path(pdk) / "ihp-sg13g2/libs.tech/klayout/python"
    tech = python / "sg13g2_pycell_lib/sg13g2_tech.json"
    if not tech.is_file():
        pytest.fail(f"{tech} is missing")
    sys.path[:0] = [str(python), str(python / "pycell4klayout-api/source/python")]
    # importing the PCell library registers SG13_dev with klayout
    import pya
    import sg13g2_pycell_lib  # noqa: F401

    layout = pya.Library.library_by_name("SG13_dev").layout()
    techparams = json.loads(tech.read_text())["techParams"]
    limits = {}
    for device, cell in PCELLS.items():
        declared = {parameter.name: parameter for parameter in layout.pcell_declaration(cell).get_parameters()}
        if "Nx" in declared:
            limits[device] = {"nx": (declared["Nx"].min_value, declared["Nx"].max_value)}
            continue
        limits[device] = {"w": (resolve(declared["Wmin"].default, {}), None),
                          "l": (resolve(declared["Lmin"].default, {}), None)}
        # The MOS PCells hold each finger (w/ng) to Wmin and declare no gate minimum, so one gate is the least.
        if "ng" in declared:
            limits[device]["w/ng"] = limits[device].pop("w")
            limits[device]["ng"] = (1, resolve(techparams[f"{cell}_maxNG"], {}))
    return limits


@pytest.fixture(scope="module")
def kit():
    return load_kit()


# -----------------------------------------------------------------------------
# Checker
# -----------------------------------------------------------------------------
def shown(quantity, value):
    return f"{value:g}" if quantity in COUNTS else f"{value * 1e6:g}u"


def check_instance(limits, where, name, model, sizes, note):
    """Problems of one kit instance as (location, quantity, value, text)."""
    unresolved = [f"{key}={value}" for key, value in sizes.items() if isinstance(value, str)]
    if unresolved:
        yield where, "", "", f"{name} {model} cannot be resolved: {'; '.join(unresolved)}"
        return
    if "w" in sizes:
        sizes["w/ng"] = sizes["w"] / max(sizes.get("ng", 1), 1)
    for quantity, (low, high) in limits[model].items():
        value = sizes.get(quantity)
        if value is None:
            continue
        if value < low * (1 - 1e-9):
            problem = f"below minimum {shown(quantity, low)}"
        elif high is not None and value > high * (1 + 1e-9):
            problem = f"above maximum {shown(quantity, high)}"
        elif quantity in COUNTS and value != round(value):
            problem = "not a whole number"
        else:
            continue
        yield where, quantity, value, f"{name} {model} {quantity}={shown(quantity, value)} {problem}{note}"


def elaborate(limits, subckts, path, body, scope, top, note):
    scope = dict(scope)
    for kind, count, data in body:
        if kind == "param":
            for name, raw in data:
                scope[name] = resolve(raw, scope)
    for kind, count, data in body:
        if kind != "instance":
            continue
        name, model, assigns = data
        if model in limits:
            sizes = {key: resolve(raw, scope) for key, raw in assigns}
            yield from check_instance(limits, (path, count), name, model, sizes, note)
        elif model in subckts:
            child_path, defaults, child = subckts[model]
            inner = dict(top)
            for key, raw in defaults:
                inner[key] = resolve(raw, inner)
            for key, raw in assigns:
                inner[key] = resolve(raw, scope)
            yield from elaborate(limits, subckts, child_path, child, inner, top, note)


def top_scope(decks, path, override, scope=None):
    """Top-level .param values of a file and of the files it includes, in order."""
    scope = {} if scope is None else scope
    for kind, count, data in decks[path]["top"]:
        if kind == "param":
            for name, raw in data:
                scope[name] = resolve(override.get(name, raw), scope)
        elif kind == "include":
            for included in (path.parent / data, ROOT / data):
                if included.resolve() in decks:
                    top_scope(decks, included.resolve(), {}, scope)
                    break
    return scope


def violations(limits, paths):
    """Every kit instance size outside the kit's range, as (file, line, text)."""
    decks, queue = {}, [Path(path).resolve() for path in paths]
    while queue:
        path = queue.pop()
        if path in decks:
            continue
        decks[path] = parse(path)
        for kind, count, data in decks[path]["top"]:
            if kind == "include":
                queue += [candidate.resolve() for candidate in (path.parent / data, ROOT / data)
                          if candidate.is_file()]
    subckts = {name: (path, defaults, body) for path, deck in decks.items()
               for name, (defaults, body) in deck["subckts"].items()}

    # Each file is checked at its own .param values, then once for every value a
    # foreach loop gives a top-level .param through alterparam. Loop values set
    # on subcircuit parameters by alterparam are not read.
    found = {}
    for path in (Path(path).resolve() for path in paths):
        passes = [({}, "")] + [({name: value}, f" with {name}={value} in {path.name}")
                               for name, values in decks[path]["sweeps"].items() for value in values]
        for override, note in passes:
            top = top_scope(decks, path, override)
            instances = [statement for statement in decks[path]["top"] if statement[0] == "instance"]
            problems = list(elaborate(limits, subckts, path, instances, top, top, note))
            for defaults, body in decks[path]["subckts"].values():
                inner = dict(top)
                for key, raw in defaults:
                    inner[key] = resolve(raw, inner)
                problems += elaborate(limits, subckts, path, body, inner, top, note)
            for where, quantity, value, text in problems:
                found.setdefault((where, quantity, value), text)
    return sorted((os.path.relpath(where[0], ROOT), where[1], text) for (where, _, _), text in found.items())


def marked(path):
    return {count for count, text in enumerate(path.read_text().splitlines(), 1) if "$ refused" in text}


# -----------------------------------------------------------------------------
# Tests
# -----------------------------------------------------------------------------
def test_kit_missing_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(pytest.fail.Exception):
        load_kit()


def test_every_device_has_minima(kit):
    assert set(kit) == set(PCELLS)
    for device, limits in kit.items():
        assert limits and all(low > 0 for low, high in limits.values()), device


def test_legal_case_passes(kit):
    assert violations(kit, [CASES / "kit_legal.sp"]) == []


def test_below_minimum_case_refused(kit):
    path = CASES / "kit_below_minimum.sp"
    found = violations(kit, [path])
    assert {count for _, count, _ in found} == marked(path), "\n".join(map(str, found))


def test_project_netlists(kit):
    assert NETLISTS
    found = violations(kit, NETLISTS)
    assert not found, "\n" + "\n".join(f"{path}:{count}  {text}" for path, count, text in found)
