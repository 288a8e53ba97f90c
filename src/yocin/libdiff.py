"""The largest change of any Liberty value between two versions of one cell's library (a report, not a gate).

Every number under the cell group is compared, keyed by its group path and attribute: pin capacitances
(capacitance, rise_capacitance, fall_capacitance), their ranges (rise/fall_capacitance_range), delays
(values of cell_rise, cell_fall), slews (values of rise_transition, fall_transition), table indices and the
rest (max_capacitance, area, ...). Change = |new - old| / |old|. Both files must hold the same values at the
same places: a value on one side only, or an unreadable file, fails.
"""

from __future__ import annotations

import re
from pathlib import Path

from yocin import YocinError
from yocin.kitref import _children, _names

KINDS = {"capacitance": "C", "rise_capacitance": "C", "fall_capacitance": "C",
         "rise_capacitance_range": "range", "fall_capacitance_range": "range",
         "cell_rise": "delay", "cell_fall": "delay", "rise_transition": "slew", "fall_transition": "slew"}
_SIMPLE = re.compile(r'(\w+)\s*:\s*([-+0-9.eE]+)\s*;')
_COMPLEX = re.compile(r'(\w+)\s*\(([^()]*)\)\s*;')
_NUMBER = re.compile(r'^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$')


def _numbers(args: str) -> list[float] | None:
    """The numbers of a complex attribute's arguments ("a, b", \\-continued); None if any is not one."""
    words = [w for w in re.split(r'[\s,"\\]+', args) if w]
    if not words or not all(_NUMBER.match(w) for w in words):
        return None
    return [float(w) for w in words]


def values(path: Path, cell: str) -> dict[tuple, float]:
    """Every number under `cell (cell)`, keyed (group path..., attribute, index)."""
    path = Path(path)
    if not path.is_file():
        raise YocinError(f"Liberty {path} is missing")
    text = path.read_text()
    lib, _ = _children(text, 0, len(text), str(path))
    if len(lib) != 1 or lib[0][0] != "library":
        raise YocinError(f"{path}: not one library group")
    cells = [g for g in _children(text, lib[0][2], lib[0][3], str(path))[0] if g[0] == "cell" and _names(g[1]) == [cell]]
    if len(cells) != 1:
        raise YocinError(f"{path}: no cell {cell}")
    out: dict[tuple, float] = {}

    def walk(start, end, where: tuple):
        groups, own = _children(text, start, end, str(path))
        for m in _SIMPLE.finditer(own):
            out[where + (m.group(1), 0)] = float(m.group(2))
        for m in _COMPLEX.finditer(own):
            nums = _numbers(m.group(2))
            if nums is not None:
                for k, x in enumerate(nums):
                    out[where + (m.group(1), k)] = x
        counts: dict = {}
        for name, args, s, e in groups:
            key = (name, args.strip())
            if name == "timing":
                # timing groups have no name of their own: their related_pin names them
                rel = re.search(r'related_pin\s*:\s*"([^"]*)"', text[s:e])
                key = (name, rel.group(1) if rel else "")
            counts[key] = counts.get(key, 0) + 1
            walk(s, e, where + (f"{key[0]}({key[1]})#{counts[key]}",))

    walk(cells[0][2], cells[0][3], ())
    return out


def kind(key: tuple) -> str:
    """C, range, delay, slew, index or other, from the attribute and the group it sits in."""
    attr = key[-2]
    if attr in ("index_1", "index_2", "index_3"):
        return "index"
    if attr == "values":
        return KINDS.get(key[-3].split("(")[0], "other")
    return KINDS.get(attr, "other")


def compare(old: dict[tuple, float], new: dict[tuple, float], where: str) -> dict[str, tuple]:
    """Per kind, the largest relative change: (change, key, old, new). The same keys on both sides."""
    if only := sorted(set(old) ^ set(new)):
        raise YocinError(f"{where}: a value on one side only: {'/'.join(map(str, only[0]))}")
    worst: dict[str, tuple] = {}
    for key in sorted(old):
        a, b = old[key], new[key]
        change = abs(b - a) / abs(a) if a != 0 else (0.0 if b == 0 else float("inf"))
        k = kind(key)
        if k not in worst or change > worst[k][0]:
            worst[k] = (change, key, a, b)
    return worst


def run(args) -> int:
    rows = []
    for cell in args.cells:
        a = values(Path(args.old) / f"{cell}.lib", cell)
        b = values(Path(args.new) / f"{cell}.lib", cell)
        for k, (change, key, x, y) in sorted(compare(a, b, cell).items()):
            rows.append((cell, k, change, "/".join(map(str, key)), x, y))
    print("| cell | kind | largest change | where | old | new |")
    print("|---|---|---|---|---|---|")
    for cell, k, change, key, x, y in rows:
        print(f"| {cell} | {k} | {change:.4%} | {key} | {x:g} | {y:g} |")
    return 0


def add_parser(sub) -> None:
    p = sub.add_parser("libdiff", help="largest change of any Liberty value between two library folders")
    p.add_argument("old", help="folder with the old <cell>.lib files")
    p.add_argument("new", help="folder with the new <cell>.lib files")
    p.add_argument("--cells", nargs="+", default=["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1"])
    p.set_defaults(func=run)
