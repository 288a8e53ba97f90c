"""Cell descriptions (architecture 5.2): pins, pin classes, Liberty functions, and what follows from them.

From an output's Liberty `function` this module derives, for every (input, output): the side-input
states (every assignment of the other inputs), the sensitising ones (the output differs between
pin = 0 and pin = 1), the sense per state, the output level before each input edge, the timing_sense,
and the timing arcs. A three-state output counts as sensitised only where it is driven for both
pin values. The Liberty function is parsed by a small recursive-descent parser, never by eval.
"""

from __future__ import annotations

import functools
import itertools
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from yocin import ROOT, YocinError

DEFAULT = ROOT / "cells" / "sky130_fd_sc_hd.toml"
PIN_CLASSES = ("switching", "quiet", "clock")
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
EDGES = ("rise", "fall")  # edge of the input pin: rise = 0 -> 1


# --- Liberty function ------------------------------------------------------------------------------
# Operators (Liberty): ! prefix NOT, ' postfix NOT, ^ XOR, & * or a space AND, | + OR, constants 0 1.
# Precedence, highest first: NOT, XOR, AND, OR; left to right within a level.

_OPS = set("!'^&*|+()")


def _tokens(expr: str) -> list[tuple[str, int]]:
    out, i = [], 0
    while i < len(expr):
        c = expr[i]
        if c.isspace():
            i += 1
        elif c in _OPS:
            out.append((c, i))
            i += 1
        elif c.isalnum() or c == "_":
            j = i
            while j < len(expr) and (expr[j].isalnum() or expr[j] == "_"):
                j += 1
            word = expr[i:j]
            if word[0].isdigit() and word not in ("0", "1"):
                raise YocinError(f"garbled Liberty function {expr!r}: {word!r} at position {i}")
            out.append((word, i))
            i = j
        else:
            raise YocinError(f"garbled Liberty function {expr!r}: character {c!r} at position {i}")
    return out


class _Parser:
    def __init__(self, expr: str):
        self.expr, self.toks, self.k = expr, _tokens(expr), 0

    def fail(self, what: str):
        pos = self.toks[self.k][1] if self.k < len(self.toks) else len(self.expr)
        raise YocinError(f"garbled Liberty function {self.expr!r}: {what} at position {pos}")

    def peek(self) -> str | None:
        return self.toks[self.k][0] if self.k < len(self.toks) else None

    def take(self) -> str:
        t = self.toks[self.k][0]
        self.k += 1
        return t

    def parse(self):
        if not self.toks:
            self.fail("empty expression")
        tree = self.or_()
        if self.peek() is not None:
            self.fail(f"unexpected {self.peek()!r}")
        return tree

    def or_(self):
        tree = self.and_()
        while self.peek() in ("|", "+"):
            self.take()
            tree = ("or", tree, self.and_())
        return tree

    def and_(self):
        tree = self.xor()
        while True:
            t = self.peek()
            if t in ("&", "*"):
                self.take()
            elif t is None or t in _OPS - {"!", "("}:
                return tree  # anything that cannot start an operand ends the AND chain
            tree = ("and", tree, self.xor())  # an operand right after an operand: AND by space

    def xor(self):
        tree = self.unary()
        while self.peek() == "^":
            self.take()
            tree = ("xor", tree, self.unary())
        return tree

    def unary(self):
        if self.peek() == "!":
            self.take()
            return ("not", self.unary())
        tree = self.primary()
        while self.peek() == "'":
            self.take()
            tree = ("not", tree)
        return tree

    def primary(self):
        t = self.peek()
        if t is None:
            self.fail("missing operand")
        if t == "(":
            self.take()
            tree = self.or_()
            if self.peek() != ")":
                self.fail("expected ')'")
            self.take()
            return tree
        if t in _OPS:
            self.fail(f"operand expected, found {t!r}")
        self.take()
        return ("const", int(t)) if t in ("0", "1") else ("var", t)


@functools.lru_cache(maxsize=None)
def parse(expr: str) -> tuple:
    """The expression tree of a Liberty function; a garbled expression fails naming it."""
    if not isinstance(expr, str):
        raise YocinError(f"Liberty function {expr!r} is not a string")
    return _Parser(expr).parse()


def variables(expr: str) -> set[str]:
    """The variable names a Liberty function reads."""
    names, todo = set(), [parse(expr)]
    while todo:
        node = todo.pop()
        if node[0] == "var":
            names.add(node[1])
        elif node[0] != "const":
            todo.extend(node[1:])
    return names


def evaluate(expr: str, values: dict[str, int]) -> int:
    """Value (0 or 1) of a Liberty function; a variable without a value fails naming it."""
    def ev(node) -> int:
        op = node[0]
        if op == "const":
            return node[1]
        if op == "var":
            if node[1] not in values:
                raise YocinError(f"Liberty function {expr!r}: unknown variable {node[1]!r}")
            v = values[node[1]]
            if v not in (0, 1):
                raise YocinError(f"Liberty function {expr!r}: {node[1]} = {v!r}, not 0 or 1")
            return int(v)
        if op == "not":
            return 1 - ev(node[1])
        a, b = ev(node[1]), ev(node[2])
        return {"and": a & b, "or": a | b, "xor": a ^ b}[op]
    return ev(parse(expr))


# --- descriptions ----------------------------------------------------------------------------------

@dataclass(frozen=True)
class Output:
    name: str
    function: str
    three_state: str | None = None  # Liberty condition for high impedance


@dataclass(frozen=True)
class FF:
    iq: str
    iqn: str
    clocked_on: str
    next_state: str


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str                   # "input" or "output"
    pin_class: str | None = None     # inputs: switching, quiet, clock
    output: Output | None = None     # outputs


@dataclass
class Cell:
    name: str
    inputs: list[str]                          # kit SPICE port order
    pin_class: dict[str, str]
    outputs: dict[str, Output]
    ff: FF | None = None
    clock: str | None = None
    quiet_states: dict[str, list[dict[str, int]]] = field(default_factory=dict)

    def pin(self, name: str) -> Pin:
        if name in self.pin_class:
            return Pin(name, "input", pin_class=self.pin_class[name])
        if name in self.outputs:
            return Pin(name, "output", output=self.outputs[name])
        raise YocinError(f"{self.name}: unknown pin {name!r}")

    def input(self, name: str) -> str:
        if self.pin(name).direction != "input":
            raise YocinError(f"{self.name}: pin {name!r} is not an input")
        return name

    def output(self, name: str) -> Output:
        p = self.pin(name)
        if p.direction != "output":
            raise YocinError(f"{self.name}: pin {name!r} is not an output")
        return p.output


def _table(where: str, raw, keys: set[str], required: set[str]) -> dict:
    if not isinstance(raw, dict):
        raise YocinError(f"{where}: expected a table, found {raw!r}")
    if extra := set(raw) - keys:
        raise YocinError(f"{where}: unknown attribute {sorted(extra)[0]!r}")
    if missing := required - set(raw):
        raise YocinError(f"{where}: attribute {sorted(missing)[0]!r} is missing")
    return raw


def _function(where: str, expr, known: set[str]) -> str:
    try:
        names = variables(expr)
    except YocinError as e:
        raise YocinError(f"{where}: {e}") from e
    if extra := names - known:
        raise YocinError(f"{where}: Liberty function {expr!r}: unknown variable {sorted(extra)[0]!r}")
    return expr


def _cell(name: str, raw) -> Cell:
    raw = _table(f"cell {name}", raw, {"inputs", "pin_class", "outputs", "ff", "clock", "quiet_states"},
                 {"inputs", "pin_class", "outputs"})
    inputs = raw["inputs"]
    if (not isinstance(inputs, list) or not inputs or not all(isinstance(p, str) for p in inputs)
            or len(set(inputs)) != len(inputs)):
        raise YocinError(f"{name}: inputs must be a list of distinct pin names, found {inputs!r}")
    if sup := set(inputs) & set(SUPPLIES):
        raise YocinError(f"{name}: supply {sorted(sup)[0]} listed as an input")
    pin_class = _table(f"{name}.pin_class", raw["pin_class"], set(inputs), set(inputs))
    for pin, cls in pin_class.items():
        if cls not in PIN_CLASSES:
            raise YocinError(f"{name}: pin {pin} has class {cls!r}, not one of {', '.join(PIN_CLASSES)}")

    ff = None
    if "ff" in raw:
        f = _table(f"{name}.ff", raw["ff"], {"variables", "clocked_on", "next_state"},
                   {"variables", "clocked_on", "next_state"})
        v = f["variables"]
        if not (isinstance(v, list) and len(v) == 2 and all(isinstance(x, str) for x in v)
                and v[0] != v[1] and not set(v) & set(inputs)):
            raise YocinError(f"{name}.ff: variables must be two new names (IQ, IQN), found {v!r}")
        ff = FF(v[0], v[1], _function(f"{name}.ff clocked_on", f["clocked_on"], set(inputs)),
                _function(f"{name}.ff next_state", f["next_state"], set(inputs)))
    clock = raw.get("clock")
    if (clock is None) != (ff is None):
        raise YocinError(f"{name}: a clock pin goes with an ff group and only with one")
    if clock is not None:
        if clock not in inputs or pin_class[clock] != "clock" or clock not in variables(ff.clocked_on):
            raise YocinError(f"{name}: clock {clock!r} must be an input of class clock named in clocked_on")
    if clocks := [p for p, c in pin_class.items() if c == "clock" and p != clock]:
        raise YocinError(f"{name}: pin {clocks[0]} has class clock but is not the cell's clock")

    outputs = {}
    raw_out = raw["outputs"]
    if not isinstance(raw_out, dict) or not raw_out:
        raise YocinError(f"{name}: outputs must be a non-empty table")
    state_vars = {ff.iq, ff.iqn} if ff else set()
    for out, o in raw_out.items():
        if out in inputs or out in SUPPLIES:
            raise YocinError(f"{name}: output {out} is also an input or a supply")
        o = _table(f"{name}.outputs.{out}", o, {"function", "three_state"}, {"function"})
        fn = _function(f"{name} output {out}", o["function"], set(inputs) | state_vars)
        if variables(fn) & state_vars and parse(fn)[0] != "var":
            # a stored output is the ff variable itself; other mixes are not modelled here
            raise YocinError(f"{name} output {out}: function {fn!r} must be {ff.iq} or {ff.iqn} alone")
        ts = o.get("three_state")
        if ts is not None:
            ts = _function(f"{name} output {out} three_state", ts, set(inputs))
        outputs[out] = Output(out, fn, ts)

    cell = Cell(name, list(inputs), dict(pin_class), outputs, ff, clock, {})
    raw_q = raw.get("quiet_states", {})
    measured = {p for p, c in pin_class.items() if c != "switching"}
    _table(f"{name}.quiet_states", raw_q, measured, measured)
    for pin in inputs:
        if pin_class[pin] == "switching":
            if not (any(sensitising_states(cell, pin, o) for o in outputs)
                    or any(o.three_state and pin in variables(o.three_state) for o in outputs.values())):
                raise YocinError(f"{name}: switching pin {pin} sensitises no output")
            continue
        states = raw_q[pin]
        if not isinstance(states, list) or not states:
            raise YocinError(f"{name}.quiet_states.{pin}: expected a non-empty list of states")
        others = set(inputs) - {pin}
        stored = {ff.iq} if ff else set()
        need = others | (stored if pin_class[pin] == "clock" else set())
        cell.quiet_states[pin] = [_quiet_state(cell, pin, s, others | stored, need) for s in states]
    return cell


def _quiet_state(cell: Cell, pin: str, s, allowed: set[str], need: set[str]) -> dict[str, int]:
    where = f"{cell.name}.quiet_states.{pin}"
    _table(where, s, allowed, need)
    if bad := [k for k, v in s.items() if v not in (0, 1) or isinstance(v, bool)]:
        raise YocinError(f"{where}: {bad[0]} = {s[bad[0]]!r}, not 0 or 1")
    state = {p: s[p] for p in cell.inputs + ([cell.ff.iq] if cell.ff else []) if p in s}
    # the output must not follow the pin in a state it is measured in (5.2)
    for out, o in cell.outputs.items():
        if cell.ff and variables(o.function) & {cell.ff.iq, cell.ff.iqn}:
            continue  # stored output: moves only at a clock edge, checked below
        lv = [{**state, pin: b} for b in (0, 1)]
        if o.three_state and any(evaluate(o.three_state, v) for v in lv):
            continue  # high impedance: the output does not follow
        if evaluate(o.function, lv[0]) != evaluate(o.function, lv[1]):
            raise YocinError(f"{where}: output {out} follows {pin} in state {state}")
    if cell.pin_class[pin] == "clock" and evaluate(cell.ff.next_state, state) != state[cell.ff.iq]:
        raise YocinError(f"{where}: next_state differs from the stored {cell.ff.iq} in {state}: "
                         "the output would follow the clock")
    return state


def load_cells(path: Path | str | None = None) -> dict[str, Cell]:
    """Every cell of a description file (default: cells/sky130_fd_sc_hd.toml), checked."""
    path = Path(path) if path is not None else DEFAULT
    if not path.is_file():
        raise YocinError(f"cell description {path} is missing")
    try:
        raw = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as e:
        raise YocinError(f"cell description {path} is not TOML: {e}") from e
    if not raw:
        raise YocinError(f"cell description {path} holds no cell")
    try:
        return {name: _cell(name, c) for name, c in raw.items()}
    except YocinError as e:
        raise YocinError(f"{path}: {e}") from e


@functools.lru_cache(maxsize=None)
def _default_cells() -> dict[str, Cell]:
    return load_cells()


def all_cells() -> dict[str, Cell]:
    """Every cell of the default description file, in its order (read once)."""
    return _default_cells()


def get_cell(name: str) -> Cell:
    cells = _default_cells()
    if name not in cells:
        raise YocinError(f"unknown cell {name!r} (not in {DEFAULT.relative_to(ROOT)})")
    return cells[name]


# --- states, senses, arcs --------------------------------------------------------------------------

@dataclass(frozen=True)
class State:
    """A side state with the output at pin = 0 (low) and pin = 1 (high); None = high impedance."""
    side: dict[str, int]
    low: int | None
    high: int | None

    @property
    def sense(self) -> str:
        # a three-state state takes the sense of the edge that drives the output
        if self.low is None or self.high is None:
            return "negative_unate" if self.high is None else "positive_unate"
        return "negative_unate" if self.high < self.low else "positive_unate"

    def output_before(self, edge: str) -> int | None:
        """Output level before an input edge: rise (0 -> 1) starts from low, fall from high."""
        if edge not in EDGES:
            raise YocinError(f"edge {edge!r} is not rise or fall")
        return self.low if edge == "rise" else self.high


@dataclass(frozen=True)
class Arc:
    related_pin: str
    output: str
    timing_sense: str
    states: list[State]
    timing_type: str = "combinational"


def side_states(cell: Cell, pin: str) -> list[dict[str, int]]:
    """Every assignment of the other inputs: a binary count in port order, first input most significant."""
    others = [p for p in cell.inputs if p != cell.input(pin)]
    return [dict(zip(others, bits)) for bits in itertools.product((0, 1), repeat=len(others))]


def _full(cell: Cell, values: dict[str, int]) -> dict[str, int]:
    if missing := [p for p in cell.inputs if p not in values]:
        raise YocinError(f"{cell.name}: no level for input {missing[0]} in {values}")
    known = set(cell.inputs) | ({cell.ff.iq, cell.ff.iqn} if cell.ff else set())
    if extra := sorted(set(values) - known):
        raise YocinError(f"{cell.name}: unknown pin {extra[0]!r} in {values}")
    if cell.ff and cell.ff.iq in values and cell.ff.iqn not in values:
        values = {**values, cell.ff.iqn: 1 - values[cell.ff.iq]}
    return values


def output_level(cell: Cell, output: str, values: dict[str, int]) -> int:
    """The output's function value for a full input assignment (plus IQ for a stored output)."""
    o = cell.output(output)
    return evaluate(o.function, _full(cell, values))


def high_impedance(cell: Cell, output: str, values: dict[str, int]) -> bool:
    """True where the output's three_state condition holds."""
    o = cell.output(output)
    return o.three_state is not None and bool(evaluate(o.three_state, _full(cell, values)))


def stored_output(cell: Cell, output: str) -> bool:
    """True where the output shows the ff group's stored level."""
    return cell.ff is not None and bool(variables(cell.output(output).function) & {cell.ff.iq, cell.ff.iqn})


_stored = stored_output


def sensitising_states(cell: Cell, pin: str, output: str) -> list[State]:
    """Side states where the (driven) output differs between pin = 0 and pin = 1.

    A stored output (Q = IQ) has none: it moves only at a clock edge. A three-state output counts
    only where it is driven for both pin values.
    """
    cell.input(pin)
    if _stored(cell, output):
        return []
    out = []
    for side in side_states(cell, pin):
        lv = [{**side, pin: b} for b in (0, 1)]
        if any(high_impedance(cell, output, v) for v in lv):
            continue
        low, high = (output_level(cell, output, v) for v in lv)
        if low != high:
            out.append(State(side, low, high))
    return out


def _sense(states: list[State]) -> str:
    senses = {s.sense for s in states}
    return senses.pop() if len(senses) == 1 else "non_unate"


def timing_sense(cell: Cell, pin: str, output: str) -> str:
    """positive_unate, negative_unate or non_unate over all sensitising states."""
    states = sensitising_states(cell, pin, output)
    if not states:
        raise YocinError(f"{cell.name}: {output} does not follow {pin} in any side state")
    return _sense(states)


def arcs(cell: Cell) -> list[Arc]:
    """Timing arcs, per output then input in port order.

    combinational: every input that sensitises the output; a non_unate pin gives two arcs, a
    positive_unate and a negative_unate one, each with its own states (5.9).
    three_state_enable / three_state_disable: every input of the three_state condition; each state is
    a side state with low/high the output for pin = 0 / 1 (None = high impedance); enable is the edge
    into the driven level, disable the other one.
    rising_edge (ff): clock -> stored output, non_unate; its states are the data inputs with the stored
    value IQ where the next state differs from it: low = output before the edge, high = after.
    Constraints (setup, hold, min_pulse_width) are not arcs here.
    """
    result = []
    for out, o in cell.outputs.items():
        if _stored(cell, out):
            result.append(_clock_arc(cell, out))
            continue
        for pin in cell.inputs:
            states = sensitising_states(cell, pin, out)
            for sense in ("positive_unate", "negative_unate"):
                group = [s for s in states if s.sense == sense]
                if group:
                    result.append(Arc(pin, out, sense, group))
        if o.three_state:
            for pin in cell.inputs:
                if pin in variables(o.three_state):
                    result.extend(_three_state_arcs(cell, pin, out))
    return result


def three_state(cell: Cell) -> list[str]:
    """The cell's three-state outputs, in the cells file's order."""
    return [o for o, out in cell.outputs.items() if out.three_state]


def before_level(cell: Cell, pin: str, output: str, side: dict[str, int], edge: str) -> tuple[int, bool]:
    """The output's level before an input edge of `pin` in a side state, and whether it is then high impedance.
    A driven output sits at its function's level. A three-state output that the edge enables starts at the rail
    opposite to the level it is driven to after the edge, the convention signoff simulates. One that stays off
    through the edge sits at its function's level, held there only weakly."""
    if edge not in EDGES:
        raise YocinError(f"edge {edge!r} is not rise or fall")
    before = {**side, pin: 0 if edge == "rise" else 1}
    after = {**side, pin: 1 if edge == "rise" else 0}
    if _stored(cell, output) and cell.ff.iq not in side:
        # a stored output shows what the step's prologue stored: the next state of the levels before the edge
        before[cell.ff.iq] = evaluate(cell.ff.next_state, before)
    if not high_impedance(cell, output, before):
        return output_level(cell, output, before), False
    if not high_impedance(cell, output, after):
        return 1 - output_level(cell, output, after), True
    return output_level(cell, output, before), True


def measured_states(cell: Cell, pin: str) -> list[dict[str, int]]:
    """The side states in which block 1 takes a pin's C_in and its table: for a switching pin the states where
    some output follows it or where it turns a three-state output on or off; for a quiet or clock pin its listed
    states. In side-state order."""
    cls = cell.pin_class[cell.input(pin)]
    if cls != "switching":
        # a clock pin's states also set the stored value, which no side input carries
        listed = [{k: v for k, v in q.items() if k in cell.inputs} for q in cell.quiet_states[pin]]
        return [s for s in side_states(cell, pin) if s in listed]
    out = []
    for side in side_states(cell, pin):
        lv = [{**side, pin: b} for b in (0, 1)]
        follows = any(st.side == side for o in cell.outputs for st in sensitising_states(cell, pin, o))
        toggles = any(high_impedance(cell, o, lv[0]) != high_impedance(cell, o, lv[1]) for o in three_state(cell))
        if follows or toggles:
            out.append(side)
    return out


def arc_edges(arc: Arc, state: State) -> list[tuple[str, str]]:
    """(input edge, output edge) pairs that an arc times in one of its states. A combinational arc: both input
    edges, the output's edge from the state's sense. three_state_enable: the edge that drives the output, which
    moves to its driven level. three_state_disable: the edge that releases it, the output then moving from its
    driven level toward the other rail under a pull resistor (Liberty's 0 to Z is cell_rise, 1 to Z cell_fall)."""
    if arc.timing_type == "combinational":
        sense = state.sense
        return [(e, e if sense == "positive_unate" else ("fall" if e == "rise" else "rise")) for e in EDGES]
    if arc.timing_type == "rising_edge":
        # the clock's rise moves the stored output from its level before the edge (low) to the next state (high)
        return [("rise", "rise" if state.high > state.low else "fall")]
    if arc.timing_type not in ("three_state_enable", "three_state_disable"):
        raise YocinError(f"{arc.timing_type} arc {arc.related_pin}->{arc.output}: no edges modelled")
    driven_at_low = state.high is None       # the output is driven at pin = 0
    level = state.low if driven_at_low else state.high
    if arc.timing_type == "three_state_enable":
        edge = "fall" if driven_at_low else "rise"
        return [(edge, "rise" if level else "fall")]
    edge = "rise" if driven_at_low else "fall"
    return [(edge, "fall" if level else "rise")]


def prologue_levels(cell: Cell, state: State) -> dict[str, int]:
    """The data inputs' levels through the prologue of a rising_edge step: those of the state with the fewest
    inputs flipped, first in port order, whose next state is the state's stored level, so that the prologue's
    clock pulse stores it. A state that no single flip reaches fails."""
    ff = cell.ff
    iq = state.side[ff.iq]
    levels = {p: v for p, v in state.side.items() if p in cell.inputs}
    for pin in cell.inputs:
        if pin == cell.clock:
            continue
        flipped = {**levels, pin: 1 - levels[pin]}
        if evaluate(ff.next_state, {**flipped, cell.clock: 0}) == iq:
            return flipped
    raise YocinError(f"{cell.name}: no data input flipped alone stores {ff.iq} = {iq} before the state "
                     f"{state.side}")


def _three_state_arcs(cell: Cell, pin: str, output: str) -> list[Arc]:
    states = []
    for side in side_states(cell, pin):
        lv = [{**side, pin: b} for b in (0, 1)]
        hz = [high_impedance(cell, output, v) for v in lv]
        if hz[0] != hz[1]:
            low, high = (None if z else output_level(cell, output, v) for z, v in zip(hz, lv))
            states.append(State(side, low, high))
    if not states:
        raise YocinError(f"{cell.name}: {pin} never enables {output}")
    enable = _sense(states)
    if enable == "non_unate":
        raise YocinError(f"{cell.name}: {pin} enables {output} on both edges; not modelled")
    disable = "positive_unate" if enable == "negative_unate" else "negative_unate"
    return [Arc(pin, output, enable, states, "three_state_enable"),
            Arc(pin, output, disable, states, "three_state_disable")]


def _clock_arc(cell: Cell, output: str) -> Arc:
    ff, o = cell.ff, cell.output(output)
    if cell.pin_class[cell.clock] != "clock" or ff.clocked_on.replace(" ", "") != cell.clock:
        raise YocinError(f"{cell.name}: only a rising edge on the clock pin itself is modelled")
    states = []
    for side in side_states(cell, cell.clock):
        for iq in (0, 1):
            nxt = evaluate(ff.next_state, side)
            if nxt != iq:
                before = evaluate(o.function, {ff.iq: iq, ff.iqn: 1 - iq})
                after = evaluate(o.function, {ff.iq: nxt, ff.iqn: 1 - nxt})
                states.append(State({**side, ff.iq: iq}, before, after))
    return Arc(cell.clock, output, "non_unate", states, "rising_edge")
