"""NLDM table lookup."""

from __future__ import annotations

import math
import re
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

from yocin import YocinError
from yocin.kit import CAP_UNITS, _cap_unit, unit_scale
from yocin.kitref import _COMMENT, _children, _names
from yocin.libdiff import _numbers
from yocin.sta import shown

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SLEW, LOAD = "input_net_transition", "total_output_net_capacitance"

_SIMPLE = re.compile(r'(\w+)\s*:\s*("(?:[^"\\]|\\.)*"|[^;{}"]*?)\s*;')
_COMPLEX = re.compile(r'(\w+)\s*\(([^()]*)\)\s*;')
_QUOTED = re.compile(r'"([^"]*)"')


@dataclass(frozen=True)
class Table:
    """One NLDM table in SI units, its rows along the input slew whatever the template's order."""
    name: str                                 # cell_rise, cell_fall, rise_transition, fall_transition
    slews: tuple[float, ...]                  # input_net_transition, s
    loads: tuple[float, ...]                  # total_output_net_capacitance, F
    values: tuple[tuple[float, ...], ...]     # s, values[slew][load]
    source: str                               # file, cell, arc and when, for messages

    def at(self, slew: float, load: float, where: str) -> float:
        """The table at (slew s, load F), linear in each axis between the grid lines around the point, as
        OpenSTA interpolates inside the grid. A point outside either index fails, naming `where`."""
        a = _interval(self.slews, slew, where, self, SLEW, "s")
        b = _interval(self.loads, load, where, self, LOAD, "F")
        return _bilinear(self.slews, self.loads, self.values, a, b, slew, load)


def _bilinear(xs: tuple, ys: tuple, values: tuple, a: int, b: int, x: float, y: float) -> float:
    """values[x][y] at (x, y) inside the interval pair (a, b), linear in each axis."""
    dx1 = (x - xs[a]) / (xs[a + 1] - xs[a])
    dx2 = (y - ys[b]) / (ys[b + 1] - ys[b])
    y00, y01 = values[a][b], values[a][b + 1]
    y10, y11 = values[a + 1][b], values[a + 1][b + 1]
    return (1 - dx1) * (1 - dx2) * y00 + dx1 * (1 - dx2) * y10 + dx1 * dx2 * y11 + (1 - dx1) * dx2 * y01


def _interval(index: tuple[float, ...], x: float, where: str, table, axis: str, unit: str) -> int:
    """The lower grid line of the interval that holds x; the last grid line belongs to the last interval."""
    if not index[0] <= x <= index[-1]:
        raise YocinError(f"{where}: {axis} {x:.6g} {unit} is outside {table.name}'s index "
                         f"{index[0]:.6g} .. {index[-1]:.6g} {unit} ({table.source})")
    return max(k for k in range(len(index) - 1) if index[k] <= x)


@dataclass(frozen=True, eq=False)
class TimingGroup:
    """One timing group of an output pin, its tables in SI units."""
    cell: str
    output: str
    related_pin: str                          # as written; several pins are separated by spaces
    timing_sense: str | None
    timing_type: str | None
    when: str | None                          # as written, None for the default group
    tables: dict[str, Table]
    source: str
    comments: tuple[str, ...] = ()           # the text of each /* */ comment in the group, in file order

    def table(self, name: str) -> Table:
        if name not in self.tables:
            raise YocinError(f"{self.source}: no {name} table")
        return self.tables[name]

    def delay(self, out_edge: str, slew: float, load: float, where: str) -> float:
        """cell_rise or cell_fall at (slew s, load F), in s."""
        return self.table(f"cell_{_edge(out_edge)}").at(slew, load, where)

    def transition(self, out_edge: str, slew: float, load: float, where: str) -> float:
        """rise_transition or fall_transition at (slew s, load F), in s."""
        return self.table(f"{_edge(out_edge)}_transition").at(slew, load, where)


def _edge(out_edge: str) -> str:
    if out_edge not in ("rise", "fall"):
        raise YocinError(f"output edge {out_edge!r} is not rise or fall")
    return out_edge


def _attributes(own: str, read: tuple[str, ...], where: str) -> dict[str, str]:
    """The attributes a group holds that are read here: simple ones without their quotes, complex ones as their
    argument text. One of them given twice fails; the others are not looked at."""
    found: dict[str, str] = {}
    for pattern in (_SIMPLE, _COMPLEX):
        for m in pattern.finditer(own):
            name, value = m.group(1), m.group(2).strip()
            if name not in read:
                continue
            if name in found:
                raise YocinError(f"{where}: {name} is given twice")
            found[name] = value.strip('"') if pattern is _SIMPLE else value
    return found


def _index(args: str, scale: Decimal, where: str) -> tuple[float, ...]:
    """An index in SI, strictly increasing, of two points or more."""
    nums = _numbers(args)
    if nums is None:
        raise YocinError(f"{where}: not a list of numbers: ({args.strip()})")
    if len(nums) < 2:
        raise YocinError(f"{where}: {len(nums)} point, two or more are read")
    if any(b <= a for a, b in zip(nums, nums[1:])):
        raise YocinError(f"{where}: not strictly increasing: ({args.strip()})")
    return tuple(_si(x, scale, where) for x in nums)


def _si(x: float, scale: Decimal, where: str) -> float:
    if not math.isfinite(x):
        raise YocinError(f"{where}: {x} is not a finite number")
    # convert in decimal, so that one value written in two units gives one float
    return float(Decimal(repr(x)) * scale)


def _values(args: str, rows: int, cols: int, scale: Decimal, where: str) -> tuple[tuple[float, ...], ...]:
    """The values rows, one quoted string each, rows x cols numbers in SI."""
    if re.sub(r'[\s,\\]+', "", _QUOTED.sub("", args)):
        raise YocinError(f"{where}: values text outside its quoted rows")
    text = _QUOTED.findall(args)
    if len(text) != rows:
        raise YocinError(f"{where}: {len(text)} rows of values, index_1 has {rows} points")
    out = []
    for k, row in enumerate(text):
        nums = _numbers(row)
        if nums is None:
            raise YocinError(f"{where}: values row {k + 1} is not a list of numbers: \"{row}\"")
        if len(nums) != cols:
            raise YocinError(f"{where}: values row {k + 1} has {len(nums)} numbers, index_2 has {cols} points")
        out.append(tuple(_si(x, scale, where) for x in nums))
    return tuple(out)


def _read_table(text: str, name: str, args: str, b0: int, b1: int, templates: dict, time: Decimal, cap: Decimal,
                source: str) -> Table:
    """One table group, its axes put in (slew, load) order by its template's variables."""
    where = f"{source}, {name}"
    label = ", ".join(_names(args))
    if label not in templates:
        raise YocinError(f"{where}: template ({label}) is not an lu_table_template of the library")
    template = templates[label]
    variables = template["variables"]
    if sorted(variables) != sorted((SLEW, LOAD)):
        raise YocinError(f"{where}: its template {label} has variables {', '.join(variables) or 'none'}, "
                         f"and a table of {SLEW} and {LOAD} is read")
    scale = {SLEW: time, LOAD: cap}
    _, own = _children(text, b0, b1, where)
    attrs = _attributes(own, ("index_1", "index_2", "index_3", "values"), where)
    if "index_3" in attrs:
        raise YocinError(f"{where}: index_3 in a table of two variables")

    # take each index from the table, else from its template
    indices = []
    for k, variable in enumerate(variables, 1):
        written = attrs.get(f"index_{k}", template["index"].get(f"index_{k}"))
        if written is None:
            raise YocinError(f"{where}: no index_{k}, neither in the table nor in its template")
        indices.append(_index(written, scale[variable], f"{where} index_{k}"))
    if "values" not in attrs:
        raise YocinError(f"{where}: no values")
    rows = _values(attrs["values"], len(indices[0]), len(indices[1]), time, where)

    # put the rows along the input slew
    if variables[0] == LOAD:
        rows = tuple(zip(*rows))
        indices.reverse()
    return Table(name=name, slews=indices[0], loads=indices[1], values=rows, source=source)


def _templates(text: str, groups: list, where: str) -> dict[str, dict]:
    """lu_table_template name -> its variables and the indices it gives."""
    out = {}
    for name, args, b0, b1 in groups:
        if name != "lu_table_template":
            continue
        label = ", ".join(_names(args))
        here = f"{where}, lu_table_template ({label})"
        if label in out:
            raise YocinError(f"{here} is given twice")
        _, own = _children(text, b0, b1, here)
        attrs = _attributes(own, ("variable_1", "variable_2", "variable_3", "index_1", "index_2", "index_3"), here)
        variables = tuple(attrs[v] for v in ("variable_1", "variable_2", "variable_3") if v in attrs)
        out[label] = dict(variables=variables, index={k: v for k, v in attrs.items() if k.startswith("index_")})
    return out


def _pin_timings(path: Path, cell: str, direction: str, cap_unit: bool) -> tuple:
    """The Liberty file's text and name, its templates, its time unit (s a unit) and, where asked, its capacitance
    unit (F a unit; else None), and (pin, start, end) of every timing group of the cell's pins of `direction`."""
    path = Path(path)
    if not path.is_file():
        raise YocinError(f"Liberty {shown(path)} is missing")
    text = path.read_text()
    where = shown(path)
    top, _ = _children(text, 0, len(text), where)
    if len(top) != 1 or top[0][0] != "library":
        raise YocinError(f"{where}: not one library group")
    groups, own = _children(text, top[0][2], top[0][3], where)

    # convert with the library's own units
    units = _attributes(own, ("time_unit", "capacitive_load_unit"), where)
    if "time_unit" not in units:
        raise YocinError(f"{where}: no time_unit")
    time = Decimal(repr(unit_scale(units["time_unit"], "s", "time_unit", where)))
    cap = None
    if cap_unit:
        value, unit = _cap_unit(units, where)
        cap = value * CAP_UNITS[unit]

    # find the one cell group
    templates = _templates(text, groups, where)
    cells = [g for g in groups if g[0] == "cell" and _names(g[1]) == [cell]]
    if len(cells) != 1:
        raise YocinError(f"{where}: {len(cells)} cell groups named {cell}, one is read")

    # the timing groups of each pin of that direction
    found = []
    for name, args, b0, b1 in _children(text, cells[0][2], cells[0][3], where)[0]:
        here = f"{where}, cell {cell}, {name} ({args})"
        if name in ("bus", "bundle"):
            raise YocinError(f"{here}: {name} groups are not read by yocin")
        if name != "pin":
            continue
        pin_groups, pin_own = _children(text, b0, b1, here)
        if _attributes(pin_own, ("direction",), here).get("direction") != direction:
            continue
        for pin in _names(args):
            found += [(pin, g0, g1) for g_name, _, g0, g1 in pin_groups if g_name == "timing"]
    return text, where, templates, time, cap, found


def _tables_of(table_groups: list, names, read, source: str) -> dict:
    """A timing group's tables of the given names, each read by read(name, args, start, end); one given twice
    fails."""
    tables = {}
    for name, args, t0, t1 in table_groups:
        if name not in names:
            continue
        if name in tables:
            raise YocinError(f"{source}: {name} is given twice")
        tables[name] = read(name, args, t0, t1)
    return tables


def read_groups(path: Path, cell: str) -> list[TimingGroup]:
    """Every timing group of the cell's output pins in the Liberty file, tables in s and F."""
    text, where, templates, time, cap, found = _pin_timings(path, cell, "output", True)
    return [_read_group(text, cell, output, g0, g1, templates, time, cap, where) for output, g0, g1 in found]


def _read_group(text: str, cell: str, output: str, b0: int, b1: int, templates: dict, time: Decimal, cap: Decimal,
                where: str) -> TimingGroup:
    """One timing group: its attributes as written and its four tables, those it has."""
    here = f"{where}, cell {cell}, pin {output}, timing group"
    table_groups, own = _children(text, b0, b1, here)
    attrs = _attributes(own, ("related_pin", "timing_sense", "timing_type", "when"), here)
    if "related_pin" not in attrs:
        raise YocinError(f"{here}: no related_pin")
    when = attrs.get("when")
    arc = f"{cell} {attrs['related_pin']}->{output}"
    source = f"{where}, {arc} " + ("default group" if when is None else f"when {when}")
    tables: dict[str, Table] = _tables_of(
        table_groups, TABLES, lambda name, args, t0, t1: _read_table(text, name, args, t0, t1, templates, time, cap,
                                                                     source), source)
    comments = tuple(c[2:-2].strip() for c in _COMMENT.findall(text, b0, b1))
    return TimingGroup(cell=cell, output=output, related_pin=attrs["related_pin"],
                       timing_sense=attrs.get("timing_sense"), timing_type=attrs.get("timing_type"),
                       when=when, tables=tables, source=source, comments=comments)


def find_group(groups: list[TimingGroup], related_pin: str, output: str, when: str | None) -> TimingGroup:
    """The one group of the arc related_pin -> output with this `when` as written (None: the default group)."""
    # match the when text exactly as written, as liberty.when_text writes it
    found = [g for g in groups if related_pin in g.related_pin.split() and g.output == output and g.when == when]
    if len(found) != 1:
        cell = groups[0].cell if groups else "the cell"
        state = f"when {when}" if when is not None else "the default group"
        raise YocinError(f"{cell} {related_pin}->{output} {state}: {len(found)} timing groups match, one is read")
    return found[0]


def timing_group(path: Path, cell: str, related_pin: str, output: str, when: str | None) -> TimingGroup:
    """read_groups and find_group in one call."""
    groups = read_groups(path, cell)
    if not groups:
        raise YocinError(f"{shown(Path(path))}: cell {cell} has no timing group")
    return find_group(groups, related_pin, output, when)


# ------------------------------------------------------------------------------------------- constraints

CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
RELATED, CONSTRAINED = "related_pin_transition", "constrained_pin_transition"


@dataclass(frozen=True)
class ConstraintTable:
    """One constraint table in s, its rows along the related pin's transition whatever the template's order."""
    name: str                                 # rise_constraint or fall_constraint
    related: tuple[float, ...]                # related_pin_transition, s
    constrained: tuple[float, ...]            # constrained_pin_transition, s; empty in a table of one variable
    values: tuple[tuple[float, ...], ...]     # s, values[related][constrained]; one column in a table of one variable
    source: str

    def point(self, i: int, j: int) -> float:
        """The value at related index i and constrained index j, as written."""
        if not (0 <= i < len(self.values) and 0 <= j < len(self.values[i])):
            raise YocinError(f"{self.source}, {self.name}: no grid point ({i}, {j}) in a table of "
                             f"{len(self.values)} x {len(self.values[0])}")
        return self.values[i][j]

    def at(self, related: float, constrained: float | None, where: str) -> float:
        """The table at (related s, constrained s), linear in each axis as OpenSTA interpolates inside the grid;
        a table of one variable takes constrained None. A point outside an index fails, naming `where`."""
        a = _interval(self.related, related, where, self, RELATED, "s")
        if not self.constrained:
            if constrained is not None:
                raise YocinError(f"{where}: {self.name} has no {CONSTRAINED} axis ({self.source})")
            x0, x1 = self.related[a], self.related[a + 1]
            return self.values[a][0] + (related - x0) / (x1 - x0) * (self.values[a + 1][0] - self.values[a][0])
        if constrained is None:
            raise YocinError(f"{where}: {self.name} needs a {CONSTRAINED} ({self.source})")
        b = _interval(self.constrained, constrained, where, self, CONSTRAINED, "s")
        return _bilinear(self.related, self.constrained, self.values, a, b, related, constrained)


@dataclass(frozen=True, eq=False)
class ConstraintGroup:
    """One timing group of an input pin, its constraint tables in s."""
    cell: str
    pin: str                                  # the constrained pin
    related_pin: str                          # as written
    timing_type: str | None
    when: str | None                          # as written, None for the default group
    tables: dict[str, ConstraintTable]
    source: str

    def table(self, name: str) -> ConstraintTable:
        if name not in self.tables:
            raise YocinError(f"{self.source}: no {name} table")
        return self.tables[name]


def _read_constraint_table(text: str, name: str, args: str, b0: int, b1: int, templates: dict, time: Decimal,
                           source: str) -> ConstraintTable:
    """One constraint table, its axes put in (related, constrained) order by its template's variables."""
    where = f"{source}, {name}"
    label = ", ".join(_names(args))
    if label not in templates:
        raise YocinError(f"{where}: template ({label}) is not an lu_table_template of the library")
    variables = templates[label]["variables"]
    if sorted(variables) not in (sorted((RELATED, CONSTRAINED)), [RELATED]):
        raise YocinError(f"{where}: its template {label} has variables {', '.join(variables) or 'none'}, and a "
                         f"table of {RELATED} and {CONSTRAINED}, or of {RELATED} alone, is read")
    _, own = _children(text, b0, b1, where)
    attrs = _attributes(own, ("index_1", "index_2", "index_3", "values"), where)
    if f"index_{len(variables) + 1}" in attrs:
        raise YocinError(f"{where}: index_{len(variables) + 1} in a table of {len(variables)} variables")

    # take each index from the table, else from its template
    indices = []
    for k in range(1, len(variables) + 1):
        written = attrs.get(f"index_{k}", templates[label]["index"].get(f"index_{k}"))
        if written is None:
            raise YocinError(f"{where}: no index_{k}, neither in the table nor in its template")
        indices.append(_index(written, time, f"{where} index_{k}"))
    if "values" not in attrs:
        raise YocinError(f"{where}: no values")

    # put the rows along the related pin's transition
    if len(variables) == 1:
        row = _one_row(attrs["values"], len(indices[0]), time, where)
        return ConstraintTable(name=name, related=indices[0], constrained=(), values=tuple((x,) for x in row),
                               source=source)
    rows = _values(attrs["values"], len(indices[0]), len(indices[1]), time, where)
    if variables[0] == CONSTRAINED:
        rows = tuple(zip(*rows))
        indices.reverse()
    return ConstraintTable(name=name, related=indices[0], constrained=indices[1], values=rows, source=source)


def _one_row(args: str, points: int, scale: Decimal, where: str) -> tuple[float, ...]:
    """The values of a table of one variable: one quoted row of as many numbers as index_1 has points."""
    text = _QUOTED.findall(args)
    if len(text) != 1 or re.sub(r'[\s,\\]+', "", _QUOTED.sub("", args)):
        raise YocinError(f"{where}: values of a table of one variable are not one quoted row")
    nums = _numbers(text[0])
    if nums is None:
        raise YocinError(f"{where}: values are not a list of numbers: \"{text[0]}\"")
    if len(nums) != points:
        raise YocinError(f"{where}: values has {len(nums)} numbers, index_1 has {points} points")
    return tuple(_si(x, scale, where) for x in nums)


def read_constraints(path: Path, cell: str) -> list[ConstraintGroup]:
    """Every timing group of the cell's input pins in the Liberty file, with its constraint tables in s."""
    text, where, templates, time, _, found = _pin_timings(path, cell, "input", False)
    return [_read_constraint_group(text, cell, pin, g0, g1, templates, time, where) for pin, g0, g1 in found]


def _read_constraint_group(text: str, cell: str, pin: str, b0: int, b1: int, templates: dict, time: Decimal,
                           where: str) -> ConstraintGroup:
    """One timing group of an input pin: its attributes as written and its constraint tables, those it has."""
    here = f"{where}, cell {cell}, pin {pin}, timing group"
    table_groups, own = _children(text, b0, b1, here)
    attrs = _attributes(own, ("related_pin", "timing_type", "when"), here)
    if "related_pin" not in attrs:
        raise YocinError(f"{here}: no related_pin")
    when = attrs.get("when")
    kind = attrs.get("timing_type", "no timing_type")
    source = f"{where}, {cell} {pin} {kind} related to {attrs['related_pin']}, " + \
             ("default group" if when is None else f"when {when}")
    tables: dict[str, ConstraintTable] = _tables_of(
        table_groups, CONSTRAINT_TABLES, lambda name, args, t0, t1: _read_constraint_table(
            text, name, args, t0, t1, templates, time, source), source)
    return ConstraintGroup(cell=cell, pin=pin, related_pin=attrs["related_pin"], timing_type=attrs.get("timing_type"),
                           when=when, tables=tables, source=source)


def find_constraint(groups: list[ConstraintGroup], pin: str, related_pin: str, timing_type: str,
                    where: str | None = None) -> ConstraintGroup:
    """The one default group of `pin` with this timing_type related to `related_pin`. A message names `where`,
    else the cell."""
    found = [g for g in groups if g.pin == pin and related_pin in g.related_pin.split()
             and g.timing_type == timing_type and g.when is None]
    if len(found) != 1:
        where = where or (f"cell {groups[0].cell}" if groups else "the cell")
        raise YocinError(f"{where} has {len(found)} default {timing_type} groups of {pin} related to {related_pin}, "
                         f"one is read")
    return found[0]
