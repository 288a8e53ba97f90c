"""Capacitance model: C and Miller tables C(slew, load) per pin and edge, and their interpolation.

The table is bilinear in (ln slew, ln load); a point outside the grid is an error, never an
extrapolation. The committed form is lib/<corner>/<cell>.cap.json (architecture 5.7); the held-out
check reads only that file.
"""

from __future__ import annotations

import json
import math
from pathlib import Path

import numpy as np

from yocin import YocinError

SCHEMA = "yocin-cap-2"   # 2: no c_held (C_switching - Miller), nominal states without outputs_before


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
    """Bilinear interpolation in (ln slew, ln load); table[i][j] is at (slews[i], loads[j])."""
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


def load(path: Path) -> dict:
    """Read a cap.json; a missing or garbled file is an error naming it."""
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
    pins = data.get("pins")
    if not isinstance(pins, dict) or not pins:
        raise YocinError(f"capacitance model {path} has no pins")
    for pin, p in pins.items():
        if not isinstance(p, dict) or not isinstance(p.get("edges"), dict):
            raise YocinError(f"capacitance model {path}: pin {pin} has no edges")
        for edge in ("rise", "fall"):
            e = p["edges"].get(edge)
            if not isinstance(e, dict):
                raise YocinError(f"capacitance model {path}: pin {pin} has no {edge} edge")
            for key in ("slew_ps", "load_ff", "c_switching", "miller", "state", "output", "outputs_before"):
                if key not in e:
                    raise YocinError(f"capacitance model {path}: {pin} {edge} lacks {key}")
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
    data = dict(data, schema=SCHEMA)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(path.suffix + ".tmp")
    tmp.write_text(dumps(data) + "\n")
    tmp.replace(path)
