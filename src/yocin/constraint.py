"""Constraint search."""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from yocin import ROOT, YocinError
from yocin import folders, session
from yocin.folders import JOB
from yocin.waveform import RAIL, Edge

DECK = ROOT / "decks" / "constraint.sp.j2"
POINTS = 3                 # transitions of each grid axis
STEPS = 8                  # halvings of a point's bracket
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


def slews(th, max_transition: float) -> list[float]:
    """The grid's transitions (s): geometric from the header's smallest slew to default_max_transition."""
    return session.slew_grid(th.min_slew, max_transition, POINTS)


def part_name(pin: str) -> str:
    return f"{PART}-{pin}"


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


def plan(cell, pin: str, constraints=None, edges=None, points_i=None, points_j=None) -> Plan:
    """A pin's whole search, or part of it (tests and hand runs)."""
    clock = pin == cell.clock
    n = len(clock_states(cell)) if clock else len(data_states(cell, pin))
    full = tuple(range(POINTS))
    return Plan(pin, clock, tuple(range(n)), (PULSE,) if clock else tuple(constraints or CONSTRAINTS),
                tuple(edges or EDGES), tuple(full if points_i is None else points_i),
                (0,) if clock else tuple(full if points_j is None else points_j))


def where(cell: str, key: tuple) -> str:
    """A point as a message names it."""
    constraint, edge, k, i, j = key
    if constraint == PULSE:
        return f"{cell} min_pulse_width {'high' if edge == 'rise' else 'low'} pulse state {k} point ({i})"
    return f"{cell} {TIMING_TYPES[constraint]} edge {edge} state {k} point ({i},{j})"


def render(cell, corner, nominal: dict, th, vdd: float, max_transition: float, models: Path, netlist_dir: Path,
           supplies: dict[str, str], pin: str, run_dir: Path | None = None, search: Plan | None = None,
           curve: dict | None = None, steps: int = STEPS) -> str:
    """The deck text of one pin's search. search: the part of it (default the whole). curve: the tests'
    closed-form stand-in for each transient (at: the threshold's share of the bracket from its tight end, shift:
    its move a state, scale, reference, reverse, stored_wrong). steps: the halvings (tests run fewer)."""
    from yocin import cells as cellmod
    search = search or plan(cell, pin)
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
        name=part_name(pin), models=str(models), include=session.include_path(dut_nl, run_dir), reltol=session.REFTOL,
        inputs=[p.lower() for p in cell.inputs], dut=session.instance("X_dut", ports, cell.name, nets, supplies),
        load=f"{float(nominal['load_nom']):.6e}", curve=curve, vdd=g(vdd), rail=g(RAIL), push=g(PUSH),
        vin_rise=g(rise.v_threshold_in), vin_fall=g(fall.v_threshold_in), vout_rise=g(rise.v_threshold_out),
        vout_fall=g(fall.v_threshold_out), frac_rise=g(rise.frac), frac_fall=g(fall.frac),
        slews=vector(f"{x:.6e}" for x in slews(th, max_transition)), zeros=vector([0] * POINTS),
        ramp_rise=f"{ramp_rise:.6e}", ramp_fall=f"{ramp_fall:.6e}",
        prologue={k: f"{v:.6e}" for k, v in session.prologue_times(ramp_rise, ramp_fall, WAIT).items()},
        wait=f"{WAIT:.6e}", latch=f"{LATCH:.6e}", steps=steps, step_per_stop=session.STEP_PER_STOP,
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
    after it."""
    xs = [str(x) for x in xs]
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


def groups(cell, search: Plan, points: dict[tuple, dict], related: list[float]) -> list[dict]:
    """The Liberty groups of a pin's whole search (SI units). Each table value is the largest over the pin's
    states: the more restrictive, for setup, hold and pulse width alike."""
    if set(points) != set(search.points()):
        raise YocinError(f"{cell.name}/{search.pin}: the search results do not cover its points")
    worst = lambda c, e, i, j: max(points[(c, e, k, i, j)]["value"] for k in search.states)  # noqa: E731
    n = range(len(related))
    if search.clock:
        return [dict(pin=search.pin, related_pin=cell.clock, timing_type=TIMING_TYPES[PULSE], related=list(related),
                     tables={e: [worst(PULSE, e, i, 0) for i in n] for e in EDGES})]
    return [dict(pin=search.pin, related_pin=cell.clock, timing_type=TIMING_TYPES[c], related=list(related),
                 constrained=list(related), tables={e: [[worst(c, e, i, j) for j in n] for i in n] for e in EDGES})
            for c in search.constraints]


# ----------------------------------------------------------------------------------------------- a job

@dataclass
class Job:
    """One pin's search of a cell at a corner: its deck and the fingerprint of what its result depends on."""
    cell: object
    corner: object
    pin: str
    search: Plan
    related: list
    deck: str
    fingerprint: str
    nominal: dict
    job: str = JOB

    @property
    def part(self) -> str:
        return part_name(self.pin)

    @property
    def run_dir(self) -> Path:
        return folders.run_dir(self.corner.name, self.cell.name, self.job, self.part)

    @property
    def cost(self) -> int:
        return self.search.transients()

    def result_lines(self) -> int:
        """The RESULT lines a whole run prints, its end line too (the progress bar's share)."""
        return len(self.search.points()) + len(self.search.references()) + 1


def result_groups(cj: Job, res: dict) -> list[dict]:
    """A stored result's groups, if it is this job's (its deck, netlist, models and ngspice)."""
    if res.get("fingerprint") != cj.fingerprint:
        raise YocinError(f"{cj.cell.name}/{cj.part} at {cj.corner.name}: stored constraint result is from another "
                         f"deck, netlist, model or ngspice; characterize again")
    got = res.get("groups")
    if not isinstance(got, list) or not got:
        raise YocinError(f"{cj.cell.name}/{cj.part} at {cj.corner.name}: stored constraint result holds no groups")
    return got


def resolution(point: dict) -> float:
    """The width of a point's final bracket (s)."""
    return abs(point["pass"] - point["fail"])

