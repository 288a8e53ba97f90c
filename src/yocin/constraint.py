"""Constraint search."""

from __future__ import annotations

import math
from dataclasses import dataclass, replace
from pathlib import Path

from yocin import ROOT, YocinError
from yocin import folders, session
from yocin.folders import JOB
from yocin.waveform import RAIL, Edge

DECK = ROOT / "decks" / "constraint.sp.j2"
# The grid's transitions: lo + (hi - lo) (k / (n - 1))^2, so that an interval grows by about as much as the one
# before it. A hold value near zero, whose bound is 2 ps, bends along the clock's transition up to 1.5 ns. SCE's
# hold at slow clocks, near 50 ps, bends along the pin's transition between 50 and 200 ps.
CLOCK_POINTS = 10          # related_pin_transition
DATA_POINTS = 9            # constrained_pin_transition
POWER = 2
# A point's search halves its bracket until it is RESOLUTION wide or RESOLUTION_SHARE of the passing end, whichever
# is wider, and at most STEPS times.
RESOLUTION = 0.5e-12
RESOLUTION_SHARE = 0.01
STEPS = 14
# A point whose two neighbours before it were searched starts from their extrapolation, half a step wide on each
# side and at least SEED_FLOOR resolutions.
SEED_SHARE = 0.5
SEED_FLOOR = 4
# The bound between grid points (5 % or 2 ps, whichever is larger). Where a pin's states trade places, the
# table, their largest, reads above them between grid points; past REFINE of the bound a second round splits the
# grid cell. Lines closer than MERGE of their interval to a grid point, or to each other, are one line.
BOUND_SHARE = 0.05
BOUND_FLOOR = 2e-12
REFINE = 0.5
MERGE = 0.15
# The transient's step rule: max step stop/STEP_PER_STOP. At 1000 the values equal those at the session's 2000
# within the resolution (0.37 ps at most, 18 points of D at tt) in 60 % of the time; at 500 they moved 2.75 ps.
STEP_PER_STOP = 1000
# The transients a point takes on average at tt, for the pool's order only: 6.6 on SCE hold rise, 8.2 on D.
TYPICAL_TRANSIENTS = 7
PUSH = 1.10                # clock-to-Q this much over the reference is a miss
# Q's settle at load_nom: the prologue's wait, and the time a run goes on after its last edge ends. At tt
# the reference clock-to-Q is at most 0.56 ns on this grid.
WAIT = 1e-9
# The master latch's settle after its input's last edge: the margin of the setup bracket's relaxed end and of
# the hold bracket's tight end. At tt, D's setup at the fastest edges lies 0.19 ns beyond its ramps.
LATCH = 0.3e-9
PART = "constraint"
CONSTRAINTS = ("setup", "hold")
PULSE = "pulse"
EDGES = ("rise", "fall")
TIMING_TYPES = {"setup": "setup_rising", "hold": "hold_rising", PULSE: "min_pulse_width"}

# name the RESULT lines
POINT = "c"
REFERENCE = "cref"
FAILED = "cfail"
DATA_KEYS = ("pin", "constraint", "edge", "state", "i", "j")
CLOCK_KEYS = ("pin", "constraint", "edge", "state", "i")
VALUES = ("value", "pass", "fail", "steps", "cq_ref")
DATA_REFERENCE_KEYS = ("pin", "state", "q_edge", "i")
CLOCK_REFERENCE_KEYS = ("pin", "constraint", "edge", "state", "i")
REFERENCE_VALUES = ("cq", "ok", "want", "q_pre", "q_end")


def axis(lo: float, hi: float, n: int) -> list[float]:
    """n transitions from lo to hi (s), an interval growing by about as much as the one before it."""
    return [lo + (hi - lo) * (k / (n - 1)) ** POWER for k in range(n)]


def grids(th, max_transition: float) -> tuple[list[float], list[float]]:
    """The clock's and the data pin's transitions (s), from the header's smallest slew to default_max_transition."""
    return (axis(th.min_slew, max_transition, CLOCK_POINTS), axis(th.min_slew, max_transition, DATA_POINTS))


def pins(cell) -> list[str]:
    """The pins a cell's constraints are searched on: each data input of its next state, then its clock."""
    from yocin import cells as cellmod
    if cell.ff is None:
        return []
    used = cellmod.variables(cell.ff.next_state)
    return [p for p in cell.inputs if p in used and p != cell.clock] + [cell.clock]


def data_states(cell, pin: str) -> list[dict[str, int]]:
    """A data pin's side states: its quiet states with the clock low, where the next state follows the pin
    (or its inverse). A pin with none fails."""
    from yocin import cells as cellmod
    out = []
    for st in cell.quiet_states.get(pin, []):
        if st.get(cell.clock, 0) != 0:
            continue
        side = {q: v for q, v in st.items() if q != cell.clock}
        nxt = [cellmod.evaluate(cell.ff.next_state, {**side, pin: v}) for v in (0, 1)]
        if nxt[0] != nxt[1] and side not in out:
            out.append(side)
    if not out:
        raise YocinError(f"{cell.name}: pin {pin} has no quiet state with {cell.clock} low in which the next state "
                         f"{cell.ff.next_state} follows it")
    return out


def clock_states(cell) -> list[dict[str, int]]:
    """The clock's quiet states (data levels and the stored Q): two, whose data levels store each other's
    opposite Q, so that Q moves when the data go from one to the other."""
    from yocin import cells as cellmod
    states = cell.quiet_states.get(cell.clock, [])
    iq = cell.ff.iq
    if len(states) != 2 or {s.get(iq) for s in states} != {0, 1}:
        raise YocinError(f"{cell.name}: the pulse search needs two quiet states of {cell.clock}, {iq} = 0 and 1, "
                         f"found {states}")
    for st in states:
        data = {q: v for q, v in st.items() if q in cell.inputs}
        if cellmod.evaluate(cell.ff.next_state, data) != st[iq]:
            raise YocinError(f"{cell.name}: in {cell.clock}'s state {st} the next state is not {iq}")
    return states


@dataclass(frozen=True)
class Plan:
    """What a deck searches: a pin, its states, constraints, edges and grid indices."""
    pin: str
    clock: bool
    states: tuple[int, ...]
    constraints: tuple[str, ...]
    edges: tuple[str, ...]
    points_i: tuple[int, ...]
    points_j: tuple[int, ...]
    label: str = ""           # a refinement round's part: rows or columns

    def points(self) -> list[tuple]:
        """The keys of the points, as parse returns them."""
        if self.clock:
            return [(PULSE, e, k, i, 0) for e in self.edges for k in self.states for i in self.points_i]
        return [(c, e, k, i, j) for k in self.states for c in self.constraints for e in self.edges
                for i in self.points_i for j in self.points_j]

    def references(self) -> list[tuple]:
        if self.clock:
            return [(e, k, i) for e in self.edges for k in self.states for i in self.points_i]
        return [(k, q, i) for k in self.states for q in EDGES for i in self.points_i]

    def transients(self) -> int:
        """Transients of the deck when every point runs its whole search."""
        return len(self.references()) + len(self.points()) * (2 + STEPS)

    def typical(self) -> int:
        """Transients of the deck when every point takes the typical count."""
        return len(self.references()) + len(self.points()) * TYPICAL_TRANSIENTS

    @property
    def name(self) -> str:
        """The job's part: constraint-D-setup-rise, constraint-CLK-fall, constraint-SCE-hold-rise-rows."""
        return "-".join([PART, self.pin, *([] if self.clock else self.constraints), *self.edges,
                         *([self.label] if self.label else [])])


def plan(cell, pin: str, constraints=None, edges=None, points_i=None, points_j=None,
         sizes: tuple[int, int] = (CLOCK_POINTS, DATA_POINTS)) -> Plan:
    """A pin's whole search on a grid of sizes (clock, data) transitions, or part of it."""
    clock = pin == cell.clock
    n = len(clock_states(cell)) if clock else len(data_states(cell, pin))
    return Plan(pin, clock, tuple(range(n)), (PULSE,) if clock else tuple(constraints or CONSTRAINTS),
                tuple(edges or EDGES), tuple(range(sizes[0]) if points_i is None else points_i),
                (0,) if clock else tuple(range(sizes[1]) if points_j is None else points_j))


def parts(cell, pin: str, sizes: tuple[int, int] = (CLOCK_POINTS, DATA_POINTS)) -> list[Plan]:
    """A pin's search split into jobs: one a constraint and edge of a data pin, one a pulse of the clock."""
    whole = plan(cell, pin, sizes=sizes)
    return [plan(cell, pin, constraints=[c], edges=[e], sizes=sizes) for c in whole.constraints for e in whole.edges]


def crossings(search: Plan, points: dict[tuple, dict], axes: tuple[list, list]) -> tuple[list, list]:
    """The grid lines a pin's part needs where its states trade places: the log-middle of each interval, clock's
    and data pin's, of a grid cell where the table, the largest over the states, read bilinearly at the cell's
    log-middle lies more than REFINE of the bound above the largest of the states each read so. The largest state
    must change along that axis in the cell."""
    found: list[list[float]] = [[], []]
    if len(search.states) < 2:
        return [], []
    for c in search.constraints:
        for e in search.edges:
            for i in search.points_i:
                for j in search.points_j:
                    corners = [(i, j), (i + 1, j)] + ([] if search.clock else [(i, j + 1), (i + 1, j + 1)])
                    if any((c, e, search.states[0], a, b) not in points for a, b in corners):
                        continue
                    values = {n: [points[(c, e, k, *n)]["value"] for k in search.states] for n in corners}
                    largest = {n: v.index(max(v)) for n, v in values.items()}

                    # weigh the cell's corners at its log-middle
                    x0, x1 = axes[0][i], axes[0][i + 1]
                    wx = (math.sqrt(x0 * x1) - x0) / (x1 - x0)
                    wy = 0.0
                    if not search.clock:
                        y0, y1 = axes[1][j], axes[1][j + 1]
                        wy = (math.sqrt(y0 * y1) - y0) / (y1 - y0)
                    weight = {(i, j): (1 - wx) * (1 - wy), (i + 1, j): wx * (1 - wy), (i, j + 1): (1 - wx) * wy,
                              (i + 1, j + 1): wx * wy}
                    table = sum(weight[n] * max(v) for n, v in values.items())
                    state = max(sum(weight[n] * v[k] for n, v in values.items()) for k in range(len(search.states)))
                    if table - state <= REFINE * max(BOUND_SHARE * abs(state), BOUND_FLOOR):
                        continue

                    # split the cell along each axis where the largest state changes
                    if any(largest[(i, b)] != largest[(i + 1, b)] for _, b in corners if (i + 1, b) in largest):
                        found[0].append(math.sqrt(x0 * x1))
                    if not search.clock and any(largest[(a, j)] != largest[(a, j + 1)] for a in (i, i + 1)):
                        found[1].append(math.sqrt(y0 * y1))
    return found[0], found[1]


def merged(axis: list[float], extra: list[float]) -> list[float]:
    """The extra transitions that lie at least MERGE of their interval from the axis's points, those closer to
    each other than that joined at their mean."""
    def interval(x: float) -> float:
        k = max(n for n in range(len(axis) - 1) if axis[n] <= x) if x < axis[-1] else len(axis) - 2
        return axis[k + 1] - axis[k]
    out: list[list[float]] = []
    for x in sorted(extra):
        if min(abs(x - a) for a in axis) < MERGE * interval(x):
            continue
        if out and x - out[-1][-1] < MERGE * interval(x):
            out[-1].append(x)
        else:
            out.append([x])
    return [sum(g) / len(g) for g in out]


def refined(axes: tuple[list, list], extra: tuple[list, list]) -> tuple[list, list]:
    """The axes with the extra transitions among them."""
    return sorted(axes[0] + list(extra[0])), sorted(axes[1] + list(extra[1]))


def refinement(cell, base: Plan, axes: tuple[list, list], extra: tuple[list, list]) -> list[Plan]:
    """A base part's second round on the refined axes: its new rows over every data point, and its old rows over
    the new columns (none where nothing was added)."""
    full = refined(axes, extra)
    rows = [full[0].index(x) for x in extra[0]]
    old_rows = [full[0].index(x) for x in axes[0]]
    columns = [full[1].index(x) for x in extra[1]]
    sizes = (len(full[0]), len(full[1]))
    kw = dict(constraints=list(base.constraints), edges=list(base.edges), sizes=sizes)
    out = []
    if rows:
        out.append(replace(plan(cell, base.pin, points_i=rows, **kw), label="rows"))
    if columns and not base.clock:
        out.append(replace(plan(cell, base.pin, points_i=old_rows, points_j=columns, **kw), label="columns"))
    return out


def reindexed(points: dict[tuple, dict], axes: tuple[list, list], full: tuple[list, list]) -> dict[tuple, dict]:
    """Base points keyed by their indices on the refined axes."""
    return {(c, e, k, full[0].index(axes[0][i]), full[1].index(axes[1][j])): v
            for (c, e, k, i, j), v in points.items()}


def where(cell: str, key: tuple) -> str:
    """A point as a message names it."""
    constraint, edge, k, i, j = key
    if constraint == PULSE:
        return f"{cell} min_pulse_width {'high' if edge == 'rise' else 'low'} pulse state {k} point ({i})"
    return f"{cell} {TIMING_TYPES[constraint]} edge {edge} state {k} point ({i},{j})"


def render(cell, corner, nominal: dict, th, vdd: float, max_transition: float, models: Path, netlist_dir: Path,
           supplies: dict[str, str], pin: str, run_dir: Path | None = None, search: Plan | None = None,
           curve: dict | None = None, steps: int = STEPS, axes: tuple[list, list] | None = None,
           resolution: tuple[float, float] = (RESOLUTION, RESOLUTION_SHARE), given: dict | None = None) -> str:
    """The deck text of one pin's search. search: the part of it (default the whole). curve: the tests'
    closed-form stand-in for each transient (at: the threshold's share of the bracket from its tight end, shift:
    its move a state, scale, reference, reverse, stored_wrong). steps: the most halvings. axes: the clock's and
    the data pin's transitions (default the Liberty grid). resolution: the final bracket's width, absolute and
    relative. given: each point's seed, (i, j) -> (value, half width), for a search of one constraint and edge;
    by default a point is seeded from the points before it."""
    from yocin import cells as cellmod
    clock_axis, data_axis = grids(th, max_transition) if axes is None else (list(axes[0]), list(axes[1]))
    search = search or plan(cell, pin, sizes=(len(clock_axis), len(data_axis)))
    n_data = 1 if search.clock else len(data_axis)
    seeds = None
    if given is not None:
        if len(search.constraints) != 1 or len(search.edges) != 1:
            raise YocinError(f"{cell.name}/{pin}: given seeds serve a search of one constraint and edge")
        at = [given.get((i, j), (0.0, 0.0)) for i in range(len(clock_axis)) for j in range(n_data)]
        seeds = dict(center=vector(f"{c:.6e}" for c, _ in at), half=vector(f"{h:.6e}" for _, h in at))
    dut_nl = Path(netlist_dir) / f"{cell.name}.spice"
    ports = session.subckt_ports(dut_nl, cell.name)
    session.check_ports(cell, ports, supplies, dut_nl)
    nets = {p: f"s_{p.lower()}" for p in cell.inputs} | {o: f"so_{o.lower()}" for o in cell.outputs}
    if list(cell.outputs) != ["Q"]:
        raise YocinError(f"{cell.name}: the constraint deck reads one stored output Q, the cell has "
                         f"{list(cell.outputs)}")
    rise, fall = Edge("rise", th, vdd), Edge("fall", th, vdd)
    ramp_rise = rise.full_swing(float(nominal["slew_nom_rise"]))
    ramp_fall = fall.full_swing(float(nominal["slew_nom_fall"]))
    g = session.g
    kw = dict(
        cell=cell.name, corner=corner, pin=pin.lower(), clock=search.clock, clock_name=cell.clock.lower(),
        name=search.name, models=str(models), include=session.include_path(dut_nl, run_dir), reltol=session.REFTOL,
        inputs=[p.lower() for p in cell.inputs], dut=session.instance("X_dut", ports, cell.name, nets, supplies),
        load=f"{float(nominal['load_nom']):.6e}", curve=curve, vdd=g(vdd), rail=g(RAIL), push=g(PUSH),
        vin_rise=g(rise.v_threshold_in), vin_fall=g(fall.v_threshold_in), vout_rise=g(rise.v_threshold_out),
        vout_fall=g(fall.v_threshold_out), frac_rise=g(rise.frac), frac_fall=g(fall.frac),
        clock_slews=vector(f"{x:.6e}" for x in clock_axis), data_slews=vector(f"{x:.6e}" for x in data_axis),
        n_data=n_data, zeros=vector([0] * len(clock_axis)), zeros_grid=vector([0] * (len(clock_axis) * n_data)),
        given=seeds, seed_share=g(SEED_SHARE), seed_floor=g(SEED_FLOOR),
        ramp_rise=f"{ramp_rise:.6e}", ramp_fall=f"{ramp_fall:.6e}",
        prologue={k: f"{v:.6e}" for k, v in session.prologue_times(ramp_rise, ramp_fall, WAIT).items()},
        wait=f"{WAIT:.6e}", inner=f"{session.PROLOGUE_INNER_WAIT:.6e}", latch=f"{LATCH:.6e}", steps=steps,
        resolution_abs=g(resolution[0]), resolution_rel=g(resolution[1]), step_per_stop=STEP_PER_STOP,
        states=list(search.states), constraints=list(search.constraints), edges=list(search.edges),
        points_i=list(search.points_i), points_j=list(search.points_j))
    if search.clock:
        states = clock_states(cell)
        data = [q for q in cell.inputs if q != cell.clock]
        kw.update(data_inputs=[q.lower() for q in data],
                  levels={q.lower(): vector(st[q] for st in states) for q in data},
                  after=vector(states[1 - k][cell.ff.iq] for k in range(2)))
    else:
        states = data_states(cell, pin)
        side = [q for q in cell.inputs if q not in (pin, cell.clock)]
        kw.update(side_inputs=[q.lower() for q in side],
                  levels={q.lower(): vector(st[q] for st in states) for q in side},
                  follows=vector(cellmod.evaluate(cell.ff.next_state, {**st, pin: 1}) for st in states))
    return session.template(DECK).render(**kw)


def vector(xs) -> str:
    """Values as `compose` takes them. ngspice cannot index a vector of length one, so such a list gets a spare 0
    after it. A negative value is put in parentheses, since `compose` reads "1 -2" as one value, 1 - 2."""
    xs = [f"( {x} )" if str(x).startswith("-") else str(x) for x in xs]
    return " ".join(xs + ["0"] if len(xs) == 1 else xs)


def point_key(fields: dict[str, str], keys: tuple, where_: str, line: str) -> tuple:
    """(constraint, edge, state, i, j) of a RESULT line."""
    session.check_keys({k: v for k, v in fields.items() if k in keys}, keys, where_, line)
    try:
        k, i = int(fields["state"]), int(fields["i"])
        j = int(fields["j"]) if "j" in keys else 0
    except ValueError:
        raise YocinError(f"{where_}: a state or grid index is not a whole number: {line}") from None
    return fields["constraint"], fields["edge"], k, i, j


def parse(text: str, cell, search: Plan, where_: str) -> dict[tuple, dict]:
    """Each point's search as the deck printed it: value, the final bracket's pass and fail ends, steps, the
    reference clock-to-Q. A failed reference or bracket, a wrong stored level, a missing, repeated or garbled
    line, a non-number, more than STEPS steps or a value that is not the bracket's passing end fails, naming
    the point."""
    keys = CLOCK_KEYS if search.clock else DATA_KEYS
    want = set(search.points())
    refs = set(search.references())
    points: dict[tuple, dict] = {}
    seen_refs: set = set()
    for line, block, fields in session.result_records(text, where_, "constraint search"):
        fields = {"pin": fields.pop("pin", ""), **fields}
        if fields["pin"] != search.pin.lower():
            raise YocinError(f"{where_}: RESULT line of another pin: {line}")
        if block == REFERENCE:
            rkeys = CLOCK_REFERENCE_KEYS if search.clock else DATA_REFERENCE_KEYS
            session.check_keys(fields, rkeys + REFERENCE_VALUES, where_, line)
            try:
                rkey = ((fields["edge"], int(fields["state"]), int(fields["i"])) if search.clock
                        else (int(fields["state"]), fields["q_edge"], int(fields["i"])))
            except ValueError:
                raise YocinError(f"{where_}: a state or grid index is not a whole number: {line}") from None
            if rkey not in refs:
                raise YocinError(f"{where_}: a reference the search does not have: {line}")
            if rkey in seen_refs:
                raise YocinError(f"{where_}: reference {rkey} printed twice")
            seen_refs.add(rkey)
            x = session.numbers(fields, REFERENCE_VALUES, f"{where_}: reference {rkey}")
            if x["ok"] != 1 or not x["cq"] > 0:
                raise YocinError(f"{where_}: the reference run {rkey} (the data long settled) did not capture "
                                 f"cleanly: Q's stored level want {x['want']:g}, seen {x['q_pre']:.3g} V before the "
                                 f"edge, {x['q_end']:.3g} V at the end")
            continue
        if block not in (POINT, FAILED):
            raise YocinError(f"{where_}: RESULT line with unknown or missing block {block!r}: {line}")
        key = point_key(fields, keys, where_, line)
        name = where(f"{cell.name}/{search.pin}", key)
        if key not in want:
            raise YocinError(f"{where_}: RESULT line for a point the search does not have: {line}")
        if key in points:
            raise YocinError(f"{name}: printed twice")
        if block == FAILED:
            raise YocinError(failure(name, fields, line))
        session.check_keys(fields, keys + VALUES, name, line)
        x = session.numbers(fields, VALUES, name)
        if x["steps"] != int(x["steps"]) or not 0 <= x["steps"] <= STEPS:
            raise YocinError(f"{name}: {x['steps']:g} search steps, at most {STEPS}: {line}")
        if x["value"] != x["pass"] or x["pass"] == x["fail"]:
            raise YocinError(f"{name}: the value is not the passing end of a bracket: {line}")
        if not x["cq_ref"] > 0:
            raise YocinError(f"{name}: reference clock-to-Q {x['cq_ref']:g} is not positive: {line}")
        x["steps"] = int(x["steps"])
        points[key] = x
    for key in search.points():
        if key not in points:
            raise YocinError(f"{where(f'{cell.name}/{search.pin}', key)}: no RESULT line")
    if lack := sorted(refs - seen_refs):
        raise YocinError(f"{where_}: no reference line for {lack[0]}")
    return points


def failure(name: str, fields: dict[str, str], line: str) -> str:
    """The message of a deck's failure line."""
    kind = fields.get("fail")
    if kind == "relaxed":
        return (f"{name}: the bracket does not hold: no clean capture at its relaxed end "
                f"{fields.get('x')} s (Q at {fields.get('q_end')} V, clock-to-Q {fields.get('cq')} s against "
                f"{fields.get('cq_ref')} s)")
    if kind == "tight":
        return (f"{name}: the bracket does not hold: a clean capture at its tight end {fields.get('x')} s "
                f"(clock-to-Q {fields.get('cq')} s against {fields.get('cq_ref')} s)")
    if kind == "stored":
        return (f"{name}: Q did not store its level before the measured clock edge: want {fields.get('want')}, "
                f"seen {fields.get('seen')} V")
    return f"{name}: failed: {line}"


def groups(cell, search: Plan, points: dict[tuple, dict], axes: tuple[list, list]) -> list[dict]:
    """The Liberty groups of a pin's search (SI units), from the points of all its parts, on the clock's and the
    data pin's transitions. Each table value is the largest over the pin's states: the more restrictive, for
    setup, hold and pulse width alike."""
    if set(points) != set(search.points()):
        raise YocinError(f"{cell.name}/{search.pin}: the search results do not cover its points")
    worst = lambda c, e, i, j: max(points[(c, e, k, i, j)]["value"] for k in search.states)  # noqa: E731
    related, constrained = list(axes[0]), list(axes[1])
    if search.clock:
        return [dict(pin=search.pin, related_pin=cell.clock, timing_type=TIMING_TYPES[PULSE], related=related,
                     tables={e: [worst(PULSE, e, i, 0) for i in range(len(related))] for e in EDGES})]
    return [dict(pin=search.pin, related_pin=cell.clock, timing_type=TIMING_TYPES[c], related=related,
                 constrained=constrained, tables={e: [[worst(c, e, i, j) for j in range(len(constrained))]
                                                      for i in range(len(related))] for e in EDGES})
            for c in search.constraints]


# ----------------------------------------------------------------------------------------------- a job

@dataclass
class Job:
    """One part of a pin's search of a cell at a corner: its deck and the fingerprint of what its result depends on."""
    cell: object
    corner: object
    pin: str
    search: Plan
    axes: tuple
    deck: str
    fingerprint: str
    nominal: dict
    job: str = JOB

    @property
    def part(self) -> str:
        return self.search.name

    @property
    def run_dir(self) -> Path:
        return folders.run_dir(self.corner.name, self.cell.name, self.job, self.part)

    @property
    def cost(self) -> int:
        """Its cost for the pool in a session's transients, each of which runs twice the steps of one here."""
        return self.search.typical() * STEP_PER_STOP // session.STEP_PER_STOP

    def result_lines(self) -> int:
        """The RESULT lines a whole run prints, its end line too (the progress bar's share)."""
        return len(self.search.points()) + len(self.search.references()) + 1


def result_points(cj: Job, res: dict) -> dict[tuple, dict]:
    """A stored result's points by key, if it is this job's (its deck, netlist, models and ngspice) and holds
    each of its points once."""
    where = f"{cj.cell.name}/{cj.part} at {cj.corner.name}"
    if res.get("fingerprint") != cj.fingerprint:
        raise YocinError(f"{where}: stored constraint result is from another deck, netlist, model or ngspice; "
                         f"characterize again")
    try:
        got = {(p["constraint"], p["edge"], p["state"], p["i"], p["j"]): p for p in res["points"]}
    except (KeyError, TypeError):
        raise YocinError(f"{where}: stored constraint result holds no readable points") from None
    if len(got) != len(res["points"]) or set(got) != set(cj.search.points()):
        raise YocinError(f"{where}: stored constraint result does not hold its points once each")
    return got


def resolution(point: dict) -> float:
    """The width of a point's final bracket (s)."""
    return abs(point["pass"] - point["fail"])

