"""Bench mode (architecture 5.11), first part: the measured pin figures of the built cells.

The baseline, change sets and verdicts come later (order of work, step 7); until bench/baseline.csv
exists, `yocin bench` prints the figures and says that nothing was compared.
"""

from __future__ import annotations

from pathlib import Path

from yocin import ROOT, YocinError, capmodel

BASELINE = ROOT / "bench" / "baseline.csv"


def pin_rows(cap: dict) -> list[tuple]:
    """(pin, edge, C at the nominal point, Miller there, C and Miller at the slow-light point) in fF.

    Nominal: the mean over sensitising states of C(switching) at slew_nom of the edge and load_nom.
    Slow-light: the table's largest slew and smallest load, in the table's (largest-C) state.
    """
    rows = []
    for pin, p in cap["pins"].items():
        for edge in ("rise", "fall"):
            e = p["edges"][edge]
            sens = [s for s in e["nominal_states"] if s["sensitising"]]
            if not sens:
                raise YocinError(f"{cap['cell']}/{pin} {edge}: no sensitising state at the nominal point")
            c_nom = sum(s["c_switching"] for s in sens) / len(sens)
            m_nom = sum(s["miller"] for s in sens) / len(sens)
            rows.append((pin, edge, c_nom, m_nom, e["c_switching"][-1][0], e["miller"][-1][0]))
    return rows


def run(args) -> int:
    from rich.console import Console
    from rich.table import Table

    con = Console()
    for cell in args.cells:
        path = Path(args.lib_dir) / args.corner / f"{cell}.cap.json"
        cap = capmodel.load(path)
        n = cap["nominal"]
        t = Table(title=f"{cell} at {args.corner}: slew_nom rise {n['slew_rise_ps']:.1f} ps, fall "
                        f"{n['slew_fall_ps']:.1f} ps; load_nom {n['load_ff']:.2f} fF")
        for col in ("pin", "edge", "C nom fF", "Miller nom fF", "C slow-light fF", "Miller slow-light fF"):
            t.add_column(col, justify="right")
        for r in pin_rows(cap):
            t.add_row(r[0], r[1], *(f"{x:.4f}" for x in r[2:]))
        con.print(t)
    if not BASELINE.is_file():
        print(f"no baseline exists yet ({BASELINE.relative_to(ROOT)}): figures measured, nothing compared")
    return 0


def add_parser(sub) -> None:
    p = sub.add_parser("bench", help="the measured pin figures (baseline comparison comes later)")
    p.add_argument("--corner", default="tt_025C_1v80")
    p.add_argument("--cells", nargs="+", default=["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1"])
    p.add_argument("--lib-dir", default=str(ROOT / "build" / "lib"))
    p.set_defaults(func=run)
