"""Liberty pin capacitances for comparison."""

from __future__ import annotations

import re
from decimal import Decimal, InvalidOperation
from pathlib import Path

from yocin import YocinError
from yocin.kit import CAP_UNITS, read_cap_unit

FIGURES = ("capacitance", "rise_capacitance", "fall_capacitance")
_FF = Decimal("1e-15")

_TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|/\*.*?\*/|[{}]', re.S)
_HEAD = re.compile(r'(\w+)\s*\(([^(){}]*)\)\s*$')
_SIMPLE = re.compile(r'(\w+)\s*:\s*("(?:[^"\\]|\\.)*"|[^;{}"]*?)\s*;')
_CELL_HEAD = re.compile(r'cell\s*\(\s*"?([^"\s(){}]+)"?\s*\)\s*\{')
_COMMENT = re.compile(r"/\*.*?\*/", re.S)


def _children(text: str, start: int, end: int, where: str) -> tuple[list[tuple[str, str, int, int]], str]:
    """The immediate child groups of the group body text[start:end], as (name, args, body start,
    body end), and the body's own text outside them (its simple and complex attributes)."""
    groups, own = [], []
    depth, seg, head_end, body = 0, start, start, start
    for m in _TOKEN.finditer(text, start, end):
        t = m.group()
        if t == "{":
            if depth == 0:
                head_end, body = m.start(), m.end()
            depth += 1
        elif t == "}":
            depth -= 1
            if depth < 0:
                raise YocinError(f"{where}: unbalanced '}}'")
            if depth == 0:
                piece = _COMMENT.sub(" ", text[seg:head_end])
                h = _HEAD.search(piece)
                if not h:
                    raise YocinError(f"{where}: unparsed group head {piece.strip()[-60:]!r}")
                own.append(piece[:h.start()])
                groups.append((h.group(1), h.group(2), body, m.start()))
                seg = m.end()
    if depth != 0:
        raise YocinError(f"{where}: unbalanced '{{'")
    own.append(_COMMENT.sub(" ", text[seg:end]))
    return groups, "\n".join(own)


def _names(args: str) -> list[str]:
    return [a.strip().strip('"') for a in args.split(",") if a.strip()]


class Library:
    """A Liberty file held in memory for pin lookups (one read for many cells), the kit's or yocin's, never a
    source of model numbers. The kit files are 10-20 MB: the text is searched for the cell's group head, and only
    that group is parsed, brace by brace. Values are read as written (decimal) in the file's
    capacitive_load_unit and returned in fF. A flip-flop's clock pin is an input pin like its data pins; its ff
    group and its timing groups are not read."""

    def __init__(self, path: Path):
        self.path = Path(path)
        if not self.path.is_file():
            raise YocinError(f"Liberty file {self.path} is missing")
        value, unit = read_cap_unit(self.path)
        self.to_ff = value * CAP_UNITS[unit] / _FF   # exact: 1000 for (1.0, "pf")
        self.text = self.path.read_text()
        self._heads: dict[str, list[int]] | None = None

    def _cell_heads(self) -> dict[str, list[int]]:
        """Cell name -> body start offsets of its `cell (name) {` heads (each at a line start)."""
        if self._heads is None:
            self._heads = {}
            for m in _CELL_HEAD.finditer(self.text):
                line = self.text[self.text.rfind("\n", 0, m.start()) + 1:m.start()]
                if not line.strip():   # not test_cell, not inside a value
                    self._heads.setdefault(m.group(1), []).append(m.end())
        return self._heads

    def has_cell(self, cell: str) -> bool:
        """True where the file has a group for the cell."""
        return cell in self._cell_heads()

    def _cell_body(self, cell: str) -> tuple[int, int]:
        found = self._cell_heads().get(cell, [])
        if not found:
            raise YocinError(f"cell {cell} is not in {self.path}")
        if len(found) > 1:
            raise YocinError(f"cell {cell} appears {len(found)} times in {self.path}")
        start = found[0]
        depth = 1
        for m in _TOKEN.finditer(self.text, start):
            t = m.group()
            if t == "{":
                depth += 1
            elif t == "}":
                depth -= 1
                if depth == 0:
                    return start, m.start()
        raise YocinError(f"cell {cell} in {self.path}: group not closed")

    def pin_caps(self, cell: str, three_state: bool = False) -> dict[str, dict[str, Decimal]]:
        """Input pins of the cell -> {capacitance, rise_capacitance, fall_capacitance} in fF, exact. three_state:
        instead each three-state output (a pin with a three_state attribute) -> {capacitance}, the one figure the
        kit gives it."""
        where = f"{self.path}, cell {cell}"
        start, end = self._cell_body(cell)
        groups, _ = _children(self.text, start, end, where)
        out: dict[str, dict[str, Decimal]] = {}
        for name, args, b0, b1 in groups:
            if name in ("bus", "bundle"):
                raise YocinError(f"{where}: {name} ({args}) groups are not read by yocin")
            if name != "pin":
                continue   # pg_pin, leakage_power, test_cell, ff, ...
            _, own = _children(self.text, b0, b1, f"{where}, pin {args}")
            attrs = {m.group(1): m.group(2).strip().strip('"') for m in _SIMPLE.finditer(own)}
            if three_state != ("three_state" in attrs) or attrs.get("direction") != ("output" if three_state
                                                                                    else "input"):
                continue
            for pin in _names(args):
                caps = {}
                for fig in FIGURES[:1] if three_state else FIGURES:
                    if fig not in attrs:
                        raise YocinError(f"{where}: {'three-state output' if three_state else 'input pin'} {pin} "
                                         f"lacks {fig}")
                    try:
                        v = Decimal(attrs[fig])
                    except InvalidOperation:
                        raise YocinError(f"{where}: pin {pin} {fig} is not a number: {attrs[fig]!r}") from None
                    if not v.is_finite():
                        raise YocinError(f"{where}: pin {pin} {fig} is not finite: {attrs[fig]!r}")
                    caps[fig] = v * self.to_ff
                if pin in out:
                    raise YocinError(f"{where}: pin {pin} is given twice")
                out[pin] = caps
        return out


def pin_caps(lib_path: Path, cell: str) -> dict[str, dict[str, float]]:
    """Input pins of `cell` in the Liberty file -> {capacitance, rise_capacitance, fall_capacitance} in fF."""
    return {pin: {fig: float(v) for fig, v in caps.items()}
            for pin, caps in Library(lib_path).pin_caps(cell).items()}
