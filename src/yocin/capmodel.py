"""Capacitance model."""

from __future__ import annotations

import json
import math
from pathlib import Path

import numpy as np

from yocin import YocinError

# 3: the outputs block 1 loads and holds, the outputs that switch in the table's state, and each output's own
# largest-C sensitising state; no "output"
SCHEMA = "yocin-cap-3"

# Keys of each level of a cap.json: every one is required and no other is allowed, but for "outputs", which a
# cell with a three-state output has and no other.
TOP_KEYS = ("schema", "generator", "cell", "corner", "process", "vdd", "temp", "units", "thresholds", "nominal",
            "block_1", "pins")
OUTPUT_KEYS = ("class", "edges")
OUTPUT_EDGE_KEYS = ("slew_ps", "states")
OUTPUT_STATE_KEYS = ("state", "c_nominal", "c")
MILLER_NA = "n/a: output does not follow the pin"     # a quiet or clock pin's Miller table
UNIT_KEYS = ("capacitance", "time")
THRESHOLD_KEYS = ("slew_lower_rise", "slew_upper_rise", "slew_lower_fall", "slew_upper_fall")
NOMINAL_KEYS = ("slew_rise_ps", "slew_fall_ps", "load_ff", "cmax_ff")
BLOCK_1_KEYS = ("switching_run_loads", "held_run_holds")
PIN_KEYS = ("class", "edges")
EDGE_NAMES = ("rise", "fall")
EDGE_KEYS = ("slew_ps", "load_ff", "c_switching", "miller", "state", "outputs_before", "switching_outputs",
             "largest_by_output", "nominal_states")
NOMINAL_STATE_KEYS = ("state", "sensitising", "c_switching", "miller")
LARGEST_KEYS = ("state", "outputs_before", "c_switching")


def _bracket(axis: np.ndarray, x: float, name: str) -> tuple[int, float]:
    """Index i and weight w with x = axis[i] + w (axis[i+1] - axis[i]) in log space."""
    if len(axis) < 2 or np.any(np.diff(axis) <= 0) or np.any(axis <= 0):
        raise YocinError(f"{name} axis is not a rising list of positive values: {list(axis)}")
    if not (axis[0] <= x <= axis[-1]) or not math.isfinite(x):
        raise YocinError(f"{name} {x:g} is outside the table [{axis[0]:g}, {axis[-1]:g}]: no extrapolation")
    i = int(np.searchsorted(axis, x, side="right") - 1)
    i = min(i, len(axis) - 2)
    lx, l0, l1 = math.log(x), math.log(axis[i]), math.log(axis[i + 1])
    return i, (lx - l0) / (l1 - l0)


def interpolate(slews, loads, table, slew: float, load: float) -> float:
    """Bilinear interpolation in (ln slew, ln load); table[i][j] is at (slews[i], loads[j]). A point outside the
    grid is an error, never an extrapolation."""
    s = np.asarray(slews, dtype=float)
    c = np.asarray(loads, dtype=float)
    t = np.asarray(table, dtype=float)
    if t.shape != (len(s), len(c)):
        raise YocinError(f"table shape {t.shape} does not match axes ({len(s)}, {len(c)})")
    if not np.all(np.isfinite(t)):
        raise YocinError("table holds a NaN or an infinite value")
    i, u = _bracket(s, slew, "slew")
    j, v = _bracket(c, load, "load")
    return float((1 - u) * (1 - v) * t[i, j] + u * (1 - v) * t[i + 1, j]
                 + (1 - u) * v * t[i, j + 1] + u * v * t[i + 1, j + 1])


def interpolate_1d(axis, values, x: float) -> float:
    """Linear interpolation in ln(axis); values[i] is at axis[i]. A point outside the axis is an error, never an
    extrapolation."""
    a = np.asarray(axis, dtype=float)
    v = np.asarray(values, dtype=float)
    if v.shape != a.shape:
        raise YocinError(f"{v.size} values do not match an axis of {a.size}")
    if not np.all(np.isfinite(v)):
        raise YocinError("values hold a NaN or an infinite value")
    i, u = _bracket(a, x, "point")
    return float((1 - u) * v[i] + u * v[i + 1])


def _keys(obj, want: tuple, where: str) -> None:
    """Fail unless obj is an object with exactly the keys in want."""
    if not isinstance(obj, dict):
        raise YocinError(f"{where} is not an object")
    if missing := [k for k in want if k not in obj]:
        raise YocinError(f"{where} lacks {missing[0]}")
    if unknown := sorted(set(obj) - set(want)):
        raise YocinError(f"{where} has an unknown key {unknown[0]}")


def check_keys(data: dict) -> None:
    """Every level of a cap.json holds exactly its keys; the first key missing or unknown fails, naming where."""
    _keys({k: v for k, v in data.items() if k != "outputs"}, TOP_KEYS, "the model")
    for out, o in data.get("outputs", {}).items():
        _keys(o, OUTPUT_KEYS, f"output {out}")
        _keys(o["edges"], EDGE_NAMES, f"output {out} edges")
        for edge in EDGE_NAMES:
            e = o["edges"][edge]
            _keys(e, OUTPUT_EDGE_KEYS, f"output {out} {edge}")
            if not isinstance(e["states"], list) or not e["states"]:
                raise YocinError(f"output {out} {edge} states is not a non-empty list")
            for n, st in enumerate(e["states"]):
                _keys(st, OUTPUT_STATE_KEYS, f"output {out} {edge} state {n}")
    for name, want in (("units", UNIT_KEYS), ("thresholds", THRESHOLD_KEYS), ("nominal", NOMINAL_KEYS),
                       ("block_1", BLOCK_1_KEYS)):
        _keys(data[name], want, name)
    pins = data["pins"]
    if not isinstance(pins, dict) or not pins:
        raise YocinError("the model has no pins")
    for pin, p in pins.items():
        _keys(p, PIN_KEYS, f"pin {pin}")
        _keys(p["edges"], EDGE_NAMES, f"pin {pin} edges")
        for edge in EDGE_NAMES:
            where = f"{pin} {edge}"
            e = p["edges"][edge]
            _keys(e, EDGE_KEYS, where)
            if not isinstance(e["nominal_states"], list):
                raise YocinError(f"{where} nominal_states is not a list")
            for n, s in enumerate(e["nominal_states"]):
                _keys(s, NOMINAL_STATE_KEYS, f"{where} nominal state {n}")
            if not isinstance(e["largest_by_output"], dict):
                raise YocinError(f"{where} largest_by_output is not an object")
            for out, rec in e["largest_by_output"].items():
                _keys(rec, LARGEST_KEYS, f"{where} largest_by_output {out}")


def load(path: Path) -> dict:
    """Read a cap.json; a missing or garbled file, another schema, or a key missing or unknown at any level is an
    error naming the file."""
    path = Path(path)
    if not path.is_file():
        raise YocinError(f"capacitance model {path} is missing")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as e:
        raise YocinError(f"capacitance model {path} is not JSON: {e}") from e
    if not isinstance(data, dict):
        raise YocinError(f"capacitance model {path} is not a JSON object")
    if data.get("schema") != SCHEMA:
        raise YocinError(f"capacitance model {path}: schema is {data.get('schema')!r}, not {SCHEMA!r}")
    try:
        check_keys(data)
    except YocinError as e:
        raise YocinError(f"capacitance model {path}: {e}") from None
    return data


DIGITS = 7     # significant digits a value is written with: the session prints its charges to 6


def dumps(x, depth: int = 0) -> str:
    """JSON text with each list of numbers and each object of scalars or of such objects on one line (a table
    row, a nominal state a line), every float to DIGITS significant digits; one key a line above that."""
    def leaf(v) -> bool:
        # a scalar, or an object of scalars (a side state, the outputs before the edge)
        return not isinstance(v, (dict, list)) or (isinstance(v, dict) and all(
            not isinstance(w, (dict, list)) for w in v.values()))

    if isinstance(x, float):
        return json.dumps(float(f"{x:.{DIGITS}g}"))
    if isinstance(x, (list, dict)) and all(leaf(v) for v in (x.values() if isinstance(x, dict) else x)):
        if isinstance(x, dict):
            return "{" + ", ".join(f"{json.dumps(k)}: {dumps(v, depth)}" for k, v in x.items()) + "}"
        return "[" + ", ".join(dumps(v) for v in x) + "]"
    pad, inner = " " * depth, " " * (depth + 1)
    if isinstance(x, dict):
        body = ",\n".join(f"{inner}{json.dumps(k)}: {dumps(v, depth + 1)}" for k, v in x.items())
        return "{\n" + body + "\n" + pad + "}"
    if isinstance(x, list):
        return "[\n" + ",\n".join(inner + dumps(v, depth + 1) for v in x) + "\n" + pad + "]"
    return json.dumps(x)


def save(path: Path, data: dict) -> None:
    """Write a cap.json; a model the loader would refuse is an error, and nothing is written."""
    data = dict(data, schema=SCHEMA)
    path = Path(path)
    try:
        check_keys(data)
    except YocinError as e:
        raise YocinError(f"capacitance model {path} not written: {e}") from None
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(path.suffix + ".tmp")
    tmp.write_text(dumps(data) + "\n")
    tmp.replace(path)
