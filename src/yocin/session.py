"""A characterisation session."""

from __future__ import annotations

import functools
import hashlib
import itertools
import math
import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

import jinja2
import numpy as np

from yocin import ROOT, YocinError
from yocin import waveform

DECK = ROOT / "decks" / "session.sp.j2"
REFTOL = 1e-4               # reference numerics: trap, reltol 1e-4 (architecture 5.11)
T_START = 100e-12           # the input edge starts here, after the DC operating point
LINE_LOADS = (20e-15, 80e-15)   # block 2 line: two loads at the smallest slew
LINE_STOP = "4n"                # settle of the line steps, before any transition is known
EFFORT_H = (1, 2, 3, 4, 6, 8)   # block 2 effort sweep: loads h x C_in (architecture 5.8)
TABLE_MIN_LOAD = 0.5e-15        # smallest load of every grid (architecture 5.9)
NLDM_POINTS = 8                 # at least 8 x 8 (architecture 5.9); the slew index adds one (nldm_slew_grid)
CAP_POINTS = 10                 # at least 5 x 5 (architecture 5.6); 10: a221oi_2 B1 rise Miller turns at a knee
                                # between grid slews that 6 points missed by 0.145 fF (heldout 1.45 at d000676)
# step rule: stop = the input ramp's end + settle, settle = the expected delay (block 2's line: tda + tdb * load)
# + SETTLE_TRANSITIONS expected output transitions (tra + trb * load) + SETTLE_MARGIN; max step = min(ramp /
# STEP_PER_RAMP, stop / STEP_PER_STOP), the accuracy within that cap left to ngspice's error control. The deck
# renders it from these; step_rule() is the same rule for decks written in Python (benchmark, second simulations).
SETTLE_TRANSITIONS = 3
SETTLE_MARGIN = 50e-12
STEP_PER_RAMP = 20
STEP_PER_STOP = 2000
SETTLE = f"tda + tdb*ld + {SETTLE_TRANSITIONS}*(tra + trb*ld) + {SETTLE_MARGIN * 1e12:g}p"
# RH_<out> between the output and its pre-edge source: stiff in block 1's held run (1 mOhm: at the
# cell's ~100 uA the output moves by ~0.1 uV), open otherwise (1 TOhm: ~2 pA at full swing)
R_HELD = 1e-3
R_FREE = 1e12
# a three-state output that no driver holds sits on this keeper to its level before the edge: the off driver's
# leakage (about 1 pA) left it 1.2 V off its rail on R_FREE; on 1 GOhm it is 18 mV off, and over a 1 ns step the
# keeper moves about 2 aC against the load's 16 fC
R_KEEP = 1e9
# three_state_disable: the delay to a DISABLE_MOVE of vdd from the output's level before the edge, under
# DISABLE_PULL to the other rail. The delay is the pull's as much as the driver's: on ebufn_4 at load_nom it
# grows about 3.2 ps a kOhm. A weaker pull disturbs the driven output less: ebufn_4's pull-up stack holds Z 21 %
# of vdd off its rail against 10 kOhm, 5 % against 40 kOhm
DISABLE_MOVE = 0.10
DISABLE_PULL = 40e3
EDGES = ("rise", "fall")
# A cell with an ff group stores its state in every transient before the measured edge, since its latches may
# settle either way at the operating point. The clock is low and the data at the step's prologue levels through
# the operating point; the clock rises at T_START, a pulse that captures them, and falls once the stored output has
# settled (the step's settle time at its load, SETTLE); the data and the clock move to the step's levels one inner
# wait later; the measured edge starts after another. The pulse's ramps take the nominal slews, the moves the
# longer of the two. Block 2's line runs before the settle time is known and waits PROLOGUE_LINE_WAIT instead.
# The inner wait covers the master latch after a data move (about 0.2 ns at the nominal slews on sdfxtp_1) and
# a second clock rise that stores the same level again, which leaves the output still.
PROLOGUE_LINE_WAIT = 3e-9
PROLOGUE_INNER_WAIT = 0.5e-9
REPICK_TOL = 2e-5    # the deck picks the table state on unrounded charges, yocin reads 6 printed digits
METHODS = ("trap", "gear")   # ngspice's integration methods; trap is the reference (architecture 5.11)
# what a session measures: "full" every block (yocin characterize); "bench" the bench figures only
# (architecture 5.11): block 1 at the nominal point in the sensitising states and at the table's slow-light
# point (its largest slew, its smallest load), block 2, no block 3
PLANS = ("full", "bench")


TABLE_STATE = "pick"     # plan key of a block-1 table point: the deck picks its state (the largest C)
LINE = "line"            # the part of a cell in pin groups that runs block 2's C_max line alone
# the line's figures that a pin group's deck takes over: the line job prints them with `print` at ngspice's
# numdgt 17, 18 significant digits, which a double survives (echo's $& gives 6)
LINE_FIGURES = ("cmax", "tra", "trb", "tda", "tdb")
EXACT_RE = re.compile(r"^(cmax|tra|trb|tda|tdb) = (\S+)$")
EXACT_TOL = 1e-5         # an exact figure and its 6-digit RESULT value agree this closely, or the print is garbled


# The deck prints one line a measured point, `RESULT block=B pin=P [out=O] edge=E state=K i=I j=J key=value ...`.
# build_steps lists the same points in deck order, and parse maps each line to its point.
@dataclass
class Step:
    """One measured point of the session, as its RESULT line names it."""
    id: int
    block: int                    # 1 pin capacitance, 2 the C_max line and the effort sweep, 3 NLDM
    pin: str
    edge: str                     # input edge: rise | fall
    state: dict                   # side-input levels
    k: int                        # index of the state in cells.side_states(cell, pin); -1: a block-1 table
                                  # point, whose state the deck picks (resolve_tables fills it in)
    sensitising: bool
    kind: str                     # line | nominal | table | grid | effort (j: index of EFFORT_H)
    output: str = ""              # blocks 2, 3: the arc's output; block 1: the output its table serves
    sense: str = ""               # blocks 2, 3: the arc's timing_sense
    i: int = -1                   # slew index; -1 at the nominal point
    j: int = -1                   # load index; -1 at the nominal point
    held: dict = field(default_factory=dict)     # output levels before the edge (0/1)
    timing_type: str = "combinational"           # blocks 2, 3: the arc's Liberty timing_type
    out_edge: str = ""                           # blocks 2, 3: the output's edge
    runs_with: str = ""                          # block 4: the input whose pin group runs the step
    swing: bool = False                          # block 1 of a cell with a three-state output: the free run
                                                 # prints the outputs' largest peak-to-peak swing
    stored: bool = False                         # blocks 2 and 3 of a cell with an ff group: the line prints q0,
                                                 # the stored output's level at the edge's start

    @property
    def tag(self) -> str:
        """The RESULT line's block: 3z for a three_state_disable point, else the block's number."""
        return "3z" if self.timing_type == "three_state_disable" else str(self.block)

    def key(self) -> tuple[str, ...]:
        """The point as its RESULT line names it (ngspice prints names in lower case); a block-1 table
        point's state is the deck's pick, TABLE_STATE in the plan."""
        ij = ("nom" if self.i < 0 else str(self.i), "nom" if self.j < 0 else str(self.j))
        out = self.output.lower() if self.block in (2, 3) else ""
        state = str(self.k) if self.k >= 0 else TABLE_STATE if self.block == 1 else f"{TABLE_STATE}-{self.out_edge}"
        return (self.tag, self.pin.lower(), out, self.edge, state, *ij)

    def where(self) -> str:
        st = ",".join(f"{k}={v}" for k, v in self.state.items()) or "-"
        out = f"->{self.output}" if self.block in (2, 3) else ""
        arc = "" if self.timing_type == "combinational" else f" {self.timing_type}"
        return (f"block {self.block} pin {self.pin}{out}{arc} edge {self.edge} state {st} {self.kind} "
                f"i={self.i} j={self.j}")


def g(x: float) -> str:
    """A number as the deck writes it."""
    return f"{x:.6g}"


def slew_grid(lo: float, hi: float, n: int) -> list[float]:
    """Geometric grid from lo to hi, n points."""
    return [float(x) for x in np.geomspace(lo, hi, n)]


def nldm_slew_grid(lo: float, hi: float, n: int) -> list[float]:
    """The NLDM tables' slew index: the geometric grid of n points and the middle (in log slew) of its last
    interval. That interval is the widest, and a stacked cell's delay bends most in it: with 8 points
    a221oi_2's C1 state group read 5.1 % fast at 1.12 ns, between 0.73 and 1.5 ns."""
    base = slew_grid(lo, hi, n)
    return base[:-1] + [float(np.sqrt(base[-2] * base[-1])), base[-1]]


@dataclass
class Layout:
    """What the plan and the deck both loop over: each pin's side states (cells.side_states order); per pin the
    states block 1 measures at the nominal point; per pin its measured states (cells.measured_states) by index
    with the first output each serves (block 1's C_in and table); the arcs with their sensitising state indices
    (blocks 2 and 3); and each three-state output's off states, every input assignment that turns it off
    (block 4)."""
    states: dict[str, list[dict]]
    tables: dict[str, dict[int, str]]
    arcs: list[tuple]                  # (cells.Arc, sorted state indices)
    nominal: dict[str, list[int]] = field(default_factory=dict)
    off: dict[str, list[dict]] = field(default_factory=dict)
    owner: dict[str, str] = field(default_factory=dict)   # per three-state output, the pin group's pin of block 4

    @property
    def quiet(self) -> bool:
        """Whether some pin is measured in only part of its side states."""
        return any(len(ks) != len(self.states[p]) for p, ks in self.nominal.items())


ARC_TYPES = ("combinational", "three_state_enable", "three_state_disable", "rising_edge")
# the arcs that block 2's C_max line and its effort sweep time; a rising_edge arc runs as a combinational one
# after its prologue
LINE_ARCS = ("combinational", "three_state_enable", "rising_edge")
EFFORT_ARCS = ("combinational", "rising_edge")


def layout(cell) -> Layout:
    from yocin import cells as cellmod
    names = [p.lower() for p in [*cell.inputs, *cell.outputs]]
    if len(set(names)) != len(names):
        # ngspice reads names in lower case: two pins that differ only in case would be one source
        raise YocinError(f"{cell.name}: pin names that differ only in case: {cell.inputs + list(cell.outputs)}")
    states = {p: cellmod.side_states(cell, p) for p in cell.inputs}
    # the deck loops over one list of state indices, so every pin has as many
    if len({len(st) for st in states.values()}) != 1:
        raise YocinError(f"{cell.name}: pins have different numbers of side states")

    def index(pin: str, side: dict) -> int:
        for k, st in enumerate(states[pin]):
            if st == side:
                return k
        raise YocinError(f"{cell.name}/{pin}: state {side} is not a side state")

    tables, nominal = {}, {}
    for pin in cell.inputs:
        tables[pin] = {}
        if cell.pin_class[pin] == "switching":
            for o in cell.outputs:
                for st in cellmod.sensitising_states(cell, pin, o):
                    tables[pin].setdefault(index(pin, st.side), o)
        for side in cellmod.measured_states(cell, pin):
            # a state that turns a three-state output on or off serves that output
            tables[pin].setdefault(index(pin, side), next(
                (o for o in cellmod.three_state(cell) if cellmod.high_impedance(cell, o, {**side, pin: 0})
                 != cellmod.high_impedance(cell, o, {**side, pin: 1})), next(iter(cell.outputs))))
        tables[pin] = dict(sorted(tables[pin].items()))
        quiet = cell.pin_class[pin] != "switching"
        nominal[pin] = sorted(tables[pin]) if quiet else list(range(len(states[pin])))
    arcs = cellmod.arcs(cell)
    for a in arcs:
        if a.timing_type not in ARC_TYPES:
            raise YocinError(f"{cell.name}: {a.timing_type} arc {a.related_pin}->{a.output} is not built yet")
    if not any(a.timing_type in ("combinational", "rising_edge") for a in arcs):
        raise YocinError(f"{cell.name}: no combinational or rising_edge arc, so no C_max line")
    off = {}
    for o in cellmod.three_state(cell):
        every = [dict(zip(cell.inputs, bits)) for bits in itertools.product((0, 1), repeat=len(cell.inputs))]
        off[o] = [v for v in every if cellmod.high_impedance(cell, o, v)]
        if not off[o]:
            raise YocinError(f"{cell.name}: no input state turns {o} off")
    if len({len(v) for v in off.values()}) > 1:
        # block 4 loops over one list of off-state indices
        raise YocinError(f"{cell.name}: three-state outputs with different numbers of off states")
    # the first input that turns an output off: its pin group runs the output's block 4
    owner = {o: next(p for p in cell.inputs if p in cellmod.variables(cell.outputs[o].three_state)) for o in off}
    return Layout(states, tables, [(a, sorted(index(a.related_pin, inputs_of(cell, st.side)) for st in a.states))
                                   for a in arcs], nominal, off, owner)


def inputs_of(cell, side: dict) -> dict:
    """A state's input levels: a rising_edge state names the stored level too, which no side input carries."""
    return {p: v for p, v in side.items() if p in cell.inputs}


def arc_points(lay: Layout, kinds: tuple[str, ...]) -> list[tuple]:
    """(arc, state index, side state, input edge, output edge, arc state) of the arcs of the given timing types,
    in deck order: arc, state, input edge."""
    from yocin import cells as cellmod
    out = []
    for arc, ks in lay.arcs:
        if arc.timing_type not in kinds:
            continue
        names = set(lay.states[arc.related_pin][0]) if lay.states[arc.related_pin] else set()
        by_side = {tuple(sorted((p, v) for p, v in st.side.items() if p in names)): st for st in arc.states}
        for k in ks:
            side = lay.states[arc.related_pin][k]
            st = by_side[tuple(sorted(side.items()))]
            for edge, out_edge in cellmod.arc_edges(arc, st):
                out.append((arc, k, side, edge, out_edge, st))
    return out


def table_points(cap_points: int, plan: str) -> tuple[list[int], list[int]]:
    """Slew and load indices of block 1's table that a plan runs: the whole grid, or (bench) the slow-light
    point alone, the grid's largest slew and smallest load."""
    if plan not in PLANS:
        raise YocinError(f"session plan {plan!r} is not one of {', '.join(PLANS)}")
    if plan == "bench":
        return [cap_points - 1], [0]
    return list(range(cap_points)), list(range(cap_points))


def exact(x: float, where: str) -> str:
    """A double as the deck writes it exactly: an integer times a power of two, which ngspice reads without
    rounding (a long decimal it reads a few units of the last place off)."""
    if not (isinstance(x, float) and math.isfinite(x)):
        raise YocinError(f"{where}: {x!r} is not a finite number")
    if x == 0:
        return "0"
    m, e = math.frexp(abs(x))
    mant, exp = int(m * 2 ** 53), e - 53
    if mant * 2.0 ** exp != abs(x):
        # a subnormal: its power of two underflows
        raise YocinError(f"{where}: {x!r} is not a normal double")
    return f"{'-' if x < 0 else ''}{mant} * 2^({exp})"


def group_name(group) -> str:
    """A pin group's name, its run folder and result file: the pins joined by '+'."""
    return "+".join(group)


def pin_groups(cell, spec: list[list[str]] | None = None) -> list[tuple[str, ...]]:
    """The cell's pin groups: spec (lists of pin names), by default one pin a group. A pin the cell lacks, a
    pin left out or named twice, or an empty group fails, naming it."""
    if spec is None:
        return [(p,) for p in cell.inputs]
    seen: dict[str, int] = {}
    for n, grp in enumerate(spec):
        if not grp:
            raise YocinError(f"{cell.name}: pin group {n + 1} is empty")
        for p in grp:
            if p not in cell.inputs:
                raise YocinError(f"{cell.name}: pin group {group_name(grp)} names {p}, which the cell lacks "
                                 f"(inputs {' '.join(cell.inputs)})")
            if p in seen:
                raise YocinError(f"{cell.name}: pin {p} is in more than one pin group")
            seen[p] = n
    if left := [p for p in cell.inputs if p not in seen]:
        raise YocinError(f"{cell.name}: pin groups leave out {' '.join(left)}")
    return [tuple(p for p in cell.inputs if p in grp) for grp in spec]


def split(cell, steps: list[Step], groups: list[tuple[str, ...]]) -> dict[str, list[Step]]:
    """The plan of a cell in pin groups: LINE, block 2's C_max line (it spans every pin), then each group's
    share (its pins' block 1, and blocks 2 and 3 of the arcs they drive), each in plan order, ids kept."""
    parts = {LINE: share(steps, ())} | {group_name(grp): share(steps, grp) for grp in groups}
    check_split(cell.name, steps, parts)
    return parts


def share(steps: list[Step], group: tuple) -> list[Step]:
    """A part's steps: group () the line job's (block 2's C_max line), else the group's pins' (block 1 and the
    effort sweep and block 3 of the arcs they drive, whose related pin each step names)."""
    if not group:
        return [s for s in steps if s.kind == "line"]
    return [s for s in steps if s.kind != "line" and (s.runs_with or s.pin) in group]


def check_split(cell: str, steps: list[Step], parts: dict[str, list[Step]]) -> None:
    """Every step of the plan in exactly one part: a step dropped, doubled or unknown fails, naming it."""
    plan = {s.id: s for s in steps}
    seen: dict[int, str] = {}
    for name, ss in parts.items():
        for s in ss:
            if s.id not in plan:
                raise YocinError(f"{cell}: part {name} holds step {s.id}, which the plan lacks")
            if s.id in seen:
                raise YocinError(f"{cell}: {plan[s.id].where()} is in part {seen[s.id]} and in part {name}")
            seen[s.id] = name
    if lost := [s for s in steps if s.id not in seen]:
        raise YocinError(f"{cell}: {lost[0].where()} is in no part ({len(lost)} steps in none)")


def transients(steps: list[Step]) -> int:
    """Transients a plan runs: block 1 runs each point twice (free, then with the outputs held), the rest once.
    The scheduler's cost of a job, and the benchmark's count."""
    return sum(2 if s.block == 1 else 1 for s in steps)


def build_steps(cell, th: "waveform.Thresholds", vdd: float, max_transition: float,
                nldm_points: int = NLDM_POINTS, cap_points: int = CAP_POINTS, plan: str = "full") -> list[Step]:
    """Every measured point of the session, in deck order: block 2 line, block 1, block 4 (the three-state
    outputs' own capacitance), block 2 effort sweep, block 3 (plan "full"); plan "bench" runs block 1's nominal
    point in the measured states only, its table at the slow-light point only, block 4 at the nominal slew only,
    and no block 3."""
    from yocin import cells as cellmod

    table_i, table_j = table_points(cap_points, plan)
    nldm_slews = nldm_slew_grid(th.min_slew, max_transition, nldm_points)
    lay = layout(cell)
    states = lay.states
    swing = bool(lay.off)
    steps: list[Step] = []

    def add(pin, edge, side, k, sensitising, kind, output="", sense="", i=-1, j=-1, block=1, levels=None,
            **kw) -> None:
        # levels: the arc state's own, where it names the stored level too
        held = {o: cellmod.before_level(cell, pin, o, levels or side, edge)[0] for o in cell.outputs}
        steps.append(Step(len(steps), block, pin, edge, dict(side), k, sensitising, kind, output, sense, i, j, held,
                          **kw))

    def arc_kw(arc, out_edge, block) -> dict:
        return dict(output=arc.output, sense=arc.timing_sense, block=block, timing_type=arc.timing_type,
                    out_edge=out_edge, stored=cell.ff is not None)

    for arc, k, side, edge, out_edge, st in arc_points(lay, LINE_ARCS):
        for j in range(len(LINE_LOADS)):
            add(arc.related_pin, edge, side, k, True, "line", i=0, j=j, levels=st.side, **arc_kw(arc, out_edge, 2))
    for pin in cell.inputs:
        sens = lay.tables[pin]
        for edge in EDGES:
            for k in lay.nominal[pin]:
                if plan == "bench" and k not in sens:
                    continue
                o = sens.get(k, next(iter(cell.outputs)))
                add(pin, edge, states[pin][k], k, k in sens, "nominal", o, swing=swing)
            # the table, in the state the deck picks (largest C at the nominal point): filled in from its
            # RESULT lines (resolve_tables)
            for i in table_i:
                for j in table_j:
                    steps.append(Step(len(steps), 1, pin, edge, {}, -1, True, "table", i=i, j=j, swing=swing))
    for o, offs in lay.off.items():
        for edge in EDGES:
            for k, levels in enumerate(offs):
                for i in [-1] + ([] if plan == "bench" else list(range(cap_points))):
                    steps.append(Step(len(steps), 4, o, edge, dict(levels), k, False, "nominal" if i < 0 else "grid",
                                      o, i=i, held={}, runs_with=lay.owner[o]))
    for arc, k, side, edge, out_edge, st in arc_points(lay, EFFORT_ARCS):
        for j in range(len(EFFORT_H)):
            add(arc.related_pin, edge, side, k, True, "effort", j=j, levels=st.side, **arc_kw(arc, out_edge, 2))
    if plan == "bench":
        return steps
    if cell.ff:
        # a rising_edge arc: every state at the nominal point, the grid in the slowest for each output edge, which
        # the deck picks (resolve_picks fills it in)
        for arc, ks in lay.arcs:
            points = arc_points(Layout(states, lay.tables, [(arc, ks)]), ARC_TYPES)
            for _, k, side, edge, out_edge, st in points:
                add(arc.related_pin, edge, side, k, True, "nominal", levels=st.side, **arc_kw(arc, out_edge, 3))
            for edge in EDGES:
                for out_edge in [e for e in EDGES if any(p[3] == edge and p[4] == e for p in points)]:
                    for i in range(len(nldm_slews)):
                        for j in range(nldm_points):
                            steps.append(Step(len(steps), 3, arc.related_pin, edge, {}, -1, True, "grid", arc.output,
                                              arc.timing_sense, i, j, {}, timing_type=arc.timing_type,
                                              out_edge=out_edge, stored=True))
        return steps
    for arc, k, side, edge, out_edge, st in arc_points(lay, ARC_TYPES):
        kw = arc_kw(arc, out_edge, 3)
        add(arc.related_pin, edge, side, k, True, "nominal", levels=st.side, **kw)
        for i in range(len(nldm_slews)):
            for j in range(nldm_points):
                add(arc.related_pin, edge, side, k, True, "grid", i=i, j=j, levels=st.side, **kw)
    return steps


def resolve_tables(cell, steps: list[Step], results: dict[int, dict]) -> list[Step]:
    """The plan with each block-1 table point in the state its record names (the deck's pick, `k`): state,
    output served and outputs before the edge filled in. One state per pin and edge, a sensitising one, and
    the largest C at the nominal point (the free run's charge; within the printed digits, REPICK_TOL, as the
    deck compared unrounded values): anything else fails."""
    from dataclasses import replace
    from yocin import cells as cellmod
    picks: dict = {}
    for s in steps:
        if s.block == 1 and s.k < 0:
            if "k" not in results[s.id]:
                raise YocinError(f"{cell.name}: {s.where()}: the record names no table state")
            picks.setdefault((s.pin, s.edge), set()).add(int(results[s.id]["k"]))
    if not picks:
        return steps
    lay = layout(cell)
    out = []
    for s in steps:
        if not (s.block == 1 and s.k < 0):
            out.append(s)
            continue
        ks = picks[(s.pin, s.edge)]
        where = f"{cell.name}/{s.pin} {s.edge}"
        if len(ks) != 1:
            raise YocinError(f"{where}: table points in states {sorted(ks)}, not one")
        (k,) = ks
        sens = lay.tables[s.pin]
        if k not in sens:
            raise YocinError(f"{where}: the deck's table state {k} does not sensitise {s.pin}")
        side = lay.states[s.pin][k]
        held = {o: cellmod.before_level(cell, s.pin, o, side, s.edge)[0] for o in cell.outputs}
        out.append(replace(s, state=dict(side), k=k, output=sens[k], held=held))
    # the pick against the nominal points' charges
    for (pin, edge), (k,) in picks.items():
        qs = {s.k: abs(results[s.id]["q_sw"]) for s in steps
              if s.block == 1 and s.kind == "nominal" and s.pin == pin and s.edge == edge and s.sensitising}
        if k not in qs:
            raise YocinError(f"{cell.name}/{pin} {edge}: no nominal point in the table state {k}")
        if qs[k] < max(qs.values()) * (1 - REPICK_TOL):
            big = max(qs, key=qs.get)
            raise YocinError(f"{cell.name}/{pin} {edge}: the deck's table state {k} (charge {qs[k]:.5e} C) is not "
                             f"the largest C at the nominal point (state {big}, {qs[big]:.5e} C)")
    return out


def prologue_times(ramp_rise: float, ramp_fall: float, wait: float, inner: float = PROLOGUE_INNER_WAIT) -> dict:
    """The prologue of a cell with an ff group (s): the clock's capturing pulse from `rise` to `fall`, the data and
    the clock to the step's levels at `move`, the measured edge's start `start`. ramp_rise, ramp_fall: the full
    ramps of the nominal slews; wait: the stored output's settle time; inner: the inner wait."""
    rise = T_START
    fall = rise + ramp_rise + wait
    move = fall + ramp_fall + inner
    return dict(rise=rise, fall=fall, move=move, start=move + max(ramp_rise, ramp_fall) + inner)


def resolve_picks(cell, steps: list[Step], results: dict[int, dict]) -> list[Step]:
    """The plan with each block-3 grid point of a rising_edge arc in the state its record names (the deck's pick,
    `k`): state and the output's level before the edge filled in. One state per arc, input edge and output edge,
    and the slowest at the nominal point (within the printed digits: 6 of each time): anything else fails."""
    from dataclasses import replace
    from yocin import cells as cellmod
    picks: dict = {}
    for s in steps:
        if s.block == 3 and s.k < 0:
            if "k" not in results[s.id]:
                raise YocinError(f"{cell.name}: {s.where()}: the record names no grid state")
            picks.setdefault((s.pin, s.output, s.edge, s.out_edge), set()).add(int(results[s.id]["k"]))
    if not picks:
        return steps
    nominal = {}
    for s in steps:
        if s.block == 3 and s.kind == "nominal" and s.k >= 0:
            rec = results[s.id]
            nominal.setdefault((s.pin, s.output, s.edge, s.out_edge), {})[s.k] = (
                rec["t_out"] - rec["t_in"], 1e-5 * (abs(rec["t_out"]) + abs(rec["t_in"])), s)
    chosen = {}
    for key, ks in picks.items():
        where = f"{cell.name}/{key[0]}->{key[1]} input {key[2]} output {key[3]}"
        if len(ks) != 1:
            raise YocinError(f"{where}: grid points in states {sorted(ks)}, not one")
        (k,) = ks
        nom = nominal.get(key, {})
        if k not in nom:
            raise YocinError(f"{where}: the deck's grid state {k} has no nominal point of this output edge")
        slow = max(nom, key=lambda x: nom[x][0])
        if nom[k][0] < nom[slow][0] - nom[k][1] - nom[slow][1]:
            raise YocinError(f"{where}: the deck's grid state {k} (delay {nom[k][0]:.5e} s) is not the slowest at "
                             f"the nominal point (state {slow}, {nom[slow][0]:.5e} s)")
        chosen[key] = nom[k][2]
    out = []
    for s in steps:
        if s.block == 3 and s.k < 0:
            n = chosen[(s.pin, s.output, s.edge, s.out_edge)]
            out.append(replace(s, state=dict(n.state), k=n.k, held=dict(n.held)))
        else:
            out.append(s)
    return out


def step_rule(sl: float, ld: float, frac: float, tra: float, trb: float, tda: float, tdb: float) -> dict[str, float]:
    """A block-1 or block-3 transient as the deck times it: the ramp sl / frac from T_START to t1, stop time,
    max step (the rule above SETTLE)."""
    tr = sl / frac
    t1 = T_START + tr
    stop = t1 + tda + tdb * ld + SETTLE_TRANSITIONS * (tra + trb * ld) + SETTLE_MARGIN
    return dict(t1=t1, stop=stop, tmax=min(tr / STEP_PER_RAMP, stop / STEP_PER_STOP))


def result_lines(steps: list[Step]) -> int:
    """RESULT lines the session prints: one a point, one a C_max line (two points each), C_max where it runs
    the line, the end."""
    n_line = sum(s.kind == "line" for s in steps)
    return len(steps) + n_line // len(LINE_LOADS) + (2 if n_line else 1)


def instance(name: str, ports: list[str], subckt: str, nets: dict[str, str], supplies: dict[str, str]) -> str:
    """One X line in the subcircuit's own port order; supplies by role."""
    rail = {"power": "vpwr", "nwell": "vpwr", "ground": "vgnd", "pwell": "vgnd"}
    out = []
    for p in ports:
        if p in nets:
            out.append(nets[p])
        elif p in supplies:
            out.append(rail[supplies[p]])
        else:
            raise YocinError(f"{subckt}: port {p} has no net in instance {name}")
    return f"{name} {' '.join(out)} {subckt}"


def subckt_ports(netlist: Path, name: str) -> list[str]:
    """Port order of `.subckt name` in a netlist file."""
    if not Path(netlist).is_file():
        raise YocinError(f"netlist {netlist} is missing")
    for line in Path(netlist).read_text().splitlines():
        f = line.split()
        if len(f) >= 2 and f[0].lower() == ".subckt" and f[1] == name:
            return f[2:]
    raise YocinError(f"netlist {netlist} has no .subckt {name}")


def check_ports(cell, ports: list[str], supplies: dict[str, str], netlist: Path) -> None:
    """The cells file's inputs and outputs with the kit's supplies must be the netlist's subckt ports: an
    input the netlist lacks would be driven into nothing, a port the file lacks would float."""
    named = [*cell.inputs, *cell.outputs]
    signal = [p for p in ports if p not in supplies]
    if sorted(named) != sorted(signal) or len(ports) != len(signal) + len(supplies):
        raise YocinError(f"{cell.name}: the cells file's inputs {list(cell.inputs)} and outputs "
                         f"{list(cell.outputs)} differ from the ports of .subckt {cell.name} in {netlist}: "
                         f"{signal} (supplies {sorted(p for p in ports if p in supplies)})")


def include_path(p: Path, run_dir: Path | None) -> str:
    """A netlist as the deck includes it: relative to the run folder, so a copy of the project renders
    the same text."""
    return os.path.relpath(Path(p).resolve(), Path(run_dir).resolve()) if run_dir else str(Path(p).resolve())


def edge_shape(nominal: dict, edge: str, vdd: float, pcts) -> dict:
    """The FO4 stage's edge (study only) as PWL pairs base + slew x scale: the times at which it crossed
    0, pcts..., 100 % of vdd, in the order the edge meets them, from its start (at T_START) and per its own
    slew-threshold time (20 to 80 %); 0 and 100 % extend the outer segments. A first pair (0 s, the
    starting level) holds the level before the edge."""
    e = "r" if edge == "rise" else "f"
    t = {p: float(nominal[f"s{e}{p}"]) for p in pcts}
    t[0] = 2 * t[pcts[0]] - t[pcts[1]]
    t[100] = 2 * t[pcts[-1]] - t[pcts[-2]]
    levels = [0, *pcts, 100]
    if edge == "fall":
        levels = levels[::-1]
    unit = abs(t[80] - t[20])
    base, scale = ["0", g(vdd * levels[0] / 100)], ["0", "0"]
    for p in levels:
        base += [f"{T_START:.4e}", g(vdd * p / 100)]
        scale += [g((t[p] - t[levels[0]]) / unit), "0"]
    return dict(base=base, scale=scale, last=len(scale) - 2)


def effort_slews(nominal: dict, where: str) -> dict[str, list[float]]:
    """The effort sweep's input slew per edge at each h of EFFORT_H, from the corner's nominal result."""
    slews = nominal.get("effort_slew")
    if not isinstance(slews, dict) or set(slews) != set(EDGES):
        raise YocinError(f"{where}: the nominal result holds no effort slews per edge (FO-h chains); run the "
                         f"corner's nominal job again")
    out = {}
    for e in EDGES:
        xs = slews[e]
        if not (isinstance(xs, list) and len(xs) == len(EFFORT_H)
                and all(isinstance(x, (int, float)) and math.isfinite(x) and x > 0 for x in xs)):
            raise YocinError(f"{where}: the nominal result's effort slews of the {e} edge are not "
                             f"{len(EFFORT_H)} positive numbers, one an h of {EFFORT_H}: {xs!r}")
        out[e] = [float(x) for x in xs]
    return out


def render(cell, corner, nominal: dict, th, vdd: float, max_transition: float, models: Path,
           netlist_dir: Path, supplies: dict[str, str], reltol: float = REFTOL, shape: str | None = None,
           run_dir: Path | None = None, nldm_points: int = NLDM_POINTS, cap_points: int = CAP_POINTS,
           method: str = "trap", plan: str = "full", group: tuple | None = None, line: dict | None = None) -> str:
    """The deck text. nominal: the corner's nominal job result (slew_nom_rise, slew_nom_fall, load_nom,
    fingerprint; the FO4 edge samples for shape "fo4"). shape None: every input edge is the library's ramp
    (architecture 5.5); "fo4": a study only, the FO4 stage's measured edge shape, never for lib/. method,
    reltol: the numerics (reference: trap, REFTOL). plan: "full" or "bench" (build_steps).
    group, line: which job of the cell. group None, line None: one session of the whole cell. group () and
    line None: the cell's line job. group a tuple of pins and line the line job's figures (LINE_FIGURES as
    floats, and its fingerprint): that pin group's session."""
    from yocin import cells as cellmod

    if shape not in (None, "fo4"):
        raise YocinError(f"edge shape {shape!r} is neither the ramp (None) nor fo4")
    if method not in METHODS:
        raise YocinError(f"integration method {method!r} is not one of {', '.join(METHODS)}")
    if not (isinstance(reltol, float) and 0 < reltol < 1):
        raise YocinError(f"reltol {reltol!r} is not a number between 0 and 1")
    table_i, table_j = table_points(cap_points, plan)
    group = tuple(cell.inputs) if group is None else tuple(group)
    if line is None and group and group != tuple(cell.inputs):
        raise YocinError(f"{cell.name}: pin group {group_name(group)} needs its line job's figures")
    if line is not None:
        if not group:
            raise YocinError(f"{cell.name}: the line job takes no line figures")
        line = dict(fingerprint=str(line["fingerprint"]), **{k: exact(line[k], f"{cell.name} line {k}")
                                                              for k in LINE_FIGURES})
    if min(nldm_points, cap_points) < 2:
        raise YocinError(f"grids of {cap_points} and {nldm_points} points: at least 2 a table axis")
    lay = layout(cell)
    states = lay.states
    dut_nl = Path(netlist_dir) / f"{cell.name}.spice"
    dut_ports = subckt_ports(dut_nl, cell.name)
    check_ports(cell, dut_ports, supplies, dut_nl)
    nets = {p: f"s_{p}" for p in cell.inputs} | {o: f"so_{o}" for o in cell.outputs}
    dut_inst = instance("X_sw", dut_ports, cell.name, nets, supplies)

    pins = [p.lower() for p in cell.inputs]
    outs = [o.lower() for o in cell.outputs]
    lv, pre, hz, tab, nom = {}, {}, {}, {}, {}
    for p in cell.inputs:
        lp = p.lower()
        lv[lp] = {q.lower(): [st.get(q, 0) for st in states[p]] for q in cell.inputs}
        before = {o: {e: [cellmod.before_level(cell, p, o, st, e) for st in states[p]] for e in EDGES}
                  for o in cell.outputs}
        pre[lp] = {o.lower(): {e: [x[0] for x in before[o][e]] for e in EDGES} for o in cell.outputs}
        hz[lp] = {o.lower(): {e: [int(x[1]) for x in before[o][e]] for e in EDGES} for o in cell.outputs}
        tab[lp] = [int(k in lay.tables[p]) for k in range(len(states[p]))]
        nom[lp] = [int(k in lay.nominal[p]) for k in range(len(states[p]))]
    # the arcs the deck loops over: every arc where it runs the line, else its group's pins' arcs
    in_deck = tuple(cell.inputs) if line is None else group
    arc_rows = []
    for a, ks in lay.arcs:
        if a.related_pin not in in_deck:
            continue
        row = dict(pin=a.related_pin.lower(), out=a.output.lower(), neg=int(a.timing_sense == "negative_unate"),
                   states=[int(k in ks) for k in range(len(states[a.related_pin]))],
                   kind=0 if a.timing_type == "rising_edge" else ARC_TYPES.index(a.timing_type),
                   on={e: [0] * len(states[a.related_pin]) for e in EDGES},
                   up={e: [0] * len(states[a.related_pin]) for e in EDGES})
        by_side = {tuple(sorted(inputs_of(cell, st.side).items())): st for st in a.states}
        for k in ks:
            for edge, out_edge in cellmod.arc_edges(a, by_side[tuple(sorted(states[a.related_pin][k].items()))]):
                row["on"][edge][k] = 1
                row["up"][edge][k] = int(out_edge == "rise")
        arc_rows.append(row)
    # a cell with an ff group: each rising_edge state's data levels through its prologue
    pa = {}
    if cell.ff:
        clock_states = {tuple(sorted(inputs_of(cell, st.side).items())): st
                        for a, _ in lay.arcs if a.timing_type == "rising_edge" for st in a.states}
        rows = []
        for side in states[cell.clock]:
            st = clock_states.get(tuple(sorted(side.items())))
            rows.append(cellmod.prologue_levels(cell, st) if st else side)
        pa = {q.lower(): [r.get(q, 0) for r in rows] for q in cell.inputs}
    # block 4: the three-state outputs whose owner pin this deck runs, with the inputs' levels in each off state
    zouts, zlv = [], {}
    for o, offs in lay.off.items():
        if lay.owner[o] in (group or cell.inputs) and (line is not None or group == tuple(cell.inputs)):
            zouts.append(o.lower())
            zlv[o.lower()] = {q.lower(): [v[q] for v in offs] for q in cell.inputs}
    zstates = range(len(next(iter(lay.off.values())))) if lay.off else range(0)
    edges = []
    for e in EDGES:
        ed = waveform.Edge(e, th, vdd)
        edges.append(dict(name=e, up=int(e == "rise"), v0=g(ed.v0), v1=g(ed.v1), frac=g(ed.frac),
                          wa=g(ed.window[0]), wb=g(ed.window[1]), vin=g(ed.v_threshold_in),
                          vout=g(ed.v_threshold_out)))
    slews = effort_slews(nominal, f"{cell.name} at {corner.name}")
    shp = None
    if shape == "fo4":
        shp = {e: edge_shape(nominal, e, vdd, waveform.SHAPE_PCTS) for e in EDGES}
        shp["last"] = shp["rise"]["last"]
    env = jinja2.Environment(undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
                             loader=jinja2.FileSystemLoader(str(DECK.parent)))
    # ngspice cannot index a vector of length one: such a list gets a spare 0 after it
    env.filters["vec"] = lambda xs: " ".join(str(x) for x in (list(xs) + [0] if len(xs) == 1 else xs))
    tpl = env.get_template(DECK.name)
    f4 = lambda xs: [f"{x:.4e}" for x in xs]  # noqa: E731
    return tpl.render(
        cell=cell, corner=corner, models=str(models), includes=[include_path(dut_nl, run_dir)], reltol=reltol,
        dut_inst=dut_inst, nominal=nominal, vdd=g(vdd), t_start=T_START, pins=pins, outs=outs, edges=edges,
        lv=lv, pre=pre, tab=tab, arcs=arc_rows, states=range(len(states[cell.inputs[0]])),
        cap_slews=f4(slew_grid(th.min_slew, max_transition, cap_points)),
        nldm_slews=f4(nldm_slew_grid(th.min_slew, max_transition, nldm_points)),
        cap_points=cap_points, nldm_points=nldm_points, line_loads=f4(LINE_LOADS), lmin=f"{TABLE_MIN_LOAD:.4e}",
        smallest=f"{th.min_slew:.4e}", max_transition=f"{max_transition:.6e}", settle=SETTLE,
        line_stop=LINE_STOP, effort_h=[g(h) for h in EFFORT_H],
        effort_slew={e: [f"{x:.6e}" for x in slews[e]] for e in EDGES},
        r_held=f"{R_HELD:g}", r_free=f"{R_FREE:g}", shape=shp, rail=g(waveform.RAIL),
        step_per_ramp=STEP_PER_RAMP, step_per_stop=STEP_PER_STOP, method=method, bench=plan == "bench",
        table_i=table_i, table_j=table_j, group=[p.lower() for p in group], group_label=group_name(group),
        line=line, three_state=bool(lay.off), quiet=lay.quiet, hz=hz, nom=nom, zouts=zouts, zlv=zlv,
        zstates=zstates, margin=f"{SETTLE_MARGIN:g}", r_keep=f"{R_KEEP:g}", pull=f"{DISABLE_PULL:g}", move=g(DISABLE_MOVE),
        ff=cell.ff is not None, clock=(cell.clock or "").lower(), pa=pa, line_wait=g(PROLOGUE_LINE_WAIT), inner=g(PROLOGUE_INNER_WAIT),
        after=" td=$&tpre" if cell.ff else "")


RESULT_RE = re.compile(r"^RESULT\s+(.*)$")
# what each block's RESULT line names (keys) and measures (values) (decks/session.sp.j2)
POINT_KEYS = {"1": ("pin", "edge", "state", "i", "j"),
              "2": ("pin", "out", "edge", "state", "i", "j"),
              "3": ("pin", "out", "edge", "state", "i", "j"),
              "3z": ("pin", "out", "edge", "state", "i", "j"),
              "4": ("pin", "edge", "state", "i", "j"),
              "2l": ("pin", "out", "edge", "state"),
              "cmax": ()}
VALUES = {"1": ("sl", "ld", "w_a", "w_b", "q_sw", "v_pre", "wh_a", "wh_b", "q_hold"),
          "2": ("sl", "ld", "w_a", "w_b", "t_in", "t_out", "o_a", "o_b", "v_end"),
          "3": ("sl", "ld", "w_a", "w_b", "t_in", "t_out", "o_a", "o_b", "v_end"),
          "3z": ("sl", "ld", "w_a", "w_b", "t_in", "z0", "t_mv", "o_a", "o_b"),
          "4": ("sl", "w_a", "w_b", "q"),
          "2l": ("a", "b", "da", "db", "cmax"),
          "cmax": ("cmax", "tra", "trb", "tda", "tdb")}


LEVELS = "lv"     # the block of the side-state level lines, read by check_levels alone
LEVEL_KEYS = ("pin", "state", "level", "out", "want", "v")


def level_pins(cell, part: str) -> list[str]:
    """The pins whose side-state levels a job's deck checks: its pin group's, or every input for a line job
    (session.LINE) and a bench job's one session ("")."""
    return list(cell.inputs) if part in ("", LINE) else [p for p in cell.inputs if p in part.split("+")]


def level_ops(cell, part: str) -> int:
    """The operating points a job's level check runs: one a pin of its scope, side state and pin level."""
    from yocin import cells as cellmod
    return sum(2 * len(cellmod.side_states(cell, p)) for p in level_pins(cell, part))


def check_levels(cell, text: str, vdd: float, pins: list[str]) -> None:
    """Every output in every side state of each pin, with the pin at 0 and at 1, must sit within RAIL of vdd of
    the level the cells file's function gives, unless its three_state condition turns it off there: a state
    where the netlist disagrees fails, naming pin, state, output and both levels. Read before anything else of the run, since later steps of such a deck fail too.
    A missing, repeated or garbled level line fails."""
    from yocin import cells as cellmod
    states = {p: cellmod.side_states(cell, p) for p in pins}
    outs = {o.lower(): o for o in cell.outputs}
    names = {p.lower(): p for p in pins}
    seen: dict = {}
    for raw in text.splitlines():
        line = raw.strip()
        if not line.startswith(f"RESULT block={LEVELS} "):
            continue
        f = result_fields(line, cell.name)
        f.pop("block")
        check_keys(f, LEVEL_KEYS, cell.name, line)
        x = numbers(f, ("level", "want", "v", "state"), f"{cell.name}: level line {line}")
        pin, out, k, level = names.get(f["pin"]), outs.get(f["out"]), int(x["state"]), int(x["level"])
        if pin is None or out is None or not 0 <= k < len(states[pin]) or level not in (0, 1) \
                or k != x["state"] or level != x["level"]:
            raise YocinError(f"{cell.name}: level line for a point the deck does not have: {line}")
        key = (pin, k, level, out)
        if key in seen:
            raise YocinError(f"{cell.name}: level of {out} at {pin} = {level} in state {k} printed twice")
        side = states[pin][k]
        # the pin at its level before an edge: 0 before a rise; an output off there has no level to check
        want, off = cellmod.before_level(cell, pin, out, side, "rise" if level == 0 else "fall")
        if x["want"] != want:
            raise YocinError(f"{cell.name}: the deck's level of {out} at {pin} = {level} in state {k} is "
                             f"{x['want']:g}, the function's {want}: the deck was rendered from another function")
        seen[key] = (side, want, x["v"], off)
    lits = lambda side: " ".join(f"{q}={v}" for q, v in side.items()) or "no side input"  # noqa: E731
    for pin in pins:
        for k in range(len(states[pin])):
            for level in (0, 1):
                for out in cell.outputs:
                    if (pin, k, level, out) not in seen:
                        raise YocinError(f"{cell.name}: no level line for {out} at {pin} = {level} in state "
                                         f"{lits(states[pin][k])}")
                    side, want, v, off = seen[(pin, k, level, out)]
                    # a stored output settles either way at the operating point: each step stores it and reads it
                    if not off and not cellmod.stored_output(cell, out) and abs(v - want * vdd) > waveform.RAIL * vdd:
                        raise YocinError(
                            f"{cell.name}/{pin}: in side state {lits(side)} with {pin} = {level}, output {out} "
                            f"sits at {v:.3f} V, but the function {cell.outputs[out].function} gives {want} "
                            f"({want * vdd:g} V): the cells file and the netlist disagree")


def result_fields(line: str, where: str) -> dict[str, str]:
    """key=value fields of one RESULT line; a field without '=' or a repeated key fails."""
    fields: dict[str, str] = {}
    for tok in line.split()[1:]:
        if "=" not in tok:
            raise YocinError(f"{where}: unparsed RESULT field {tok!r} in: {line}")
        k, val = tok.split("=", 1)
        if k in fields:
            raise YocinError(f"{where}: RESULT field {k} twice in: {line}")
        fields[k] = val
    return fields


def numbers(fields: dict[str, str], names, where: str) -> dict[str, float]:
    """The named fields as finite floats; an empty or non-numeric value is a failed measure."""
    out = {}
    for k in names:
        val = fields[k]
        try:
            x = float(val)
        except ValueError:
            raise YocinError(f"{where}: {k} = {val!r} is not a number (a failed measure?)") from None
        if not math.isfinite(x):
            raise YocinError(f"{where}: {k} is {val}")
        out[k] = x
    return out


def check_keys(fields: dict, need: tuple, where: str, line: str) -> None:
    """A RESULT line carries exactly the keys of its block: a missing or unknown one fails, naming it."""
    if missing := [k for k in need if k not in fields]:
        raise YocinError(f"{where}: RESULT line lacks {', '.join(missing)}: {line}")
    if unknown := [k for k in fields if k not in need]:
        raise YocinError(f"{where}: RESULT line has unknown key {', '.join(unknown)}: {line}")


def ngspice_errors(text: str, where: str) -> None:
    for line in text.splitlines():
        if line.lstrip().startswith("Error") or " failed!" in line:
            raise YocinError(f"{where}: ngspice: {line.strip()}")


def result_records(text: str, where: str, what: str) -> list[tuple[str, str | None, dict[str, str]]]:
    """(line, block, other fields) of each RESULT line of a run's output, up to its `RESULT end` line. An
    ngspice error, a RESULT line after the end line or no end line fails."""
    ngspice_errors(text, where)
    records = []
    ended = False
    for raw in text.splitlines():
        line = raw.strip()
        if not RESULT_RE.match(line):
            continue
        if ended:
            raise YocinError(f"{where}: RESULT line after the end line: {line}")
        if line.split()[1:] == ["end"]:
            ended = True
            continue
        fields = result_fields(line, where)
        records.append((line, fields.pop("block", None), fields))
    if not ended:
        raise YocinError(f"{where}: the {what} did not reach its end (no 'RESULT end' line)")
    return records


def template(path: Path) -> jinja2.Template:
    """A deck template, strict about undefined names."""
    env = jinja2.Environment(undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
                             loader=jinja2.FileSystemLoader(str(path.parent)))
    return env.get_template(path.name)


def slew_levels(rise, fall) -> dict[str, str]:
    """The slew thresholds of both edges in volts, as the decks name them."""
    return dict(slew_lower_rise=g(rise.v_lower), slew_upper_rise=g(rise.v_upper),
                slew_lower_fall=g(fall.v_lower), slew_upper_fall=g(fall.v_upper))


def slew_nom(nominal: dict) -> dict[str, float]:
    """The nominal point's slew per input edge."""
    return {e: float(nominal[f"slew_nom_{e}"]) for e in EDGES}


def rise_then_fall(th, vdd: float, slews: dict[str, float], settle: float) -> dict:
    """A second simulation's input: the library's ramp at the given slew of each edge, rising from T_START,
    falling `settle` after the rise ends, the run stopping `settle` after the fall ends (s); with both Edges."""
    rise, fall = waveform.Edge("rise", th, vdd), waveform.Edge("fall", th, vdd)
    ramp_r = rise.full_swing(float(slews["rise"]))
    ramp_f = fall.full_swing(float(slews["fall"]))
    t_fall = T_START + ramp_r + settle
    return dict(rise=rise, fall=fall, ramp_rise=ramp_r, ramp_fall=ramp_f, t_fall=t_fall,
                t_stop=t_fall + ramp_f + settle)


def one_record(text: str, where: str, what: str, block: str, names: tuple) -> dict[str, float]:
    """The figures of a second simulation's deck: exactly one RESULT line, of `block`, with exactly `names`,
    each a positive finite number. Another block, a second line, a missing or unknown key, a non-number or a
    value not above 0 fails."""
    out: dict = {}
    for line, blk, fields in result_records(text, where, what):
        if blk != block:
            raise YocinError(f"{where}: RESULT line with unknown or missing block {blk!r}: {line}")
        if out:
            raise YocinError(f"{where}: {what} figures printed twice")
        check_keys(fields, names, where, line)
        out = numbers(fields, names, where)
    if not out:
        raise YocinError(f"{where}: no {what} figures")
    for k, v in out.items():
        if not v > 0:
            raise YocinError(f"{where}: {k} = {v:.4e} is not positive")
    return out


def parse(text: str, steps: list[Step], cell: str) -> tuple[dict[int, dict], dict]:
    """Measured values by step id, and the session's C_max line figures. A missing, repeated, unknown or short
    line, an empty or non-numeric value or an ngspice Error line fails, naming the point."""
    plan = {s.key(): s for s in steps}
    if len(plan) != len(steps):
        raise YocinError(f"{cell}: the plan names a point twice")
    by_id: dict[int, dict] = {}
    lines: dict[tuple, dict] = {}
    extra: dict = {}
    # a rising_edge arc's nominal states with their output edges, which name its grid's picks
    pick_edge = {s.key()[1:5]: s.out_edge for s in steps if s.block == 3 and s.kind == "nominal"
                 and s.timing_type == "rising_edge"}
    for line, block, fields in result_records(text, cell, "session"):
        if block == LEVELS:
            continue
        if block not in POINT_KEYS:
            raise YocinError(f"{cell}: RESULT line with unknown or missing block {block!r}: {line}")
        # a cell with a three-state output prints the free run's swing on each block-1 line, one with an ff group
        # the stored level q0 on each block-2 and block-3 line
        swing = ("swing",) if block == "1" and "swing" in fields else ()
        swing += ("q0",) if block in ("2", "3") and "q0" in fields else ()
        check_keys(fields, POINT_KEYS[block] + VALUES[block] + swing, cell, line)
        key = tuple(fields[k] for k in POINT_KEYS[block])
        if block in ("1", "2", "3", "3z", "4"):
            pkey = (block, key[0], "" if block in ("1", "4") else key[1], *key[-4:])
            table = block == "1" and pkey[-2] != "nom"
            if table:
                # a table point: the plan keys it by TABLE_STATE, the line names the deck's pick
                pkey = (*pkey[:4], TABLE_STATE, *pkey[5:])
            picked = block == "3" and pkey[-2] != "nom" and pkey not in plan and pkey[1:5] in pick_edge
            if picked:
                # a rising_edge grid point: the plan keys it by its output edge's pick, the line names the state
                pkey = (*pkey[:4], f"{TABLE_STATE}-{pick_edge[pkey[1:5]]}", *pkey[5:])
            s = plan.get(pkey)
            if s is None:
                raise YocinError(f"{cell}: RESULT line for a point the session does not have: {line}")
            if s.id in by_id:
                raise YocinError(f"{cell}: {s.where()}: printed twice")
            if s.swing and not swing:
                raise YocinError(f"{cell}: {s.where()}: the swing of the outputs is missing from its line: {line}")
            if block == "1" and swing and not s.swing:
                raise YocinError(f"{cell}: {s.where()}: a swing of the outputs on its line, but the cell has no "
                                 f"three-state output: {line}")
            if block in ("2", "3") and s.stored != bool(swing):
                raise YocinError(f"{cell}: {s.where()}: the stored level q0 " + ("is missing from its line" if s.stored
                                 else "on its line, but the cell has no ff group") + f": {line}")
            by_id[s.id] = numbers(fields, VALUES[block] + swing, f"{cell}: {s.where()}")
            if picked:
                by_id[s.id]["k"] = int(key[-3])
            if table:
                if not re.fullmatch(r"\d+", key[-3]):
                    raise YocinError(f"{cell}: {s.where()}: table state {key[-3]!r} is not a state index: {line}")
                by_id[s.id]["k"] = int(key[-3])
        elif block == "2l":
            if key in lines:
                raise YocinError(f"{cell}: C_max line of {' '.join(key)} printed twice")
            lines[key] = numbers(fields, VALUES[block], f"{cell}: C_max line of {' '.join(key)}")
        else:
            if extra:
                raise YocinError(f"{cell}: C_max printed twice")
            extra = numbers(fields, VALUES[block], f"{cell}: C_max")
    for s in steps:
        if s.id not in by_id:
            raise YocinError(f"{cell}: {s.where()}: no RESULT line")
    want = {(s.pin.lower(), s.output.lower(), s.edge, str(s.k)) for s in steps if s.kind == "line"}
    if set(lines) != want:
        lack = sorted(want - set(lines)) or sorted(set(lines) - want)
        raise YocinError(f"{cell}: C_max lines do not match the line steps (first: {' '.join(lack[0])})")
    figures = exact_figures(text, cell)
    if not want:
        # a pin group's session: the line's figures are its line job's
        if extra or figures:
            raise YocinError(f"{cell}: a session without the C_max line printed C_max")
        return by_id, {}
    if not extra:
        raise YocinError(f"{cell}: the session printed no C_max")
    if set(figures) != set(LINE_FIGURES):
        raise YocinError(f"{cell}: the session printed {', '.join(sorted(figures)) or 'none'} of "
                         f"{', '.join(LINE_FIGURES)} at 17 digits")
    for k in LINE_FIGURES:
        if abs(figures[k] - extra[k]) > EXACT_TOL * max(abs(extra[k]), 1e-30):
            raise YocinError(f"{cell}: {k} printed at 17 digits ({figures[k]!r}) is not its RESULT value "
                             f"{extra[k]:g}")
    extra["exact"] = figures
    extra["lines"] = [dict(pin=k[0], out=k[1], edge=k[2], state=k[3], **v) for k, v in lines.items()]
    return by_id, extra


def exact_figures(text: str, cell: str) -> dict[str, float]:
    """The line's figures as `print` wrote them at 17 digits (`cmax = 1.23...e-14`); one line each, a number."""
    out: dict[str, float] = {}
    for raw in text.splitlines():
        m = EXACT_RE.match(raw.strip())
        if not m:
            continue
        if m.group(1) in out:
            raise YocinError(f"{cell}: {m.group(1)} printed twice at 17 digits")
        try:
            x = float(m.group(2))
        except ValueError:
            raise YocinError(f"{cell}: {m.group(1)} = {m.group(2)!r} is not a number") from None
        if not math.isfinite(x):
            raise YocinError(f"{cell}: {m.group(1)} is {m.group(2)}")
        out[m.group(1)] = x
    return out


def ngspice() -> str:
    exe = shutil.which("ngspice")
    if exe is None:
        raise YocinError("ngspice is not on PATH")
    return exe


def line_buffered() -> list[str]:
    """The command that runs ngspice with both streams line-buffered. Into one pipe, a block-buffered stdout
    is cut at its buffer's edge, and a model warning on stderr (thousands a session at ss_125C_1v80) then
    lands inside a RESULT line."""
    exe = shutil.which("stdbuf")
    if exe is None:
        raise YocinError("stdbuf is not on PATH (it keeps ngspice's RESULT lines whole between its warnings)")
    return [exe, "-oL", "-eL", ngspice()]


def run_ngspice(deck_text: str, run_dir: Path, name: str, where: str, progress=None, usage: dict | None = None) -> str:
    """Write <name>.sp into run_dir, run ngspice -b on it there (one thread), and return its output;
    the output goes to <name>.log too. A non-zero exit fails. usage, if given, receives the process's own
    start and end (epoch s), CPU seconds (user + system) and peak RSS (MB), from wait4."""
    run_dir.mkdir(parents=True, exist_ok=True)
    deck = run_dir / f"{name}.sp"
    deck.write_text(deck_text)
    log = run_dir / f"{name}.log"
    env = dict(os.environ, OMP_NUM_THREADS="1")
    lines = []
    t0 = time.time()
    with open(log, "w") as lf:
        p = subprocess.Popen([*line_buffered(), "-b", deck.name], cwd=run_dir, stdout=subprocess.PIPE,
                             stderr=subprocess.STDOUT, text=True, env=env)
        assert p.stdout is not None
        for line in p.stdout:
            lf.write(line)
            lines.append(line)
            if progress is not None and line.startswith("RESULT") and not line.startswith(f"RESULT block={LEVELS} "):
                progress(1)
        # wait4, not wait: the process's own resource use, whatever else runs beside it
        _, status, ru = os.wait4(p.pid, 0)
        rc = p.returncode = os.waitstatus_to_exitcode(status)
    if usage is not None:
        usage.update(start=t0, end=time.time(), cpu_s=ru.ru_utime + ru.ru_stime, rss_mb=ru.ru_maxrss / 1024.0)
    if rc != 0:
        raise YocinError(f"{where}: ngspice exited {rc}; log {log}")
    return "".join(lines)


def run(deck_text: str, run_dir: Path, steps: list[Step], cell: str, progress=None,
        usage: dict | None = None, levels=None) -> tuple[dict, dict]:
    """Run the session in run_dir and return the parsed results (usage: run_ngspice's). levels, if given, is
    called with the output first (check_levels)."""
    text = run_ngspice(deck_text, run_dir, "session", cell, progress, usage)
    if levels is not None:
        levels(text)
    return parse(text, steps, cell)


@functools.lru_cache(maxsize=None)
def tree_hash(path: Path) -> str:
    """Hash of every file under a folder (the models), names and contents."""
    h = hashlib.sha256()
    for f in sorted(p for p in Path(path).rglob("*") if p.is_file()):
        h.update(str(f.relative_to(path)).encode())
        h.update(f.read_bytes())
    return h.hexdigest()


@functools.lru_cache(maxsize=None)
def ngspice_version() -> str:
    out = subprocess.run([ngspice(), "--version"], capture_output=True, text=True)
    return out.stdout.strip()


def fingerprint(*texts: str) -> str:
    """Hash of what a result depends on: deck, netlists, models' identity, ngspice version."""
    h = hashlib.sha256()
    for t in texts:
        h.update(t.encode())
        h.update(b"\0")
    return h.hexdigest()
