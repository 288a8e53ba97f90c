"""Benchmark: where a characterisation's time goes."""

from __future__ import annotations

import datetime
import json
import math
import os
import platform
import re
import resource
import subprocess
import time
from pathlib import Path

from yocin import ROOT, YocinError
from yocin import cells as cellmod, folders, session
from yocin.waveform import Edge

JOB = "benchmark"
JOB_GROUPS = "benchmark-groups"   # the pin-group run's own results, beside the one-session ones
LONGEST_MAX = 0.40   # target: the longest job at most 40 % of a221oi_2's one-session wall
LOAD_MAX = 0.03      # target: model loads under 3 % of the pin-group run's CPU time
A221 = "sky130_fd_sc_hd__a221oi_2"
NAND2 = "sky130_fd_sc_hd__nand2_1"
# wall minutes a Liberty session of one cell at one corner may take: architecture 7 for inv_1, nand2_1, fa_1 and
# sdfxtp_1 (the largest), and their own for nand4_1, a221oi_2 and mux2i_1; a cell without one is an error
BUDGET_MIN = {"sky130_fd_sc_hd__inv_1": 5.0, NAND2: 5.0, "sky130_fd_sc_hd__nand4_1": 10.0,
              "sky130_fd_sc_hd__a221oi_2": 20.0, "sky130_fd_sc_hd__mux2i_1": 10.0, "sky130_fd_sc_hd__fa_1": 30.0,
              "sky130_fd_sc_hd__sdfxtp_1": 30.0}
BUDGET_MB = 300.0     # architecture 7: ngspice memory a process
OVERHEAD_MAX = 0.10   # target: the session's overhead under 10 % of its wall time
LEAN_MAX = 1.2        # target: a block-3 transient in the session within 1.2x of the lean deck's
SPEEDUP_MIN = 3.0     # target: a whole nand2_1 session at least 3x faster than at 2711b21
LIB_CHANGE_NOTE = 0.005  # a Liberty value that moved more than 0.5 % since the compared commit names its cause
POINTS_TOL = 1e-3     # the lean deck runs the session's transients: block 3's time points agree this closely
# a whole nand2_1 session at 2711b21 (two instances, unrolled deck), wall seconds, and where each figure is from
BEFORE_TRANSIENTS = {("tt_025C_1v80", NAND2): 572}     # the nand2_1 session's plan at 2711b21 (6 x 6 tables)
BEFORE = {("tt_025C_1v80", NAND2): (
    (222.0, "the benchmark report for tt_025C_1v80 as committed in 2711b21 (its header names 9737979)"),
    (112.0, "2711b21's own `yocin benchmark` run again on 2026-12-19, 8 CPUs, x86_64"),
)}

# ngspice's rusage lines: `Netlist loading time= X`, `Transient analysis time = Z` (user CPU seconds)
LOAD, PARSE = "Netlist loading time", "Netlist parsing time"
TRAN, POINTS = "Transient analysis time", "Transient timepoints"
DONE = "No. of Data Rows"     # ngspice prints it once a finished transient
BLOCK3_MARK = "* block 3:"    # the session deck's block 3 comment
END_MARK = 'echo "RESULT end"'


def rusage(text: str, label: str, where: str) -> list[float]:
    """Every value of the rusage line `label = value` in an ngspice log, in order. A line that starts with the
    label but carries no finite, non-negative number fails: a garbled figure is no figure."""
    out = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line.startswith(label):
            continue
        m = re.fullmatch(re.escape(label) + r"\s*=\s*(\S+)", line)
        try:
            x = float(m.group(1)) if m else math.nan
        except ValueError:
            x = math.nan
        if not (math.isfinite(x) and x >= 0):
            raise YocinError(f"{where}: garbled rusage line: {line!r}")
        out.append(x)
    return out


def one(text: str, label: str, where: str) -> float:
    vals = rusage(text, label, where)
    if len(vals) != 1:
        raise YocinError(f"{where}: {len(vals)} '{label}' lines, not one")
    return vals[0]


def session_times(text: str, where: str) -> dict[str, float]:
    """A session log's model load time (netlist loading + parsing, printed once at its start) and analysis
    time (the last `Transient analysis time`: ngspice sums it over every transient of the process)."""
    tran = rusage(text, TRAN, where)
    if not tran:
        raise YocinError(f"{where}: no '{TRAN}' line")
    return dict(load=one(text, LOAD, where) + one(text, PARSE, where), analysis=tran[-1])


def overhead(wall: float, load: float, analysis: float) -> tuple[float, float]:
    """The session's overhead: wall time neither in loading the model nor in ngspice's analyses (Python's
    set-up, parse and Liberty, ngspice's start, the control language, meas, output), and its share of wall."""
    ov = wall - load - analysis
    return ov, ov / wall


def finished(text: str) -> int:
    """Analyses an ngspice log shows finished: one data-rows line a transient, and one an operating point."""
    return sum(line.startswith(DONE) for line in text.splitlines())


def lean_deck(su, res: dict, run_dir: Path) -> str:
    """Block 3's transients of a session (its result gives each point's sl and ld, its nominal dict the C_max
    line's settle figures) in a deck of X_sw, its input sources and its output load alone; plain ngspice, runnable by hand."""
    cell, corner, vdd = su.cell, su.corner, su.corner.vdd
    netlist = ROOT / "netlists" / f"{cell.name}.spice"
    nets = {p: f"s_{p}" for p in cell.inputs} | {o: f"so_{o}" for o in cell.outputs}
    x_sw = session.instance("X_sw", session.subckt_ports(netlist, cell.name), cell.name, nets, su.kit.supplies)
    settle = [float(res["nominal"][k]) for k in ("tra", "trb", "tda", "tdb")]
    e = lambda x: f"{x:.9e}"  # noqa: E731
    lines = [
        f"* yocin lean deck: block 3 of {cell.name} at {corner.name} ({corner.process}, {vdd} V, {corner.temp} C)",
        "* X_sw, its input sources and its load only, running its session's block-3 transients (same slew,",
        "* load, side state, edge, stop time and max step); generated by yocin benchmark; not for lib/.",
        "* run by hand: ngspice -b lean.sp",
        f'.lib "{su.kit.models}" {corner.process}',
        f'.include "{session.include_path(netlist, run_dir)}"',
        f".temp {corner.temp}",
        f".options method=trap reltol={session.REFTOL}",
        "",
        f"VPWR vpwr 0 {vdd}",
        "VGND vgnd 0 0",
        *[f"VS_{p} s_{p} 0 pwl(0 0 1 0)" for p in cell.inputs],
        x_sw,
        *[f"CL_{o} so_{o} 0 1f" for o in cell.outputs],
        "",
        ".control",
        "set num_threads=1",
    ]
    group = None
    for s in (s for s in su.steps if s.block == 3):
        r = res["steps"][str(s.id)]
        edge = Edge(s.edge, su.th, vdd)
        if (s.pin, s.output, s.k, s.edge) != group:
            group = (s.pin, s.output, s.k, s.edge)
            side = " ".join(f"{q}={v}" for q, v in s.state.items())
            lines += ["", f"* {s.pin} -> {s.output}, {s.pin} {s.edge}, {side}: side inputs held at their levels",
                      *[f"alter @vs_{q.lower()}[pwl] = [ 0 {vdd * v:g} 1 {vdd * v:g} ]" for q, v in s.state.items()],
                      *[f"alter cl_{o.lower()} = 1e-18" for o in cell.outputs],
                      "delete all", f"save v(s_{s.pin.lower()}) v(so_{s.output.lower()})"]
        t = session.step_rule(r["sl"], r["ld"], edge.frac, *settle)
        ij = "nom" if s.kind == "nominal" else f"i={s.i} j={s.j}"
        lines += [f"* {ij}: sl={r['sl']:g} ld={r['ld']:g}",
                  f"alter @vs_{s.pin.lower()}[pwl] = [ 0 {edge.v0:g} {e(session.T_START)} {edge.v0:g} "
                  f"{e(t['t1'])} {edge.v1:g} ]",
                  f"alter cl_{s.output.lower()} = {e(r['ld'])}",
                  f"tran {e(t['tmax'])} {e(t['stop'])} 0 {e(t['tmax'])}",
                  "destroy all"]
    lines += ["", "rusage trantime tranpoints", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def marked(deck: str) -> str:
    """The session deck as it ran, with `rusage trantime tranpoints` before block 3 and `rusage tranpoints` beside
    its own closing `rusage trantime`: block 3's share of the analysis time and of the time points is the
    difference, the block running where it runs in the session."""
    lines = deck.splitlines()
    at3 = [n for n, ln in enumerate(lines) if ln.startswith(BLOCK3_MARK)]
    # the closing end line stands at the margin; the level check's early one is indented
    end = [n for n, ln in enumerate(lines) if ln == END_MARK]
    if len(at3) != 1 or len(end) != 1:
        raise YocinError(f"session deck: {len(at3)} '{BLOCK3_MARK}' and {len(end)} '{END_MARK}' lines, not one each")
    lines.insert(end[0], "rusage tranpoints")
    lines.insert(at3[0], "rusage trantime tranpoints")
    return "\n".join(lines) + "\n"


def _commit() -> str:
    r = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if r.returncode != 0:
        return "none"
    d = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                       text=True)
    return r.stdout.strip() + (" (with uncommitted changes)" if d.stdout.strip() else "")


def _cpu() -> str:
    try:
        for line in Path("/proc/cpuinfo").read_text().splitlines():
            if line.startswith("model name"):
                return line.split(":", 1)[1].strip()
    except OSError:
        pass
    return platform.processor() or "CPU model unknown"


def _children() -> tuple[float, float]:
    """CPU seconds (user + system) of every child so far, and the largest child's peak RSS in MB."""
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime, r.ru_maxrss / 1024.0


def lean_run(text: str, run_dir: Path, cell: str, n3: int) -> dict:
    where = f"{cell} lean deck"
    t0 = time.monotonic()
    log = session.run_ngspice(text, run_dir, "lean", where)
    wall = time.monotonic() - t0
    session.ngspice_errors(log, where)
    if finished(log) != n3:
        raise YocinError(f"{where}: {finished(log)} transients finished, not {n3}")
    return dict(analysis=one(log, TRAN, where), points=one(log, POINTS, where), wall=wall)


def marked_run(deck: str, run_dir: Path, su, cell: str) -> dict:
    where = f"{cell} marked session"
    t0 = time.monotonic()
    log = session.run_ngspice(deck, run_dir, "block3", where)
    wall = time.monotonic() - t0
    session.parse(log, su.steps, cell)
    tran, pts = rusage(log, TRAN, where), rusage(log, POINTS, where)
    if len(tran) != 2 or len(pts) != 2:
        raise YocinError(f"{where}: {len(tran)} '{TRAN}' and {len(pts)} '{POINTS}' lines, not two each")
    return dict(analysis=tran[1] - tran[0], points=pts[1] - pts[0], total=tran[1], wall=wall)


def within_budget(cell: str, wall_s: float, rss_mb: float) -> bool:
    """A session within its cell's wall budget (BUDGET_MIN) and BUDGET_MB; a cell without a budget fails."""
    if cell not in BUDGET_MIN:
        raise YocinError(f"{cell}: no wall budget (benchmark.BUDGET_MIN)")
    return wall_s <= BUDGET_MIN[cell] * 60 and rss_mb <= BUDGET_MB


def bench(args) -> str:
    from yocin import jobs, nominal

    corner = args.corner
    for cell in args.cells:
        within_budget(cell, 0.0, 0.0)      # every cell has a budget before anything runs
    if args.lean_cell not in args.cells:
        raise YocinError(f"the lean-deck comparison needs {args.lean_cell} among --cells")
    if args.repeat < 1:
        raise YocinError("--repeat: at least one lean and one marked run")
    out = folders.BUILD / "lib"
    load = [os.getloadavg()[0]]

    # the corner's nominal job first, on its own clock: sessions take its result and never run it
    t0 = time.monotonic()
    nom = nominal.run(nominal.setup(corner))
    nom_wall = time.monotonic() - t0

    rows = []
    for cell in args.cells:
        # one cell at a time, so each session's wall time is its own; all pins in one group: one session
        pins = tuple(cellmod.get_cell(cell).inputs)
        cpu0, _ = _children()
        t0 = time.monotonic()
        jobs.characterize([cell], corner, out, jobs=1, job=JOB, groups={cell: [list(pins)]})
        wall = time.monotonic() - t0
        cpu1, rss = _children()
        su = jobs.setup(cell, corner, job=JOB, nominal=nom, group=pins)
        where = f"{cell} session"
        log = (folders.run_dir(corner, cell, JOB, su.part) / "session.log").read_text()
        n = session.transients(su.steps)
        # the level check's operating points print the same line as a transient
        if finished(log) != n + session.level_ops(su.cell, su.part):
            raise YocinError(f"{where}: {finished(log) - session.level_ops(su.cell, su.part)} transients finished "
                             f"in its log, the plan counts {n}")
        t = session_times(log, where)
        ov, share = overhead(wall, t["load"], t["analysis"])
        rows.append(dict(cell=cell, wall=wall, n=n, cpu=cpu1 - cpu0, rss=rss, ov=ov, share=share, **t))

    # block 3: the lean deck, then the session as it ran with rusage lines around block 3
    su = jobs.setup(args.lean_cell, corner, job=JOB, nominal=nom, group=tuple(cellmod.get_cell(args.lean_cell).inputs))
    run_dir = folders.run_dir(corner, args.lean_cell, JOB, su.part)
    res = json.loads(folders.result_path(corner, args.lean_cell, JOB).read_text())
    n3 = sum(s.block == 3 for s in su.steps)
    lean_text, deck = lean_deck(su, res, run_dir), marked((run_dir / "session.sp").read_text())
    leans, sessions = [], []
    # lean and marked runs alternate, so that a disturbance of the machine falls on both alike
    for _ in range(args.repeat):
        leans.append(lean_run(lean_text, run_dir, args.lean_cell, n3))
        sessions.append(marked_run(deck, run_dir, su, args.lean_cell))
    for ln, ss in zip(leans, sessions):
        # same slews, loads, stop times and max steps give the same time points, up to the 6 digits of the
        # RESULT lines the lean deck takes them from
        if abs(ss["points"] - ln["points"]) > POINTS_TOL * ss["points"]:
            raise YocinError(f"lean deck: {ln['points']:.0f} time points against block 3's {ss['points']:.0f} in "
                             "the session: not the session's transients")
    grouped = groups_run(args, nom)
    load.append(os.getloadavg()[0])
    return report(args, nom_wall, rows, leans, sessions, n3, load) + groups_report(args, rows, grouped)


def groups_run(args, nom: dict) -> dict:
    """Every cell in its default pin groups, all jobs in one pool of args.jobs, longest first
    (jobs.characterize); per job its transients, model load and analysis (its log's rusage), CPU and wall
    (its process's own, wait4); per cell its records against its one-session run's."""
    from yocin import jobs
    corner = args.corner
    cpu0, _ = _children()
    t0 = time.time()
    jobs.characterize(args.cells, corner, folders.BUILD / "lib-groups", jobs=args.jobs, job=JOB_GROUPS)
    wall = time.time() - t0
    cpu1, _ = _children()
    parts, equal = [], {}
    for cell in args.cells:
        cp, res = jobs.stored_cell(cell, corner, JOB_GROUPS)
        for name, su in cp.parts.items():
            where = f"{cell}/{name}"
            log = (folders.run_dir(corner, cell, JOB_GROUPS, name) / "session.log").read_text()
            n = session.transients(su.steps)
            ops = session.level_ops(su.cell, name)
            if finished(log) != n + ops:
                raise YocinError(f"{where}: {finished(log) - ops} transients finished in its log, the plan counts {n}")
            use = res["usage"][name]
            parts.append(dict(cell=cell, part=name, n=n, cpu=use["cpu_s"], rss=use["rss_mb"], start=use["start"] - t0,
                              end=use["end"] - t0, wall=use["end"] - use["start"], **session_times(log, where)))
        one = json.loads(folders.result_path(corner, cell, JOB).read_text())["steps"]
        equal[cell] = records_equal(one, res["steps"])
    return dict(wall=wall, cpu=cpu1 - cpu0, parts=parts, equal=equal)


def records_equal(one: dict, grouped: dict) -> tuple[int, int]:
    """Records of the pin-group run equal to the one session's, digit for digit, and the one session's count;
    a step that either lacks counts as unequal."""
    return sum(grouped.get(k) == v for k, v in one.items()), len(one)


def critical_path(parts: list[dict]) -> dict:
    """The pin-group run's longest job, its longest chain of jobs (a cell's line job then its longest group: a
    group starts only when its line is done), and the job that ends last, with the time it waited for a thread
    after its line job (after the pool's start, where it has none). The chain is the path with no waiting; the
    last end is the path the run took."""
    longest = max(parts, key=lambda r: (r["wall"], r["cell"], r["part"]))
    chains = []
    for cell in dict.fromkeys(r["cell"] for r in parts):
        mine = [r for r in parts if r["cell"] == cell]
        line = [r for r in mine if r["part"] == session.LINE]
        groups = [r for r in mine if r["part"] != session.LINE]
        top = max(groups, key=lambda r: (r["wall"], r["part"]))
        chains.append((sum(r["wall"] for r in line) + top["wall"], cell, [*line, top]))
    chain = max(chains, key=lambda c: (c[0], c[1]))
    last = max(parts, key=lambda r: (r["end"], r["cell"], r["part"]))
    line = [r for r in parts if r["cell"] == last["cell"] and r["part"] == session.LINE]
    ready = line[0]["end"] if line and last["part"] != session.LINE else 0.0
    return dict(longest=longest, chain=chain[0], chain_jobs=chain[2], last=last, waited=last["start"] - ready)


def targets(longest: float, one_session: float, loads: float, cpu: float) -> tuple[float, bool, bool]:
    """The pin-group run's targets: its longest job's wall as a share of a221oi_2's one-session wall (at most
    LONGEST_MAX), and its model loads' share of its CPU time (under LOAD_MAX)."""
    if not (one_session > 0 and cpu > 0):
        raise YocinError(f"benchmark: one-session wall {one_session} s and CPU {cpu} s must be positive")
    share = longest / one_session
    return share, share <= LONGEST_MAX, loads / cpu < LOAD_MAX


def groups_report(args, rows: list[dict], g: dict) -> str:
    met = lambda ok: "met" if ok else "NOT MET"  # noqa: E731
    one = {r["cell"]: r for r in rows}
    parts = g["parts"]
    cp = critical_path(parts)
    before = max(rows, key=lambda r: r["wall"])
    loads = sum(r["load"] for r in parts)
    cpu = sum(r["cpu"] for r in parts)
    lines = [
        "",
        "## Pin groups side by side (review F11)",
        "",
        f"Every cell in its default pin groups (one pin a group, or one session where the cell's whole session "
        f"costs less than the run's longest job, a job's cost its transients times its cell's transistors), all "
        f"jobs in one pool of {args.jobs} (`--jobs`), the ready job of the largest cost first; a cell's groups "
        "wait for its line job (block 2's C_max line). Run after the one-session runs above, on the same "
        f"machine. The pool's wall: {g['wall']:.1f} s; CPU of all its processes: {g['cpu']:.1f} s.",
        "",
        "The budget (the cell's wall minutes, as in the first table) judges the cell as it now runs, in groups.",
        "",
        "| cell | jobs | one session: wall s | one session: CPU s | in groups: wall s (first start to last end) | "
        "in groups: CPU s | model loads s | records equal to the one session's | budget min | budget |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for cell in args.cells:
        mine = [r for r in parts if r["cell"] == cell]
        n_eq, n = g["equal"][cell]
        span = max(r["end"] for r in mine) - min(r["start"] for r in mine)
        ok = within_budget(cell, span, max(r["rss"] for r in mine))
        lines.append(f"| {cell} | {len(mine)} | {one[cell]['wall']:.1f} | {one[cell]['cpu']:.1f} | {span:.1f} | "
                     f"{sum(r['cpu'] for r in mine):.1f} | {sum(r['load'] for r in mine):.2f} | {n_eq} of {n} | "
                     f"{BUDGET_MIN[cell]:.0f} | {'within' if ok else 'OVER'} |")
    lines += ["", "| job | transients | model load s | analysis s | CPU s | wall s | start s | end s |",
              "|---|---|---|---|---|---|---|---|"]
    for r in sorted(parts, key=lambda r: (r["start"], r["cell"], r["part"])):
        lines.append(f"| {r['cell']}/{r['part']} | {r['n']} | {r['load']:.2f} | {r['analysis']:.2f} | {r['cpu']:.1f} | "
                     f"{r['wall']:.1f} | {r['start']:.1f} | {r['end']:.1f} |")
    lo = cp["longest"]
    ref = one.get(A221, before)
    share, share_ok, load_ok = targets(lo["wall"], ref["wall"], loads, cpu)
    lines += [
        "",
        "CI's critical path after the nominal job:",
        f"- before: the longest one-session job, {before['cell']}, {before['wall']:.1f} s wall.",
        f"- after: the longest job, {lo['cell']}/{lo['part']}, {lo['wall']:.1f} s wall; the longest chain, "
        + " then ".join(f"{r['cell']}/{r['part']}" for r in cp["chain_jobs"]) + f", {cp['chain']:.1f} s.",
        f"- as run: the last job, {cp['last']['cell']}/{cp['last']['part']}, ends {cp['last']['end']:.1f} s after "
        f"the pool's start, having waited {cp['waited']:.1f} s for a thread.",
        "",
        f"Targets: the longest job at most {LONGEST_MAX:.0%} of {ref['cell']}'s one-session wall: "
        f"{share:.1%} ({met(share_ok)}); model loads under {LOAD_MAX:.0%} of the CPU time: "
        f"{loads:.1f} s of {cpu:.1f} s, {loads / cpu:.1%} ({met(load_ok)}).",
        "",
        "- jobs side by side: each job's CPU, start and end are its ngspice process's own (wait4, from the pool's "
        "start); model load and analysis from its log's rusage lines, as above.",
        "- records equal: every RESULT record of the merged pin-group result against the one session's, value "
        "for value as ngspice printed them.",
        "",
    ]
    return "\n".join(lines)


def report(args, nom_wall: float, rows: list[dict], leans: list[dict], sessions: list[dict], n3: int,
           load: list[float]) -> str:
    corner, lc = args.corner, args.lean_cell
    met = lambda ok: "met" if ok else "NOT MET"  # noqa: E731
    lines = [
        f"# Benchmark: characterisation at {corner}",
        "",
        f"generated by `yocin benchmark --corner {corner}` (src/yocin/benchmark.py) at commit {_commit()} "
        f"on {datetime.date.today().isoformat()}; {os.cpu_count()} CPUs ({_cpu()}), {platform.machine()}; one "
        "session at a time, then every cell in pin groups side by side (last section); one thread per ngspice "
        "run; machine load average (1 min) "
        f"{load[0]:.2f} at the start, {load[1]:.2f} at the end. A record, not a timed test. Runs under "
        "build/benchmark/.",
        "",
        "## Sessions",
        "",
        f"Targets: overhead under {OVERHEAD_MAX:.0%} of wall; budget: the cell's wall minutes (column) and "
        f"{BUDGET_MB:.0f} MB a session.",
        "",
        "| cell | wall s | transients | model load s | analysis s | overhead s | overhead / wall | CPU s | "
        "peak RSS MB (largest child so far) | budget min | budget |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for r in rows:
        ok = within_budget(r["cell"], r["wall"], r["rss"])
        lines.append(f"| {r['cell']} | {r['wall']:.1f} | {r['n']} | {r['load']:.2f} | {r['analysis']:.2f} | "
                     f"{r['ov']:.2f} | {r['share']:.1%} ({met(r['share'] < OVERHEAD_MAX)}) | {r['cpu']:.1f} | "
                     f"{r['rss']:.0f} | {BUDGET_MIN[r['cell']]:.0f} | {'within' if ok else 'OVER'} |")
    lines += ["", f"Nominal job (FO4 inv_1, once a corner, run first): {nom_wall:.1f} s wall. Its deck prints "
              "no rusage lines, so it has no load / analysis split.", ""]

    first = next(r["analysis"] for r in rows if r["cell"] == lc)
    least_l = min(x["analysis"] for x in leans) / n3
    least_s = min(x["analysis"] for x in sessions) / n3
    ratio = least_s / least_l
    lines += [
        f"## A block-3 transient of {lc}: session against a lean deck",
        "",
        f"Target: within {LEAN_MAX}x of the lean deck's. {n3} block-3 transients in each deck, lean and marked runs "
        "alternating.",
        "",
        "| run | lean analysis s | session block 3 analysis s | lean ms a transient | session ms a transient | "
        "session / lean | marked session's whole analysis s | wall s lean / marked |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for k, (ln, ss) in enumerate(zip(leans, sessions), 1):
        lines.append(f"| {k} | {ln['analysis']:.2f} | {ss['analysis']:.2f} | {1e3 * ln['analysis'] / n3:.1f} | "
                     f"{1e3 * ss['analysis'] / n3:.1f} | {ss['analysis'] / ln['analysis']:.2f} | {ss['total']:.2f} | "
                     f"{ln['wall']:.1f} / {ss['wall']:.1f} |")
    lines += [
        f"| least | | | {1e3 * least_l:.1f} | {1e3 * least_s:.1f} | {ratio:.2f} | | |",
        "",
        f"Session / lean, each deck's least time a transient over its runs: {ratio:.2f}x ({met(ratio <= LEAN_MAX)}). "
        f"Time points a transient: {sessions[0]['points'] / n3:.1f} in the session's block 3, "
        f"{leans[0]['points'] / n3:.1f} in the lean deck (the same transients). The benchmark's own {lc} session "
        f"took {first:.2f} s of analysis in all; the marked copies' column shows the run-to-run spread.",
        "",
    ]

    wall = {r["cell"]: r["wall"] for r in rows}
    lines += [f"## A whole {lc} session against 2711b21", "", f"Target: at least {SPEEDUP_MIN:.0f}x faster.", ""]
    before = BEFORE.get((corner, lc))
    if before is None or lc not in wall:
        lines += [f"No figure of {lc} at {corner} at 2711b21 to compare with.", ""]
    else:
        n_then, n_now = BEFORE_TRANSIENTS[(corner, lc)], next(r["n"] for r in rows if r["cell"] == lc)
        lines += [f"Transients: {n_then} at 2711b21, {n_now} now (the plan has grown since); the last column "
                  "divides each wall time by its own transients, a figure beside the target, not its verdict.", "",
                  "| 2711b21 wall s | from | now s | speed-up | speed-up a transient |", "|---|---|---|---|---|"]
        for s, src in before:
            x = s / wall[lc]
            lines.append(f"| {s:.0f} | {src} | {wall[lc]:.1f} | {x:.1f}x ({met(x >= SPEEDUP_MIN)}) | "
                         f"{(s / n_then) / (wall[lc] / n_now):.1f}x |")
        lines.append("")

    if args.before:
        lines += liberty_changes(args.before, corner, [r["cell"] for r in rows])
    lines += [
        "## How each time was measured",
        "",
        "- wall: Python's monotonic clock around the whole job, one at a time: `jobs.characterize` of one cell "
        "(set-up, deck render, the ngspice process, RESULT parse, Liberty and cap.json), the nominal job's set-up "
        "and run, each lean or marked ngspice run.",
        "- transients: counted from the session's steps, block 1's points twice (free and held run), blocks 2 "
        "and 3 once; checked against the transients its log shows finished.",
        "- model load: ngspice's own `Netlist loading time` + `Netlist parsing time` (`rusage` at the session's "
        "start). analysis: its last `Transient analysis time` (`rusage` at the end), which it sums over every "
        "transient of the process. Both are ngspice's clock: user CPU seconds of its process.",
        "- overhead: wall - model load - analysis; everything else, Python's share included.",
        "- CPU s: user + system CPU of the job's child processes (getrusage of the children).",
        f"- lean deck: block 3's {n3} transients of the {lc} session (each point's slew and load from the "
        "session's result, tra, trb, tda and tdb from its C_max line, stop time and max step by session.step_rule, the "
        "rule the session deck renders), "
        "in a deck of X_sw, its input sources (a PWL ramp on the pin, flat levels on the side inputs) and its "
        "load alone, saving the two vectors the session saves; analysis from `rusage trantime` at its end.",
        "- least: the smallest of a deck's runs, the one least disturbed by other work on the machine.",
        f"- session's block 3: the {lc} session deck as it ran, run again with `rusage trantime tranpoints` "
        "inserted before block 3 and `rusage tranpoints` at its end (no other change); block 3's share is the "
        "difference from its closing `rusage trantime`, measured after blocks 2 and 1 as in the session.",
        "- time points: ngspice's `Transient timepoints` (`rusage tranpoints`), summed like the analysis time.",
    ]
    return "\n".join(lines) + "\n"


def liberty_changes(commit: str, corner: str, cells: list[str]) -> list[str]:
    """Report lines: the largest change of any Liberty value per kind and cell, the Liberty committed at
    `commit` against the one committed now in lib/<corner>/ (yocin.libdiff)."""
    from yocin import libdiff
    before = ROOT / "build" / "benchmark" / "before" / commit
    before.mkdir(parents=True, exist_ok=True)
    lines = [f"## Liberty values: lib/{corner} at {commit} against lib/{corner} now", "",
             f"Largest |new - old| / |old| of any value per kind (`yocin libdiff`); a change above "
             f"{LIB_CHANGE_NOTE:.1%} names its cause below the table.", "",
             "| cell | kind | largest change | where | old | new |", "|---|---|---|---|---|---|"]
    above = []
    for cell in cells:
        rel = f"lib/{corner}/{cell}.lib"
        r = subprocess.run(["git", "show", f"{commit}:{rel}"], cwd=ROOT, capture_output=True, text=True)
        if r.returncode != 0:
            raise YocinError(f"no {rel} at {commit}: {r.stderr.strip()}")
        (before / f"{cell}.lib").write_text(r.stdout)
        worst = libdiff.compare(libdiff.values(before / f"{cell}.lib", cell),
                                libdiff.values(ROOT / rel, cell), cell)
        for kind, (change, key, a, b) in sorted(worst.items()):
            lines.append(f"| {cell} | {kind} | {change:.4%} | {'/'.join(map(str, key))} | {a:g} | {b:g} |")
            if change > LIB_CHANGE_NOTE:
                above.append(f"{cell} {kind}")
    lines += ["", "Above the note's limit: " + (", ".join(above) + " (cause to be named here)" if above else "none."),
              ""]
    return lines


def run(args) -> int:
    build = folders.BUILD
    # run in the benchmark's own tree: its nominal run must not replace the result a user's sessions take
    folders.BUILD = ROOT / "build" / "benchmark"
    try:
        text = bench(args)
    finally:
        folders.BUILD = build
    print(text)
    if args.report:
        Path(args.report).write_text(text)
    return 0


def add_parser(sub) -> None:
    p = sub.add_parser("benchmark", help="wall, load, analysis and overhead time and peak memory of sessions")
    p.add_argument("--corner", default="tt_025C_1v80")
    p.add_argument("--cells", nargs="+", default=["sky130_fd_sc_hd__inv_1", NAND2])
    p.add_argument("--lean-cell", default=NAND2, help="the cell whose block-3 transient meets the lean deck")
    p.add_argument("--repeat", type=int, default=2, help="lean and marked runs of the block-3 comparison, each")
    p.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                   help="the pin-group run's pool (default: the CPUs this process may use)")
    p.add_argument("--report", default=None, help="write the table here (reports/benchmark-<corner>.md)")
    p.add_argument("--before", default=None, metavar="COMMIT",
                   help="also the largest change of any Liberty value of lib/<corner> since COMMIT")
    p.set_defaults(func=run)
