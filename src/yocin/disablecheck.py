"""Three-state disable check."""

from __future__ import annotations

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

# The check stays independent of what it judges: it reads the Liberty with lookup and the conditions with kit,
# measures with a deck of its own, and never imports the session, timing or liberty. The nominal job only
# places the grid point it looks at.
from yocin import ROOT, YocinError, folders, heldout, lookup
from yocin.sta import shown
from yocin.waveform import RAIL, Edge

TEMPLATE = ROOT / "benches" / "disable.sp.j2"
JOB = "disablecheck"
DECK = "disable.sp"
DEFAULT_CORNER = "tt_025C_1v80"

# name the cell and its pins
CELL = "ebufn_4"              # after the kit's library prefix
DATA, ENABLE, OUTPUT = "A", "TE_B", "Z"

PULLS = (80e3, 160e3)         # ohm; the two pulls the line through the delays is fitted to
LIMIT = 0.15                  # the table's delay within 15 % of the predicted one

# place the edge and the output's level before it
T_START = 100e-12             # TE_B starts to ramp
T_PRE = 50e-12                # z0 is read here
EXTRA_CAP = 30e-15            # the stop time allows the pull's time constant on the load plus this
STEPS_PER_RAMP = 20
STEPS_PER_STOP = 2000

# the output edge of each table, the level A holds and the rail Z is driven to before the edge
EDGES = ("rise", "fall")
TABLES = {"rise": "cell_rise", "fall": "cell_fall"}
HELD = {"rise": 0, "fall": 1}

# The session writes this comment into the group; the pull and the move are read back from it.
NOTE = re.compile(r"three_state_disable: delay to a (\d+(?:\.\d+)?) % move of the output under a "
                  r"(\d+(?:\.\d+)?) kOhm pull resistor toward the other rail(?:; transition the released output's "
                  r"under the same pull)?")
NOTE_START = "three_state_disable:"

RESULT = re.compile(r"^RESULT edge=(rise|fall) pull=(\d+) t_in=(\S*) z0=(\S*) t_mv=(\S*)\s*$")
RESULT_KEYS = ("t_in", "z0", "t_mv")


def cell_name() -> str:
    """The full cell name, with the kit's library prefix."""
    from yocin import kit
    return f"{kit.load_kit().library}__{CELL}"


# --------------------------------------------------------------------------------------------- Liberty

@dataclass(frozen=True)
class Note:
    """The pull and the move of the group's comment."""
    pull: float               # ohm
    move: float               # share of vdd


@dataclass(frozen=True)
class Point:
    """The grid point judged, in s and F, and the indices it sits at."""
    slew: float
    load: float
    i: int
    j: int


def read_note(group: lookup.TimingGroup) -> Note:
    """The pull and the move from the group's one three_state_disable comment."""
    notes = [c for c in group.comments if c.startswith(NOTE_START)]
    if not notes:
        raise YocinError(f"{group.source}: no comment '/* {NOTE_START} ... */' giving the pull resistor")
    if len(notes) > 1:
        raise YocinError(f"{group.source}: {len(notes)} comments '/* {NOTE_START} ... */', one is read")
    match = NOTE.fullmatch(notes[0])
    if not match:
        raise YocinError(f"{group.source}: unparsed pull comment '/* {notes[0]} */'")
    move, pull = float(match.group(1)) / 100, float(match.group(2)) * 1e3
    if not 0 < move < 0.5:
        raise YocinError(f"{group.source}: a move of {match.group(1)} % of vdd is not between 0 and 50 %")
    if not pull > 0:
        raise YocinError(f"{group.source}: a pull of {match.group(2)} kOhm is not positive")
    return Note(pull=pull, move=move)


def read_group(path: Path, cell: str) -> tuple[lookup.TimingGroup, Note]:
    """The default three_state_disable group of TE_B -> Z, its two delay tables, and its note."""
    path = Path(path)
    groups = lookup.read_groups(path, cell)

    # find the one default disable group
    found = [g for g in groups if g.output == OUTPUT and ENABLE in g.related_pin.split()
             and g.timing_type == "three_state_disable" and g.when is None]
    if len(found) != 1:
        raise YocinError(f"{shown(path)}: cell {cell} has {len(found)} default three_state_disable groups "
                         f"{ENABLE} -> {OUTPUT}, one is read")
    group = found[0]

    # check its sense and tables
    if group.timing_sense != "positive_unate":
        raise YocinError(f"{group.source}: timing_sense {group.timing_sense}, not positive_unate")
    # the transitions are the pull's and are not judged here
    if not set(TABLES.values()) <= set(group.tables):
        raise YocinError(f"{group.source}: tables {', '.join(sorted(group.tables)) or 'none'}, "
                         f"without cell_rise and cell_fall")
    rise, fall = group.tables["cell_rise"], group.tables["cell_fall"]
    if (rise.slews, rise.loads) != (fall.slews, fall.loads):
        raise YocinError(f"{group.source}: cell_rise and cell_fall have different indices")
    return group, read_note(group)


def nearest(index: tuple[float, ...], x: float) -> int:
    """The grid line nearest x in log; the lower of two equally near."""
    return min(range(len(index)), key=lambda k: abs(math.log(index[k] / x)))


def pick_point(group: lookup.TimingGroup, slew: float, load: float) -> Point:
    """The grid point nearest (slew, load), each axis on its own."""
    rise = group.tables["cell_rise"]
    i, j = nearest(rise.slews, slew), nearest(rise.loads, load)
    return Point(slew=rise.slews[i], load=rise.loads[j], i=i, j=j)


def nominal_point(corner: str) -> tuple[float, float]:
    """The corner's nominal point: the rising slew (TE_B rises) and the load, in s and F."""
    from yocin import nominal
    result = nominal.obtain(corner, run_if_needed=False)
    return float(result["slew_nom_rise"]), float(result["load_nom"])


# ------------------------------------------------------------------------------------------------ deck

Setup = heldout.Plain


def setup(corner_name: str) -> Setup:
    """The corner's conditions, the kit's models and thresholds, the cell's netlist."""
    return Setup(**heldout.plain(cell_name(), corner_name))


def _ps(x: float) -> str:
    return f"{x * 1e12:.7g}p"


def _ff(x: float) -> str:
    return f"{x * 1e15:.7g}f"


def render(bench: Setup, point: Point, note: Note, pulls: tuple[float, ...], run_dir: Path) -> str:
    """The deck's text: one cell, TE_B rising at the point's slew, Z on the point's load and each pull."""

    # check the netlist's signal ports
    ports = heldout.subckt_ports(bench.netlist, bench.cell)
    signals = [p for p in ports if p not in bench.levels]
    if sorted(signals) != sorted((DATA, ENABLE, OUTPUT)):
        raise YocinError(f"netlist {shown(bench.netlist)}: .subckt {bench.cell} has the signal ports "
                         f"{' '.join(signals)}, not {DATA} {ENABLE} {OUTPUT}")

    # shape TE_B's ramp from the kit's thresholds
    edge = Edge("rise", bench.thresholds, bench.vdd)
    ramp = edge.full_swing(point.slew)

    # render the deck
    return heldout.render_plain(
        TEMPLATE, bench, ports, run_dir, slew=_ps(point.slew), load=_ff(point.load),
        ramp=_ps(ramp), t_start=_ps(T_START), t_end=_ps(T_START + ramp), t_pre=_ps(T_PRE),
        v_in=f"{edge.v_threshold_in:.6g}", move=f"{note.move:g}", pulls=[f"{p:.0f}" for p in pulls],
        extra=_ff(EXTRA_CAP), per_ramp=STEPS_PER_RAMP, per_stop=STEPS_PER_STOP)


# --------------------------------------------------------------------------------------------- results

def read_results(text: str, pulls: tuple[float, ...], vdd: float) -> dict[tuple[str, float], float]:
    """(edge, pull) -> delay in s from the deck's log. A garbled, repeated, missing or failed-measure RESULT line
    fails, naming it; so does an ngspice error line. Each run's output must sit within RAIL of vdd of its rail
    before the edge and move after TE_B's threshold."""
    wanted = {(e, round(p)) for e in EDGES for p in pulls}
    found: dict[tuple[str, int], dict[str, float]] = {}
    errors = []
    for line in text.splitlines():
        if line.startswith("RESULT"):
            match = RESULT.match(line)
            if not match:
                raise YocinError(f"unparsed RESULT line: {line.strip()}")
            edge, pull = match.group(1), int(match.group(2))
            name = f"edge {edge} pull {pull} ohm"
            if (edge, pull) not in wanted:
                raise YocinError(f"{name}: a run the deck does not have: {line.strip()}")
            if (edge, pull) in found:
                raise YocinError(f"{name}: two RESULT lines")
            found[(edge, pull)] = {key: heldout.measured(raw, key, name)
                                   for key, raw in zip(RESULT_KEYS, match.groups()[2:])}
        elif heldout._ERROR.search(line):
            errors.append(line.strip())
    if errors:
        raise YocinError(f"ngspice: {errors[0]}")

    # check each run's level before the edge and its move
    delays = {}
    for edge in EDGES:
        for pull in pulls:
            name = f"edge {edge} pull {pull:.0f} ohm"
            if (edge, round(pull)) not in found:
                raise YocinError(f"{name}: no RESULT line")
            record = found[(edge, round(pull))]
            rail = HELD[edge] * vdd
            if abs(record["z0"] - rail) > RAIL * vdd:
                raise YocinError(f"{name}: Z sits at {record['z0']:.4g} V before the edge, more than "
                                 f"{RAIL * 100:g} % of vdd off its rail {rail:g} V: the pull holds it off")
            delay = record["t_mv"] - record["t_in"]
            if not delay > 0:
                raise YocinError(f"{name}: Z made its move {-delay * 1e12:.4g} ps before TE_B's threshold")
            delays[(edge, pull)] = delay
    return delays


def predict(r_low: float, d_low: float, r_high: float, d_high: float, r: float) -> float:
    """The delay at pull r on the line through (r_low, d_low) and (r_high, d_high)."""
    slope = (d_high - d_low) / (r_high - r_low)
    return d_low + slope * (r - r_low)


def err_ratio(table: float, predicted: float) -> float:
    """|table - predicted| / (LIMIT predicted); 1 is the limit."""
    if not predicted > 0:
        raise YocinError(f"the fit predicts {predicted * 1e12:.4g} ps, not a positive delay")
    return abs(table - predicted) / (LIMIT * predicted)


@dataclass(frozen=True)
class Row:
    """One edge: the table's delay, the runs' delays and the prediction at the table's pull, in s."""
    edge: str
    table: float
    runs: dict                # pull (ohm) -> delay
    predicted: float

    @property
    def error(self) -> float:
        """(table - predicted) / predicted, signed."""
        return (self.table - self.predicted) / self.predicted

    @property
    def ratio(self) -> float:
        return err_ratio(self.table, self.predicted)


def compare(group: lookup.TimingGroup, point: Point, note: Note, delays: dict) -> list[Row]:
    """Each edge's table delay at the point against the line through its delays at PULLS."""
    rows = []
    for edge in EDGES:
        table = group.tables[TABLES[edge]].values[point.i][point.j]
        runs = {p: d for (e, p), d in delays.items() if e == edge}
        predicted = predict(PULLS[0], runs[PULLS[0]], PULLS[1], runs[PULLS[1]], note.pull)
        rows.append(Row(edge, table, runs, predicted))
    return rows


def worst(rows: list[Row]) -> Row:
    """The edge with the largest err_ratio (the first of equals)."""
    if not rows:
        raise YocinError("no edge to judge")
    return max(rows, key=lambda r: r.ratio)


def table_lines(rows: list[Row], pulls: tuple[float, ...]) -> list[str]:
    """The per-edge table; no line has the form `name = value`, which signoff would read as a figure."""
    heads = [f"{p / 1e3:g}k_ps" for p in pulls]
    lines = [f"{'edge':<5} {'table_ps':>9} " + " ".join(f"{h:>9}" for h in heads)
             + f" {'predicted_ps':>12} {'error_%':>8}"]
    for r in rows:
        lines.append(f"{r.edge:<5} {r.table * 1e12:9.2f} " + " ".join(f"{r.runs[p] * 1e12:9.2f}" for p in pulls)
                     + f" {r.predicted * 1e12:12.2f} {r.error * 100:+8.2f}")
    return lines


# ------------------------------------------------------------------------------------------------- run

def run_dir(corner: str) -> Path:
    return folders.BUILD / "runs" / JOB / corner


def measure(bench: Setup, point: Point, note: Note, pulls: tuple[float, ...], folder: Path) -> dict:
    """Render the deck into the folder, run it in one ngspice process and read its runs."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / DECK
    deck.write_text(render(bench, point, note, pulls, folder))
    return read_results(heldout.simulate(deck), pulls, bench.vdd)


def check(corner: str, lib: Path, direct: bool = False, folder: Path | None = None) -> tuple[list[Row], tuple]:
    """The rows of both edges at the grid point nearest the corner's nominal point."""
    bench = setup(corner)
    print(f"disablecheck {bench.cell} at {corner} ({bench.process}, {bench.vdd:g} V, {bench.temp:g} C): "
          f"Liberty {shown(lib)}", flush=True)

    # read the group, pick its point
    group, note = read_group(lib, bench.cell)
    slew, load = nominal_point(corner)
    point = pick_point(group, slew, load)
    print(f"point: grid slew {point.slew * 1e12:.5g} ps, load {point.load * 1e15:.6g} fF, the nearest in log to "
          f"the nominal point (slew {slew * 1e12:.6g} ps rising, load {load * 1e15:.6g} fF)", flush=True)
    print(f"pull {note.pull / 1e3:g} kOhm, move {note.move * 100:g} % of vdd (the group's comment); "
          f"the line through {' and '.join(f'{p / 1e3:g}' for p in PULLS)} kOhm predicts its delay", flush=True)

    # run the deck
    pulls = PULLS + ((note.pull,) if direct and note.pull not in PULLS else ())
    folder = folder or run_dir(corner)
    print(f"ngspice: {len(pulls) * len(EDGES)} runs in {shown(folder / DECK)}", flush=True)
    delays = measure(bench, point, note, pulls, folder)
    return compare(group, point, note, delays), pulls


def run(args) -> int:
    try:
        lib = Path(args.lib) if args.lib else ROOT / "lib" / args.corner / f"{cell_name()}.lib"
        rows, pulls = check(args.corner, lib, args.direct)
        judged = worst(rows)
    except YocinError as e:
        print(f"disablecheck: {e}", file=sys.stderr)
        return 2
    print("\n".join(table_lines(rows, pulls)))
    print(f"disable_err_ratio = {judged.ratio:.6g}")
    if judged.ratio > 1:
        print(f"disablecheck: {judged.edge} table delay {judged.table * 1e12:.4g} ps is {judged.error * 100:+.1f} % "
              f"off the predicted {judged.predicted * 1e12:.4g} ps, more than {LIMIT * 100:g} %", file=sys.stderr)
        return 1
    return 0


DESCRIPTION = """Three-state disable check: the cell_rise and cell_fall tables of the ebufn_4 default
three_state_disable group (TE_B -> Z) against a plain deck of its own (benches/disable.sp.j2). At the grid point
nearest the corner's nominal point the deck releases Z against pulls of 80 and 160 kOhm; the line through the
two delays predicts the delay at the pull the group's comment names. It prints

    disable_err_ratio = max over both edges of |table - predicted| / (15 % predicted)

and fails above 1."""


def _add_arguments(p: argparse.ArgumentParser) -> None:
    p.add_argument("--corner", default=DEFAULT_CORNER, help=f"corner name (default {DEFAULT_CORNER})")
    p.add_argument("--lib", default=None, help="Liberty of the cell (default lib/<corner>/<cell>.lib)")
    p.add_argument("--direct", action="store_true",
                   help="also run the group's own pull and show its delays (not judged)")


def add_parser(subparsers) -> argparse.ArgumentParser:
    p = subparsers.add_parser("disablecheck", help="ebufn_4's three_state_disable delays against a deck of its own",
                              description=DESCRIPTION, formatter_class=argparse.RawDescriptionHelpFormatter)
    _add_arguments(p)
    p.set_defaults(func=run)
    return p
