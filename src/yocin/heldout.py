"""Held-out capacitance check."""

from __future__ import annotations

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import zlib
from dataclasses import dataclass, replace
from pathlib import Path

import jinja2
import numpy as np

# The check must stay independent of what it judges: it imports the model's loader and interpolation
# (capmodel), the kit descriptor (kit), the cell descriptions (cells), the rail margin (waveform) and, for a cell
# with an ff group, the prologue's times, the one convention its transients share with the session. It imports
# nothing that measures, so a patch to the characterisation cannot move both sides.
from yocin import ROOT, YocinError, capmodel, cells
from yocin.session import prologue_times
from yocin.waveform import RAIL, Thresholds

# What signoff hands a command bench (signoff help spec): the one place these names are read.
ENV = {"dir": "SIGNOFF_DIR", "header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST",
       "corner": "SIGNOFF_CORNER", "process": "SIGNOFF_PROCESS", "vdd": "SIGNOFF_VDD",
       "temp": "SIGNOFF_TEMP", "seed": "SIGNOFF_SEED"}

TEMPLATE = ROOT / "benches" / "heldout.sp.j2"
DEFAULT_CORNER = "tt_025C_1v80"
DEFAULT_SEED = 20261219         # used when signoff draws no mismatch sample (SIGNOFF_SEED empty)
POINTS_PER_EDGE = 4
OFF_GRID = 0.05                 # least distance of a point from a grid line, as a share of its log interval
MAX_DRAWS = 1000                # redraws allowed for one point before the grid is called unusable
REL_BOUND = 0.05                # A1: 5 % of |direct| ...
FLOOR_FF = 0.1                  # ... or 0.1 fF, whichever is larger
SLEW_MATCH = 0.005              # measured t2 - t1 must be the point's slew within 0.5 %
# The prologue's wait, the clock's high time after its ramp, at a point's load: WAIT_FLOOR + WAIT_PER_FF * load.
# sdfxtp_1's Q, rising (its slower edge), comes within 1 % of vdd 0.35 ns + 26.7 ps/fF after the capturing
# clock's mid-swing (0.5 to 300 fF, tt), so the clock falls after Q has settled.
WAIT_FLOOR = 0.4e-9
WAIT_PER_FF = 30e-12
ROLE_LEVEL = {"power": 1, "nwell": 1, "ground": 0, "pwell": 0}   # share of vdd, by the kit's supply role


def supply_level() -> dict[str, int]:
    """Supply pin -> share of vdd, from the kit descriptor's roles (one place for the supplies)."""
    from yocin import kit
    return {pin: ROLE_LEVEL[role] for pin, role in kit.load_kit().supplies.items()}


@dataclass(frozen=True)
class Plain:
    """What a plain deck of one cell at one corner is rendered from: the corner's conditions, the kit's models
    and thresholds, the cell's netlist and its supplies' levels (share of vdd)."""
    cell: str
    corner: str
    process: str
    vdd: float
    temp: float
    thresholds: Thresholds
    models: Path
    netlist: Path
    levels: dict


def plain(cell: str, corner_name: str) -> dict:
    """Plain's fields for a cell at a corner, for a check's own setup to extend."""
    from yocin import kit
    descriptor = kit.load_kit()
    corner = kit.corner(corner_name)
    return dict(cell=cell, corner=corner.name, process=corner.process, vdd=corner.vdd, temp=corner.temp,
                thresholds=Thresholds.from_header(descriptor.header()), models=Path(descriptor.models),
                netlist=ROOT / "netlists" / f"{cell}.spice", levels=supply_level())


def measured(raw: str, key: str, name: str) -> float:
    """One measure of a RESULT line as a number. ngspice prints nothing after `=` when a measure fails, and an
    empty, non-numeric or non-finite value fails, naming the run and the key."""
    if raw == "":
        raise YocinError(f"{name}: measure {key} failed (empty value)")
    try:
        value = float(raw)
    except ValueError:
        raise YocinError(f"{name}: {key}={raw} is not a number") from None
    if not math.isfinite(value):
        raise YocinError(f"{name}: {key} is {raw}")
    return value


def render_plain(template: Path, bench: Plain, ports: list[str], run_dir: Path, **fields) -> str:
    """A plain deck's text from its template: the corner's conditions, the models, the netlist, the supplies and
    the cell's nodes, then the deck's own fields."""
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(template.parent), undefined=jinja2.StrictUndefined,
                             keep_trailing_newline=True)

    # a relative netlist path keeps the run folder runnable where it lies
    return env.get_template(template.name).render(
        cell=bench.cell, corner=bench.corner, process=bench.process, vdd=f"{bench.vdd:g}", temp=f"{bench.temp:g}",
        models=str(Path(bench.models).resolve()),
        netlist=os.path.relpath(Path(bench.netlist).resolve(), Path(run_dir).resolve()),
        supplies=[dict(node=p.lower(), level=f"{bench.levels[p] * bench.vdd:g}") for p in ports if p in bench.levels],
        nodes=[p.lower() for p in ports], **fields)


CLASSES = ("switching", "quiet", "clock")
EDGES = ("rise", "fall")


# ------------------------------------------------------------------------------------------ figures

def err_ratio(model_ff: float, direct_ff: float) -> float:
    """A1's error as a share of its bound: |model - direct| / max(5 % |direct|, 0.1 fF); 1 is the limit."""
    return abs(model_ff - direct_ff) / max(REL_BOUND * abs(direct_ff), FLOOR_FF)


def state_text(state) -> str:
    """Side inputs as Liberty's `when` writes them, B&!CIN; empty for a pin with no side input. No '=', which
    signoff would read as a figure."""
    return "&".join(("" if level else "!") + name for name, level in dict(state).items())


@dataclass(frozen=True)
class Row:
    """One figure at one point: the model's value, the direct run's, and their err_ratio."""
    cell: str
    pin: str
    edge: str
    figure: str          # "C" (C_switching of the edge) or "Miller"
    kind: str            # "off-grid" or "slow-light"
    slew_ps: float
    load_ff: float
    model_ff: float
    direct_ff: float
    outputs: tuple       # the outputs whose arcs the point's state stands for
    state: str           # the point's side state, as state_text writes it
    own: bool = False    # a three-state output's own C with its driver off: pin is the output, no load axis

    @property
    def ratio(self) -> float:
        return err_ratio(self.model_ff, self.direct_ff)


def worst(rows: list[Row]) -> Row:
    """The row with the largest err_ratio (the first of equals)."""
    if not rows:
        raise YocinError("no figure to judge: the model gave no point")
    return max(rows, key=lambda r: r.ratio)


def worst_line(r: Row) -> str:
    # "worst:" rather than "worst =": signoff reads every "name = value" line as a figure.
    if r.own:
        return (f"worst: {r.cell}/{r.pin} {r.edge} C of the output itself, driver off in state {r.state}, at slew "
                f"{r.slew_ps:.4g} ps: model {r.model_ff:.4f} fF -> direct {r.direct_ff:.4f} fF")
    where = f"in state {r.state}" if r.state else "with no side input"
    serves = f"for {'/'.join(r.outputs)}" if r.outputs else "(no output follows the pin)"
    return (f"worst: {r.cell}/{r.pin} {r.edge} {r.figure} {serves} {where} at slew "
            f"{r.slew_ps:.4g} ps load {r.load_ff:.4g} fF: model {r.model_ff:.4f} fF -> direct {r.direct_ff:.4f} fF")


# ------------------------------------------------------------------------------------------- model

def kit_header():
    from yocin import kit
    return kit.load_kit().header()


def load_model(path: Path, cell: str) -> dict:
    """capmodel.load, then what this check relies on; a garbled file is an error naming it and the item."""
    path = Path(path)
    data = capmodel.load(path)

    def bad(what: str) -> YocinError:
        return YocinError(f"capacitance model {path}: {what}")

    if data["cell"] != cell:
        raise bad(f"cell is {data['cell']!r}, not {cell}")
    if data["units"] != {"capacitance": "fF", "time": "ps"}:
        raise bad(f"units are {data['units']!r}, not fF and ps")
    th = data["thresholds"]
    for edge in EDGES:
        lo, hi = th.get(f"slew_lower_{edge}"), th.get(f"slew_upper_{edge}")
        if not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in (lo, hi)) or not 0 < lo < hi < 100:
            raise bad(f"slew thresholds of the {edge} edge are {lo!r}, {hi!r}: not 0 < lower < upper < 100")
        # the window is the kit header's, not whatever the model says (the model is what is judged)
        kit_lo = getattr(kit_header(), f"slew_lower_threshold_pct_{edge}")
        kit_hi = getattr(kit_header(), f"slew_upper_threshold_pct_{edge}")
        if (lo, hi) != (kit_lo, kit_hi):
            raise bad(f"slew thresholds of the {edge} edge are {lo}/{hi} %, the kit header's {kit_lo}/{kit_hi} %")

    # check block 1's outputs: this deck loads and holds every output, so the model must have done the same
    loaded, held = data["block_1"]["switching_run_loads"], data["block_1"]["held_run_holds"]
    for name, names in (("switching_run_loads", loaded), ("held_run_holds", held)):
        if (not isinstance(names, list) or not names or not all(isinstance(o, str) for o in names)
                or len(set(names)) != len(names)):
            raise bad(f"block_1 {name} {names!r} is not a list of distinct output names")
    if set(loaded) != set(held):
        raise bad(f"block 1 loaded the outputs {loaded} and held {held}: not every output in both runs")
    outputs = set(loaded)

    for pin, p in data["pins"].items():
        if not isinstance(p, dict) or p.get("class") not in CLASSES:
            raise bad(f"pin {pin} has class {p.get('class') if isinstance(p, dict) else p!r}, not one of {CLASSES}")
        for edge in EDGES:
            e = p["edges"][edge]
            where = f"{pin} {edge}"
            for axis in ("slew_ps", "load_ff"):
                if not _is_axis(e[axis]):
                    raise bad(f"{where} {axis} is not a rising list of at least 3 positive numbers: {e[axis]!r}")
            # a pin that no output follows has no Miller part
            tables = ("c_switching", "miller") if p["class"] == "switching" else ("c_switching",)
            if p["class"] != "switching" and e["miller"] != capmodel.MILLER_NA:
                raise bad(f"{where} miller is {str(e['miller'])[:40]!r}, not {capmodel.MILLER_NA!r}: a {p['class']} "
                          "pin has no Miller part")
            for table in tables:
                t = e[table]
                if (not isinstance(t, list) or len(t) != len(e["slew_ps"])
                        or not all(isinstance(r, list) and len(r) == len(e["load_ff"]) and all(map(_is_number, r))
                                   for r in t)):
                    raise bad(f"{where} {table} is not a {len(e['slew_ps'])} x {len(e['load_ff'])} table of numbers")
            side = sorted(set(data["pins"]) - {pin})
            if not _is_state(e["state"], side):
                raise bad(f"{where} state {e['state']!r} is not the side inputs {side} at 0 or 1")
            _check_levels(e["state"], e["outputs_before"], e["state"], outputs, where, bad)
            _check_outputs(p["class"], e, outputs, where, bad)
            if p["class"] != "switching":
                _check_listed(p["class"], e, side, where, bad)
    _check_own(data.get("outputs", {}), set(data["pins"]), outputs, bad)
    return data


def _check_own(own: dict, inputs: set, outputs: set, bad) -> None:
    """Each three-state output's own C: per edge a slew axis, and per state every input at 0 or 1, C at each slew
    and at the nominal point. Whether the state turns the output off is the cells file's to say, not the model's."""
    for out, o in own.items():
        if out not in outputs:
            raise bad(f"output {out} of the outputs entry is not an output block 1 loaded ({sorted(outputs)})")
        if o["class"] != "three_state":
            raise bad(f"output {out} has class {o['class']!r}, not 'three_state'")
        for edge in EDGES:
            e = o["edges"][edge]
            where = f"output {out} {edge}"
            if not _is_axis(e["slew_ps"]):
                raise bad(f"{where} slew_ps is not a rising list of at least 3 positive numbers: {e['slew_ps']!r}")
            seen = []
            for n, st in enumerate(e["states"]):
                state = st["state"]
                if (not isinstance(state, dict) or set(state) != inputs
                        or any(v not in (0, 1) or isinstance(v, bool) for v in state.values())):
                    raise bad(f"{where} state {n} {state!r} is not the inputs {sorted(inputs)} at 0 or 1")
                at = f"{where} state {state_text(state)}"
                if state in seen:
                    raise bad(f"{at}: given twice")
                seen.append(state)
                c = st["c"]
                if not isinstance(c, list) or len(c) != len(e["slew_ps"]) or not all(map(_is_number, c)):
                    raise bad(f"{at} c is not a list of {len(e['slew_ps'])} numbers, one a slew: {str(c)[:60]}")
                if not (_is_number(st["c_nominal"]) and st["c_nominal"] > 0):
                    raise bad(f"{at} c_nominal {st['c_nominal']!r} is not a positive number")


def _is_state(state, names: list[str]) -> bool:
    """True for a dict of exactly the names, each at 0 or 1."""
    return (isinstance(state, dict) and sorted(state) == sorted(names)
            and all(v in (0, 1) and not isinstance(v, bool) for v in state.values()))


def _check_listed(pin_class: str, e: dict, side: list[str], where: str, bad) -> None:
    """A quiet or clock pin's nominal states, the states it is measured in: each the side inputs at 0 or 1, once,
    with a positive C, and the table's state one of them. A clock pin's state names no stored level: the prologue
    stores the next state of the levels before the edge."""
    listed = e["nominal_states"]
    if not listed:
        raise bad(f"{where}: no nominal state, though a {pin_class} pin is measured in its listed states")
    seen = []
    for n, s in enumerate(listed):
        if not _is_state(s["state"], side):
            raise bad(f"{where} nominal state {n} {s['state']!r} is not the side inputs {side} at 0 or 1")
        at = f"{where} nominal state {state_text(s['state'])}"
        if s["state"] in seen:
            raise bad(f"{at}: given twice")
        seen.append(s["state"])
        if not (_is_number(s["c_switching"]) and s["c_switching"] > 0):
            raise bad(f"{at} c_switching {s['c_switching']!r} is not a positive number")
    if e["state"] not in seen:
        raise bad(f"{where}: the table's state {state_text(e['state'])} is not one of its nominal states")


def _is_axis(a) -> bool:
    """A rising list of at least 3 positive numbers."""
    return (isinstance(a, list) and len(a) >= 3 and all(_is_number(x) and x > 0 for x in a)
            and all(y > x for x, y in zip(a, a[1:])))


def _check_levels(state, before, table_state, outputs: set, where: str, bad) -> None:
    """A side state over the table state's side inputs, and every output's level before the edge."""
    if (not isinstance(state, dict) or set(state) != set(table_state)
            or any(v not in (0, 1) or isinstance(v, bool) for v in state.values())):
        raise bad(f"{where} state {state!r} is not the side inputs {sorted(table_state)} at 0 or 1")
    if (not isinstance(before, dict) or set(before) != outputs
            or any(v not in (0, 1) or isinstance(v, bool) for v in before.values())):
        raise bad(f"{where} outputs_before {before!r} is not the outputs {sorted(outputs)} at 0 or 1")


def _check_outputs(pin_class: str, e: dict, outputs: set, where: str, bad) -> None:
    """The outputs that switch in the table's state, and each output's own largest-C state: a switching pin
    switches some output in its table's state, and each such output has its own record."""
    switching, largest = e["switching_outputs"], e["largest_by_output"]
    if (not isinstance(switching, list) or not set(switching) <= outputs or len(set(switching)) != len(switching)
            or (pin_class == "switching") != bool(switching)):
        what = "outputs of the cell" if pin_class == "switching" else "empty, as no output follows the pin"
        raise bad(f"{where} switching_outputs {switching!r} is not {what}")
    if not set(largest) <= outputs:
        raise bad(f"{where} largest_by_output names {sorted(set(largest) - outputs)}, not outputs of the cell")
    if lacking := [o for o in switching if o not in largest]:
        raise bad(f"{where}: {lacking[0]} switches in the table's state but has no largest_by_output record")
    for o, rec in largest.items():
        _check_levels(rec["state"], rec["outputs_before"], e["state"], outputs, f"{where} largest_by_output {o}", bad)
        if not (_is_number(rec["c_switching"]) and rec["c_switching"] > 0):
            raise bad(f"{where} largest_by_output {o} c_switching {rec['c_switching']!r} is not a positive number")


def _is_number(x) -> bool:
    return isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)


def model_figures(model: dict, pin: str, edge: str, slew_ps: float, load_ff: float) -> dict[str, float]:
    """The model's C (c_switching) and, for switching pins, Miller at a point: bilinear in (ln slew, ln load)."""
    p = model["pins"][pin]
    e = p["edges"][edge]
    tables = {"C": "c_switching", "Miller": "miller"} if p["class"] == "switching" else {"C": "c_switching"}
    try:
        return {f: capmodel.interpolate(e["slew_ps"], e["load_ff"], e[t], slew_ps, load_ff) for f, t in tables.items()}
    except YocinError as err:
        raise YocinError(f"{model['cell']}/{pin} {edge}: {err}") from err


def own_figure(model: dict, output: str, edge: str, state: dict, slew_ps: float) -> float:
    """The model's own C of a three-state output in a state that turns it off: linear in ln slew."""
    e = model["outputs"][output]["edges"][edge]
    found = [st for st in e["states"] if st["state"] == dict(state)]
    where = f"{model['cell']}/{output} {edge} in state {state_text(state)}"
    if len(found) != 1:
        raise YocinError(f"{where}: the model has {len(found)} records of the state, not one")
    try:
        return capmodel.interpolate_1d(e["slew_ps"], found[0]["c"], slew_ps)
    except YocinError as err:
        raise YocinError(f"{where}: {err}") from err


# ------------------------------------------------------------------------------------------- points

@dataclass(frozen=True)
class Point:
    pin: str
    edge: str
    kind: str            # "off-grid" or "slow-light"
    slew_ps: float
    load_ff: float
    state: tuple         # side inputs as (name, level) pairs
    outputs_before: tuple    # every output's level before the edge, (name, level) pairs
    outputs: tuple       # the outputs whose arcs the state stands for
    own: bool = False    # the edge is on pin, a three-state output, in a state (every input) that turns it off


def on_grid_line(axis, x: float) -> bool:
    """True when x lies within OFF_GRID of its log interval from a grid line (or outside the grid)."""
    la = np.log(np.asarray(axis, dtype=float))
    lx = math.log(x)
    if not la[0] < lx < la[-1]:
        return True
    i = int(np.searchsorted(la, lx) - 1)
    u = (lx - la[i]) / (la[i + 1] - la[i])
    return not OFF_GRID <= u <= 1 - OFF_GRID


def draw_points(slews, loads, rng: np.random.Generator) -> list[tuple[float, float]]:
    """POINTS_PER_EDGE (slew, load) points, uniform in (ln slew, ln load) inside the grid, each at least OFF_GRID
    of its log interval away from every grid line. Point 0 lies in the corner cell (last slew and last load
    interval), point 1 in the last slew interval and any other load interval, point 2 in the last load interval
    and any other slew interval, point 3 anywhere: two points in the last interval of each axis."""
    ls, ll = np.log(np.asarray(slews, dtype=float)), np.log(np.asarray(loads, dtype=float))
    last_s, last_l = (ls[-2], ls[-1]), (ll[-2], ll[-1])
    rest_s, rest_l = (ls[0], ls[-2]), (ll[0], ll[-2])
    all_s, all_l = (ls[0], ls[-1]), (ll[0], ll[-1])
    plan = [(last_s, last_l), (last_s, rest_l), (rest_s, last_l), (all_s, all_l)]
    points = []
    for k, (rs, rl) in enumerate(plan):
        for _ in range(MAX_DRAWS):
            s, c = math.exp(rng.uniform(*rs)), math.exp(rng.uniform(*rl))
            if not (on_grid_line(slews, s) or on_grid_line(loads, c)):
                points.append((s, c))
                break
        else:
            raise YocinError(f"point {k}: {MAX_DRAWS} draws all fell on a grid line")
    return points


def draw_slews(slews, rng: np.random.Generator) -> list[float]:
    """POINTS_PER_EDGE slews, uniform in ln slew inside the axis, each at least OFF_GRID of its log interval away
    from every grid line: points 0 and 1 in the last interval, point 2 in any other, point 3 anywhere."""
    ls = np.log(np.asarray(slews, dtype=float))
    plan = [(ls[-2], ls[-1]), (ls[-2], ls[-1]), (ls[0], ls[-2]), (ls[0], ls[-1])]
    points = []
    for k, span in enumerate(plan):
        for _ in range(MAX_DRAWS):
            s = math.exp(rng.uniform(*span))
            if not on_grid_line(slews, s):
                points.append(s)
                break
        else:
            raise YocinError(f"point {k}: {MAX_DRAWS} draws all fell on a grid line")
    return points


def drive_states(e: dict) -> list[tuple[dict, dict, tuple]]:
    """The side states a pin edge is driven in, each with the outputs' levels before the edge and the outputs it
    stands for: the table's state for the outputs that switch there, then each other state that is some
    output's own largest-C state, for the outputs whose state it is (outputs in name order, each state once)."""
    others: dict[tuple, tuple[dict, dict, tuple]] = {}
    for o in sorted(e["largest_by_output"]):
        rec = e["largest_by_output"][o]
        if rec["state"] == e["state"]:
            continue
        key = tuple(sorted(rec["state"].items()))
        if key in others and others[key][1] != rec["outputs_before"]:
            raise YocinError(f"state {state_text(rec['state'])} has two sets of output levels before the edge: "
                             f"{others[key][1]} and {rec['outputs_before']} ({o})")
        outputs = others[key][2] if key in others else ()
        others[key] = (rec["state"], rec["outputs_before"], outputs + (o,))
    return [(e["state"], e["outputs_before"], tuple(e["switching_outputs"])), *others.values()]


def plan_points(model: dict, seed: int) -> list[Point]:
    """Every point of the cell. Each pin, edge and state has its own generator, from (seed, pin/edge) in the
    table's state and (seed, pin/edge/state) in another, so that adding a pin or a state moves no other
    point. Switching pins add the slow-light point (largest slew, smallest load of the grid), where Miller is
    largest. Each three-state output adds its own points after the pins', from (seed, output/edge/state)."""
    points = []
    for pin in sorted(model["pins"]):
        p = model["pins"][pin]
        for edge in EDGES:
            e = p["edges"][edge]
            try:
                points += _edge_points(p["class"], pin, edge, e, seed)
            except YocinError as err:
                raise YocinError(f"{model['cell']}/{pin} {edge}: {err}") from err
    for out in sorted(model.get("outputs", {})):
        for edge in EDGES:
            e = model["outputs"][out]["edges"][edge]
            for st in e["states"]:
                key = f"{out}/{edge}/{state_text(st['state'])}"
                rng = np.random.default_rng([seed, zlib.crc32(key.encode())])
                try:
                    slews = draw_slews(e["slew_ps"], rng)
                except YocinError as err:
                    raise YocinError(f"{model['cell']}/{out} {edge} in state {state_text(st['state'])}: {err}") from err
                points += [Point(out, edge, "off-grid", s, 0.0, tuple(st["state"].items()), (), (), own=True)
                           for s in slews]
    return points


def _edge_points(pin_class: str, pin: str, edge: str, e: dict, seed: int) -> list[Point]:
    points = []
    for k, (state, before, outputs) in enumerate(drive_states(e)):
        # key the table's state by pin and edge alone, so it draws the points it drew before other states
        key = f"{pin}/{edge}" if k == 0 else f"{pin}/{edge}/{state_text(state)}"
        rng = np.random.default_rng([seed, zlib.crc32(key.encode())])
        at = dict(state=tuple(state.items()), outputs_before=tuple(sorted(before.items())), outputs=outputs)
        points += [Point(pin, edge, "off-grid", s, c, **at) for s, c in draw_points(e["slew_ps"], e["load_ff"], rng)]
        if pin_class == "switching":
            points.append(Point(pin, edge, "slow-light", float(e["slew_ps"][-1]), float(e["load_ff"][0]), **at))
    return points


# ------------------------------------------------------------------------------------------ netlist

def subckt_ports(netlist: Path, cell: str) -> list[str]:
    """The ports of `.subckt <cell>` in their order, continuation lines included."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise YocinError(f"netlist {netlist} of {cell} is missing")
    lines = netlist.read_text().splitlines()
    for k, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            for more in lines[k + 1:]:
                if not more.startswith("+"):
                    break
                words += more[1:].split()
            ports = [w for w in words[2:] if "=" not in w]
            if not ports:
                raise YocinError(f"netlist {netlist}: .subckt {cell} has no ports")
            return ports
    raise YocinError(f"netlist {netlist} has no .subckt {cell}")


# --------------------------------------------------------------------------------------------- deck

@dataclass(frozen=True)
class Step:
    """One transient of the deck: a point, its edge and window, in the numbers the deck uses."""
    index: int
    point: Point
    lower: float          # slew thresholds of the edge, % of vdd
    upper: float
    held: bool = True     # the deck has X_hold: some pin of the cell has a Miller part
    stored: tuple = ()    # a cell with an ff group: each output's stored level before the edge, (name, level) pairs
    start: float = 0.0    # the measured edge's start (s); the window must lie after it


@dataclass(frozen=True)
class Prologue:
    """How a step of a cell with an ff group stores its state before the measured edge."""
    times: dict           # rise, fall, move, start (s), session.prologue_times
    levels: dict          # the data inputs through the operating point and the clock's pulse
    clock_high: bool      # the clock rises again at `move`, to be high before the edge
    stored: dict          # each output's level before the edge


IDLE_LOAD = "1e-18"      # CL of X_sw in a step on X_own: no load, without a zero capacitor


def _ps(x: float) -> str:
    return f"{x:.7g}p"


def _ff(x: float) -> str:
    return f"{x:.7g}f"


def _v(x: float) -> str:
    return f"{x:.7g}"


def node(prefix: str, port: str) -> str:
    return f"{prefix}_{port.lower()}"


def prologue(description: cells.Cell, pt: Point, ramp_rise: float, ramp_fall: float) -> Prologue:
    """The prologue of a point on a cell with an ff group. The data inputs sit at their levels before the edge
    from the operating point on, so the clock's pulse stores the next state of those levels and the output
    holds it through the edge. The wait, the clock's high time, is this check's bound on the output's settle
    time at the point's load; the inner waits are the session's."""
    clock = description.clock
    state = dict(pt.state)
    before = {**state, pt.pin: 0 if pt.edge == "rise" else 1}
    stored = {o: cells.before_level(description, pt.pin, o, state, pt.edge)[0] for o in description.outputs}
    wait = WAIT_FLOOR + WAIT_PER_FF * pt.load_ff
    return Prologue(prologue_times(ramp_rise, ramp_fall, wait), {p: v for p, v in before.items() if p != clock},
                    bool(before[clock]), stored)


def _pwl(points: list[tuple[float, float]]) -> str:
    """PWL text of (s, V) pairs."""
    return " ".join(f"{_ps(t * 1e12)} {_v(v)}" if t else f"0 {_v(v)}" for t, v in points)


def _flop_waves(p: Prologue, pin: str, clock: str, inputs: list[str], vdd: float, ramps: dict, edge: list,
                stop: float) -> dict[str, str]:
    """Each input's PWL through the prologue and the measured edge; edge is the driven pin's (s, V) pairs from the
    edge's start on."""
    t = p.times
    waves = {}
    for name in inputs:
        if name == clock:
            wave = [(0.0, 0.0), (t["rise"], 0.0), (t["rise"] + ramps["rise"], vdd), (t["fall"], vdd),
                    (t["fall"] + ramps["fall"], 0.0)]
            if p.clock_high:
                wave += [(t["move"], 0.0), (t["move"] + ramps["rise"], vdd)]
            level = vdd if p.clock_high else 0.0
        else:
            # move the data to the step's levels at `move`: in a capacitance step they are the prologue's
            level = p.levels[name] * vdd
            wave = [(0.0, level), (t["move"], level), (t["move"] + max(ramps.values()), level)]
        wave += edge if name == pin else [(stop, level)]
        waves[name] = _pwl(wave)
    return waves


def render_deck(cell: str, ports: list[str], model: dict, points: list[Point], vdd: float, *, corner: str,
                process: str, temp: float, seed: int, header: str, netlist: str,
                description: cells.Cell | None = None) -> tuple[str, list[Step]]:
    """The deck's text and its steps, one transient per point.

    Edge: a straight ramp whose slew (time between the slew thresholds) is the point's slew; full swing
    ramp = slew / ((upper - lower)/100), starting at t0 = ramp/10; the run stops at t0 + 1.1 ramp, as Q is
    integrated inside the input's slew window only. Window [t1, t2]: the first and second threshold
    crossings of the driven input (rise: lower then upper; fall: upper then lower).

    A cell with an ff group (description, by default the cells file's) stores its state first: t0 is the
    prologue's start, the window is searched from t0 on, past the prologue's clock edges, and each output's
    level at t0 is read to check the stored state. X_hold is left out where no pin has a Miller part.

    A cell with three-state outputs has a third instance, X_own, for their own capacitance: the ramp drives
    the output straight from its own source, every input at the point's level, no load. X_sw and X_hold are
    as in a cell without such outputs, so the input pins' steps see the circuit they always saw.
    """
    th = model["thresholds"]
    pins = model["pins"]
    unknown = [p for p in pins if p not in ports]
    if unknown:
        raise YocinError(f"{cell}: pins {unknown} of the model are not ports of the netlist ({' '.join(ports)})")
    levels = supply_level()
    outputs = [p for p in ports if p not in pins and p not in levels]
    if not outputs:
        raise YocinError(f"{cell}: the netlist's ports {' '.join(ports)} leave no output")
    loaded = model["block_1"]["switching_run_loads"]
    if set(loaded) != set(outputs):
        raise YocinError(f"{cell}: the model's block 1 loaded the outputs {' '.join(loaded)}, the netlist's outputs "
                         f"are {' '.join(outputs)}")
    inputs = [p for p in ports if p in pins]
    owned = model.get("outputs", {})
    if stray := [o for o in owned if o not in outputs]:
        raise YocinError(f"{cell}: three-state outputs {stray} of the model are not outputs of the netlist")

    # check the pins' classes against the cells file
    description = description if description is not None else cells.get_cell(cell)
    for pin in inputs:
        want = description.pin_class.get(pin)
        if pins[pin]["class"] != want:
            raise YocinError(f"{cell}: pin {pin} is {pins[pin]['class']} in the model, {want} in the cells file")
    flop = description.ff is not None
    if flop and (owned or set(description.outputs) != set(outputs)):
        raise YocinError(f"{cell}: a cell with an ff group is modelled with the outputs {sorted(description.outputs)} "
                         f"of the cells file and no three-state output; the model and netlist have {outputs}"
                         + (f" and {sorted(owned)} three-state" if owned else ""))
    held = any(p["class"] == "switching" for p in pins.values())
    # take the prologue's full ramps from the nominal slews
    frac = {e: (float(th[f"slew_upper_{e}"]) - float(th[f"slew_lower_{e}"])) / 100 for e in EDGES}
    ramps = {e: model["nominal"][f"slew_{e}_ps"] * 1e-12 / frac[e] for e in EDGES} if flop else {}

    def port_node(prefix: str, port: str) -> str:
        if port in levels:
            return "vpwr" if levels[port] else "0"
        return node(prefix, port)

    outs = [{"name": o, "sw": node("sw", o), "hold": node("hold", o), "cap": f"cl_{o.lower()}",
             "held": f"vh_{o.lower()}", "level": level_key(o)} for o in outputs]
    ins = [{"pin": i, "sw": node("sw", i), "hold": node("hold", i), "src_sw": f"vsw_{i.lower()}",
            "src_hold": f"vhold_{i.lower()}"} for i in inputs]
    owns = [{"name": o, "node": node("own", o), "src": f"vz_{o.lower()}"} for o in outputs if o in owned]
    own_ins = [{"pin": i, "node": node("own", i), "src": f"vown_{i.lower()}"} for i in inputs] if owns else []
    # idle X_own in the first off state of its first output, that output at 0 V
    idle = owned[owns[0]["name"]]["edges"]["rise"]["states"][0]["state"] if owns else {}

    steps, views = [], []
    for k, pt in enumerate(points):
        state, before = dict(pt.state), dict(pt.outputs_before)
        item = f"{cell}/{pt.pin} {pt.edge}"
        if pt.own:
            if pt.pin not in [o["name"] for o in owns]:
                raise YocinError(f"{item}: {pt.pin} is not a three-state output of the model")
            if set(state) != set(inputs):
                raise YocinError(f"{item}: state {state} does not set exactly the inputs {inputs}")
        else:
            side = [i for i in inputs if i != pt.pin]
            missing = [i for i in side if i not in state]
            if missing or set(state) - set(side):
                raise YocinError(f"{item}: state {state} does not set exactly the side inputs {side}")
            if set(before) != set(outputs):
                raise YocinError(f"{item}: outputs_before {before} does not give every output {outputs}")
        lower, upper = float(th[f"slew_lower_{pt.edge}"]), float(th[f"slew_upper_{pt.edge}"])
        ramp = pt.slew_ps / ((upper - lower) / 100)
        t0 = ramp / 10
        plan = None
        if flop:
            plan = prologue(description, pt, ramps["rise"], ramps["fall"])
            if plan.stored != before:
                raise YocinError(f"{item} in state {state_text(state)}: the model gives the outputs {before} before "
                                 f"the edge, the stored levels are {plan.stored} (the cells file's next state of "
                                 f"the levels before the edge)")
            t0 = plan.times["start"] * 1e12
        tstop = t0 + 1.1 * ramp
        tmax = min(ramp / 20, tstop / 2000)
        v_lo, v_hi = lower / 100 * vdd, upper / 100 * vdd
        start, end = (0.0, vdd) if pt.edge == "rise" else (vdd, 0.0)
        edge_wave = f"0 {_v(start)} {_ps(t0)} {_v(start)} {_ps(t0 + ramp)} {_v(end)} {_ps(tstop)} {_v(end)}"

        def flat(level: float) -> str:
            return f"0 {_v(level)} {_ps(t0)} {_v(level)} {_ps(t0 + ramp)} {_v(level)} {_ps(tstop)} {_v(level)}"

        # set every source, the driven one to the edge and the others flat
        pwl = {}
        sources = ("src_sw", "src_hold") if held else ("src_sw",)
        if plan:
            edge_points = [(t0 * 1e-12, start), ((t0 + ramp) * 1e-12, end), (tstop * 1e-12, end)]
            waves = _flop_waves(plan, pt.pin, description.clock, inputs, vdd, ramps, edge_points, tstop * 1e-12)
            pwl = {i[src]: waves[i["pin"]] for i in ins for src in sources}
        else:
            for i in ins:
                if pt.own:
                    wave = flat(0.0)
                elif i["pin"] == pt.pin:
                    wave = edge_wave
                else:
                    wave = flat(state[i["pin"]] * vdd)
                pwl |= {i[src]: wave for src in sources}
        for o in owns:
            pwl[o["src"]] = edge_wave if pt.own and o["name"] == pt.pin else flat(0.0)
        for i in own_ins:
            pwl[i["src"]] = flat((state if pt.own else idle)[i["pin"]] * vdd)

        steps.append(Step(k, pt, lower, upper, held=held and not pt.own,
                          stored=tuple(sorted(plan.stored.items())) if plan else (),
                          start=t0 * 1e-12 if plan else 0.0))
        view = {
            "index": k, "own": pt.own, "pin": pt.pin, "edge": pt.edge, "kind": pt.kind, "slew": f"{pt.slew_ps:.6g}",
            "load": _ff(pt.load_ff), "ramp": _ps(ramp), "t0": _ps(t0), "tstop": _ps(tstop), "tmax": _ps(tmax),
            "v1": _v(v_lo if pt.edge == "rise" else v_hi), "v2": _v(v_hi if pt.edge == "rise" else v_lo),
            "cross": pt.edge, "state": " ".join(f"{s}={v}" for s, v in sorted(state.items())) or "none",
            "outputs": " ".join(pt.outputs) or "none", "pwl": pwl, "prologue": None, "td": ""}
        if plan:
            t = plan.times
            view |= {"td": f" td={_ps(t0)}", "prologue": {
                "pulse": f"{_ps(t['rise'] * 1e12)} to {_ps(t['fall'] * 1e12)}",
                "data": " ".join(f"{p}={v}" for p, v in sorted(plan.levels.items())),
                "stored": " ".join(f"{o}={v}" for o, v in sorted(plan.stored.items())),
                "clock": f"{description.clock} high from {_ps(t['move'] * 1e12)}" if plan.clock_high
                         else f"{description.clock} low"}}
        if pt.own:
            # idle X_sw and X_hold: inputs at 0, outputs held at 0 and unloaded
            driven = next(o for o in owns if o["name"] == pt.pin)
            view |= {"node": driven["node"], "src": driven["src"], "load": IDLE_LOAD,
                     "held": {o["held"]: _v(0.0) for o in outs}}
        else:
            driven = next(i for i in ins if i["pin"] == pt.pin)
            view |= {"node": driven["sw"], "src_sw": driven["src_sw"], "src_hold": driven["src_hold"],
                     "held": {o["held"]: _v(before[o["name"]] * vdd) for o in outs}}
        views.append(view)
    if not steps:
        raise YocinError(f"{cell}: no point to simulate")
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATE.parent), undefined=jinja2.StrictUndefined,
                             keep_trailing_newline=True)
    text = env.get_template(TEMPLATE.name).render(
        cell=cell, corner=corner, process=process, vdd=_v(vdd), temp=f"{temp:g}", seed=seed, header=header,
        netlist=netlist, sw_nodes=[port_node("sw", p) for p in ports], hold_nodes=[port_node("hold", p) for p in ports],
        own_nodes=[port_node("own", p) for p in ports], outputs=outs, inputs=ins, owns=owns, own_inputs=own_ins,
        steps=views, first=views[0], held=held, flop=flop, clock=description.clock,
        wait=f"{WAIT_FLOOR * 1e12:g} ps + {WAIT_PER_FF * 1e12:g} ps/fF of load")
    return text, steps


# ---------------------------------------------------------------------------------------- results

@dataclass(frozen=True)
class Direct:
    c_sw_ff: float                 # C_switching; for a three-state output, its own C with the driver off
    c_held_ff: float | None        # None without a held run: a three-state output's own C, a cell with no Miller

    @property
    def miller_ff(self) -> float | None:
        return None if self.c_held_ff is None else self.c_sw_ff - self.c_held_ff


_ERROR = re.compile(r"^\s*(error|fatal)\b|\berror:|\bfailed!|timestep too small|aborted|unable to open|"
                    r"no such (command|vector|variable)|undefined parameter", re.I)
_STEP = re.compile(r"^STEP (\d+)\b")
_RESULT = re.compile(r"^RESULT step=(\d+)((?: \w+=\S*)*)\s*$")
RESULT_KEYS = ("t1", "t2", "q_sw", "q_hold")     # a deck with no held run prints the first three
OWN_RESULT_KEYS = ("t1", "t2", "q_own")          # a step on a three-state output's own capacitance


def level_key(output: str) -> str:
    """The RESULT key of an output's level at the edge's start, on a cell with an ff group."""
    return f"v_{output.lower()}"


def read_results(text: str, steps: list[Step], vdd: float, cell: str) -> list[Direct]:
    """Direct C_sw and C_held of every step from the ngspice log; anything short of a clean result fails,
    naming cell, pin, edge, slew and load (a three-state output's state instead of the load).

    Checks, in order: no error line; one RESULT line a step with every value a finite number (an empty
    value is a failed meas); on a cell with an ff group, each output at its stored level at the edge's start
    (within RAIL of vdd of its rail) and the window after that start; t1 < t2 (ngspice integrates a reversed
    window to 0 with no error); t2 - t1 is the point's slew; the charge sign (into the pin on a rising input,
    out on a falling one; into a three-state output on its rising edge, out on its falling one), before any
    absolute value: C = |Q| / ((upper - lower)/100 * vdd), so C > 0 follows.
    """
    def name(k: int | None) -> str:
        if k is None or not 0 <= k < len(steps):
            return f"{cell} (deck, before any step)" if k is None else f"{cell} step {k} (not in the deck)"
        p = steps[k].point
        if p.own:
            return (f"{cell}/{p.pin} {p.edge} with the driver off in state {state_text(p.state)} "
                    f"at slew {p.slew_ps:.4g} ps")
        return f"{cell}/{p.pin} {p.edge} at slew {p.slew_ps:.4g} ps load {p.load_ff:.4g} fF"

    found: dict[int, dict[str, str]] = {}
    current = None
    for line in text.splitlines():
        if m := _STEP.match(line):
            current = int(m.group(1))
        elif m := _RESULT.match(line):
            k = int(m.group(1))
            if k in found:
                raise YocinError(f"{name(k)}: two RESULT lines")
            found[k] = dict(f.split("=", 1) for f in m.group(2).split())
        elif line.startswith("RESULT"):
            raise YocinError(f"{name(current)}: unparsed RESULT line: {line.strip()}")
        elif _ERROR.search(line):
            raise YocinError(f"{name(current)}: ngspice: {line.strip()}")
    out = []
    for k, step in enumerate(steps):
        if k not in found:
            raise YocinError(f"{name(k)}: no RESULT line")
        p = step.point
        values = {}
        keys = OWN_RESULT_KEYS if p.own else RESULT_KEYS if step.held else RESULT_KEYS[:3]
        for key in keys + tuple(level_key(o) for o, _ in step.stored):
            raw = found[k].get(key)
            if raw is None:
                raise YocinError(f"{name(k)}: RESULT lacks {key}")
            values[key] = measured(raw, key, name(k))
        # check the stored state before anything it would spoil
        for o, want in step.stored:
            v = values[level_key(o)]
            seen = 1 if v >= (1 - RAIL) * vdd else 0 if v <= RAIL * vdd else None
            if seen != want:
                shown = "neither level" if seen is None else f"level {seen}"
                raise YocinError(f"{name(k)} in state {state_text(p.state)}: {o} shows {shown} ({v:.4g} V) at the "
                                 f"edge's start, the stored level is {want}: the prologue stored another state")
        t1, t2 = values["t1"], values["t2"]
        if t1 < step.start:
            raise YocinError(f"{name(k)}: the window starts at {t1:.4g} s, before the measured edge at "
                             f"{step.start:.4g} s")
        if not t1 < t2:
            raise YocinError(f"{name(k)}: reversed window, t1 {t1:.4g} s is not before t2 {t2:.4g} s")
        if abs((t2 - t1) * 1e12 - p.slew_ps) > SLEW_MATCH * p.slew_ps:
            raise YocinError(f"{name(k)}: the window t2 - t1 = {(t2 - t1) * 1e12:.4g} ps is not the point's slew")
        swing = (step.upper - step.lower) / 100 * vdd
        if p.own:
            q_in = -values["q_own"]                     # charge into the output, C
            if not (q_in > 0 if p.edge == "rise" else q_in < 0):
                way = "into" if p.edge == "rise" else "out of"
                raise YocinError(f"{name(k)}: wrong charge sign on {p.pin}: {q_in * 1e15:+.4g} fC into the output, "
                                 f"a {p.edge}ing output must draw charge {way} it (C <= 0)")
            out.append(Direct(abs(q_in) / swing * 1e15, None))
            continue
        c = {}
        for inst in ("sw", "hold") if step.held else ("sw",):
            q_in = -values[f"q_{inst}"]                 # charge into the pin, C
            if not (q_in > 0 if p.edge == "rise" else q_in < 0):
                way = "into" if p.edge == "rise" else "out of"
                raise YocinError(f"{name(k)}: wrong charge sign on X_{inst}: {q_in * 1e15:+.4g} fC into the pin, "
                                 f"a {p.edge}ing input must draw charge {way} it (C_{inst} <= 0)")
            c[inst] = abs(q_in) / swing * 1e15
        out.append(Direct(c["sw"], c.get("hold")))
    return out


# ------------------------------------------------------------------------------------------- setup

@dataclass(frozen=True)
class Setup:
    cell: str
    corner: str
    process: str
    vdd: float
    temp: float
    seed: int
    work: Path
    model: Path
    netlist: Path
    header: Path | None        # signoff's header; None: write one for a run by hand
    models: Path | None        # device models of a run by hand
    signoff: bool


def _env_number(env, key: str) -> float:
    name = ENV[key]
    try:
        return float(env[name])
    except KeyError:
        raise YocinError(f"{name} is not set, though {ENV['dir']} is: not a signoff run?") from None
    except ValueError:
        raise YocinError(f"{name}={env[name]!r} is not a number") from None


def _kit_models() -> tuple[Path, tuple[str, ...]]:
    """The device models of a run by hand: the kit descriptor's."""
    from yocin import kit
    k = kit.load_kit()
    return Path(k.models), tuple(k.sections)


def setup(args, env=os.environ) -> Setup:
    cell = args.cell
    if env.get(ENV["dir"]):
        for flag in ("netlist", "models", "work", "corner", "process", "corner_vdd", "temp"):
            if getattr(args, flag) is not None:
                raise YocinError(f"--{flag.replace('_', '-')} is for runs by hand: under signoff "
                                 f"{ENV['dir']} and its companions say it")
        for key in ("header", "netlist", "corner", "process"):
            if not env.get(ENV[key]):
                raise YocinError(f"{ENV[key]} is not set, though {ENV['dir']} is")
        corner = env[ENV["corner"]]
        seed_text = env.get(ENV["seed"], "")
        try:
            seed = int(seed_text) if seed_text else (args.seed if args.seed is not None else DEFAULT_SEED)
        except ValueError:
            raise YocinError(f"{ENV['seed']}={seed_text!r} is not an integer") from None
        return Setup(cell, corner, env[ENV["process"]], _env_number(env, "vdd"), _env_number(env, "temp"), seed,
                     Path(env[ENV["dir"]]), Path(args.model) if args.model else ROOT / "lib" / corner / f"{cell}.cap.json",
                     Path(env[ENV["netlist"]]), Path(env[ENV["header"]]), None, True)
    corner = args.corner or DEFAULT_CORNER
    model = Path(args.model) if args.model else ROOT / "lib" / corner / f"{cell}.cap.json"
    return Setup(cell, corner, args.process, args.corner_vdd, args.temp,
                 args.seed if args.seed is not None else DEFAULT_SEED,
                 Path(args.work) if args.work else ROOT / "build" / "heldout" / corner / cell, model,
                 Path(args.netlist) if args.netlist else ROOT / "netlists" / f"{cell}.spice",
                 None, Path(args.models) if args.models else None, False)


def _conditions(s: Setup, model: dict) -> Setup:
    """The run's (process, vdd, temp): the model's own unless given; a model made elsewhere is an error."""
    process = s.process if s.process is not None else model["process"]
    vdd = s.vdd if s.vdd is not None else float(model["vdd"])
    temp = s.temp if s.temp is not None else float(model["temp"])
    if model.get("corner") != s.corner:
        raise YocinError(f"capacitance model {s.model} is for corner {model.get('corner')!r}, the run is at {s.corner}")
    if (process, round(vdd, 6), round(temp, 6)) != (model["process"], round(float(model["vdd"]), 6),
                                                    round(float(model["temp"]), 6)):
        raise YocinError(f"capacitance model {s.model} is for ({model['process']}, {model['vdd']} V, {model['temp']} C), "
                         f"the run is at ({process}, {vdd:g} V, {temp:g} C)")
    return replace(s, process=process, vdd=vdd, temp=temp)


def _include(path: Path, work: Path) -> str:
    """A path as the deck in `work` should name it: relative, so the run folder is runnable where it lies."""
    return os.path.relpath(Path(path).resolve(), work.resolve())


# --------------------------------------------------------------------------------------------- run

def simulate(deck: Path) -> str:
    """Run ngspice on the deck in its folder; its log is <deck>.log. Returns the log's text."""
    ngspice, stdbuf = shutil.which("ngspice"), shutil.which("stdbuf")
    if not ngspice:
        raise YocinError("ngspice is not on PATH")
    if not stdbuf:
        raise YocinError("stdbuf is not on PATH (it keeps ngspice's messages in order, to name the failed step)")
    log = deck.with_suffix(".log")
    with open(log, "w") as out:
        done = subprocess.run([stdbuf, "-oL", "-eL", ngspice, "-b", deck.name], cwd=deck.parent,
                              stdout=out, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise YocinError(f"ngspice exited with {done.returncode} on {deck}; see {log}")
    return text


def measure(s: Setup, model: dict, points: list[Point]) -> tuple[list[Direct], Path]:
    """Render the deck into the work folder, run it once, and read every step."""
    s.work.mkdir(parents=True, exist_ok=True)
    ports = subckt_ports(s.netlist, s.cell)
    header = s.header
    if header is None:
        models, sections = (s.models, None) if s.models else _kit_models()
        if not Path(models).is_file():
            raise YocinError(f"device models {models} are missing")
        if sections is not None and s.process not in sections:
            raise YocinError(f"process {s.process} is not a section of {models} ({', '.join(sections)})")
        header = s.work / "header.spice"
        header.write_text(f"* models, temperature and vdd of a run by hand (signoff writes its own)\n"
                          f'.lib "{models}" {s.process}\n.temp {s.temp:g}\n.param vdd={s.vdd:g}\n')
    elif not header.is_file():
        raise YocinError(f"signoff's header {header} is missing")
    text, steps = render_deck(s.cell, ports, model, points, s.vdd, corner=s.corner, process=s.process,
                              temp=s.temp, seed=s.seed, header=_include(header, s.work),
                              netlist=_include(s.netlist, s.work))
    deck = s.work / "heldout.sp"
    deck.write_text(text)
    return read_results(simulate(deck), steps, s.vdd, s.cell), deck


def compare(model: dict, points: list[Point], direct: list[Direct]) -> list[Row]:
    rows = []
    for p, d in zip(points, direct, strict=True):
        if p.own:
            rows.append(Row(model["cell"], p.pin, p.edge, "C", p.kind, p.slew_ps, p.load_ff,
                            own_figure(model, p.pin, p.edge, dict(p.state), p.slew_ps), d.c_sw_ff, p.outputs,
                            state_text(p.state), own=True))
            continue
        figures = model_figures(model, p.pin, p.edge, p.slew_ps, p.load_ff)
        measured = {"C": d.c_sw_ff, "Miller": d.miller_ff}
        rows += [Row(model["cell"], p.pin, p.edge, f, p.kind, p.slew_ps, p.load_ff, v, measured[f], p.outputs,
                     state_text(p.state)) for f, v in figures.items()]
    return rows


def table(rows: list[Row]) -> list[str]:
    """The per-point table; no line has the form `name = value`, which signoff would read as a figure."""
    lines = [f"{'pin':<6} {'edge':<4} {'figure':<6} {'point':<10} {'slew_ps':>8} {'load_ff':>8} "
             f"{'model_fF':>9} {'direct_fF':>9} {'ratio':>6}  {'outputs':<10} state"]
    lines += [f"{r.pin:<6} {r.edge:<4} {r.figure:<6} {r.kind:<10} {r.slew_ps:8.4g} "
              f"{'-' if r.own else format(r.load_ff, '8.4g'):>8} "
              f"{r.model_ff:9.4f} {r.direct_ff:9.4f} {r.ratio:6.3f}  {'/'.join(r.outputs) or '-':<10} "
              f"{r.state or '-'}" for r in rows]
    return lines


def state_lines(model: dict) -> list[str]:
    """A line for each pin edge driven in a state besides its table's: the output, its own largest-C state and
    C at the nominal point, against the table's state and C there."""
    lines = []
    for pin in sorted(model["pins"]):
        for edge in EDGES:
            e = model["pins"][pin]["edges"][edge]
            table_c = [s["c_switching"] for s in e["nominal_states"] if s["state"] == e["state"]]
            at_table = f", {table_c[0]:.4g} fF" if table_c else ""
            for o in sorted(e["largest_by_output"]):
                rec = e["largest_by_output"][o]
                if rec["state"] != e["state"]:
                    lines.append(f"{pin} {edge}: also driven in {o}'s own largest-C state "
                                 f"{state_text(rec['state']) or '-'} ({rec['c_switching']:.4g} fF at the nominal "
                                 f"point), beside the table's state {state_text(e['state']) or '-'}{at_table}")
    return lines


def run(args) -> int:
    try:
        s = setup(args)
        model = load_model(s.model, s.cell)
        s = _conditions(s, model)
        points = plan_points(model, s.seed)
        print(f"heldout {s.cell} at {s.corner}: {len(points)} points in one ngspice deck", flush=True)
        for line in state_lines(model):
            print(line, flush=True)
        direct, deck = measure(s, model, points)
        rows = compare(model, points, direct)
        w = worst(rows)
    except YocinError as e:
        print(f"heldout: {e}", file=sys.stderr)
        return 1
    print(f"heldout {s.cell} at {s.corner} ({s.process}, {s.vdd:g} V, {s.temp:g} C), seed {s.seed}, "
          f"{len(points)} points, deck {deck}")
    print("\n".join(table(rows)))
    print(f"cap_err_ratio = {w.ratio:.6g}")
    print(worst_line(w))
    return 0


def _add_arguments(p: argparse.ArgumentParser) -> None:
    p.add_argument("--cell", required=True, help="full cell name, e.g. sky130_fd_sc_hd__nand2_1")
    p.add_argument("--model", help="capacitance model (default lib/<corner>/<cell>.cap.json)")
    p.add_argument("--seed", type=int, help=f"point seed when SIGNOFF_SEED is empty (default {DEFAULT_SEED})")
    g = p.add_argument_group("runs by hand (signoff sets these through SIGNOFF_*)")
    g.add_argument("--corner", help=f"corner name (default {DEFAULT_CORNER})")
    g.add_argument("--netlist", help="cell netlist (default netlists/<cell>.spice)")
    g.add_argument("--models", help="device model library (default: the kit's combined models)")
    g.add_argument("--process", help="its .lib section (default: the model's process)")
    g.add_argument("--corner-vdd", type=float, help="vdd in V (default: the model's)")
    g.add_argument("--temp", type=float, help="temperature in C (default: the model's)")
    g.add_argument("--work", help="run folder (default build/heldout/<corner>/<cell>)")


DESCRIPTION = """Held-out check A1: the committed capacitance model lib/<corner>/<cell>.cap.json against direct
runs of its own plain deck (benches/heldout.sp.j2) on signoff's header and netlist, at points the model never
saw. It prints

    cap_err_ratio = max over points and figures of |model - direct| / max(5 % |direct|, 0.1 fF)

over C (C_switching of the edge) for every pin and Miller (C_switching - C_held) for switching pins, and the
worst figure with its output and side state. Each pin and edge is driven in its table's state and in each
other state that is some output's own largest-C state, four points a state off the grid and, for switching
pins, the slow-light point. A three-state output's own capacitance with its driver off (C, no load axis) is
checked at four slews off the grid for each edge and each state of the model that turns it off; its rows
show the output as the pin and "-" for the load.

A cell with an ff group (sdfxtp_1) has clock and quiet pins only: C, no Miller, four points a pin edge in its
table's state. Every transient first stores the state: the clock pulses with the data at their levels before
the edge, storing their next state, and rises again where the edge needs it high. A step whose output does
not show the stored level at the edge's start fails, naming pin, state and both levels."""


def add_parser(subparsers) -> argparse.ArgumentParser:
    p = subparsers.add_parser("heldout", help="A1: the capacitance model against direct runs at off-grid points",
                              description=DESCRIPTION, formatter_class=argparse.RawDescriptionHelpFormatter)
    _add_arguments(p)
    p.set_defaults(func=run)
    return p


def main(argv=None) -> int:
    p = argparse.ArgumentParser(prog="python -m yocin.heldout", description=DESCRIPTION,
                                formatter_class=argparse.RawDescriptionHelpFormatter)
    _add_arguments(p)
    return run(p.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
