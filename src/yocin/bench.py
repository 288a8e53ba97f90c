"""Bench jobs, baseline and verdicts."""

from __future__ import annotations

import argparse
import csv
import datetime
import functools
import io
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from yocin import ROOT, YocinError, first_largest, git_state
from yocin import session

BENCH_DIR = ROOT / "bench"
BASELINE = BENCH_DIR / "baseline.csv"
CHANGESETS = BENCH_DIR / "changesets.toml"
THRESHOLDS = BENCH_DIR / "thresholds.toml"
LIB_CORNER = "tt_025C_1v80"           # the built cells: those with a Liberty in lib/<LIB_CORNER>
BASELINE_SET = "baseline"             # the job name of the baseline's own runs (reference numerics)
CAP_FIGURES = ("C_nom", "C_sl", "Miller_sl")
G = "g"                               # a pin with one arc; each arc of a pin with more: g@<output>/<sense>
IN_EDGES = ("rise", "fall")           # C figures: the input edge (rise_capacitance: input rising)
G_EDGES = ("rise", "fall", "mean")    # g: the output edge, as effort's g_rise, g_fall and g
COLUMNS = ("cell", "pin", "edge", "figure", "point", "value", "note", "run")
POINT_MATCH = 1e-4                    # a slow-light record at the grid's slew and load (6 printed digits)
DRIFT_STEP_PCT = 0.1                  # A5: the drift case moves figures this far past and short of a threshold
NOT_WRITTEN = "not written"


def short(cell: str) -> str:
    return cell.removeprefix("sky130_fd_sc_hd__")


# --- the specification's thresholds and the change sets ----------------------------------------------------

@dataclass(frozen=True)
class Thresholds:
    cap_pct: float
    g_pct: float


def _toml(path: Path, what: str) -> dict:
    path = Path(path)
    if not path.is_file():
        raise YocinError(f"{what} {path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as e:
        raise YocinError(f"{what} {path} is not TOML: {e}") from None


def load_thresholds(path: Path = THRESHOLDS) -> Thresholds:
    data = _toml(path, "bench thresholds")
    if set(data) != {"cap_pct", "g_pct"}:
        raise YocinError(f"bench thresholds {path}: keys {sorted(data)}, expected cap_pct and g_pct")
    for k, v in data.items():
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not 0 < v < 100:
            raise YocinError(f"bench thresholds {path}: {k} = {v!r} is not a percentage above 0")
    return Thresholds(float(data["cap_pct"]), float(data["g_pct"]))


@dataclass(frozen=True)
class ChangeSet:
    name: str
    about: str
    method: str
    reltol: float
    points: tuple[str, ...]           # its scope
    expect: str                       # "pass" or "flag"
    requirement: str = ""             # the brief's item its expectation shows (A6), if any

    @property
    def pending_key(self) -> str:
        """The signoff/pending row under which a verdict that differs from the expectation stands as a
        listed miss: the brief's item, else the change set's own R5 key."""
        return f"brief:{self.requirement}" if self.requirement else f"brief:R5:{self.name}"


_CS_KEYS = {"about", "method", "reltol", "points", "expect", "requirement"}


def bench_points() -> list[str]:
    """The bench PVT points of corners.toml, in its order."""
    return list(_bench_points())


@functools.lru_cache(maxsize=1)
def _bench_points() -> tuple[str, ...]:
    from yocin import kit as kitmod
    return tuple(c.name for c in kitmod.load_corners().values() if c.bench)


def load_changesets(path: Path = CHANGESETS) -> dict[str, ChangeSet]:
    """The change sets of bench/changesets.toml in file order; anything amiss is an error naming it."""
    data = _toml(path, "change set file")
    if not data:
        raise YocinError(f"change set file {path} names no change set")
    known = bench_points()
    out = {}
    for name, c in data.items():
        where = f"change set {name} in {path}"
        if name == BASELINE_SET:
            raise YocinError(f"{where}: the name {BASELINE_SET} is the baseline's own")
        if not isinstance(c, dict):
            raise YocinError(f"{where} is not a table")
        if unknown := sorted(set(c) - _CS_KEYS):
            raise YocinError(f"{where}: unknown key {', '.join(unknown)}")
        for k in ("about", "points", "expect"):
            if k not in c:
                raise YocinError(f"{where}: no {k}")
        method = c.get("method", "trap")
        if method not in session.METHODS:
            raise YocinError(f"{where}: method {method!r} is not one of {', '.join(session.METHODS)}")
        reltol = c.get("reltol", session.REFTOL)
        if isinstance(reltol, bool) or not isinstance(reltol, (int, float)) or not 0 < reltol < 1:
            raise YocinError(f"{where}: reltol {reltol!r} is not a number between 0 and 1")
        if c["expect"] not in ("pass", "flag"):
            raise YocinError(f"{where}: expect {c['expect']!r} is neither pass nor flag")
        pts = c["points"]
        if pts == "all":
            pts = known
        if not isinstance(pts, list) or not pts or not all(isinstance(p, str) for p in pts):
            raise YocinError(f"{where}: points is neither \"all\" nor a list of bench points")
        if bad := [p for p in pts if p not in known]:
            raise YocinError(f"{where}: {bad[0]} is not a bench point of corners.toml")
        req = c.get("requirement", "")
        if not isinstance(req, str):
            raise YocinError(f"{where}: requirement {req!r} is not a name")
        out[name] = ChangeSet(name, str(c["about"]), method, float(reltol), tuple(pts), c["expect"], req)
    return out


def built_cells() -> list[str]:
    """The cells with a Liberty in lib/<LIB_CORNER>, in the cells file's order."""
    from yocin import cells as cellmod
    have = {p.stem for p in (ROOT / "lib" / LIB_CORNER).glob("*.lib")}
    return [c for c in cellmod.all_cells() if c in have]


# --- the figures a bench job makes -------------------------------------------------------------------------

def is_g(figure: str) -> bool:
    return figure == G or figure.startswith(f"{G}@")


def g_names(cell) -> dict[tuple[str, str, str], str]:
    """The g figure of each combinational arc (pin, output, timing_sense) of a switching pin, in the cells
    file's arc order: g where the pin has one arc, g@<output>/<sense> where it has more. inv_1 has none."""
    from yocin import cells as cellmod
    from yocin.effort import INV
    if cell.name == INV:
        return {}
    arcs = [(a.related_pin, a.output, a.timing_sense) for a in cellmod.arcs(cell)
            if a.timing_type == "combinational" and cell.pin_class[a.related_pin] == "switching"]
    # name each arc by the count of its pin's arcs
    per_pin = {p: sum(1 for a in arcs if a[0] == p) for p, _, _ in arcs}
    return {(p, o, s): G if per_pin[p] == 1 else f"{G}@{o}/{s}" for p, o, s in arcs}


def figure_keys(cell) -> list[tuple[str, str, str]]:
    """(pin, edge, figure) of every figure the bench makes of a cell, in row order."""
    g = g_names(cell)
    out = []
    for pin in cell.inputs:
        switching = cell.pin_class[pin] == "switching"
        for f in CAP_FIGURES:
            if f == "C_nom" or switching:
                out += [(pin, e, f) for e in IN_EDGES]
        for (p, _, _), f in g.items():
            if p == pin:
                out += [(pin, e, f) for e in G_EDGES]
    return out


@functools.lru_cache(maxsize=None)
def _planned(cell_name: str) -> tuple[tuple[str, str, str], ...]:
    """figure_keys of a cell of the cells file, by name (the baseline's reader and its row order ask per row)."""
    from yocin import cells as cellmod
    return tuple(figure_keys(cellmod.get_cell(cell_name)))


def cap_figures(su, res: dict) -> dict[tuple[str, str, str], float]:
    """C_nom, C_sl and Miller_sl (fF) by (pin, input edge, figure) from a bench job's checked result."""
    from yocin import pincap, waveform
    results = {int(k): v for k, v in res["steps"].items()}
    vdd = su.corner.vdd
    frac = {e: waveform.Edge(e, su.th, vdd).frac for e in IN_EDGES}
    slew_sl = session.slew_grid(su.th.min_slew, _max_transition(su), session.CAP_POINTS)[-1]
    nominal: dict = {}
    out: dict = {}
    for s in session.resolve_tables(su.cell, su.steps, results):
        if s.block != 1:
            continue
        rec = results[s.id]
        where = f"{su.cell.name}: {s.where()} slew {rec['sl']:.4e} load {rec['ld']:.4e}"
        pincap.stored_before(su.cell, s, rec, vdd)
        c_sw, _, miller = pincap.step_caps(rec, s.edge, frac[s.edge], vdd, where)
        if s.kind == "nominal":
            nominal.setdefault((s.pin, s.edge), []).append(c_sw)
            continue
        # the slow-light point: the capacitance grid's largest slew and smallest load
        if abs(rec["sl"] - slew_sl) > POINT_MATCH * slew_sl or \
                abs(rec["ld"] - session.TABLE_MIN_LOAD) > POINT_MATCH * session.TABLE_MIN_LOAD:
            raise YocinError(f"{where}: not the slow-light point ({slew_sl:.4e} s, {session.TABLE_MIN_LOAD:.4e} F)")
        out[(s.pin, s.edge, "C_sl")] = c_sw * 1e15
        out[(s.pin, s.edge, "Miller_sl")] = miller * 1e15
    for (pin, edge), cs in nominal.items():
        out[(pin, edge, "C_nom")] = pincap.nominal_mean(cs, f"{su.cell.name}/{pin} {edge}") * 1e15
    return out


def _max_transition(su) -> float:
    return su.header.default_max_transition * su.header.time_scale


def stored_levels(su, res: dict) -> None:
    """Block 2 of a cell with an ff group: the stored output at its prologue's level before each measured edge.
    The bench takes no figure from a clock arc's sweep, but the C_max line times every block-1 step."""
    from yocin import timing
    for s in su.steps:
        if s.block != 2 or not s.stored:
            continue
        rec = res["steps"][str(s.id)]
        where = f"{su.cell.name}: {s.where()}"
        if "q0" not in rec:
            raise YocinError(f"{where}: no stored level q0 in the record")
        timing.stored_level(rec, s.held[s.output], su.corner.vdd, where)


def effort_arcs(su, res: dict, caps: dict[tuple[str, str, str], float]) -> list[dict]:
    """The slowest-state effort arcs of a bench job (yocin.effort), C_in from its own C_nom figures."""
    from yocin import effort
    results = {int(k): v for k, v in res["steps"].items()}
    liberty = {p: {e: {"liberty": {"mean": caps[(p, e, "C_nom")] * 1e-15}} for e in IN_EDGES}
               for p in su.cell.inputs}
    sw = effort.sweeps(su.cell, su.steps, results, liberty, su.nominal, su.corner.vdd)
    return effort.arcs(su.cell.name, sw)


def g_figures(arcs_by_cell: dict[str, list[dict]]) -> dict[tuple[str, str, str, str], tuple[float | None, str]]:
    """g by (cell, pin, output edge, figure): (value, "") or (None, why it is not written), as yocin effort
    writes it, with tau from inv_1's arc. The figure is g_names' for the effort arc; an effort arc the cell's
    arcs lack, or the reverse, fails."""
    from yocin import cells as cellmod, effort
    if effort.INV not in arcs_by_cell:
        raise YocinError(f"g needs the bench job of {effort.INV} (tau) at the same point and change set")
    (inv,) = arcs_by_cell[effort.INV]
    out = {}
    for cell, arcs in arcs_by_cell.items():
        if cell == effort.INV:
            continue
        # check the effort arcs against the cell's
        names = g_names(cellmod.get_cell(cell))
        have = {(a["pin"], a["output"], a["sense"]) for a in arcs}
        if have != set(names):
            odd = sorted(have ^ set(names))
            raise YocinError(f"{cell}: the effort arcs differ from the cell's at {'->'.join(odd[0][:2])} "
                             f"{odd[0][2]}")
        for a in arcs:
            fig = effort.figures(inv["fits"], a)
            name = names[(a["pin"], a["output"], a["sense"])]
            for e in G_EDGES:
                k = G if e == "mean" else f"g_{e}"
                out[(cell, a["pin"], e, name)] = (fig[k], "") if k in fig else \
                    (None, f"{NOT_WRITTEN}: {fig['missing'][e][0]}")
    return out


def point_figures(setups: dict[str, object], results: dict[str, dict]) -> dict[tuple, tuple[float | None, str]]:
    """Every figure of one change set at one point: (cell, pin, edge, figure) -> (value, note)."""
    from yocin import effort, jobs
    out: dict = {}
    arcs = {}
    for cell, su in setups.items():
        # check the job's deck and stored levels
        jobs.check_fingerprint(su, results[cell])
        stored_levels(su, results[cell])

        # keep the planned figures, C_nom alone where no output follows the pin
        caps = cap_figures(su, results[cell])
        planned = set(figure_keys(su.cell))
        out.update({(cell, *k): (v, "") for k, v in caps.items() if k in planned})
        if g_names(su.cell) or cell == effort.INV:
            arcs[cell] = effort_arcs(su, results[cell], caps)
    if arcs:
        out.update(g_figures(arcs))
    want = {(cell, *k) for cell, su in setups.items() for k in figure_keys(su.cell)}
    if set(out) != want:
        lack = sorted(want - set(out)) or sorted(set(out) - want)
        raise YocinError(f"the bench's figures differ from its plan at {' '.join(lack[0])}")
    return out


# --- jobs ---------------------------------------------------------------------------------------------------

def job_name(changeset: str) -> str:
    return f"bench/{changeset}"


def run_jobs(work: list[tuple[str, str, float, str]], cells: list[str], n_jobs: int, resume: bool
             ) -> tuple[dict, dict[tuple[str, str], str]]:
    """Bench jobs of (change set, method, reltol, point) x cells in one pool, longest first (by the plan's
    steps). Each point's nominal job (reference numerics) runs first where its result is missing or stale.
    Returns figures by (change set, point) and failures: (change set, point) -> what failed, naming cell and
    point (a job's own error names pin, edge, state, slew and load)."""
    from concurrent.futures import ThreadPoolExecutor, as_completed
    from rich.progress import Progress
    from yocin import effort, jobs, nominal as nominalmod

    points = sorted({w[3] for w in work}, key=[*bench_points()].index)
    need = list(cells) if effort.INV in cells else [effort.INV, *cells]
    failed: dict = {}
    with ThreadPoolExecutor(max_workers=max(1, n_jobs)) as pool:
        noms = {p: pool.submit(nominalmod.obtain, p, True) for p in points}
        nominal = {}
        for p, f in noms.items():
            try:
                nominal[p] = f.result()
            except YocinError as e:
                nominal[p] = None
                for w in work:
                    if w[3] == p:
                        failed[(w[0], p)] = f"nominal job at {p}: {e}"
        setups = {}
        for cs, method, reltol, p in work:
            if nominal[p] is None:
                continue
            for c in need:
                setups[(cs, p, c)] = jobs.setup(c, p, job=job_name(cs), nominal=nominal[p], plan="bench",
                                                method=method, reltol=reltol)
        # longest first, by the jobs' transients (one pool; the pool's threads take them in this order)
        order = sorted(setups, key=lambda k: -session.transients(setups[k].steps))
        results = {}
        with Progress() as prog:
            task = prog.add_task(f"bench: {len(order)} jobs", total=sum(session.result_lines(setups[k].steps)
                                                                          for k in order))
            futs = {pool.submit(jobs.simulate, setups[k], resume, lambda n: prog.advance(task, n)): k
                    for k in order}
            for f in as_completed(futs):
                cs, p, c = futs[f]
                try:
                    results[(cs, p, c)] = f.result()
                except YocinError as e:
                    failed.setdefault((cs, p), f"bench job {c} at {p} ({cs}): {e}")
    figures = {}
    for cs, _, _, p in work:
        if (cs, p) in failed:
            continue
        try:
            figures[(cs, p)] = {(*k[:4], p): v for k, v in point_figures(
                {c: setups[(cs, p, c)] for c in need}, {c: results[(cs, p, c)] for c in need}).items()
                if k[0] in cells}
        except YocinError as e:
            failed[(cs, p)] = f"figures of {cs} at {p}: {e}"
    return figures, failed


# --- the baseline -------------------------------------------------------------------------------------------

@dataclass(frozen=True)
class Row:
    value: float | None               # None: not written (note says why)
    note: str
    run: str


def _fmt(x: float) -> str:
    return f"{x:.7g}"


def run_name() -> str:
    s = git_state()
    if s["commit"] is None:
        return "no-git"
    return s["commit"] + ("+uncommitted" if s["dirty"] else "")


def read_baseline(path: Path = BASELINE) -> dict[tuple, Row]:
    """Rows by (cell, pin, edge, figure, point). A missing file, a garbled or repeated line is an error
    naming it; lines starting with # are comments."""
    from yocin import cells as cellmod
    path = Path(path)
    if not path.is_file():
        raise YocinError(f"bench baseline {path} is missing (yocin bench --write-baseline)")
    known_cells = cellmod.all_cells()
    points = set(bench_points())
    lines = [(n, ln) for n, ln in enumerate(path.read_text().splitlines(), 1) if ln.strip() and not ln.startswith("#")]
    if not lines or next(csv.reader([lines[0][1]])) != list(COLUMNS):
        where = f"line {lines[0][0]}" if lines else "no line"
        raise YocinError(f"bench baseline {path} {where}: the first line that is not a comment must be "
                         f"{','.join(COLUMNS)}")
    rows = {}
    for n, ln in lines[1:]:
        where = f"bench baseline {path} line {n}"
        f = next(csv.reader([ln]))
        if len(f) != len(COLUMNS):
            raise YocinError(f"{where}: {len(f)} fields, not {len(COLUMNS)}: {ln}")
        r = dict(zip(COLUMNS, f))
        cell = known_cells.get(r["cell"])
        if cell is None:
            raise YocinError(f"{where}: unknown cell {r['cell']!r}")
        if r["point"] not in points:
            raise YocinError(f"{where}: {r['point']!r} is not a bench point")
        if (r["pin"], r["edge"], r["figure"]) not in _planned(cell.name):
            raise YocinError(f"{where}: {r['pin']} {r['edge']} {r['figure']} is not a bench figure of {r['cell']}")
        if not r["run"]:
            raise YocinError(f"{where}: no run")
        if r["value"] == "":
            if not is_g(r["figure"]) or not r["note"].startswith(NOT_WRITTEN):
                raise YocinError(f"{where}: no value, and not a g that effort does not write: {ln}")
            value = None
        else:
            try:
                value = float(r["value"])
            except ValueError:
                raise YocinError(f"{where}: value {r['value']!r} is not a number") from None
            if not math.isfinite(value) or r["note"]:
                raise YocinError(f"{where}: value {r['value']!r} with note {r['note']!r}")
        key = (r["cell"], r["pin"], r["edge"], r["figure"], r["point"])
        if key in rows:
            raise YocinError(f"{where}: a second row for {' '.join(key)}")
        rows[key] = Row(value, r["note"], r["run"])
    return rows


def row_order(key: tuple) -> tuple:
    """Rows in the order point, cell, pin, figure, edge (corners.toml's, the cells file's, figure_keys'); a
    name none of them knows sorts last, so an error can name it."""
    from yocin import cells as cellmod

    def at(seq, x) -> int:
        return seq.index(x) if x in seq else len(seq)
    cells = cellmod.all_cells()
    cell, pin, edge, fig, point = key
    inputs = list(cells[cell].inputs) if cell in cells else []
    figures = list(dict.fromkeys(f for p, _, f in _planned(cell) if p == pin)) if cell in cells else []
    return (at(bench_points(), point), at(list(cells), cell), at(inputs, pin), at(figures, fig),
            at(G_EDGES if is_g(fig) else IN_EDGES, edge), key)


def baseline_text(rows: dict[tuple, Row], header: list[str]) -> str:
    buf = io.StringIO()
    for h in header:
        buf.write(f"# {h}\n")
    w = csv.writer(buf, lineterminator="\n")
    w.writerow(COLUMNS)
    for key in sorted(rows, key=row_order):
        r = rows[key]
        w.writerow([*key, "" if r.value is None else _fmt(r.value), r.note, r.run])
    return buf.getvalue()


def merge_baseline(old: dict[tuple, Row], new: dict[tuple, Row]) -> dict[tuple, Row]:
    """The new rows in place of every old row of the same (cell, point); other rows kept (a later cell or
    point joins the baseline without running the rest again)."""
    done = {(k[0], k[4]) for k in new}
    return {**{k: r for k, r in old.items() if (k[0], k[4]) not in done}, **new}


BASELINE_HEADER = [
    "yocin's bench baseline, written by `yocin bench --write-baseline` with the reference numerics (trap, reltol",
    "1e-4) at the rows' PVT points. Do not edit. One row per cell, pin, edge, figure and PVT point.",
    "C_nom, C_sl and Miller_sl are in fF by input edge. g has no unit and goes by output edge (rise, fall, mean).",
    "A pin with more than one arc has a figure g@<output>/<sense> per arc in place of g. A pin that no output",
    "follows (quiet, clock) has C_nom alone, the mean over its listed states.",
    "A g that yocin effort does not write is empty, with a note. run is the commit of the run that made the row",
    "(+uncommitted when the tree had changes not committed). yocin's guide defines the figures (Definitions, Bench).",
]


# --- comparison and verdicts --------------------------------------------------------------------------------

@dataclass(frozen=True)
class Delta:
    key: tuple                        # (cell, pin, edge, figure, point)
    base: float | None
    value: float | None
    base_note: str
    value_note: str
    basis: float                      # what the threshold is a share of: the pin's C (fF) or |baseline g|
    limit_pct: float

    @property
    def compared(self) -> bool:
        return self.base is not None and self.value is not None

    @property
    def pct(self) -> float:
        """The delta in percent of the basis; nan where a side is not written."""
        return (self.value - self.base) / self.basis * 100 if self.compared else math.nan

    @property
    def flagged(self) -> bool:
        if self.compared:
            return abs(self.pct) > self.limit_pct
        return (self.base is None) != (self.value is None)

    @property
    def ratio(self) -> float:
        """|delta| over the threshold; inf where one side is written and the other not, 0 where neither."""
        if self.compared:
            return abs(self.pct) / self.limit_pct
        return math.inf if self.flagged else 0.0


def pin_capacitance(baseline: dict[tuple, Row], cell: str, pin: str, point: str) -> float:
    """The basis of a C figure's threshold: the pin's baseline capacitance at the point, Liberty's
    capacitance, the mean of its two C_nom rows (fF)."""
    rise, fall = (baseline[(cell, pin, e, "C_nom", point)].value for e in IN_EDGES)
    return (rise + fall) / 2


def compare(baseline: dict[tuple, Row], measured: dict[tuple, tuple[float | None, str]], cells: list[str],
            points: list[str], thr: Thresholds) -> list[Delta]:
    """Each figure of the cells at the points against its baseline row. The baseline must hold exactly the
    rows of those cells and points that the bench makes (rows of other cells and points are not asked for),
    and the measurement every one of them: a missing or extra row is an error naming it."""
    from yocin import cells as cellmod
    want = {(c, *k, p) for c in cells for k in figure_keys(cellmod.get_cell(c)) for p in points}
    have = {k for k in baseline if k[0] in cells and k[4] in points}
    if missing := sorted(want - have, key=row_order):
        raise YocinError(f"bench baseline lacks {len(missing)} rows in scope, first {' '.join(missing[0])}")
    if extra := sorted(have - want, key=row_order):
        raise YocinError(f"bench baseline has {len(extra)} rows the bench does not make, first {' '.join(extra[0])}")
    if set(measured) != want:
        lack = sorted(want - set(measured), key=row_order) or sorted(set(measured) - want)
        raise YocinError(f"the rerun lacks or adds figures, first {' '.join(lack[0])}: no verdict")
    out = []
    for key in sorted(want, key=row_order):
        cell, pin, edge, fig, point = key
        b = baseline[key]
        v, note = measured[key]
        if is_g(fig):
            basis, lim = (abs(b.value) if b.value is not None else math.nan), thr.g_pct
        else:
            basis, lim = pin_capacitance(baseline, cell, pin, point), thr.cap_pct
        if b.value is not None and not basis > 0:
            raise YocinError(f"bench baseline {' '.join(key)}: threshold basis {basis} is not positive")
        out.append(Delta(key, b.value, v, b.note, note, basis, lim))
    return out


def _num(x: float | None, note: str) -> str:
    return (note or NOT_WRITTEN) if x is None else f"{x:.4f}"


def flag_line(d: Delta) -> str:
    cell, pin, edge, fig, point = d.key
    delta = f"{d.pct:+.2f} %" if d.compared else ("now written" if d.value is not None else "no longer written")
    return (f"FLAG {short(cell)}/{pin} {edge} {fig} {point} {_num(d.base, d.base_note)} -> "
            f"{_num(d.value, d.value_note)} ({delta})")


def verdict(deltas: list[Delta]) -> list[str]:
    """["PASS"], or one FLAG line per figure past its threshold, in row order."""
    flags = [flag_line(d) for d in deltas if d.flagged]
    return flags or ["PASS"]


def worst(deltas: list[Delta]) -> Delta | None:
    """The figure with the largest |delta| over its threshold; a tie keeps the first in row order; None
    where nothing was compared."""
    cands = [(d, d.ratio) for d in deltas if d.compared or d.flagged]
    return first_largest(cands, "worst delta") if cands else None


# --- output: delta table, histogram, report -----------------------------------------------------------------

COLS = [(f, e) for f in CAP_FIGURES for e in IN_EDGES] + [(G, e) for e in G_EDGES]
HIST_EDGES = (-10.0, -5.0, -3.0, -2.0, -1.0, -0.5, -0.1, 0.1, 0.5, 1.0, 2.0, 3.0, 5.0, 10.0)


def pin_table(deltas: list[Delta]) -> tuple[list[str], list[list[str]]]:
    """Per cell and pin, each figure's delta in % of its basis, the worst over the points (largest |delta|).
    A pin with more than one arc has its g figures in a row per arc, labelled with the figure's name."""
    head = ["cell/pin", *(f"{f} {e}" for f, e in COLS), "points"]
    by_row: dict = {}
    for d in deltas:
        own = d.key[3] if is_g(d.key[3]) and d.key[3] != G else ""
        by_row.setdefault((d.key[0], d.key[1], own), []).append(d)
    rows = []
    for (cell, pin, own), ds in by_row.items():
        cells = []
        for f, e in COLS:
            mine = [d for d in ds if (is_g(d.key[3]) if f == G else d.key[3] == f) and d.key[2] == e]
            if not mine:
                cells.append("")
                continue
            w = worst(mine)
            cells.append("not written" if w is None else (f"{w.pct:+.3f}" if w.compared else flag_line(w).split("(")[-1][:-1]))
        label = f"{short(cell)}/{pin}" + (f" {own}" if own else "")
        rows.append([label, *cells, str(len({d.key[4] for d in ds}))])
    return head, rows


def histogram(deltas: list[Delta]) -> list[tuple[str, int, int]]:
    """(bin, C and Miller count, g count) of the compared deltas in % of their basis; the bins are closed
    below, open above, with an open bin at each end."""
    edges = [-math.inf, *HIST_EDGES, math.inf]
    out = []
    for lo, hi in zip(edges, edges[1:]):
        label = f"[{lo:g}, {hi:g})" if math.isfinite(lo) else f"(-inf, {hi:g})"
        n = [sum(1 for d in deltas if d.compared and is_g(d.key[3]) == g and lo <= d.pct < hi)
             for g in (False, True)]
        out.append((label, *n))
    return out


def histogram_text(deltas: list[Delta], thr: Thresholds) -> list[str]:
    hist = histogram(deltas)
    top = max([c + g for _, c, g in hist] + [1])
    width = 40
    L = [f"deltas in % of the basis (C figures: the pin's C, threshold {thr.cap_pct:g} %; g: its baseline, "
         f"threshold {thr.g_pct:g} %); C = C_nom, C_sl, Miller_sl, g = g and g@<output>/<sense>; "
         f"{sum(1 for d in deltas if not d.compared)} not compared (not written)"]
    for label, c, g in hist:
        bar = "C" * round(width * c / top) + "g" * round(width * g / top)
        L.append(f"  {label:>14} {c:5d} {g:4d} |{bar}")
    return L


def histogram_png(by_set: dict[str, list[Delta]], thr: Thresholds, path: Path) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    n = len(by_set)
    fig, axes = plt.subplots(n, 1, figsize=(8, 2.4 * n), squeeze=False)
    for ax, (name, deltas) in zip(axes[:, 0], by_set.items()):
        hist = histogram(deltas)
        xs = range(len(hist))
        c = [h[1] for h in hist]
        g = [h[2] for h in hist]
        ax.bar(xs, c, label="C_nom, C_sl, Miller_sl")
        ax.bar(xs, g, bottom=c, label="g, g@<output>/<sense>")
        ax.set_xticks(list(xs), [h[0] for h in hist], rotation=45, fontsize=7)
        ax.set_title(f"{name}: deltas in % of their basis (C threshold {thr.cap_pct:g} %, g {thr.g_pct:g} %)",
                     fontsize=9)
        ax.set_ylabel("figures")
        ax.legend(fontsize=7)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=100)
    plt.close(fig)
    return path


def markdown_table(head: list[str], rows: list[list[str]]) -> list[str]:
    return ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)] + ["| " + " | ".join(r) + " |" for r in rows]


@dataclass
class Outcome:
    """One change set's result: its deltas and verdict, or why it has none."""
    cs: ChangeSet
    points: list[str]
    deltas: list[Delta] | None = None
    error: str = ""

    @property
    def lines(self) -> list[str]:
        return verdict(self.deltas) if self.deltas is not None else []

    @property
    def verdict(self) -> str | None:
        if self.deltas is None:
            return None
        return "flag" if any(d.flagged for d in self.deltas) else "pass"

    @property
    def expected(self) -> bool | None:
        return None if self.verdict is None else self.verdict == self.cs.expect


def summary_lines(o: Outcome, listed: set[str] = frozenset()) -> list[str]:
    """The change set's verdict line, its FLAG lines and its worst figure; listed: the signoff/pending keys."""
    head = f"{o.cs.name} ({o.cs.about}; {', '.join(o.points)}):"
    if o.deltas is None:
        return [f"{head} no verdict: {o.error}"]
    w = worst(o.deltas)
    word = "as expected" if o.expected else f"UNEXPECTED (expected {o.cs.expect})"
    if not o.expected and o.cs.pending_key in listed:
        word += f", a listed miss ({o.cs.pending_key} on signoff/pending)"
    L = [f"{head} {o.verdict.upper()}, {word}; {len(o.deltas)} figures"]
    L += [f"  {ln}" for ln in o.lines]
    if w is not None and w.compared:
        L.append(f"  worst: {short(w.key[0])}/{w.key[1]} {w.key[2]} {w.key[3]} {w.key[4]} {w.pct:+.3f} % "
                 f"({w.ratio:.3f} of its threshold)")
    return L


def report(outcomes: list[Outcome], thr: Thresholds, run: str, png: Path | None,
           listed: set[str] = frozenset()) -> str:
    L = ["# yocin bench", "", f"Run: {run}. Generated by `yocin bench`; do not edit.", "",
         "Figures and thresholds as the README defines them (Definitions, Bench): C_nom, "
         "C_sl, Miller_sl by input edge, g by output edge (g@<output>/<sense>, one per arc, on a pin with more "
         "than one arc); a C figure is flagged past "
         f"{thr.cap_pct:g} % of the pin's baseline capacitance at its point, a g past {thr.g_pct:g} % of its "
         "baseline. Deltas below are in percent of that basis.", ""]
    for o in outcomes:
        L += ["## " + o.cs.name, "", *summary_lines(o, listed), ""]
        if o.deltas is None:
            continue
        head, rows = pin_table(o.deltas)
        L += ["Per pin, the worst delta over the points (%):", "", *markdown_table(head, rows), "", "```",
              *histogram_text(o.deltas, thr), "```", ""]
    if png:
        L += [f"Histograms as a picture: {png.name} (written beside this report's run, not committed).", ""]
    L += [f"bench_unexpected_verdicts = {unexpected(outcomes)}"]
    return "\n".join(L) + "\n"


def unexpected(outcomes: list[Outcome]) -> int:
    """Change sets whose verdict differs from their expectation (a change set with no verdict counts too)."""
    return sum(1 for o in outcomes if o.expected is not True)


def pending_problems(outcomes: list[Outcome], keys: set[str]) -> list[str]:
    """A verdict that differs from its expectation fails unless it stands on signoff/pending under the change
    set's key, a listed miss with its measured deltas; a listed change set whose verdict is as expected must
    leave the list. A change set with no verdict always fails."""
    out = []
    for o in outcomes:
        key = o.cs.pending_key
        if o.expected is None:
            out.append(f"{o.cs.name}: no verdict")
        elif o.expected is False and key not in keys:
            out.append(f"{o.cs.name}: verdict {o.verdict}, expected {o.cs.expect}, and signoff/pending has no row {key}")
        elif o.expected is True and key in keys:
            out.append(f"{o.cs.name}: verdict {o.verdict} as expected, yet {key} stands on signoff/pending: drop the row")
    return out


# --- A5: the drift case ----------------------------------------------------------------------------------

def drifted(baseline: dict[tuple, Row], point: str, sign: int, margin_pct: float, thr: Thresholds
            ) -> dict[tuple, tuple[float | None, str]]:
    """The baseline as a rerun would give it with every written figure at `point` moved by sign x (its
    threshold + margin_pct) percent of its basis: C figures by cap_pct + margin_pct of the pin's C, g by
    g_pct + margin_pct of |g|. Every other row unchanged."""
    out = {}
    for key, r in baseline.items():
        cell, pin, edge, fig, p = key
        v = r.value
        if p == point and v is not None:
            if is_g(fig):
                v += sign * (thr.g_pct + margin_pct) / 100 * abs(r.value)
            else:
                v += sign * (thr.cap_pct + margin_pct) / 100 * pin_capacitance(baseline, cell, pin, p)
        out[key] = (v, r.note)
    return out


DRIFT_CASES = (("past, up", 1, DRIFT_STEP_PCT), ("past, down", -1, DRIFT_STEP_PCT),
               ("short, up", 1, -DRIFT_STEP_PCT), ("short, down", -1, -DRIFT_STEP_PCT))


def drift_case(baseline: dict[tuple, Row], point: str, thr: Thresholds) -> list[tuple[str, list[str], bool]]:
    """A5 on the baseline: `point`'s figures moved by each threshold plus DRIFT_STEP_PCT, up then down (that
    point alone flagged, every figure of it compared), and by each threshold minus DRIFT_STEP_PCT, up then
    down (every point passes). Returns (case, flagged points, as expected)."""
    cells = sorted({k[0] for k in baseline})
    points = [p for p in bench_points() if any(k[4] == p for k in baseline)]
    if point not in points:
        raise YocinError(f"drift case: the baseline has no rows at {point}")
    out = []
    for name, sign, margin in DRIFT_CASES:
        ds = compare(baseline, drifted(baseline, point, sign, margin, thr), cells, points, thr)
        flagged = sorted({d.key[4] for d in ds if d.flagged}, key=points.index)
        if margin > 0:
            ok = flagged == [point] and all(d.flagged for d in ds if d.key[4] == point and d.compared)
        else:
            ok = not flagged
        out.append((name, flagged, ok))
    return out


# --- the command --------------------------------------------------------------------------------------------

def _pick(named: list[str] | None, known: list[str], what: str, default: list[str]) -> list[str]:
    if not named:
        return default
    if named == ["all"]:
        return known
    if bad := [n for n in named if n not in known]:
        raise YocinError(f"unknown {what} {bad[0]} (known: {', '.join(known)})")
    return list(dict.fromkeys(named))


def run(args) -> int:
    from yocin import jobs
    thr = load_thresholds()
    points_known = bench_points()
    if args.drift_case:
        if args.drift_case not in points_known:
            raise YocinError(f"unknown bench point {args.drift_case} (known: {', '.join(points_known)})")
        status = 0
        for name, flagged, ok in drift_case(read_baseline(), args.drift_case, thr):
            print(f"drift case {args.drift_case}, {name}: flagged points {', '.join(flagged) or 'none'}: "
                  f"{'as expected' if ok else 'NOT as expected'}")
            status |= not ok
        return int(status)
    built = built_cells()
    cells = _pick(args.cells, built, "cell", built)
    sets = load_changesets()
    n_jobs = args.jobs or jobs.default_jobs()
    rn = run_name()     # the tree the run starts from: the rows and the report name it
    if args.write_baseline:
        points = _pick(args.points, points_known, "bench point", points_known)
        figures, failed = run_jobs([(BASELINE_SET, "trap", session.REFTOL, p) for p in points], cells, n_jobs,
                                   args.resume)
        if failed:
            for msg in failed.values():
                print(f"yocin bench: {msg}", file=sys.stderr)
            raise YocinError("baseline not written: a bench job failed")
        new = {k: Row(v, note, rn) for fig in figures.values() for k, (v, note) in fig.items()}
        old = read_baseline() if BASELINE.is_file() else {}
        BASELINE.write_text(baseline_text(merge_baseline(old, new), BASELINE_HEADER))
        print(f"wrote {BASELINE.relative_to(ROOT)}: {len(new)} rows at {len(points)} points for "
              f"{', '.join(short(c) for c in cells)} (run {rn})")
        return 0
    names = _pick(args.changesets, list(sets), "change set", list(sets))
    points = _pick(args.points, points_known, "bench point", [LIB_CORNER])
    baseline = read_baseline()
    work, scope = [], {}
    for n in names:
        cs = sets[n]
        scope[n] = [p for p in points if p in cs.points]
        if not scope[n] and args.changesets:
            raise YocinError(f"change set {n}: none of the points {', '.join(points)} is in its scope")
        work += [(n, cs.method, cs.reltol, p) for p in scope[n]]
    figures, failed = run_jobs(work, cells, n_jobs, args.resume)
    outcomes = []
    for n in names:
        if not scope[n]:
            print(f"{n}: not run (its scope holds none of {', '.join(points)})")
            continue
        o = Outcome(sets[n], scope[n])
        errs = [failed[(n, p)] for p in scope[n] if (n, p) in failed]
        if errs:
            o.error = "; ".join(errs)
        else:
            measured = {k: v for p in scope[n] for k, v in figures[(n, p)].items()}
            try:
                o.deltas = compare(baseline, measured, cells, scope[n], thr)
            except YocinError as e:
                o.error = str(e)
        outcomes.append(o)
    from yocin import pending_keys
    listed = pending_keys()
    _print(outcomes, thr, listed)
    resumed = " --resume` (stored results of matching fingerprint taken)" if args.resume else "`"
    rn = (f"`yocin bench --changesets {' '.join(names)} --points {' '.join(points)}{resumed} at {rn}, "
          f"{datetime.date.today().isoformat()}, cells {', '.join(short(c) for c in cells)}")
    png = None
    if args.png:
        done = {o.cs.name: o.deltas for o in outcomes if o.deltas is not None}
        if done:
            png = histogram_png(done, thr, Path(args.png))
            print(f"wrote {png}")
    if args.report:
        out = Path(args.report)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(report(outcomes, thr, rn, png, listed))
        print(f"wrote {out}")
    print(f"bench_unexpected_verdicts = {unexpected(outcomes)}")
    problems = pending_problems(outcomes, listed)
    for msg in problems:
        print(f"yocin bench: {msg}", file=sys.stderr)
    if any(o.deltas is None for o in outcomes):
        return 2
    if args.figure:
        # signoff's row judges bench_unexpected_verdicts: a run that made every verdict has done its part
        return 0
    return 1 if problems else 0


def text_table(head: list[str], rows: list[list[str]]) -> list[str]:
    """A fixed-width table, every column as wide as its widest cell (a terminal of any width shows it whole)."""
    w = [max(len(r[i]) for r in [head, *rows]) for i in range(len(head))]
    return ["  ".join(c.rjust(w[i]) for i, c in enumerate(r)) for r in [head, *rows]]


def _print(outcomes: list[Outcome], thr: Thresholds, listed: set[str]) -> None:
    for o in outcomes:
        if o.deltas is not None:
            head, rows = pin_table(o.deltas)
            print(f"{o.cs.name}: per pin, the worst delta over {len(o.points)} point(s), in % of the basis")
            print("\n".join(text_table(head, rows)))
            print("\n".join(histogram_text(o.deltas, thr)))
        for ln in summary_lines(o, listed):
            print(ln, file=sys.stdout if o.deltas is not None else sys.stderr)
        print()


def add_parser(sub) -> None:
    p = sub.add_parser("bench", help="R5: bench jobs against bench/baseline.csv, a verdict per change set",
                       description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    p.add_argument("--changesets", nargs="+", help="change sets of bench/changesets.toml (default: all)")
    p.add_argument("--points", nargs="+", help=f"bench PVT points, or all (default: {LIB_CORNER}; "
                                                "each change set runs at those in its scope)")
    p.add_argument("--cells", nargs="+", help=f"cells (default: those with a Liberty in lib/{LIB_CORNER})")
    p.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs (default: the CPUs usable)")
    p.add_argument("--resume", action="store_true",
                   help="take a stored bench result whose fingerprint matches its deck, netlist and models")
    p.add_argument("--report", help="write the markdown report here")
    p.add_argument("--png", help="write the histograms as a PNG here")
    p.add_argument("--figure", action="store_true",
                   help="for signoff's [[bench]]: its row judges the printed bench_unexpected_verdicts, so exit 0 "
                        "once every change set has its verdict (non-zero only when one has none)")
    g = p.add_mutually_exclusive_group()
    g.add_argument("--write-baseline", action="store_true",
                   help="run the bench jobs with the reference numerics and write their rows into bench/baseline.csv")
    g.add_argument("--drift-case", metavar="POINT", help="A5 on the committed baseline at one bench point")
    p.set_defaults(func=run)
