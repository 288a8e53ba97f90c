"""Default groups between grid points."""

from __future__ import annotations

import argparse
import math
import os
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

# The check reads the written Liberty with lookup and measures with a plain deck of its own; it never imports the
# session, timing or liberty. A state group's tables at the grid points tell which state is slowest there.
from yocin import ROOT, SLOWEST_TIE, YocinError, cells, folders, heldout, lookup
from yocin.sta import shown
from yocin.waveform import RAIL, Edge

TEMPLATE = ROOT / "benches" / "default.sp.j2"
JOB = "defaultbetween"
DEFAULT_CORNER = "tt_025C_1v80"
DEFAULT_CELL = "sky130_fd_sc_hd__fa_1"

REL_BOUND = 0.05              # 5 % of the direct value ...
FLOOR = 2e-12                 # ... or 2 ps, whichever is larger

# place the edge and the stop
T_START = 100e-12
STOP_DELAYS = 2               # the stop allows this many of the table's delays ...
STOP_TRANSITIONS = 4          # ... and transitions after the ramp's end, and SETTLE
SETTLE = 200e-12
STEPS_PER_RAMP = 20
STEPS_PER_STOP = 2000

RESULT_KEYS = ("t_in", "t_out", "o_a", "o_b", "v_pre", "v_end")


def err_ratio(table: float, direct: float) -> float:
    """|table - direct| / max(5 % |direct|, 2 ps); 1 is the limit."""
    return abs(table - direct) / max(REL_BOUND * abs(direct), FLOOR)


def log_middle(a: float, b: float) -> float:
    return math.sqrt(a * b)


def parse_when(when: str, inputs: list[str], related: str, where: str) -> dict[str, int]:
    """A `when` of literals joined by '&' (`B&!CIN`) as side pin -> level; anything else fails."""
    state: dict[str, int] = {}
    for literal in when.split("&"):
        literal = literal.strip()
        name = literal[1:] if literal.startswith("!") else literal
        if name not in inputs or name == related or name in state:
            raise YocinError(f"{where}: when \"{when}\": {literal!r} is not a literal of a side input")
        state[name] = 0 if literal.startswith("!") else 1
    if sorted(state) != sorted(p for p in inputs if p != related):
        raise YocinError(f"{where}: when \"{when}\" does not name every side input of {related}")
    return state


def state_text(state: dict[str, int]) -> str:
    return "&".join(p if v else f"!{p}" for p, v in state.items())


# ------------------------------------------------------------------------------------------- tables

@dataclass(frozen=True)
class Arc:
    """A default group and its state groups, for one output edge."""
    pin: str
    output: str
    sense: str
    out_edge: str
    default: lookup.TimingGroup
    states: tuple              # (state dict, its TimingGroup), in file order

    @property
    def name(self) -> str:
        return f"{self.pin}-{self.output}-{self.sense}-{self.out_edge}"

    @property
    def edge(self) -> str:
        """The input's edge."""
        return self.out_edge if self.sense == "positive_unate" else ("fall" if self.out_edge == "rise" else "rise")


def read_arcs(path: Path, cell) -> list[Arc]:
    """Each combinational default group with more than one state group of its arc and sense, per output edge.
    A state group's indices must be the default group's."""
    groups = lookup.read_groups(path, cell.name)
    arcs = []
    for d in groups:
        if d.when is not None or d.timing_type not in (None, "combinational"):
            continue
        if d.timing_sense not in ("positive_unate", "negative_unate"):
            raise YocinError(f"{d.source}: timing_sense {d.timing_sense}, not positive_unate or negative_unate")
        mine = [g for g in groups if g.when is not None and g.related_pin == d.related_pin and g.output == d.output
                and g.timing_sense == d.timing_sense and g.timing_type == d.timing_type]
        if len(mine) < 2:
            continue
        states = tuple((parse_when(g.when, cell.inputs, d.related_pin, g.source), g) for g in mine)
        for out_edge in ("rise", "fall"):
            for name in (f"cell_{out_edge}", f"{out_edge}_transition"):
                t = d.table(name)
                for _, g in states:
                    u = g.table(name)
                    if (u.slews, u.loads) != (t.slews, t.loads):
                        raise YocinError(f"{u.source}, {name}: its indices differ from the default group's")
            arcs.append(Arc(d.related_pin, d.output, d.timing_sense, out_edge, d, states))
    return arcs


def grid_label(arc: Arc, i: int, j: int) -> tuple:
    """Which states a grid point's tables hold: the slowest by the state groups' delays, the states whose delay
    the default group writes there, and those whose transition it writes."""
    delay, trans = f"cell_{arc.out_edge}", f"{arc.out_edge}_transition"
    values = [(state_text(st), g.table(delay).values[i][j], g.table(trans).values[i][j]) for st, g in arc.states]
    top = max(v[1] for v in values)
    d = arc.default.table(delay).values[i][j]
    t = arc.default.table(trans).values[i][j]
    return (frozenset(n for n, v, _ in values if v == top), frozenset(n for n, v, _ in values if v == d),
            frozenset(n for n, _, v in values if v == t))


@dataclass(frozen=True)
class Place:
    """A log-middle between two neighbouring grid points whose states differ (s, F)."""
    slew: float
    load: float
    between: str              # the two grid points, (slew index, load index)


def places(arc: Arc) -> list[Place]:
    """The log-middle of every pair of neighbouring grid points, along either axis, whose labels differ."""
    t = arc.default.table(f"cell_{arc.out_edge}")
    ni, nj = len(t.slews), len(t.loads)
    label = {(i, j): grid_label(arc, i, j) for i in range(ni) for j in range(nj)}
    out = []
    for i in range(ni):
        for j in range(nj):
            if i + 1 < ni and label[(i, j)] != label[(i + 1, j)]:
                out.append(Place(log_middle(t.slews[i], t.slews[i + 1]), t.loads[j], f"({i},{j})-({i + 1},{j})"))
            if j + 1 < nj and label[(i, j)] != label[(i, j + 1)]:
                out.append(Place(t.slews[i], log_middle(t.loads[j], t.loads[j + 1]), f"({i},{j})-({i},{j + 1})"))
    return out


# ------------------------------------------------------------------------------------------------ deck

@dataclass(frozen=True)
class Run:
    """One transient: a place in one state."""
    place: Place
    state: dict
    stop: float


def plan(arc: Arc, found: list[Place], frac: float) -> list[Run]:
    """Every state at every place; the stop from the default group's own delay and transition there. frac is
    the share of the swing between the input's slew thresholds."""
    runs = []
    for p in found:
        where = f"{arc.default.source} at {p.between}"
        d = arc.default.delay(arc.out_edge, p.slew, p.load, where)
        t = arc.default.transition(arc.out_edge, p.slew, p.load, where)
        for st, _ in arc.states:
            runs.append(Run(p, st, T_START + p.slew / frac + STOP_DELAYS * abs(d) + STOP_TRANSITIONS * t + SETTLE))
    return runs


def _ps(x: float) -> str:
    return f"{x * 1e12:.7g}p"


def _ff(x: float) -> str:
    return f"{x * 1e15:.7g}f"


def render(bench: heldout.Plain, arc: Arc, runs: list[Run], cell, run_dir: Path, deck: str) -> str:
    """The deck's text: one cell, the arc's pin ramping in each run's state, every output on the run's load."""

    # check the netlist's signal ports
    ports = heldout.subckt_ports(bench.netlist, bench.cell)
    signals = [p for p in ports if p not in bench.levels]
    if sorted(signals) != sorted(cell.inputs + list(cell.outputs)):
        raise YocinError(f"netlist {shown(bench.netlist)}: .subckt {bench.cell} has the signal ports "
                         f"{' '.join(signals)}, not {' '.join(cell.inputs + list(cell.outputs))}")

    # the pin's ramp and the output's thresholds from the kit's
    edge = Edge(arc.edge, bench.thresholds, bench.vdd)
    out = Edge(arc.out_edge, bench.thresholds, bench.vdd)
    sides = [p for p in cell.inputs if p != arc.pin]

    # render the deck
    return heldout.render_plain(
        TEMPLATE, bench, ports, run_dir, deck=deck, inputs=[p.lower() for p in cell.inputs],
        outputs=[p.lower() for p in cell.outputs], pin=arc.pin.lower(), output=arc.output.lower(),
        edge=arc.edge, out_edge=arc.out_edge, v0=f"{edge.v0:g}", v1=f"{edge.v1:g}", frac=f"{edge.frac:.6g}",
        v_in=f"{edge.v_threshold_in:.6g}", v_out=f"{out.v_threshold_out:.6g}",
        o_first=f"{out.window[0]:.6g}", o_second=f"{out.window[1]:.6g}", t_start=_ps(T_START),
        slews=[_ps(r.place.slew) for r in runs], loads=[_ff(r.place.load) for r in runs],
        stops=[_ps(r.stop) for r in runs], runs=list(range(len(runs))),
        sides=[dict(pin=p.lower(), levels=[str(r.state[p]) for r in runs]) for p in sides],
        per_ramp=STEPS_PER_RAMP, per_stop=STEPS_PER_STOP)


# --------------------------------------------------------------------------------------------- results

def read_results(text: str, runs: list[Run], arc: Arc, vdd: float) -> list[tuple[float, float]]:
    """(delay, transition) in s of each run from the deck's log. A garbled, repeated, missing or failed-measure
    RESULT line fails, naming it, and so does an ngspice error line. The output must start within RAIL of vdd of
    one rail and end within it of the other."""
    found: dict[int, dict[str, float]] = {}
    errors = []
    for line in text.splitlines():
        if line.startswith("RESULT"):
            words = line.split()
            fields = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            if len(words) != 2 + len(RESULT_KEYS) or set(fields) != {"run", *RESULT_KEYS}:
                raise YocinError(f"unparsed RESULT line: {line.strip()}")
            try:
                k = int(fields["run"])
            except ValueError:
                raise YocinError(f"unparsed RESULT line: {line.strip()}") from None
            if not 0 <= k < len(runs):
                raise YocinError(f"run {k}: a run the deck does not have: {line.strip()}")
            if k in found:
                raise YocinError(f"run {k}: two RESULT lines")
            found[k] = {key: heldout.measured(fields[key], key, f"run {k}") for key in RESULT_KEYS}
        elif heldout._ERROR.search(line):
            errors.append(line.strip())
    if errors:
        raise YocinError(f"ngspice: {errors[0]}")

    # check each run's two levels and windows
    start, end = (0.0, vdd) if arc.out_edge == "rise" else (vdd, 0.0)
    out = []
    for k, r in enumerate(runs):
        name = f"{arc.name} run {k} ({state_text(r.state)} at {r.place.between})"
        if k not in found:
            raise YocinError(f"{name}: no RESULT line")
        v = found[k]
        if abs(v["v_pre"] - start) > RAIL * vdd or abs(v["v_end"] - end) > RAIL * vdd:
            raise YocinError(f"{name}: the output goes from {v['v_pre']:.3f} V to {v['v_end']:.3f} V, not from "
                             f"{start:g} V to {end:g} V within {RAIL:.0%} of vdd")
        if not v["o_b"] > v["o_a"]:
            raise YocinError(f"{name}: output window reversed (o_a {v['o_a']:.4e} >= o_b {v['o_b']:.4e})")
        out.append((v["t_out"] - v["t_in"], v["o_b"] - v["o_a"]))
    return out


# ------------------------------------------------------------------------------------------------ judge

@dataclass(frozen=True)
class Row:
    """One place of one arc: the default group's two values against the slowest states there (s)."""
    arc: str
    place: Place
    delay: float
    transition: float
    direct: dict              # state text -> (delay, transition)

    @property
    def slowest(self) -> list[str]:
        """The states whose delay lies within SLOWEST_TIE of the largest."""
        top = max(d for d, _ in self.direct.values())
        return [n for n, (d, _) in self.direct.items() if d >= top - SLOWEST_TIE * abs(top)]

    def ratio_of(self, state: str) -> float:
        d, t = self.direct[state]
        return max(err_ratio(self.delay, d), err_ratio(self.transition, t))

    @property
    def state(self) -> str:
        """The slowest state that the two values lie nearest (the first of equals)."""
        return min(self.slowest, key=self.ratio_of)

    @property
    def ratio(self) -> float:
        return self.ratio_of(self.state)

    def where(self) -> str:
        return (f"{self.arc} at slew {self.place.slew * 1e12:.5g} ps, load {self.place.load * 1e15:.5g} fF "
                f"{self.place.between}")


def compare(arc: Arc, runs: list[Run], direct: list[tuple[float, float]]) -> list[Row]:
    """A row for each place: the default group read bilinearly there, each state's direct values."""
    rows = []
    for p in dict.fromkeys(r.place for r in runs):
        where = f"{arc.default.source} at {p.between}"
        states = {state_text(r.state): v for r, v in zip(runs, direct) if r.place == p}
        rows.append(Row(arc.name, p, arc.default.delay(arc.out_edge, p.slew, p.load, where),
                        arc.default.transition(arc.out_edge, p.slew, p.load, where), states))
    return rows


def worst(rows: list[Row]) -> Row:
    """The row of the largest ratio (the first of equals)."""
    if not rows:
        raise YocinError("no place to judge")
    return max(rows, key=lambda r: r.ratio)


def table(rows: list[Row]) -> list[str]:
    """The per-place table; no line has the form `name = value`, which signoff would read as a figure."""
    lines = [f"{'arc':<28} {'between':<15} {'slew_ps':>8} {'load_fF':>8} {'delay_ps':>9} {'trans_ps':>9} "
             f"{'state':<10} {'d_ps':>9} {'t_ps':>9} {'ratio':>6}  other states (delay_ps/trans_ps)"]
    for r in rows:
        d, t = r.direct[r.state]
        others = " ".join(f"{n}:{v[0] * 1e12:.2f}/{v[1] * 1e12:.2f}" for n, v in r.direct.items() if n != r.state)
        lines.append(f"{r.arc:<28} {r.place.between:<15} {r.place.slew * 1e12:8.4g} {r.place.load * 1e15:8.4g} "
                     f"{r.delay * 1e12:9.2f} {r.transition * 1e12:9.2f} {r.state:<10} {d * 1e12:9.2f} "
                     f"{t * 1e12:9.2f} {r.ratio:6.3f}  {others}")
    return lines


# --------------------------------------------------------------------------------------------- runs

@dataclass(frozen=True)
class Setup:
    bench: heldout.Plain
    lib: Path
    work: Path
    jobs: int


def setup(args, env=os.environ) -> Setup:
    """The check's conditions: from signoff's environment when it runs the check, else from the options."""
    corner = env.get(heldout.ENV["corner"]) or args.corner
    work = Path(env.get(heldout.ENV["dir"]) or args.work or folders.BUILD / JOB / corner)
    lib = Path(args.lib or ROOT / "lib" / corner / f"{args.cell}.lib")
    if not lib.is_file():
        raise YocinError(f"Liberty {shown(lib)} is missing")
    bench = heldout.Plain(**heldout.plain(args.cell, corner))
    if given := env.get(heldout.ENV["netlist"]):
        # signoff's own extraction
        if not Path(given).is_file():
            raise YocinError(f"signoff's netlist {given} is missing")
        netlist = work / "netlist" / f"{args.cell}.spice"
        netlist.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(given, netlist)
        bench = replace(bench, netlist=netlist)
    return Setup(bench, lib, work, args.jobs or len(os.sched_getaffinity(0)))


def measure(s: Setup, cell, arc: Arc, runs: list[Run]) -> list[tuple[float, float]]:
    """Render the arc's deck into its folder, run it in one ngspice process and read its runs."""
    folder = s.work / arc.name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "default.sp"
    deck.write_text(render(s.bench, arc, runs, cell, folder, deck.name))
    direct = read_results(heldout.simulate(deck), runs, arc, s.bench.vdd)
    print(f"defaultbetween {arc.name}: {len(runs)} runs done", flush=True)
    return direct


def check(s: Setup) -> list[Row]:
    """Every place of every arc, each arc's deck side by side."""
    cell = cells.get_cell(s.bench.cell)
    arcs = read_arcs(s.lib, cell)
    work = [(a, plan(a, places(a), Edge(a.edge, s.bench.thresholds, s.bench.vdd).frac)) for a in arcs]
    work = [(a, r) for a, r in work if r]
    total = sum(len(r) for _, r in work)
    print(f"defaultbetween {s.bench.cell} at {s.bench.corner}: {len(arcs)} default tables with state groups in "
          f"{shown(s.lib)}, {len(work)} with places where their state changes, {total} runs on {s.jobs} cores",
          flush=True)
    if not work:
        raise YocinError(f"{shown(s.lib)}: no default group of {s.bench.cell} changes its state between grid "
                         f"points, so there is nothing to judge")
    with ThreadPoolExecutor(max_workers=s.jobs) as pool:
        done = list(pool.map(lambda w: (w[0], w[1], measure(s, cell, *w)), work))
    return [row for a, r, d in done for row in compare(a, r, d)]


def run(args) -> int:
    try:
        s = setup(args)
        rows = check(s)
        w = worst(rows)
    except YocinError as e:
        print(f"defaultbetween: {e}", file=sys.stderr)
        return 1
    print("\n".join(table(rows)))
    print(f"default_err_ratio = {w.ratio:.6g}")
    d, t = w.direct[w.state]
    print(f"worst: {w.where()}: table {w.delay * 1e12:.2f} / {w.transition * 1e12:.2f} ps, "
          f"{w.state} {d * 1e12:.2f} / {t * 1e12:.2f} ps (delay / transition)")
    return 0


DESCRIPTION = f"""\
Reads each combinational default group that has state groups between its grid points, wherever its state changes
from one grid point to the next: the slowest state by the state groups' delays, or the state whose delay or
transition the default group writes. At the log-middle of each such pair of neighbouring points it runs every
state of the arc in a plain deck of its own (benches/default.sp.j2), the library's ramp on the pin and every
output on the point's load. It prints each place and default_err_ratio, the worst over places of
max(|table - direct| / max(5 % |direct|, 2 ps)) over delay and transition, against the state nearest the
tables among those whose delay lies within {SLOWEST_TIE:.0%} of the largest. 1 is the limit.
Under signoff it takes the corner, netlist and work folder from SIGNOFF_CORNER, SIGNOFF_NETLIST and SIGNOFF_DIR."""


def add_parser(subparsers) -> argparse.ArgumentParser:
    p = subparsers.add_parser("defaultbetween", help="default timing groups between grid points against ngspice",
                              description=DESCRIPTION, formatter_class=argparse.RawDescriptionHelpFormatter)
    p.add_argument("--cell", default=DEFAULT_CELL)
    p.add_argument("--corner", default=DEFAULT_CORNER)
    p.add_argument("--lib", help="Liberty file (default lib/<corner>/<cell>.lib)")
    p.add_argument("--work", help=f"run folders (default build/{JOB}/<corner>)")
    p.add_argument("--jobs", type=int, help="decks side by side (default every core)")
    p.set_defaults(func=run)
    return p
