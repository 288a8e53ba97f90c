"""Constraint tables between grid points."""

from __future__ import annotations

import argparse
import math
import os
import shutil
import sys
from dataclasses import dataclass, replace
from pathlib import Path

# The check reads the written Liberty with lookup and searches each point with the characterisation's own search
# deck, on a grid of the table's log-middles. So it judges the tables between their points, not the search;
# constraintcheck is the search's second simulation.
from yocin import ROOT, YocinError, cells, constraint, folders, jobs, lookup, nominal, session
from yocin.heldout import ENV
from yocin.sta import shown

DEFAULT_CORNER = "tt_025C_1v80"
DEFAULT_CELL = "sky130_fd_sc_hd__sdfxtp_1"
JOB = "constraintbetween"
REL_BOUND = constraint.BOUND_SHARE   # 5 % of |direct| ...
FLOOR = constraint.BOUND_FLOOR        # ... or 2 ps, whichever is larger
TABLES = {"rise": "rise_constraint", "fall": "fall_constraint"}


def middles(index: tuple[float, ...]) -> list[float]:
    """The log-middle of each interval of an index, the last included."""
    return [math.sqrt(a * b) for a, b in zip(index, index[1:])]


def err_ratio(table: float, direct: float) -> float:
    """|table - direct| / max(5 % |direct|, 2 ps); 1 is the limit."""
    return abs(table - direct) / max(REL_BOUND * abs(direct), FLOOR)


@dataclass(frozen=True)
class Row:
    """One table read between its grid points against the direct search there (s)."""
    pin: str
    timing_type: str
    table_name: str           # rise_constraint or fall_constraint
    related: float            # CLK's transition
    constrained: float | None  # the pin's transition; None for min_pulse_width
    table: float
    direct: float             # the largest over the pin's states, as the table is written

    @property
    def ratio(self) -> float:
        return err_ratio(self.table, self.direct)

    @property
    def optimism(self) -> float:
        """How far the table lets through what the cell misses (s): positive where it is below the search."""
        return self.direct - self.table

    def where(self) -> str:
        at = f"CLK {self.related * 1e12:.4g} ps"
        if self.constrained is not None:
            at += f", {self.pin} {self.constrained * 1e12:.4g} ps"
        return f"{self.pin} {self.timing_type} {self.table_name} at {at}"


def worst(rows: list[Row], key) -> Row:
    """The row of the largest key (the first of equals)."""
    if not rows:
        raise YocinError("no constraint table to judge")
    return max(rows, key=key)


# ------------------------------------------------------------------------------------------- tables

def read_tables(path: Path, cell) -> dict[str, list[lookup.ConstraintGroup]]:
    """Each searched pin's default constraint groups in the Liberty, by pin. A pin's search runs one grid, so a
    table whose indices differ from the pin's other tables' fails."""
    groups = lookup.read_constraints(path, cell.name)
    out: dict[str, list] = {}
    for pin in constraint.pins(cell):
        kinds = [constraint.TIMING_TYPES[constraint.PULSE]] if pin == cell.clock else \
            [constraint.TIMING_TYPES[c] for c in constraint.CONSTRAINTS]
        out[pin] = [lookup.find_constraint(groups, pin, cell.clock, k, f"{shown(path)}: cell {cell.name}")
                    for k in kinds]
        first = out[pin][0].table(TABLES["rise"])
        for g in out[pin]:
            for name in TABLES.values():
                t = g.table(name)
                if (t.related, t.constrained) != (first.related, first.constrained):
                    raise YocinError(f"{t.source}, {name}: its indices differ from the pin's other tables', and the "
                                     f"search of a pin runs one grid")
    if not out:
        raise YocinError(f"{shown(path)}: cell {cell.name} has no constraint groups")
    return out


def axes(found: list[lookup.ConstraintGroup]) -> tuple[list[float], list[float]]:
    """The log-middles of a pin's clock and data indices; a table of one variable has one data point, 0."""
    t = found[0].table(TABLES["rise"])
    return middles(t.related), (middles(t.constrained) if t.constrained else [0.0])


def seeds(found: list[lookup.ConstraintGroup], kind: str, edge: str, grid: tuple[list, list]) -> dict:
    """Each point's seed: the table's value there, a bound wide on each side. A direct value outside it misses the
    bound, and its search goes on from the full bracket's end."""
    g = next(g for g in found if g.timing_type == constraint.TIMING_TYPES[kind])
    t = g.table(TABLES[edge])
    out = {}
    for i, x in enumerate(grid[0]):
        for j, y in enumerate(grid[1]):
            v = t.at(x, y if t.constrained else None, f"{g.pin} {g.timing_type} {TABLES[edge]} seed")
            out[(i, j)] = (v, max(REL_BOUND * abs(v), FLOOR))
    return out


def compare(cell, tables: dict[str, list], points: dict[str, dict]) -> list[Row]:
    """A row for each table at each pair of middles: the table's bilinear value against the largest direct value
    over the pin's states."""
    rows = []
    for pin, found in tables.items():
        clock_axis, data_axis = axes(found)
        whole = constraint.plan(cell, pin, sizes=(len(clock_axis), len(data_axis)))
        for g in found:
            kind = next(c for c, t in constraint.TIMING_TYPES.items() if t == g.timing_type)
            for edge, name in TABLES.items():
                t = g.table(name)
                for i in whole.points_i:
                    for j in whole.points_j:
                        direct = max(points[pin][(kind, edge, k, i, j)]["value"] for k in whole.states)
                        constrained = None if whole.clock else data_axis[j]
                        where = f"{pin} {g.timing_type} {name} at ({i}, {j})"
                        rows.append(Row(pin, g.timing_type, name, clock_axis[i], constrained,
                                        t.at(clock_axis[i], constrained, where), direct))
    return rows


# --------------------------------------------------------------------------------------------- runs

@dataclass(frozen=True)
class Setup:
    cell: str
    corner: str
    lib: Path
    netlist_dir: Path
    work: Path
    jobs: int


def setup(args) -> Setup:
    """The check's conditions: from signoff's environment when it runs the check, else from the options."""
    corner = os.environ.get(ENV["corner"]) or args.corner
    work = Path(os.environ.get(ENV["dir"]) or args.work or folders.BUILD / JOB / corner)
    lib = Path(args.lib or ROOT / "lib" / corner / f"{args.cell}.lib")
    if not lib.is_file():
        raise YocinError(f"Liberty {shown(lib)} is missing")
    netlist_dir = ROOT / "netlists"
    if given := os.environ.get(ENV["netlist"]):
        # signoff's own extraction, under the name the deck includes
        if not Path(given).is_file():
            raise YocinError(f"signoff's netlist {given} is missing")
        netlist_dir = work / "netlist"
        netlist_dir.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(given, netlist_dir / f"{args.cell}.spice")
    return Setup(args.cell, corner, lib, netlist_dir, work, args.jobs or len(os.sched_getaffinity(0)))


def search(s: Setup, cell, tables: dict[str, list]) -> dict[str, dict]:
    """The direct search of every pin's parts at its middles, side by side; each pin's points by key. A pin of one
    state seeds each point from the table. A pin of more than one state runs each state alone and seeds a point
    from the points before it, since the table holds only the largest state and would miss the others."""
    b = jobs.basis(s.cell, s.corner)
    nom = nominal.obtain(s.corner, run_if_needed=True)
    found: dict[str, dict] = {pin: {} for pin in tables}

    def task(pin: str, part: constraint.Plan, seeded: bool) -> jobs.Task:
        grid = axes(tables[pin])
        given = seeds(tables[pin], part.constraints[0], part.edges[0], grid) if seeded else None

        def run() -> list:
            run_dir = s.work / part.name
            deck = constraint.render(b.cell, b.corner, nom, b.th, b.corner.vdd, b.max_tr, b.kit.models,
                                     s.netlist_dir, b.kit.supplies, pin, run_dir=run_dir, search=part, axes=grid,
                                     given=given)
            text = session.run_ngspice(deck, run_dir, part.name, f"{s.cell}/{part.name}")
            found[pin].update(constraint.parse(text, cell, part, f"{s.cell}/{part.name}"))
            print(f"constraintbetween {part.name}: {len(part.points())} points done", flush=True)
            return []
        return jobs.Task(part.name, part.typical(), run)

    # one job a part and state
    tasks = []
    for pin in tables:
        for part in constraint.parts(cell, pin, sizes=tuple(len(a) for a in axes(tables[pin]))):
            if len(part.states) == 1:
                tasks.append(task(pin, part, True))
            else:
                tasks += [task(pin, replace(part, states=(k,), label=f"state{k}"), False) for k in part.states]
    print(f"constraintbetween {s.cell} at {s.corner}: {len(tasks)} searches on {s.jobs} cores", flush=True)
    failed = jobs.run_longest_first(tasks, s.jobs)
    if failed:
        raise YocinError("; ".join(f"{n}: {e}" for n, e in sorted(failed.items())))
    return found


def table(rows: list[Row]) -> list[str]:
    """The per-point table; no line has the form `name = value`, which signoff would read as a figure."""
    lines = [f"{'pin':<4} {'timing_type':<16} {'table':<15} {'CLK_ps':>8} {'pin_ps':>8} {'table_ps':>9} "
             f"{'direct_ps':>9} {'optimism_ps':>11} {'ratio':>6}"]
    lines += [f"{r.pin:<4} {r.timing_type:<16} {r.table_name:<15} {r.related * 1e12:8.4g} "
              f"{'-' if r.constrained is None else format(r.constrained * 1e12, '8.4g'):>8} {r.table * 1e12:9.2f} "
              f"{r.direct * 1e12:9.2f} {r.optimism * 1e12:11.2f} {r.ratio:6.3f}" for r in rows]
    return lines


def run(args) -> int:
    try:
        s = setup(args)
        cell = cells.get_cell(s.cell)
        tables = read_tables(s.lib, cell)
        points = search(s, cell, tables)
        rows = compare(cell, tables, points)
        w, o = worst(rows, lambda r: r.ratio), worst(rows, lambda r: r.optimism)
    except YocinError as e:
        print(f"constraintbetween: {e}", file=sys.stderr)
        return 1
    print(f"constraintbetween {s.cell} at {s.corner}: {len(rows)} table values at the log-middles of "
          f"{shown(s.lib)}")
    print("\n".join(table(rows)))
    print(f"constraint_err_ratio = {w.ratio:.6g}")
    print(f"worst: {w.where()}: table {w.table * 1e12:.2f} ps, direct {w.direct * 1e12:.2f} ps")
    print(f"constraint_optimism_ps = {o.optimism * 1e12:.4g}")
    print(f"most optimistic: {o.where()}: table {o.table * 1e12:.2f} ps, direct {o.direct * 1e12:.2f} ps")
    return 0


DESCRIPTION = """\
Reads every setup_rising, hold_rising and min_pulse_width table of a cell with an ff group at the log-middle of
each interval of both axes, bilinearly as OpenSTA does, and searches each of those points directly with the
characterisation's search. Prints each point, constraint_err_ratio (the worst |table - direct| over
max(5 % |direct|, 2 ps), 1 the limit) and constraint_optimism_ps (the most that a table lies below its search).
Under signoff it takes the corner, netlist and work folder from SIGNOFF_CORNER, SIGNOFF_NETLIST and SIGNOFF_DIR."""


def add_parser(subparsers) -> argparse.ArgumentParser:
    p = subparsers.add_parser("constraintbetween", help="constraint tables between grid points against a search",
                              description=DESCRIPTION, formatter_class=argparse.RawDescriptionHelpFormatter)
    p.add_argument("--cell", default=DEFAULT_CELL)
    p.add_argument("--corner", default=DEFAULT_CORNER)
    p.add_argument("--lib", help="Liberty file (default lib/<corner>/<cell>.lib)")
    p.add_argument("--work", help=f"run folders (default build/{JOB}/<corner>)")
    p.add_argument("--jobs", type=int, help="searches side by side (default every core)")
    p.set_defaults(func=run)
    return p
