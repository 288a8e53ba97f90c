"""Kit pin capacitance comparison."""

from __future__ import annotations

import argparse
import shlex
import statistics
import subprocess
import sys
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

from yocin import ROOT, YocinError
from yocin.kit import corner as get_corner
from yocin.kit import load_kit
from yocin.kitref import FIGURES, Library

# Gate A2: the pooled median |error| of capacitance, rise_capacitance and fall_capacitance over every input pin of
# every cell in lib/<corner>/, and of each three-state output's capacitance, is at most this. error = (ours - kit)
# / kit, per pin and figure, on the values as written in the two files.
KITCAP_MEDIAN_PCT = 10.0


@dataclass(frozen=True)
class Row:
    cell: str
    pin: str
    figure: str        # capacitance, rise_capacitance or fall_capacitance
    ours_ff: Decimal
    kit_ff: Decimal

    @property
    def error_pct(self) -> Decimal:
        """(ours - kit) / kit in %, signed."""
        return (self.ours_ff - self.kit_ff) / self.kit_ff * 100


@dataclass(frozen=True)
class Result:
    corner: str
    kit_lib: Path
    rows: tuple[Row, ...]

    @property
    def cells(self) -> list[str]:
        return sorted({r.cell for r in self.rows})

    @property
    def cell_medians(self) -> dict[str, Decimal]:
        """Per cell: median |error| in % over its pins and figures."""
        return {c: statistics.median(abs(r.error_pct) for r in self.rows if r.cell == c)
                for c in self.cells}

    @property
    def median_pct(self) -> Decimal:
        """Pooled median |error| in % over every cell, pin and figure."""
        return statistics.median(abs(r.error_pct) for r in self.rows)

    @property
    def worst(self) -> Row:
        """The row with the largest |error|; the first of equals in table order."""
        return max(self.rows, key=lambda r: abs(r.error_pct))

    @property
    def passed(self) -> bool:
        return self.median_pct <= Decimal(repr(KITCAP_MEDIAN_PCT))

    def cells_over(self) -> list[str]:
        """Cells whose own median misses the gate (the lead may leave them out, with their figure)."""
        limit = Decimal(repr(KITCAP_MEDIAN_PCT))
        return [c for c, m in self.cell_medians.items() if m > limit]


def kitcap(corner: str, lib_dir: Path = ROOT / "lib", kit_lib: Path | None = None) -> Result:
    """Compare every input pin of lib_dir/<corner>/*.lib with the kit Liberty of the corner; a flip-flop's clock
    and data pins are input pins like any other. A cell the kit Liberty lacks fails.

    kit_lib overrides the kit file (tests); the corner must still be a corner of corners.toml.
    """
    if not get_corner(corner).liberty:
        raise YocinError(f"corner {corner} is a bench point, not a Liberty corner: no kit Liberty to compare")
    folder = Path(lib_dir) / corner
    if not folder.is_dir():
        raise YocinError(f"Liberty folder {folder} is missing")
    ours = sorted(folder.glob("*.lib"))
    if not ours:
        raise YocinError(f"Liberty folder {folder} holds no .lib file")
    kit = Library(kit_lib if kit_lib is not None else load_kit().liberty(corner))
    rows = []
    for path in ours:
        cell = path.stem
        if not kit.has_cell(cell):
            raise YocinError(f"cell {cell} of {path} has no entry in the kit Liberty {kit.path}: "
                             "no kit figure to compare with")
        own = Library(path)
        mine = _read(own, cell, "yocin's")
        theirs = _read(kit, cell, "the kit's")
        if not mine:
            raise YocinError(f"cell {cell} in {path} has no input pin")
        if set(mine) != set(theirs):
            raise YocinError(f"cell {cell}: input pins {sorted(mine)} in {path}, "
                             f"{sorted(theirs)} in {kit.path}")
        # a three-state output's own capacitance, the one figure the kit gives it
        mine_z, theirs_z = _read(own, cell, "yocin's", True), _read(kit, cell, "the kit's", True)
        if set(mine_z) != set(theirs_z):
            raise YocinError(f"cell {cell}: three-state outputs {sorted(mine_z)} in {path}, "
                             f"{sorted(theirs_z)} in {kit.path}")
        for ours_pins, kit_pins in ((mine, theirs), (mine_z, theirs_z)):
            for pin in sorted(ours_pins):
                for fig, kit_ff in kit_pins[pin].items():
                    if kit_ff <= 0:
                        raise YocinError(f"cell {cell} pin {pin}: kit {fig} is {kit_ff} fF, "
                                         f"no relative error ({kit.path})")
                    rows.append(Row(cell, pin, fig, ours_pins[pin][fig], kit_ff))
    return Result(corner=corner, kit_lib=kit.path, rows=tuple(rows))


def _read(lib: Library, cell: str, whose: str, three_state: bool = False) -> dict:
    """A cell's pin capacitances from one of the two files; an entry missing or garbled there names whose file
    it is."""
    try:
        return lib.pin_caps(cell, three_state)
    except YocinError as e:
        raise YocinError(f"{whose} Liberty: {e}") from None


# ---------------------------------------------------------------------------------------- reporting

def _f(x: Decimal, digits: int) -> str:
    return f"{float(x):.{digits}f}"


def verdict(res: Result) -> str:
    w = res.worst
    return (f"kitcap {res.corner}: median |error| {_f(res.median_pct, 2)} % "
            f"(limit {KITCAP_MEDIAN_PCT:g} %, A2): {'PASS' if res.passed else 'FAIL'}; "
            f"worst {w.cell}/{w.pin} {w.figure} ours {_f(w.ours_ff, 4)} fF, kit {_f(w.kit_ff, 4)} fF "
            f"({_f(w.error_pct, 2)} %)")


def text_table(res: Result) -> str:
    head = f"{'cell':34} {'pin':6} {'figure':17} {'ours fF':>9} {'kit fF':>9} {'error %':>8}"
    lines = [f"kit Liberty: {res.kit_lib}", head, "-" * len(head)]
    lines += [f"{r.cell:34} {r.pin:6} {r.figure:17} {_f(r.ours_ff, 4):>9} {_f(r.kit_ff, 4):>9} "
              f"{_f(r.error_pct, 2):>8}" for r in res.rows]
    lines += ["", "median |error| per cell:"]
    lines += [f"  {c:34} {_f(m, 2):>6} %" for c, m in res.cell_medians.items()]
    lines += ["", verdict(res)]
    return "\n".join(lines)


def _commit() -> str:
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True,
                               text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "none (git rev-parse HEAD failed)"
    return head + (" with uncommitted changes" if dirty else "")


def markdown(res: Result, command: str) -> str:
    lines = [f"# Kit pin capacitance, {res.corner}", "",
             f"Made by `{command}` at commit {_commit()}. Kit Liberty: the kit's "
             f"`{res.kit_lib.name}`. error = (ours - kit) / kit.", "",
             "| cell | pin | figure | ours fF | kit fF | error % |", "|---|---|---|---:|---:|---:|"]
    lines += [f"| {r.cell} | {r.pin} | {r.figure} | {_f(r.ours_ff, 4)} | {_f(r.kit_ff, 4)} | "
              f"{_f(r.error_pct, 2)} |" for r in res.rows]
    lines += ["", "| cell | median abs error % |", "|---|---:|"]
    lines += [f"| {c} | {_f(m, 2)} |" for c, m in res.cell_medians.items()]
    lines += ["", verdict(res), ""]
    return "\n".join(lines)


# -------------------------------------------------------------------------------------------- CLI

def add_parser(subparsers) -> argparse.ArgumentParser:
    p = subparsers.add_parser("kitcap", help="input-pin capacitance against the kit Liberty (A2)")
    p.add_argument("--corner", required=True, help="a Liberty corner, e.g. tt_025C_1v80")
    p.add_argument("--lib-dir", type=Path, default=ROOT / "lib", help="folder holding <corner>/<cell>.lib")
    p.add_argument("--markdown", type=Path, help="also write the table as markdown to this file")
    p.set_defaults(func=run)
    return p


def run(args: argparse.Namespace) -> int:
    """0: gate met; 1: gate missed; 2: the check could not run."""
    try:
        res = kitcap(args.corner, args.lib_dir)
    except YocinError as e:
        print(f"kitcap: error: {e}", file=sys.stderr)
        return 2
    print(text_table(res))
    if args.markdown:
        lib_dir = Path(args.lib_dir).resolve()
        shown = lib_dir.relative_to(ROOT) if lib_dir.is_relative_to(ROOT) else lib_dir
        command = f"yocin kitcap --corner {shlex.quote(args.corner)} --lib-dir {shlex.quote(str(shown))}"
        args.markdown.parent.mkdir(parents=True, exist_ok=True)
        args.markdown.write_text(markdown(res, command))
    return 0 if res.passed else 1


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="yocin")
    add_parser(parser.add_subparsers(dest="command", required=True))
    args = parser.parse_args(argv)
    return args.func(args)


if __name__ == "__main__":
    sys.exit(main())
