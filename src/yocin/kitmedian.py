"""Our Liberty tables against the kit's, entry by entry, in sets: where the sign-off `reference` figure comes from.

Input: the sign-off tool's reference csv (build/signoff/yocin/models/reference.<corner>.csv), one row a table
entry, header cell,arc,timing_type,table,index,own_ps,kit_ps. error = (own_ps - kit_ps) / kit_ps, in %.
A set's figures: entries; median |error| (the sign-off figure on the pooled set, limit 10 %); median signed error;
range (min .. max signed); entries with |error| above 10 %. Median: statistics.median (an even count takes the
mean of the middle two).
Sets: pooled; each cell; each timing group kind (default: arc PIN-OUT; when: arc PIN-OUT@COND, a group with a
`when` condition, COND everything after the first '@'); each cell x kind the cell has; each table (cell_rise,
cell_fall, rise_transition, fall_transition) pooled over cells. These hold the delay and slew tables only, as
sign-off's reference figure does. The constraint tables (rise_constraint, fall_constraint: setup, hold, pulse
width) stand apart, as sign-off's kit_median_error_<corner>_constraints_pct does: constraints pooled, each cell's
constraints, each timing_type's.
"""

from __future__ import annotations

import argparse
import csv
import io
import math
import re
import statistics
from dataclasses import dataclass
from pathlib import Path

from yocin import YocinError

HEADER = ["cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps"]
LIMIT_PCT = 10.0  # the sign-off reference limit; "above" is strictly greater
TABLES = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]
PREFIX = "sky130_fd_sc_hd__"
# PIN-OUT, or PIN-OUT@COND with COND non-empty; pins are Liberty pin names (A1, Y, Q_N)
_ARC = re.compile(r"^([A-Za-z_]\w*)-([A-Za-z_]\w*)(@.+)?$", re.S)


@dataclass(frozen=True)
class Entry:
    cell: str   # short name
    kind: str   # "default" or "when"
    table: str
    err: float  # signed error, %
    arc: str = ""   # the csv's arc text, PIN-OUT[@COND]
    timing_type: str = ""

    @property
    def constraint(self) -> bool:
        """True for a setup, hold or pulse-width entry, which sign-off's reference figure leaves out."""
        return self.table.endswith("_constraint")


@dataclass(frozen=True)
class Figures:
    n: int
    med_abs: float
    med: float
    lo: float
    hi: float
    above: int


def read(path: Path) -> list[Entry]:
    """The csv's entries with their signed error; any row that can't be read fails with its line number."""
    path = Path(path)
    if not path.is_file():
        raise YocinError(f"reference csv {path} is missing")
    raw = path.read_bytes()
    try:
        text = raw.decode()
    except UnicodeDecodeError as e:
        line = raw[:e.start].count(b"\n") + 1
        raise YocinError(f"{path}:{line}: not UTF-8 text") from None
    reader = csv.reader(io.StringIO(text, newline=""))
    header = next(reader, None)
    if header is None:
        raise YocinError(f"{path}:1: empty file, no header")
    if header != HEADER:
        raise YocinError(f"{path}:1: header {','.join(header)!r}, expected {','.join(HEADER)!r}")
    out = []
    for row in reader:
        where = f"{path}:{reader.line_num}"
        if len(row) != len(HEADER):
            raise YocinError(f"{where}: {len(row)} fields, expected {len(HEADER)}")
        cell, arc, timing_type, table, _, own_s, kit_s = row
        m = _ARC.match(arc)
        if not m:
            raise YocinError(f"{where}: arc {arc!r} is not PIN-OUT or PIN-OUT@COND")
        try:
            own, kit = float(own_s), float(kit_s)
        except ValueError:
            raise YocinError(f"{where}: own_ps {own_s!r} or kit_ps {kit_s!r} is not a number") from None
        if not (math.isfinite(own) and math.isfinite(kit)):
            raise YocinError(f"{where}: own_ps {own_s!r} or kit_ps {kit_s!r} is not finite")
        # the kit's table holds a few negative delays (a221oi_2 C1 cell_fall at its slowest slew); signoff keeps
        # them, relative to the signed kit value, and so does this: only a zero has no relative error
        if kit == 0:
            raise YocinError(f"{where}: kit_ps {kit_s!r} is zero: no relative error")
        out.append(Entry(cell.removeprefix(PREFIX), "when" if m.group(3) else "default", table,
                         (own - kit) / kit * 100.0, arc, timing_type))
    if not out:
        raise YocinError(f"{path}:1: header and no entries")
    return out


def figures(errs: list[float]) -> Figures:
    return Figures(len(errs), statistics.median(abs(e) for e in errs), statistics.median(errs), min(errs),
                   max(errs), sum(abs(e) > LIMIT_PCT for e in errs))


def sets(entries: list[Entry], groups: bool = False) -> dict[str, Figures]:
    """Set name -> figures, in the docstring's order; a set is only named where it holds entries. groups: each
    timing group (cell and arc text) a set of its own too, after the delay sets."""
    # keep the constraint tables out of the delay sets
    apart = [e for e in entries if e.constraint]
    entries = [e for e in entries if not e.constraint]
    cells = sorted({e.cell for e in entries})
    tables = [t for t in TABLES if any(e.table == t for e in entries)]
    tables += sorted({e.table for e in entries} - set(TABLES))
    keys = [("pooled", lambda e: True)]
    keys += [(c, lambda e, c=c: e.cell == c) for c in cells]
    keys += [(k, lambda e, k=k: e.kind == k) for k in ("default", "when")]
    keys += [(f"{c} {k}", lambda e, c=c, k=k: e.cell == c and e.kind == k)
             for c in cells for k in ("default", "when")]
    keys += [(t, lambda e, t=t: e.table == t) for t in tables]
    if groups:
        keys += [(f"{c} {a}", lambda e, c=c, a=a: e.cell == c and e.arc == a)
                 for c, a in sorted({(e.cell, e.arc) for e in entries})]
    constraints = [("constraints", lambda e: True)]
    constraints += [(f"{c} constraints", lambda e, c=c: e.cell == c) for c in sorted({e.cell for e in apart})]
    constraints += [(f"{k} constraints", lambda e, k=k: e.timing_type == k)
                    for k in sorted({e.timing_type for e in apart})]
    out = {}
    for pool, named in ((entries, keys), (apart, constraints)):
        for name, keep in named:
            errs = [e.err for e in pool if keep(e)]
            if errs:
                out[name] = figures(errs)
    return out


def markdown(runs: list[tuple[str, Path, dict[str, Figures]]]) -> str:
    """One column block a run (label, csv, sets); a set one run lacks shows '-'."""
    names = list(dict.fromkeys(n for _, _, s in runs for n in s))
    cols = ["entries", "med abs %", "med %", "range %", f"> {LIMIT_PCT:g} %"]
    lines = [f"Kit reference: error = (own - kit) / kit; sign-off figure: pooled median |error| of the delay and "
             f"slew tables, limit {LIMIT_PCT:g} %. The constraint tables stand apart, as sign-off's own constraints "
             "figure does.", ""]
    lines += [f"- {label}: {path}" for label, path, _ in runs]
    lines += ["", "| set | " + " | ".join(f"{label} {c}" for label, _, _ in runs for c in cols) + " |",
              "|---|" + "---:|" * (len(cols) * len(runs))]
    for n in names:
        cells = []
        for _, _, s in runs:
            f = s.get(n)
            cells += (["-"] * len(cols) if f is None else
                      [str(f.n), f"{f.med_abs:.3f}", f"{f.med:+.3f}", f"{f.lo:+.3f} .. {f.hi:+.3f}", str(f.above)])
        lines.append(f"| {n} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def run(args) -> int:
    labels = args.label or [str(p) for p in args.csv]
    if len(labels) != len(args.csv):
        raise YocinError(f"{len(args.csv)} --csv and {len(labels)} --label: one label a csv")
    print(markdown([(label, Path(p), sets(read(Path(p)), args.groups)) for label, p in zip(labels, args.csv)]))
    return 0


def add_parser(sub) -> argparse.ArgumentParser:
    p = sub.add_parser("kitmedian", help="median error against the kit's tables, by cell, group kind and table",
                       description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    p.add_argument("--csv", action="append", required=True, help="reference csv; twice for before/after")
    p.add_argument("--label", action="append", help="a run's label, one a --csv, in order (default: the path)")
    p.add_argument("--groups", action="store_true", help="each timing group (cell, arc) a set too")
    p.set_defaults(func=run)
    return p
