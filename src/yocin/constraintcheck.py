"""Setup and hold check."""

from __future__ import annotations

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

# The check reads the Liberty with lookup and measures with a deck of its own; it never imports the constraint
# search or the Liberty writer. It takes the sequential prologue and the RESULT line reader from session, so that
# it stores Q as every other deck of the cell does.
from yocin import ROOT, YocinError, folders, heldout, lookup, session
from yocin.sta import shown
from yocin.waveform import RAIL, Edge

TEMPLATE = ROOT / "benches" / "constraint.sp.j2"
JOB = "constraintcheck"
DECK = "constraint"
BLOCK = "constraint"
DEFAULT_CORNER = "tt_025C_1v80"

# name the cell and its pins
CELL = "sdfxtp_1"             # after the kit's library prefix
DATA, CLOCK, OUTPUT = "D", "CLK", "Q"
STATE = "!SCD&!SCE"           # SCD and SCE held low, so that D reaches Q

CONSTRAINTS = ("setup_rising", "hold_rising")
EDGES = ("rise", "fall")
TABLES = {"rise": "rise_constraint", "fall": "fall_constraint"}

# move the written value by 5 % of its magnitude each way; clock-to-Q 10 % over the reference is a miss
MARGIN = 0.05
PUSH = 1.10

# time the runs
WAIT = 1e-9                   # settle bound of Q and the latches at the nominal load
STOP_WAITS = 2                # the stop lies this many waits after the last edge ends
STEPS_PER_RAMP = 20
STEPS_PER_STOP = 2000
DIGITS = 6                    # ngspice's $& expansion keeps 6 significant digits, so every time is rounded to them
OFFSET_TOLERANCE = 0.1e-12    # D's measured offset from CLK against the placed one

RESULT_KEYS = ("run", "q_pre", "q_end", "offset", "clock_to_q")
NONE = "none"


def cell_name() -> str:
    """The full cell name, with the kit's library prefix."""
    from yocin import kit
    return f"{kit.load_kit().library}__{CELL}"


# --------------------------------------------------------------------------------------------- Liberty

@dataclass(frozen=True)
class Point:
    """One written value of D at the grid point, in s."""
    constraint: str           # setup_rising or hold_rising
    edge: str                 # D's edge, rise or fall
    value: float              # as written
    related: float            # CLK's transition at the point
    constrained: float        # D's transition at the point
    source: str

    @property
    def name(self) -> str:
        """setup_rise, hold_fall, ..."""
        return f"{self.constraint.split('_')[0]}_{self.edge}"


def read_points(path: Path, cell: str) -> list[Point]:
    """The four written values of D at the grid's middle point (index n // 2 of each axis): setup_rising and
    hold_rising, rise_constraint and fall_constraint. A missing group or table, or a point at another CLK
    transition than the others, fails."""
    path = Path(path)
    groups = lookup.read_constraints(path, cell)
    points = []
    for constraint in CONSTRAINTS:
        # take each edge's value at the point
        group = lookup.find_constraint(groups, DATA, CLOCK, constraint, f"{shown(path)}: cell {cell}")
        for edge in EDGES:
            table = group.table(TABLES[edge])
            i, j = len(table.related) // 2, len(table.constrained) // 2
            points.append(Point(constraint=constraint, edge=edge, value=table.point(i, j), related=table.related[i],
                                constrained=table.constrained[j], source=f"{table.source}, {table.name}"))

    # check that one reference serves all four
    clocks = {p.related for p in points}
    if len(clocks) != 1:
        raise YocinError(f"{shown(path)}: the grid's middle point lies at {len(clocks)} CLK transitions "
                         f"({', '.join(f'{c * 1e12:.5g}' for c in sorted(clocks))} ps) across the four tables")
    return points


# ------------------------------------------------------------------------------------------------ runs

@dataclass(frozen=True)
class Run:
    """One transient: D's levels (0 or 1) and the offset of its crossing from CLK's (s), None for a reference."""
    name: str
    stored: int               # Q before the clock edge; D during the prologue's capture
    before: int               # D from the move to its edge
    after: int                # D after its edge
    captured: int             # the level Q must take
    offset: float | None      # D's crossing less CLK's: -setup, +hold
    data_slew: float          # s; unused without an edge
    clock_slew: float         # s


def relaxed(value: float) -> float:
    return value + MARGIN * abs(value)


def tight(value: float) -> float:
    return value - MARGIN * abs(value)


def point_runs(point: Point) -> dict[str, Run]:
    """The relaxed and the tight run of one written value."""
    before = 0 if point.edge == "rise" else 1
    after = 1 - before

    # capture the new data at setup, the old at hold
    captured = after if point.constraint.startswith("setup") else before
    sign = -1 if point.constraint.startswith("setup") else 1
    return {side: Run(name=f"{point.name}_{side}", stored=1 - captured, before=before, after=after, captured=captured,
                      offset=sign * move(point.value), data_slew=point.constrained, clock_slew=point.related)
            for side, move in (("relaxed", relaxed), ("tight", tight))}


def reference_run(captured: int, clock_slew: float) -> Run:
    """Q's capture with D long settled at the captured level."""
    return Run(name=f"reference_{'rise' if captured else 'fall'}", stored=1 - captured, before=captured,
               after=captured, captured=captured, offset=None, data_slew=0.0, clock_slew=clock_slew)


def plan(points: list[Point]) -> list[Run]:
    """Both references, then each point's relaxed and tight run."""
    runs = [reference_run(c, points[0].related) for c in (1, 0)]
    for p in points:
        runs += point_runs(p).values()
    return runs


# ------------------------------------------------------------------------------------------------ deck

@dataclass(frozen=True)
class Setup(heldout.Plain):
    """What the deck is rendered from: a plain deck's setup and the nominal point."""
    slew_nominal: dict         # edge -> the nominal slew (s), which the prologue's ramps take
    load: float                # F


def setup(corner_name: str, nominal: dict) -> Setup:
    """The corner's conditions, the kit's models and thresholds, the cell's netlist, the nominal point."""
    return Setup(**heldout.plain(cell_name(), corner_name),
                 slew_nominal={e: float(nominal[f"slew_nom_{e}"]) for e in EDGES}, load=float(nominal["load_nom"]))


def rounded(x: float) -> float:
    return float(f"{x:.{DIGITS}g}")


def crossing(edge: Edge, start: float, end: float) -> float:
    """When a straight ramp from start to end crosses the edge's input threshold."""
    return start + (end - start) * (edge.v_threshold_in - edge.v0) / (edge.v1 - edge.v0)


@dataclass(frozen=True)
class Times:
    """A run's times in s, rounded as the deck writes them, and the offset they place."""
    move_end: float
    data_start: float
    data_end: float
    clock_start: float
    clock_end: float
    stop: float
    max_step: float
    offset: float | None


def prologue(bench: Setup) -> dict[str, float]:
    """The prologue's ramps and times, rounded."""
    ramps = {e: Edge(e, bench.thresholds, bench.vdd).full_swing(bench.slew_nominal[e]) for e in EDGES}
    times = session.prologue_times(rounded(ramps["rise"]), rounded(ramps["fall"]), WAIT)
    out = {k: rounded(v) for k, v in times.items()}
    out.update(ramp_rise=rounded(ramps["rise"]), ramp_fall=rounded(ramps["fall"]))
    return out


def schedule(bench: Setup, run: Run) -> Times:
    """Place CLK's measured edge no earlier than the prologue's start, later where D's edge must start first."""
    pro = prologue(bench)
    clock = Edge("rise", bench.thresholds, bench.vdd)
    ramp_clock = rounded(clock.full_swing(run.clock_slew))

    # move D to its level before the edge
    move_edge = "rise" if run.before > run.stored else "fall"
    move_end = rounded(pro["move"] + pro[f"ramp_{move_edge}"])

    # place D's edge offset from CLK's, both ramps starting at the prologue's start or later
    if run.offset is None:
        clock_start = pro["start"]
        data_start, data_ramp, data = clock_start, ramp_clock, None
    else:
        data = Edge("rise" if run.after > run.before else "fall", bench.thresholds, bench.vdd)
        data_ramp = rounded(data.full_swing(run.data_slew))
        lead_clock = crossing(clock, 0.0, ramp_clock)
        lead_data = crossing(data, 0.0, data_ramp)
        clock_start = rounded(pro["start"] + max(0.0, lead_data - lead_clock - run.offset))
        data_start = rounded(clock_start + lead_clock + run.offset - lead_data)
    data_end = rounded(data_start + data_ramp)
    clock_end = rounded(clock_start + ramp_clock)

    # stop two waits after the last edge ends
    stop = rounded(max(clock_end, data_end) + STOP_WAITS * WAIT)
    shortest = min(pro["ramp_rise"], pro["ramp_fall"], ramp_clock, data_ramp)
    max_step = rounded(min(shortest / STEPS_PER_RAMP, stop / STEPS_PER_STOP))
    offset = None if data is None else crossing(data, data_start, data_end) - crossing(clock, clock_start, clock_end)
    return Times(move_end=move_end, data_start=data_start, data_end=data_end, clock_start=clock_start,
                 clock_end=clock_end, stop=stop, max_step=max_step, offset=offset)


def comment(run: Run) -> str:
    """One line of the deck's run list."""
    q = f"Q {'rises' if run.captured else 'falls'} to {run.captured}"
    if run.offset is None:
        return f"{q}, D settled at {run.captured}"
    edge = "rises" if run.after > run.before else "falls"
    way = "before" if run.offset < 0 else "after"
    return f"{q}, D {edge} {abs(run.offset) * 1e12:.6g} ps {way} CLK at a {run.data_slew * 1e12:.5g} ps transition"


def render(bench: Setup, runs: list[Run], run_dir: Path) -> str:
    """The deck's text: one cell, its runs in one control loop."""

    # check the netlist's signal ports
    ports = heldout.subckt_ports(bench.netlist, bench.cell)
    signals = [p for p in ports if p not in bench.levels]
    if sorted(signals) != sorted((CLOCK, DATA, "SCD", "SCE", OUTPUT)):
        raise YocinError(f"netlist {shown(bench.netlist)}: .subckt {bench.cell} has the signal ports "
                         f"{' '.join(signals)}, not {CLOCK} {DATA} SCD SCE {OUTPUT}")

    # lay out each run's row, in the deck's column order
    pro = prologue(bench)
    rows = []
    for run in runs:
        t = schedule(bench, run)
        times = [t.move_end, t.data_start, t.data_end, t.clock_start, t.clock_end, t.stop, t.max_step]
        levels = [run.stored, run.before, run.after, run.captured, int(run.offset is not None)]
        rows.append(dict(name=run.name, comment=comment(run),
                         row=[str(x) for x in levels] + [f"{x:.{DIGITS}g}" for x in times]))

    # relative paths keep the run folder runnable where it lies
    netlist = os.path.relpath(Path(bench.netlist).resolve(), Path(run_dir).resolve())
    rise, fall = Edge("rise", bench.thresholds, bench.vdd), Edge("fall", bench.thresholds, bench.vdd)
    return session.template(TEMPLATE).render(
        cell=bench.cell, corner=bench.corner, process=bench.process, vdd=f"{bench.vdd:g}", temp=f"{bench.temp:g}",
        models=str(Path(bench.models).resolve()), netlist=netlist, deck=f"{DECK}.sp",
        supplies=[dict(node=p.lower(), level=f"{bench.levels[p] * bench.vdd:g}") for p in ports if p in bench.levels],
        nodes=[p.lower() for p in ports], load=f"{bench.load * 1e15:.6g}f",
        t_rise=f"{pro['rise']:.{DIGITS}g}", t_rise_end=f"{rounded(pro['rise'] + pro['ramp_rise']):.{DIGITS}g}",
        t_fall=f"{pro['fall']:.{DIGITS}g}", t_fall_end=f"{rounded(pro['fall'] + pro['ramp_fall']):.{DIGITS}g}",
        t_move=f"{pro['move']:.{DIGITS}g}", at={k: f"{pro[k] * 1e9:.6g} ns" for k in ("rise", "fall", "move")},
        v_in_rise=f"{rise.v_threshold_in:.6g}", v_in_fall=f"{fall.v_threshold_in:.6g}",
        v_out_rise=f"{rise.v_threshold_out:.6g}", v_out_fall=f"{fall.v_threshold_out:.6g}", runs=rows)


# --------------------------------------------------------------------------------------------- results

@dataclass(frozen=True)
class Result:
    """One run's figures from its RESULT line, in V and s."""
    q_pre: float
    q_end: float
    offset: float | None
    clock_to_q: float | None


def read_results(text: str, runs: list[Run]) -> dict[str, Result]:
    """Run name -> its figures. An ngspice error, a garbled, repeated, unknown or missing RESULT line, or a missing
    end line fails, naming it."""
    where = f"{JOB} deck"
    for line in text.splitlines():
        if heldout._ERROR.search(line):
            raise YocinError(f"{where}: ngspice: {line.strip()}")
    plans = {r.name: r for r in runs}
    found: dict[str, Result] = {}
    for line, block, fields in session.result_records(text, where, "deck"):
        if block != BLOCK:
            raise YocinError(f"{where}: RESULT line of block {block!r}, not {BLOCK}: {line}")
        session.check_keys(fields, RESULT_KEYS, where, line)
        name = fields["run"]
        if name not in plans:
            raise YocinError(f"{where}: a run the deck does not have: {line}")
        if name in found:
            raise YocinError(f"{where}: run {name} has two RESULT lines")
        here = f"{where}, run {name}"
        levels = session.numbers(fields, ("q_pre", "q_end"), here)

        # take offset and clock_to_q as numbers, or none where the run has none
        optional = {}
        for key in ("offset", "clock_to_q"):
            if fields[key] == NONE:
                optional[key] = None
            else:
                optional[key] = session.numbers(fields, (key,), here)[key]
        if (optional["offset"] is None) != (plans[name].offset is None):
            raise YocinError(f"{here}: offset={fields['offset']}, and the run "
                             f"{'has no' if plans[name].offset is None else 'has a'} D edge: {line}")
        found[name] = Result(q_pre=levels["q_pre"], q_end=levels["q_end"], **optional)
    if missing := [r.name for r in runs if r.name not in found]:
        raise YocinError(f"{where}: no RESULT line for run {', '.join(missing)}")
    return found


@dataclass(frozen=True)
class Capture:
    """What Q did after the clock edge."""
    clock_to_q: float | None   # s; None where Q did not end past its threshold
    settled: bool              # Q within RAIL of vdd of the captured level at the stop

    @property
    def text(self) -> str:
        if self.clock_to_q is None:
            return "no capture"
        return f"{self.clock_to_q * 1e12:.2f}" + ("" if self.settled else " unsettled")


def capture(run: Run, times: Times, result: Result, vdd: float) -> Capture:
    """The run's capture. Q off its stored level before the clock edge, D's edge off its place, or a clock-to-Q
    that is not positive fails."""
    here = f"run {run.name}"

    # check the stored state
    want = run.stored * vdd
    if abs(result.q_pre - want) > RAIL * vdd:
        raise YocinError(f"{here}: pin {DATA} in state {STATE}: Q stored {run.stored} before the clock edge, "
                         f"want {want:g} V, seen {result.q_pre:.3f} V")

    # check D's edge
    if run.offset is not None:
        if result.offset is None or abs(result.offset - times.offset) > OFFSET_TOLERANCE:
            seen = "none" if result.offset is None else f"{result.offset * 1e12:.4f} ps"
            raise YocinError(f"{here}: D crosses {seen} from CLK, placed at {times.offset * 1e12:.4f} ps")

    # check Q's end against the deck's crossing
    settled = abs(result.q_end - run.captured * vdd) <= RAIL * vdd
    if result.clock_to_q is None:
        if settled:
            raise YocinError(f"{here}: Q ends at {result.q_end:.3f} V, the captured level, with no clock-to-Q")
        return Capture(None, False)
    if not result.clock_to_q > 0:
        raise YocinError(f"{here}: clock-to-Q {result.clock_to_q * 1e12:.4g} ps is not positive")
    return Capture(result.clock_to_q, settled)


def reference(run: Run, got: Capture) -> float:
    """The reference clock-to-Q; a reference run must capture cleanly."""
    if got.clock_to_q is None or not got.settled:
        raise YocinError(f"run {run.name}: with D long settled Q does not capture {run.captured} ({got.text})")
    return got.clock_to_q


def ratio(got: Capture, reference_clock_to_q: float) -> float | None:
    """Clock-to-Q over the reference; None without a capture."""
    return None if got.clock_to_q is None else got.clock_to_q / reference_clock_to_q


def clean(got: Capture, reference_clock_to_q: float) -> bool:
    """Q settles at the captured level with clock-to-Q at most PUSH times the reference."""
    r = ratio(got, reference_clock_to_q)
    return r is not None and got.settled and r <= PUSH


@dataclass(frozen=True)
class Row:
    """One written value: the reference and its relaxed and tight captures."""
    point: Point
    reference: float
    relaxed: Capture
    tight: Capture

    @property
    def relaxed_passes(self) -> bool:
        return clean(self.relaxed, self.reference)

    @property
    def tight_passes(self) -> bool:
        return not clean(self.tight, self.reference)

    @property
    def passes(self) -> bool:
        return self.relaxed_passes and self.tight_passes

    def misses(self) -> list[str]:
        """Why the row misses, one sentence a side."""
        out = []
        v = self.point.value
        if not self.relaxed_passes:
            out.append(f"at {relaxed(v) * 1e12:.4g} ps (written plus 5 %) Q does not capture cleanly: "
                       + self._why(self.relaxed))
        if not self.tight_passes:
            r = ratio(self.tight, self.reference)
            out.append(f"at {tight(v) * 1e12:.4g} ps (written minus 5 %) Q still captures, clock-to-Q "
                       f"{r:.4f} times the reference, not over {PUSH:g}")
        return out

    def _why(self, got: Capture) -> str:
        if got.clock_to_q is None:
            return "no capture"
        if not got.settled:
            return "Q does not settle at the captured level"
        return f"clock-to-Q {ratio(got, self.reference):.4f} times the reference, over {PUSH:g}"


def compare(points: list[Point], runs: list[Run], times: dict[str, Times], results: dict[str, Result],
            vdd: float) -> list[Row]:
    """Each written value's row."""
    captures = {r.name: capture(r, times[r.name], results[r.name], vdd) for r in runs}
    references = {r.captured: reference(r, captures[r.name]) for r in runs if r.offset is None}
    rows = []
    for p in points:
        pair = point_runs(p)
        rows.append(Row(point=p, reference=references[pair["relaxed"].captured],
                        relaxed=captures[pair["relaxed"].name], tight=captures[pair["tight"].name]))
    return rows


def table_lines(rows: list[Row]) -> list[str]:
    """The per-value table; no line has the form `name = value`, which signoff would read as a figure."""
    lines = [f"{'constraint':<13} {'edge':<5} {'written_ps':>10} {'reference_ps':>12} {'relaxed_ps':>10} "
             f"{'clock_to_q_ps':>16} {'ratio':>7} {'tight_ps':>10} {'clock_to_q_ps':>16} {'ratio':>7}  verdict"]
    for r in rows:
        v = r.point.value
        cells = []
        for got in (r.relaxed, r.tight):
            x = ratio(got, r.reference)
            cells.append(f"{got.text:>16} {'-' if x is None else f'{x:.4f}':>7}")
        lines.append(f"{r.point.constraint:<13} {r.point.edge:<5} {v * 1e12:10.3f} {r.reference * 1e12:12.2f} "
                     f"{relaxed(v) * 1e12:10.3f} {cells[0]} {tight(v) * 1e12:10.3f} {cells[1]}  "
                     f"{'pass' if r.passes else 'miss'}")
    return lines


# ------------------------------------------------------------------------------------------------- run

def run_dir(corner: str) -> Path:
    return folders.BUILD / "runs" / JOB / corner


def measure(bench: Setup, runs: list[Run], folder: Path) -> tuple[dict[str, Times], dict[str, Result]]:
    """Render the deck into the folder, run it in one ngspice process and read its runs."""
    times = {r.name: schedule(bench, r) for r in runs}
    done = []

    # report each run as its line arrives
    def progress(n: int) -> None:
        done.append(n)
        if len(done) <= len(runs):
            print(f"run {len(done)} of {len(runs)} done", flush=True)

    text = session.run_ngspice(render(bench, runs, folder), folder, DECK, f"{JOB} deck", progress=progress)
    return times, read_results(text, runs)


def check(corner: str, lib: Path, folder: Path | None = None) -> list[Row]:
    """The rows of D's four written values at the grid point."""
    from yocin import nominal
    bench = setup(corner, nominal.obtain(corner, run_if_needed=False))
    print(f"constraintcheck {bench.cell} at {corner} ({bench.process}, {bench.vdd:g} V, {bench.temp:g} C): "
          f"Liberty {shown(lib)}", flush=True)

    # read the four values
    points = read_points(lib, bench.cell)
    p = points[0]
    print(f"point: the middle of the grid: {CLOCK} transition "
          f"{p.related * 1e12:.5g} ps, {DATA} transition {p.constrained * 1e12:.5g} ps", flush=True)
    print(f"Q on the nominal load {bench.load * 1e15:.6g} fF with {STATE}; each value relaxed and tightened by "
          f"{MARGIN * 100:g} % of its magnitude against a clock-to-Q {PUSH:g} times the reference", flush=True)

    # run the deck
    runs = plan(points)
    folder = folder or run_dir(corner)
    print(f"ngspice: {len(runs)} runs in {shown(folder / f'{DECK}.sp')}", flush=True)
    times, results = measure(bench, runs, folder)
    return compare(points, runs, times, results, bench.vdd)


def run(args) -> int:
    try:
        lib = Path(args.lib) if args.lib else ROOT / "lib" / args.corner / f"{cell_name()}.lib"
        rows = check(args.corner, lib)
    except YocinError as e:
        print(f"constraintcheck: {e}", file=sys.stderr)
        return 2
    print("\n".join(table_lines(rows)))
    misses = [r for r in rows if not r.passes]
    print(f"constraint_misses = {len(misses)}")
    for r in misses:
        for why in r.misses():
            print(f"constraintcheck: {r.point.constraint} {r.point.edge} written {r.point.value * 1e12:.4g} ps: {why}",
                  file=sys.stderr)
    return 1 if misses else 0


DESCRIPTION = """Setup and hold check: D's setup_rising and hold_rising values of the sdfxtp_1 Liberty, rise_constraint
and fall_constraint, at the grid point of index n // 2 on each axis, against a plain deck of its own
(benches/constraint.sp.j2). Each value is run relaxed by 5 % of its magnitude, where Q must capture with a
clock-to-Q at most 10 % over the reference (D long settled), and tightened by 5 %, where it must not. It prints

    constraint_misses = the values that miss either side

and fails above 0."""


def _add_arguments(p: argparse.ArgumentParser) -> None:
    p.add_argument("--corner", default=DEFAULT_CORNER, help=f"corner name (default {DEFAULT_CORNER})")
    p.add_argument("--lib", default=None, help="Liberty of the cell (default lib/<corner>/<cell>.lib)")


def add_parser(subparsers) -> argparse.ArgumentParser:
    p = subparsers.add_parser("constraintcheck", help="sdfxtp_1's setup and hold values against a deck of its own",
                              description=DESCRIPTION, formatter_class=argparse.RawDescriptionHelpFormatter)
    _add_arguments(p)
    p.set_defaults(func=run)
    return p
