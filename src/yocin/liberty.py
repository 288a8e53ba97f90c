"""Liberty writer."""

from __future__ import annotations

import math
import re
from pathlib import Path

import jinja2

from yocin import ROOT, SLOWEST_TIE, YocinError
from yocin.waveform import Edge, Thresholds, driver_waveform

TEMPLATE = ROOT / "liberty" / "cell.lib.j2"
PG_TYPE = {"power": "primary_power", "ground": "primary_ground", "nwell": "nwell", "pwell": "pwell"}
CONSTRAINTS = ("setup_rising", "hold_rising", "min_pulse_width")


def to_unit(value: float, scale: float) -> float:
    """An SI value (s, F) in the header's unit, whose size in SI is `scale` (1e-9 for 1ns, 1e-12 for 1pf)."""
    return value / scale


def fmt(x: float) -> str:
    return f"{x:.7g}"


def row(values) -> str:
    return ", ".join(fmt(v) for v in values)


def table(values) -> str:
    return ", \\\n                        ".join(f'"{row(r)}"' for r in values)


def when_text(cell, state: dict[str, int]) -> str:
    """Liberty `when` of a side state: its literals in the cell's port order, A2&!B1&!B2&!C1."""
    return "&".join(("" if state[p] else "!") + p for p in cell.inputs if p in state)


def sdf_cond_text(cell, state: dict[str, int]) -> str:
    """`sdf_cond` of the same state in SDF's condition syntax (OVI SDF), A2 == 1'b1 && B1 == 1'b0 && ..."""
    return " && ".join(f"{p} == 1'b{state[p]}" for p in cell.inputs if p in state)


def check_when(cell, g: dict) -> None:
    """A `when` group's state must be a full side state that sensitises its arc with its timing_sense, by the
    cell's function; anything else fails, naming the state and the arc."""
    from yocin import cells as cellmod
    st, pin, out = g["when"], g["related_pin"], g["output"]
    arc = f"{cell.name}: {pin}->{out} {g['timing_sense']}"
    side = [p for p in cell.inputs if p != pin]
    if sorted(st) != sorted(side) or any(v not in (0, 1) for v in st.values()):
        raise YocinError(f"{arc}: when state {st} does not give each side input ({', '.join(side)}) a level")
    if g["timing_type"] != "combinational":
        # a three-state arc's state: one in which the pin turns the output on or off
        states = [a.states for a in cellmod.arcs(cell) if (a.related_pin, a.output, a.timing_type)
                  == (pin, out, g["timing_type"])]
        if not states or st not in [x.side for x in states[0]]:
            raise YocinError(f"{arc} {g['timing_type']}: when state {when_text(cell, st)} does not turn {out} on "
                             f"or off")
        return
    low, high = (cellmod.output_level(cell, out, {**st, pin: b}) for b in (0, 1))
    sense = None if low == high else ("negative_unate" if high < low else "positive_unate")
    if sense != g["timing_sense"]:
        raise YocinError(f"{arc}: when state {when_text(cell, st)} does not sensitise the arc "
                         f"({out} = {low} for {pin} = 0 and {high} for {pin} = 1)")


LEFT_OUT = "brief:left-out:"   # signoff/pending key of a left-out group: brief:left-out:CELL/CORNER/PIN-OUT@WHEN


def group_name(cell, g: dict) -> str:
    """A timing group as signoff names it: PIN-OUT, and @WHEN for a state group (A1-Y@A2&!B1&!B2&!C1)."""
    name = f"{g['related_pin']}-{g['output']}"
    return name if g.get("when") is None else f"{name}@{when_text(cell, g['when'])}"


def left_out(cell: str, corner: str, keys: set[str]) -> set[str]:
    """The state groups of the cell at the corner that signoff/pending leaves out of lib/ (a part whose model
    misses a gate stands there by name with its error): their names, as group_name gives them.
    Only a `when` group can be left out this way; a default group is the arc's cover for every state."""
    out = set()
    for key in keys:
        if not key.startswith(LEFT_OUT):
            continue
        parts = key[len(LEFT_OUT):].split("/")
        if len(parts) != 3 or not all(parts) or "@" not in parts[2]:
            raise YocinError(f"signoff/pending: {key} is not {LEFT_OUT}CELL/CORNER/PIN-OUT@WHEN")
        if parts[0] == cell and parts[1] == corner:
            out.add(parts[2])
    return out


def source_note(g: dict) -> str:
    """Where a timing group's tables come from, for its Liberty comment."""
    st = lambda d: " ".join(f"{k}={v}" for k, v in d.items()) or "no side input"  # noqa: E731
    if g.get("when") is not None:
        return f"block 3 of the session in side state {st(g['when'])}, every grid point"
    edges = "; ".join(f"cell_{e} {st(g['states'][e])}" for e in ("rise", "fall") if e in g.get("states", {}))
    if g["timing_type"] == "rising_edge":
        return (f"rising_edge group: block 3's grid in the slowest state at the nominal point for each output edge "
                f"({edges})")
    return (f"default group: per grid point the delay of the slowest sensitising side state of block 3, and the "
            f"transition of the nominal point's slowest wherever its delay lies within {SLOWEST_TIE:.0%} of that, "
            f"else the slowest's (at the nominal point: {edges})")


def check_clock_group(cell, g: dict) -> None:
    """A rising_edge group runs from the cell's clock, non_unate, and covers every state: no `when`."""
    where = f"{cell.name}: {g['related_pin']}->{g['output']} rising_edge"
    if cell.ff is None or g["related_pin"] != cell.clock:
        raise YocinError(f"{where}: {g['related_pin']} is not the cell's clock")
    if g["timing_sense"] != "non_unate":
        raise YocinError(f"{where}: timing_sense {g['timing_sense']}, not non_unate")
    if g.get("when") is not None:
        raise YocinError(f"{where}: a when state ({g['when']}) on a clock group, which is written without one")


def check_index(values, where: str) -> list[float]:
    """A constraint table's index: finite positive transitions (s), rising."""
    if (not isinstance(values, (list, tuple)) or not values
            or not all(isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x) and x > 0
                       for x in values)
            or any(b <= a for a, b in zip(values, values[1:]))):
        raise YocinError(f"{where}: the index {values!r} is not a list of rising positive transitions")
    return list(values)


def shape_text(values) -> str:
    """A table's shape as a message names it: 3 x 3, 3, 2 x ragged, or the type of what is not a list."""
    if not isinstance(values, (list, tuple)):
        return type(values).__name__
    dims = [str(len(values))]
    if values and all(isinstance(r, (list, tuple)) for r in values):
        lengths = {len(r) for r in values}
        dims.append(str(lengths.pop()) if len(lengths) == 1 else "ragged")
    return " x ".join(dims)


def check_table(values, rows: int, columns: int | None, where: str) -> list:
    """A constraint table of rows x columns numbers, [related index][constrained index], or of `rows` numbers
    where columns is None."""
    want = f"{rows}" if columns is None else f"{rows} x {columns}"
    if shape_text(values) != want:
        raise YocinError(f"{where}: the table is {shape_text(values)}, not {want} "
                         f"({'related' if columns is None else 'related x constrained'} transitions)")
    flat = values if columns is None else [x for r in values for x in r]
    if bad := [x for x in flat if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x)]:
        raise YocinError(f"{where}: the table holds {bad[0]!r}, not a finite number")
    return [list(r) for r in values] if columns is not None else list(values)


def constraint_groups(cell, constraints: list, t) -> tuple[dict[str, list], list[dict]]:
    """Each input pin's setup, hold and pulse-width groups with their tables in the header's time unit (t), and
    the lu_table_templates they use, one a grid. A cell with an ff group takes setup_rising and hold_rising on
    every pin of its next_state and min_pulse_width on its clock, each once; a cell without one takes none.
    A pin's groups share one grid."""
    from yocin import cells as cellmod

    # check the groups against the cell's ff group
    if cell.ff is None:
        if constraints:
            raise YocinError(f"{cell.name}: constraint groups for a cell with no ff group")
        return {}, []
    if not constraints:
        raise YocinError(f"{cell.name}: an ff group and no constraint groups (setup_rising, hold_rising, "
                         "min_pulse_width)")
    data = [p for p in cell.inputs if p in cellmod.variables(cell.ff.next_state)]
    want = [(p, k) for p in data for k in CONSTRAINTS[:2]] + [(cell.clock, "min_pulse_width")]

    # read each group
    found, grids = {}, {}
    for g in constraints:
        pin, kind = g.get("pin"), g.get("timing_type")
        where = f"{cell.name}: {pin} {kind}"
        if kind not in CONSTRAINTS:
            raise YocinError(f"{where}: timing_type is not one of {', '.join(CONSTRAINTS)}")
        if pin not in cell.inputs:
            raise YocinError(f"{where}: the cell has no input pin {pin}")
        if g.get("related_pin") != cell.clock:
            raise YocinError(f"{where}: related_pin {g.get('related_pin')!r} is not the clock {cell.clock}")
        if (pin, kind) not in want:
            raise YocinError(f"{where}: not a constraint of the cell, whose are "
                             f"{', '.join(f'{p} {k}' for p, k in want)}")
        if (pin, kind) in found:
            raise YocinError(f"{where}: given twice")
        pulse = kind == "min_pulse_width"
        related = check_index(g.get("related"), f"{where} related_pin_transition")
        constrained = None if pulse else check_index(g.get("constrained"), f"{where} constrained_pin_transition")
        tables = g.get("tables")
        if not isinstance(tables, dict) or sorted(tables) != ["fall", "rise"]:
            raise YocinError(f"{where}: tables {sorted(tables) if isinstance(tables, dict) else tables!r}, "
                             "not rise and fall")

        # check the pin's grid is shared
        grid = (tuple(related), None if pulse else tuple(constrained))
        if grids.setdefault(pin, grid) != grid:
            raise YocinError(f"{where}: its transitions differ from the pin's other groups'")

        # convert each table, fall_constraint first as the file orders its groups
        tabs = []
        for edge in ("fall", "rise"):
            name = f"{edge}_constraint"
            vals = check_table(tables[edge], len(related), None if pulse else len(constrained), f"{where} {name}")
            if pulse and min(vals) <= 0:
                raise YocinError(f"{where} {name}: a pulse width of {min(vals)!r} s, not positive")
            index_2 = None if pulse else row(t(x) for x in constrained)
            text = f'"{row(t(x) for x in vals)}"' if pulse else table([[t(x) for x in r] for r in vals])
            tabs.append(dict(name=name, index_1=row(t(x) for x in related), index_2=index_2, vals=text))
        found[(pin, kind)] = dict(related_pin=cell.clock, timing_type=kind, tables=tabs)

    # check every constraint is there
    if missing := [w for w in want if w not in found]:
        raise YocinError(f"{cell.name}: no {missing[0][1]} group for pin {missing[0][0]}")

    # name a template for each grid from its size, a second grid of one size with a suffix
    templates, names = [], {}
    for related, constrained in dict.fromkeys(grids.values()):
        size = f"{len(related)}" if constrained is None else f"{len(related)}x{len(constrained)}"
        same = sum(1 for x in templates if x["size"] == size)
        names[(related, constrained)] = f"yocin_constraint_{size}" + (f"_{same + 1}" if same else "")
        templates.append(dict(name=names[(related, constrained)], size=size,
                              variables=["related_pin_transition"] + ([] if constrained is None else
                                                                      ["constrained_pin_transition"]),
                              indices=[row(t(x) for x in related)] + ([] if constrained is None else
                                                                      [row(t(x) for x in constrained)])))
    for (pin, kind), g in found.items():
        for tab in g["tables"]:
            tab["template"] = names[grids[pin]]
    by_pin = {p: [found[(p, k)] for k in CONSTRAINTS if (p, k) in found] for p in cell.inputs}
    return by_pin, templates


def disable_note() -> str:
    """How a three_state_disable group's delays are measured, for its Liberty comment; the disable check reads
    the pull's resistance back from it."""
    from yocin.session import DISABLE_MOVE, DISABLE_PULL
    return (f"three_state_disable: delay to a {DISABLE_MOVE * 100:g} % move of the output under a "
            f"{DISABLE_PULL / 1e3:g} kOhm pull resistor toward the other rail; transition the released output's "
            f"under the same pull")


def capacitance_notes(cell, caps: dict) -> list[str]:
    """For a cell of several outputs, what block 1 did with them, and per pin and edge the outputs that switch in
    the capacitance table's state (caps from pincap.by_output). None for a cell of one output."""
    if len(cell.outputs) < 2:
        return []
    names = ", ".join(cell.outputs)
    notes = [f"pin capacitance (block 1 of the session): the switching run loads every output ({names}) with the "
             f"same load, and the held run holds every output ({names}) at its level before the edge"]
    for pin in cell.inputs:
        for edge in ("rise", "fall"):
            e = caps[pin][edge]
            state = " ".join(f"{k}={v}" for k, v in e["state"].items()) or "no side input"
            switching = e["switching_outputs"]
            still = [o for o in cell.outputs if o not in switching]
            text = f"{' and '.join(switching)} {'switch' if len(switching) > 1 else 'switches'}"
            if still:
                text += f" and {' and '.join(still)} {'do' if len(still) > 1 else 'does'} not"
            notes.append(f"pin {pin} {edge}: the capacitance table's side state is {state}, where {text}")
    return notes


def render(cell, corner, header, area: float, supplies: dict[str, str], caps: dict, groups: list[dict],
           cmax: float, generated: str, left: set[str] = frozenset(), out_caps: dict | None = None,
           constraints: list | None = None) -> str:
    """The Liberty text of one cell; caps from pincap.build, groups from timing.build, out_caps (each three-state
    output's own capacitance) from pincap.output_caps, constraints (setup, hold and pulse-width groups of a cell
    with an ff group) from the constraint search (SI units). left: the state groups left out (left_out); each
    must name one of the groups, and the header's comment lists them."""
    from yocin import cells as cellmod
    out_caps = out_caps or {}
    if missing := [o for o in cellmod.three_state(cell) if o not in out_caps]:
        raise YocinError(f"{cell.name}: three-state output {missing[0]} has no capacitance of its own")
    names = {group_name(cell, g) for g in groups if g.get("when") is not None}
    if stale := sorted(set(left) - names):
        raise YocinError(f"{cell.name}: signoff/pending leaves out {LEFT_OUT}{cell.name}/{corner.name}/{stale[0]}, "
                         "which is not a state group of the cell: drop the row")
    groups = [g for g in groups if g.get("when") is None or group_name(cell, g) not in left]
    ts, cs = header.time_scale, header.cap_scale
    t = lambda x: to_unit(x, ts)  # noqa: E731
    c = lambda x: to_unit(x, cs)  # noqa: E731
    def pin_of(role: str) -> str:
        pins = [p for p, r in supplies.items() if r == role]
        if len(pins) != 1:
            raise YocinError(f"{cell.name}: the kit's supplies name {len(pins)} pins of role {role}, not one")
        return pins[0]

    power, ground, nwell, pwell = (pin_of(r) for r in ("power", "ground", "nwell", "pwell"))
    bias = {power: nwell, ground: pwell}
    pg_pins = []
    for name in sorted(supplies):
        role = supplies[name]
        pg_pins.append(dict(name=name, type=PG_TYPE[role], related_bias_pin=bias.get(name),
                            physical_connection="device_layer" if role in ("nwell", "pwell") else None))
    volts = {"power": corner.vdd, "nwell": corner.vdd, "ground": 0.0, "pwell": 0.0}
    voltage_map = sorted((name, volts[role]) for name, role in supplies.items())

    inputs = []
    checks, check_templates = constraint_groups(cell, constraints or [], t)
    for pin in cell.inputs:
        r, f = caps[pin]["rise"]["liberty"], caps[pin]["fall"]["liberty"]
        inputs.append(dict(name=pin, clock=pin == cell.clock, timing=checks.get(pin, []),
                           rise_capacitance=fmt(c(r["mean"])), fall_capacitance=fmt(c(f["mean"])),
                           capacitance=fmt(c((r["mean"] + f["mean"]) / 2)),
                           rise_capacitance_range=f"{fmt(c(r['range'][0]))}, {fmt(c(r['range'][1]))}",
                           fall_capacitance_range=f"{fmt(c(f['range'][0]))}, {fmt(c(f['range'][1]))}"))

    slews = loads = None
    outputs = []
    shifts = {}
    for o, out in cell.outputs.items():
        timing = []
        # STA adds a three-state output's own capacitance to its net's load, and the session's load is the net's
        # rest, so the output's tables are indexed by the load plus its own capacitance
        own, own_cap = {}, 0.0
        if out.three_state:
            r, f = out_caps[o]["rise"]["liberty"]["mean"], out_caps[o]["fall"]["liberty"]["mean"]
            own_cap = (r + f) / 2
            own = dict(capacitance=fmt(c(own_cap)), rise_capacitance=fmt(c(r)), fall_capacitance=fmt(c(f)))
        shifts[o] = own_cap
        for g in groups:
            if g["output"] != o:
                continue
            tabs = []
            for out_edge in ("rise", "fall"):
                # a three-state arc's state group times one output edge
                if out_edge not in g["tables"]:
                    continue
                tb = g["tables"][out_edge]
                if slews is None:
                    slews, loads = tb["slews"], tb["loads"]
                elif tb["slews"] != slews or tb["loads"] != loads:
                    raise YocinError(f"{cell.name}: timing tables on different grids")
                i1, i2 = row(t(x) for x in tb["slews"]), row(c(x + own_cap) for x in tb["loads"])
                tabs.append(dict(name=f"cell_{out_edge}", index_1=i1, index_2=i2,
                                 vals=table([[t(x) for x in r] for r in tb["delay"]])))
                tabs.append(dict(name=f"{out_edge}_transition", index_1=i1, index_2=i2,
                                 vals=table([[t(x) for x in r] for r in tb["transition"]])))
            tabs.sort(key=lambda x: x["name"])
            when = g.get("when")
            if g["timing_type"] == "rising_edge":
                check_clock_group(cell, g)
            elif when is not None:
                check_when(cell, g)
            timing.append(dict(related_pin=g["related_pin"], timing_sense=g["timing_sense"],
                               timing_type=g["timing_type"], tables=tabs, source=source_note(g),
                               when=None if when is None else when_text(cell, when),
                               sdf_cond=None if when is None else sdf_cond_text(cell, when),
                               method=disable_note() if g["timing_type"] == "three_state_disable" else None))
        outputs.append(dict(name=o, function=out.function, three_state=out.three_state,
                            max_capacitance=fmt(c(cmax + own_cap)), timing=timing, **own))
    if slews is None:
        raise YocinError(f"{cell.name}: no timing table")
    th = Thresholds.from_header(header)
    fracs = {Edge(e, th, corner.vdd).frac for e in ("rise", "fall")}
    if len(fracs) != 1:
        raise YocinError("rise and fall slew thresholds differ: one ramp waveform cannot serve both")
    frac = fracs.pop()
    wf = driver_waveform(slews, frac)
    waveform = dict(index_1=row(t(x) for x in slews), index_2=row([0.0, 0.5, 1.0]),
                    vals=table([[t(x) for x in r] for r in wf]))
    env = jinja2.Environment(undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
                             loader=jinja2.FileSystemLoader(str(TEMPLATE.parent)))
    # the template's load index: shifted where every output has the same shift
    shift = next(iter(set(shifts.values()))) if len(set(shifts.values())) == 1 else 0.0
    from yocin.timing import per_point_notes
    notes = per_point_notes(groups) + capacitance_notes(cell, caps) + [
        f"the timing tables of {o} are indexed by the net's whole capacitance, {o}'s own "
        f"({fmt(c(x))} {header.capacitive_load_unit[1]}) included: each load index is the load the session drove "
        f"plus that" for o, x in shifts.items() if x] + [
        f"left out: the state group {n} (its model missed a signoff gate: signoff/pending row "
        f"{LEFT_OUT}{cell.name}/{corner.name}/{n}); its arc's default group covers that state" for n in sorted(left)]
    return env.get_template(TEMPLATE.name).render(
        generated=generated, notes=notes, library=f"yocin_{corner.name}_{cell.name}", h=header, corner=corner,
        cap_unit=(fmt(header.capacitive_load_unit[0]), header.capacitive_load_unit[1]),
        voltage_map=voltage_map, template=f"yocin_{len(slews)}x{len(loads)}",
        template_index_1=row(t(x) for x in slews),
        template_index_2=row(c(x + shift) for x in loads),
        check_templates=check_templates, waveform=waveform, cell=cell.name, area=fmt(area), ff=cell.ff,
        pg_pins=pg_pins, inputs=inputs, outputs=outputs, power=power, ground=ground)


TIMING_HEAD = re.compile(r"^[ \t]*timing \(\) \{[ \t]*\n", re.M)
_WHEN = re.compile(r"^[ \t]*when : ", re.M)


RANGE = re.compile(r"\b(rise|fall)_capacitance_range\b")


def without_ranges(text: str) -> str:
    """The Liberty text with every line that names rise_capacitance_range or fall_capacitance_range removed, for
    the chain report's study of what the ranges add. Our own files only: each range is one line."""
    return "".join(line for line in text.splitlines(keepends=True) if not RANGE.search(line))


def without_when(text: str) -> str:
    """The Liberty text with every timing group that holds a `when` removed: the library as it was before the
    state groups, for the chain report's before-and-after comparison. Our own files only: a
    timing group is `timing () {` on its own line, its body closed by the matching brace."""
    out, pos = [], 0
    for m in TIMING_HEAD.finditer(text):
        if m.start() < pos:
            continue
        depth, k = 1, m.end()
        while depth:
            k = min((x for x in (text.find("{", k), text.find("}", k)) if x >= 0), default=-1)
            if k < 0:
                raise YocinError("Liberty text: a timing group is not closed")
            depth += 1 if text[k] == "{" else -1
            k += 1
        end = text.find("\n", k)
        end = len(text) if end < 0 else end + 1
        body = text[m.end():k]
        # the group's own attributes: its text outside the nested table groups
        own = re.sub(r"\{[^{}]*\}", "", body)
        if _WHEN.search(own):
            out.append(text[pos:m.start()])
            pos = end
    out.append(text[pos:])
    return "".join(out)


def write(path: Path, text: str) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(path.suffix + ".tmp")
    tmp.write_text(text)
    tmp.replace(path)
