"""yocin's command line: extract, characterize, liberty, constraint, nominal, heldout, kitcap, bench, benchmark,
libdiff, effort, chain."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from yocin import ROOT, YocinError

FIRST_CELLS = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1"]


def _cells(args) -> list[str]:
    return args.cells or FIRST_CELLS


def cmd_extract(args) -> int:
    from yocin import extract
    cells = args.cells or list(extract.CELLS)
    for p in extract.extract_all(cells, Path(args.out), args.jobs):
        print(p.relative_to(ROOT) if p.is_relative_to(ROOT) else p)
    return 0


def cmd_characterize(args) -> int:
    from yocin import jobs
    for cp, lp in jobs.characterize(_cells(args), args.corner, Path(args.out), args.jobs, args.resume,
                                    shape=args.shape, netlist_dir=args.netlists, job=args.job,
                                    groups=parse_groups(args.groups)):
        print(f"wrote {lp} and {cp}")
    return 0


def parse_groups(specs: list[str] | None) -> dict[str, list[list[str]]]:
    """--groups CELL=A1+A2,B1+B2,C1: that cell's pin groups, a group's pins joined by '+' (its folder name), the
    groups by ','. A cell named twice or a spec without '=' fails; the pins are checked against the cell before
    any run (session.pin_groups)."""
    out: dict[str, list[list[str]]] = {}
    for spec in specs or []:
        cell, eq, rest = spec.partition("=")
        if not eq or not cell or not rest:
            raise YocinError(f"--groups {spec!r}: not CELL=PIN+PIN,PIN")
        if cell in out:
            raise YocinError(f"--groups names {cell} twice")
        out[cell] = [g.split("+") if g else [] for g in rest.split(",")]
    return out


def cmd_liberty(args) -> int:
    """Liberty and cap.json again from stored results, with no simulation."""
    from yocin import jobs
    for c in _cells(args):
        cp, lp = jobs.write_models(*jobs.stored_cell(c, args.corner), Path(args.out))
        print(f"wrote {lp} and {cp}")
    return 0


def cmd_constraint(args) -> int:
    """The constraint searches of cells with an ff group alone, one job a part, each result stored for yocin
    liberty; prints each point's value and its final bracket's width."""
    import time
    from yocin import cells as cellmod, constraint, jobs
    todo = []
    for c in args.cells or []:
        names = constraint.pins(cellmod.get_cell(c))
        if not names:
            raise YocinError(f"{c} has no ff group, so no constraint search")
        todo += jobs.search_setups(c, args.corner, args.pins or None)
    if not todo:
        raise YocinError("name the cells whose constraints to search (--cells)")
    t0 = time.time()

    def task(cj) -> jobs.Task:
        def run() -> list:
            print(f"{cj.cell.name}/{cj.part}: {cj.search.transients()} transients at most", flush=True)
            res = jobs.search(cj, args.resume)
            for p in res["points"]:
                print(f"{cj.cell.name}/{cj.pin} {p['constraint']} {p['edge']} state {p['state']} ({p['i']},{p['j']}): "
                      f"{p['value'] * 1e12:.2f} ps, bracket {constraint.resolution(p) * 1e12:.2f} ps, "
                      f"{p['steps']} steps", flush=True)
            print(f"{cj.cell.name}/{cj.part}: done at {time.time() - t0:.0f} s, {res['transients']} transients",
                  flush=True)
            return []
        return jobs.Task(f"{cj.cell.name}/{cj.part}", cj.cost, run)

    failed = jobs.run_longest_first([task(cj) for cj in todo], args.jobs)
    if failed:
        raise YocinError("; ".join(failed.values()))
    return 0


def cmd_nominal(args) -> int:
    """The corner's nominal job alone, where its result is missing or stale (a make target runs it before
    jobs that start side by side and would each run it)."""
    from yocin import nominal
    res = nominal.obtain(args.corner, run_if_needed=True)
    print(f"nominal job {args.corner}: slew_nom rise {res['slew_nom_rise'] * 1e12:.2f} ps, fall "
          f"{res['slew_nom_fall'] * 1e12:.2f} ps, load_nom {res['load_nom'] * 1e15:.3f} fF")
    return 0


def main(argv: list[str] | None = None) -> int:
    from yocin import bench, benchmark, chainreport, constraintbetween, constraintcheck, defaultbetween, disablecheck
    from yocin import effort, heldout, jobs, kitcap, kitmedian, libdiff
    ap = argparse.ArgumentParser(prog="yocin", description=__doc__)
    sub = ap.add_subparsers(dest="cmd", required=True)
    p = sub.add_parser("extract", help="Magic C-only extraction of the kit layouts into netlists/")
    p.add_argument("cells", nargs="*")
    p.add_argument("--out", default=str(ROOT / "netlists"))
    p.add_argument("--jobs", type=int, default=None)
    p.set_defaults(func=cmd_extract)
    for name, fn, hlp in (("characterize", cmd_characterize, "run the sessions, write Liberty and cap.json"),
                          ("liberty", cmd_liberty, "write Liberty and cap.json from stored results")):
        p = sub.add_parser(name, help=hlp)
        p.add_argument("--corner", default="tt_025C_1v80")
        p.add_argument("--cells", nargs="*")
        p.add_argument("--out", default=str(ROOT / "build" / "lib"))
        if name == "characterize":
            p.add_argument("--jobs", type=int, default=jobs.default_jobs())
            p.add_argument("--resume", action="store_true",
                           help="take a part's stored result whose fingerprint matches its deck, netlist and models; "
                                "run the parts that lack one")
            p.add_argument("--groups", action="append", metavar="CELL=PIN+PIN,PIN",
                           help="a cell's pin groups, one job each (default: one pin a group; all pins in one "
                                "group: one session)")
            p.add_argument("--shape", choices=["fo4"], default=None,
                           help="study only: input edges shaped like the FO4 stage's output, not the ramp; "
                                "never for lib/")
            p.add_argument("--netlists", default=None, help="netlist folder (default netlists/); studies only")
            p.add_argument("--job", default=None, help="job name in build/runs and build/results (studies)")
        p.set_defaults(func=fn)
    p = sub.add_parser("constraint", help="the constraint searches of cells with an ff group, stored for yocin liberty")
    p.add_argument("--corner", default="tt_025C_1v80")
    p.add_argument("--cells", nargs="*")
    p.add_argument("--pins", nargs="*", help="the pins to search (default: every data pin and the clock)")
    p.add_argument("--jobs", type=int, default=2)
    p.add_argument("--resume", action="store_true", help="take a search's stored result whose fingerprint matches")
    p.set_defaults(func=cmd_constraint)
    p = sub.add_parser("nominal", help="the corner's nominal job (block 0) where its result is missing or stale")
    p.add_argument("--corner", default="tt_025C_1v80")
    p.set_defaults(func=cmd_nominal)
    heldout.add_parser(sub)
    disablecheck.add_parser(sub)
    constraintcheck.add_parser(sub)
    constraintbetween.add_parser(sub)
    defaultbetween.add_parser(sub)
    kitcap.add_parser(sub)
    bench.add_parser(sub)
    benchmark.add_parser(sub)
    libdiff.add_parser(sub)
    chainreport.add_parser(sub)
    effort.add_parser(sub)
    kitmedian.add_parser(sub)
    args = ap.parse_args(argv)
    try:
        return args.func(args)
    except YocinError as e:
        print(f"yocin: error: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
