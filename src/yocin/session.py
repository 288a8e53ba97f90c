"""A characterisation session: the step list, the rendered deck, the ngspice run and its RESULT lines.

One session is one ngspice process for one (cell, corner) (architecture 5.4). The deck is
decks/session.sp.j2; every step prints one `RESULT step=N block=B key=value ...` line. Only RESULT
lines are read; a missing step, an empty or non-numeric value, an ngspice `Error` line or a non-zero
exit fails the session, naming cell, pin, edge, state, slew and load of the step.
"""

from __future__ import annotations

import hashlib
import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import jinja2
import numpy as np

from yocin import ROOT, YocinError
from yocin import waveform

DECK = ROOT / "decks" / "session.sp.j2"
REFTOL = 1e-4               # reference numerics: trap, reltol 1e-4 (architecture 5.11)
T_START = 100e-12           # the input edge starts here, after the DC operating point
FO4_SLEW = 100e-12          # slew of the ramp into the FO4 shaping stage; the measured stage sees XF1's edge
FO4_ITERATIONS = 3          # receiver load iterations of block 0 (limit by count)
FO4_CONVERGED = 0.02        # the last iteration's load within 2 % of the load_nom it gives
SHAPE_PCTS = (10, 20, 30, 40, 50, 60, 70, 80, 90)
LINE_LOADS = (20e-15, 80e-15)   # block 2 line: two loads at the smallest slew
LINE_STOP = "4n"                # settle of the line steps, before any transition is known
TABLE_MIN_LOAD = 0.5e-15        # smallest load of every grid (architecture 5.9)
NLDM_POINTS = 8                 # at least 8 x 8 (architecture 5.9)
CAP_POINTS = 6                  # at least 5 x 5 (architecture 5.6)
SETTLE = "3*($tra + $trb*ld) + 50p"   # three expected output transitions past the input ramp


@dataclass
class Step:
    id: int
    block: int
    pin: str = ""
    edge: str = ""                # input edge: rise | fall
    state: dict = field(default_factory=dict)
    sensitising: bool = False
    output: str = ""
    sense: str = ""
    kind: str = ""                # fo4 | line | nominal | table | grid
    i: int = -1                   # slew index
    j: int = -1                   # load index
    iter: int = 0
    line_end: tuple | None = None
    line_first: bool = False
    announce: bool = False
    held: dict = field(default_factory=dict)     # output levels before the edge (0/1)
    render: dict = field(default_factory=dict)

    def where(self) -> str:
        st = ",".join(f"{k}={v}" for k, v in self.state.items()) or "-"
        at = f" slew {self.render['slew']} load {self.render['load']}" if "slew" in self.render else ""
        return (f"step {self.id} block {self.block} pin {self.pin or '-'} edge {self.edge or '-'} "
                f"state {st} {self.kind} i={self.i} j={self.j}{at}")


def g(x: float) -> str:
    """A number as the deck writes it."""
    return f"{x:.6g}"


def slew_grid(lo: float, hi: float, n: int) -> list[float]:
    """Geometric grid from lo to hi, n points."""
    return [float(x) for x in np.geomspace(lo, hi, n)]


def load_expr(j: int, n: int) -> str:
    """Runtime load of grid index j: geometric from TABLE_MIN_LOAD to the session's C_max."""
    if j == 0:
        return f"{TABLE_MIN_LOAD:.4e}"
    return f"{TABLE_MIN_LOAD:.4e} * ($cmax / {TABLE_MIN_LOAD:.4e})^({j}/{n - 1})"


def _src(e: str, p: int) -> str:
    """Time at which the FO4 edge crossed p % of vdd; 0 and 100 % extend the outer segments."""
    if p == 0:
        return f"(2*$s{e}10 - $s{e}20)"
    if p == 100:
        return f"(2*$s{e}90 - $s{e}80)"
    return f"$s{e}{p}"


def shape_k(edge: str) -> str:
    """The FO4 edge's own slew-threshold time (the study scales it to the step's slew)."""
    e = "r" if edge == "rise" else "f"
    return f"$s{e}80 - $s{e}20"


def shape_points(edge: str, vdd: float) -> list[tuple[str, str]]:
    """PWL points (time expression, volts) of the FO4 edge shape, starting at tstart (study only)."""
    e = "r" if edge == "rise" else "f"
    levels = [0, *SHAPE_PCTS, 100]
    if edge == "fall":
        levels = levels[::-1]
    first = _src(e, levels[0])
    return [(f"tstart + ({_src(e, p)} - {first}) * k", g(vdd * p / 100)) for p in levels]


def build_steps(cell, th: "waveform.Thresholds", vdd: float, max_transition: float,
                nldm_points: int = NLDM_POINTS, cap_points: int = CAP_POINTS, shape: str | None = None) -> list[Step]:
    """Every step of the session, in deck order: block 0, block 2 line, block 1, block 3.

    shape None: every input edge is the library's ramp (architecture 5.5). shape "fo4": a study only,
    the FO4 stage's measured edge shape; its results never go to lib/.
    """
    if shape not in (None, "fo4"):
        raise YocinError(f"edge shape {shape!r} is neither the ramp (None) nor fo4")
    from yocin import cells as cellmod

    steps: list[Step] = []

    def add(**kw) -> Step:
        s = Step(id=len(steps), **kw)
        steps.append(s)
        return s

    for k in range(FO4_ITERATIONS):
        add(block=0, kind="fo4", iter=k)
    steps[-1].announce = True

    def dut(s: Step, slew: str, load: str, settle: str) -> Step:
        e = waveform.Edge(s.edge, th, vdd)
        side_v = {p: g(s.state.get(p, 0) * vdd) for p in cell.inputs if p != s.pin}
        values_before = dict(s.state, **{s.pin: 0 if s.edge == "rise" else 1})
        s.held = {o: cellmod.output_level(cell, o, values_before) for o in cell.outputs}
        held_v = {o: g(lvl * vdd) for o, lvl in s.held.items()}
        r = dict(comment=s.where(), pin=s.pin, edge=s.edge, v0=g(e.v0), v1=g(e.v1), frac=g(e.frac),
                 slew=slew, load=load, settle=settle, side_v=side_v, held_v=held_v,
                 loaded={o: (s.block == 1 or o == s.output) for o in cell.outputs},
                 w_a=g(e.window[0]), w_b=g(e.window[1]), id=s.id, block=s.block,
                 line_end=s.line_end, line_first=s.line_first, announce=s.announce,
                 line_loads=[f"{x:.4e}" for x in LINE_LOADS])
        if s.block in (2, 3):
            out_edge = e.output_edge(s.sense)
            oe = waveform.Edge(out_edge, th, vdd)
            r.update(output=s.output, out_edge=out_edge, v_in=g(e.v_threshold_in),
                     v_out=g(oe.v_threshold_out), o_a=g(oe.window[0]), o_b=g(oe.window[1]))
        if shape == "fo4":
            r.update(shape_k=shape_k(s.edge), shape_pts=shape_points(s.edge, vdd))
        s.render = r
        return s

    arcs = cellmod.arcs(cell)
    smallest = f"{th.min_slew:.4e}"
    first = True
    for arc in arcs:
        for st in arc.states:
            for edge in ("rise", "fall"):
                a = add(block=2, kind="line", pin=arc.related_pin, edge=edge, state=dict(st.side),
                        sensitising=True, output=arc.output, sense=arc.timing_sense, j=0)
                dut(a, smallest, f"{LINE_LOADS[0]:.4e}", LINE_STOP)
                b = add(block=2, kind="line", pin=arc.related_pin, edge=edge, state=dict(st.side),
                        sensitising=True, output=arc.output, sense=arc.timing_sense, j=1)
                b.line_end = (a.id, b.id)
                b.line_first = first
                first = False
                dut(b, smallest, f"{LINE_LOADS[1]:.4e}", LINE_STOP)
    if first:
        raise YocinError(f"{cell.name}: no combinational arc, so no C_max line")
    steps[-1].announce = True
    steps[-1].render["announce"] = True

    cap_slews = slew_grid(th.min_slew, max_transition, cap_points)
    for pin in cell.inputs:
        if cell.pin_class[pin] != "switching":
            raise YocinError(f"{cell.name}/{pin}: class {cell.pin_class[pin]} is not built yet")
        outputs = list(cell.outputs)
        for edge in ("rise", "fall"):
            sens = {}
            for o in outputs:
                for st in cellmod.sensitising_states(cell, pin, o):
                    sens.setdefault(tuple(sorted(st.side.items())), (o, st))
            for side in cellmod.side_states(cell, pin):
                key = tuple(sorted(side.items()))
                o = sens[key][0] if key in sens else outputs[0]
                s = add(block=1, kind="nominal", pin=pin, edge=edge, state=dict(side),
                        sensitising=key in sens, output=o)
                dut(s, f"$slew_nom_{edge}", "$load_nom", SETTLE)
            for key, (o, st) in sens.items():
                for i, sl in enumerate(cap_slews):
                    for j in range(cap_points):
                        s = add(block=1, kind="table", pin=pin, edge=edge, state=dict(st.side),
                                sensitising=True, output=o, i=i, j=j)
                        dut(s, f"{sl:.4e}", load_expr(j, cap_points), SETTLE)

    nldm_slews = slew_grid(th.min_slew, max_transition, nldm_points)
    for arc in arcs:
        for st in arc.states:
            for edge in ("rise", "fall"):
                kw = dict(block=3, pin=arc.related_pin, edge=edge, state=dict(st.side), sensitising=True,
                          output=arc.output, sense=arc.timing_sense)
                s = add(kind="nominal", **kw)
                dut(s, f"$slew_nom_{edge}", "$load_nom", SETTLE)
                for i, sl in enumerate(nldm_slews):
                    for j in range(nldm_points):
                        s = add(kind="grid", i=i, j=j, **kw)
                        dut(s, f"{sl:.4e}", load_expr(j, nldm_points), SETTLE)
    return steps


def instance(name: str, ports: list[str], subckt: str, nets: dict[str, str], supplies: dict[str, str]) -> str:
    """One X line in the subcircuit's own port order; supplies by role."""
    rail = {"power": "vpwr", "nwell": "vpwr", "ground": "vgnd", "pwell": "vgnd"}
    out = []
    for p in ports:
        if p in nets:
            out.append(nets[p])
        elif p in supplies:
            out.append(rail[supplies[p]])
        else:
            raise YocinError(f"{subckt}: port {p} has no net in instance {name}")
    return f"{name} {' '.join(out)} {subckt}"


def subckt_ports(netlist: Path, name: str) -> list[str]:
    """Port order of `.subckt name` in a netlist file."""
    if not Path(netlist).is_file():
        raise YocinError(f"netlist {netlist} is missing")
    for line in Path(netlist).read_text().splitlines():
        f = line.split()
        if len(f) >= 2 and f[0].lower() == ".subckt" and f[1] == name:
            return f[2:]
    raise YocinError(f"netlist {netlist} has no .subckt {name}")


def render(cell, corner, steps: list[Step], th, vdd: float, max_transition: float,
           models: Path, netlist_dir: Path, supplies: dict[str, str], reltol: float = REFTOL,
           shape: str | None = None, run_dir: Path | None = None) -> str:
    """The deck text. Netlists are included relative to run_dir, where the deck runs, so the same
    session in a copy of the project renders the same text."""
    inv = "sky130_fd_sc_hd__inv_1"
    inv_nl = Path(netlist_dir) / f"{inv}.spice"
    dut_nl = Path(netlist_dir) / f"{cell.name}.spice"
    def include(p: Path) -> str:
        return os.path.relpath(p.resolve(), Path(run_dir).resolve()) if run_dir else str(p.resolve())

    includes = [include(inv_nl)] + ([include(dut_nl)] if cell.name != inv else [])
    inv_ports = subckt_ports(inv_nl, inv)
    dut_ports = subckt_ports(dut_nl, cell.name)

    def inst(name, which, nets):
        ports, sub = (inv_ports, inv) if which == "inv" else (dut_ports, cell.name)
        return instance(name, ports, sub, nets, supplies)

    sw_map = {p: f"s_{p}" for p in cell.inputs} | {o: f"so_{o}" for o in cell.outputs}
    hold_map = {p: f"h_{p}" for p in cell.inputs} | {o: f"ho_{o}" for o in cell.outputs}
    env = jinja2.Environment(undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
                             loader=jinja2.FileSystemLoader(str(DECK.parent)))
    tpl = env.get_template(DECK.name)
    rise, fall = waveform.Edge("rise", th, vdd), waveform.Edge("fall", th, vdd)
    v = dict(slew_lower_rise=g(rise.v_lower), slew_upper_rise=g(rise.v_upper),
             slew_lower_fall=g(fall.v_lower), slew_upper_fall=g(fall.v_upper),
             swing_rise=f"{rise.frac * vdd:.6g}", swing_fall=f"{fall.frac * vdd:.6g}")
    render_steps = []
    for s in steps:
        if s.block == 0:
            render_steps.append(dict(id=s.id, block=0, iter=s.iter, comment="FO4 inv_1, iteration %d" % s.iter,
                                     fo4_ramp=FO4_SLEW / rise.frac, line_end=None, announce=s.announce))
        else:
            render_steps.append(s.render)
    return tpl.render(cell=cell, corner=corner, models=str(models), includes=includes, reltol=reltol,
                      inst=inst, inv="inv", dut="dut", sw_map=sw_map, hold_map=hold_map, steps=render_steps,
                      t_start=T_START, vdd=vdd, v=v, shape_pcts=SHAPE_PCTS, shape=shape,
                      max_transition=f"{max_transition:.6e}")


RESULT_RE = re.compile(r"^RESULT\s+(.*)$")
# the fields each block prints on its RESULT line (decks/session.sp.j2)
FIELDS = {0: ("cr", "r_lo", "r_hi", "q_r", "f_hi", "f_lo", "q_f"),
          1: ("sl", "ld", "w_a", "w_b", "wh_a", "wh_b", "q_sw", "q_hold"),
          2: ("sl", "ld", "w_a", "w_b", "t_in", "t_out", "o_a", "o_b", "v_end"),
          3: ("sl", "ld", "w_a", "w_b", "t_in", "t_out", "o_a", "o_b", "v_end")}
SHAPE_FIELDS = tuple(f"s{e}{p}" for p in SHAPE_PCTS for e in "rf")


def parse(text: str, steps: list[Step], cell: str) -> tuple[dict[int, dict], dict]:
    """RESULT lines by step id, and the announced nominal figures. Fails on anything amiss."""
    for line in text.splitlines():
        if line.lstrip().startswith("Error") or " failed!" in line:
            raise YocinError(f"{cell}: ngspice: {line.strip()}")
    by_id: dict[int, dict] = {}
    nominal: dict = {}
    ended = False
    for line in text.splitlines():
        m = RESULT_RE.match(line.strip())
        if not m:
            continue
        if m.group(1).split()[0] == "end":
            ended = m.group(1).split()[1:] == [f"steps={len(steps)}"]
            if not ended:
                raise YocinError(f"{cell}: garbled end line: {line.strip()}")
            continue
        fields = {}
        for tok in m.group(1).split():
            if "=" not in tok:
                raise YocinError(f"{cell}: unparsed RESULT field {tok!r} in: {line.strip()}")
            k, val = tok.split("=", 1)
            fields[k] = val
        sid = fields.pop("step", None)
        if sid is None:
            raise YocinError(f"{cell}: RESULT line without step: {line.strip()}")
        block = fields.pop("block", "")
        if block == "2l":
            target = {}
            nominal.setdefault("lines", []).append(target)
        elif block == "nom":
            target = nominal
        else:
            try:
                n = int(sid)
            except ValueError as e:
                raise YocinError(f"{cell}: RESULT step {sid!r} is not a number") from e
            if n in by_id:
                raise YocinError(f"{cell}: step {n} printed twice")
            target = by_id.setdefault(n, {})
        for k, val in fields.items():
            try:
                x = float(val)
            except ValueError:
                where = steps[int(sid)].where() if sid.isdigit() and int(sid) < len(steps) else f"step {sid}"
                raise YocinError(f"{cell}: {where}: {k} = {val!r} is not a number (a failed measure?)") from None
            if not math.isfinite(x):
                raise YocinError(f"{cell}: step {sid}: {k} is {val}")
            target[k] = x
    if not ended:
        raise YocinError(f"{cell}: the session did not reach its end (no 'RESULT end' line)")
    ids = {s.id for s in steps}
    for n in by_id:
        if n not in ids:
            raise YocinError(f"{cell}: RESULT line for step {n}, which the session does not have")
    for s in steps:
        if s.id not in by_id:
            raise YocinError(f"{cell}: {s.where()}: no RESULT line")
        need = FIELDS[s.block] + (SHAPE_FIELDS if s.block == 0 else ())
        lacking = [f for f in need if f not in by_id[s.id]]
        if lacking:
            raise YocinError(f"{cell}: {s.where()}: RESULT line lacks {', '.join(lacking)}")
    for k in ("slew_nom_rise", "slew_nom_fall", "load_nom", "cmax"):
        if k not in nominal:
            raise YocinError(f"{cell}: the session announced no {k}")
    fo4_converged(by_id, nominal, steps, cell)
    return by_id, nominal


def fo4_converged(by_id: dict, nominal: dict, steps: list[Step], cell: str) -> None:
    """Block 0 iterates the receivers' load a fixed number of times; the last iteration must have been
    run with a load within FO4_CONVERGED of the load_nom it found, or slew_nom belongs to another load."""
    last = max(s.id for s in steps if s.block == 0)
    used, found = by_id[last]["cr"], nominal["load_nom"]
    if not found > 0 or abs(used - found) > FO4_CONVERGED * found:
        raise YocinError(f"{cell}: block 0 did not settle in {FO4_ITERATIONS} iterations: receiver load "
                         f"{used:.4e} F gave load_nom {found:.4e} F (more than {FO4_CONVERGED:.0%} apart)")


def ngspice() -> str:
    exe = shutil.which("ngspice")
    if exe is None:
        raise YocinError("ngspice is not on PATH")
    return exe


def run(deck_text: str, run_dir: Path, steps: list[Step], cell: str, progress=None) -> tuple[dict, dict]:
    """Write the deck into run_dir, run ngspice -b on it, and return the parsed results."""
    run_dir.mkdir(parents=True, exist_ok=True)
    deck = run_dir / "session.sp"
    deck.write_text(deck_text)
    log = run_dir / "session.log"
    env = dict(os.environ, OMP_NUM_THREADS="1")
    lines = []
    with open(log, "w") as lf:
        p = subprocess.Popen([ngspice(), "-b", deck.name], cwd=run_dir, stdout=subprocess.PIPE,
                             stderr=subprocess.STDOUT, text=True, env=env)
        assert p.stdout is not None
        for line in p.stdout:
            lf.write(line)
            lines.append(line)
            if progress is not None and line.startswith("RESULT"):
                progress(1)
        rc = p.wait()
    if rc != 0:
        raise YocinError(f"{cell}: ngspice exited {rc}; log {log}")
    return parse("".join(lines), steps, cell)


def fingerprint(*texts: str) -> str:
    """Hash of what a result depends on: deck, netlists, models' identity, ngspice version."""
    h = hashlib.sha256()
    for t in texts:
        h.update(t.encode())
        h.update(b"\0")
    return h.hexdigest()
