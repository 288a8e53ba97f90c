"""Logical effort from the effort sweep."""

from __future__ import annotations

import argparse
import datetime
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from yocin import ROOT, YocinError, git_state, pending_keys
from yocin import folders, nominal as nominalmod, session, timing, waveform

INV = "sky130_fd_sc_hd__inv_1"
MIN_POINTS = 4          # a line through fewer points is no fit
MAX_RESIDUAL = 0.05     # max |residual| / d of a fit
LOAD_MATCH = 1e-4       # a sweep point's load must be h x C_in within this share (the deck prints 6 digits)
SLEW_MATCH = 1e-4       # and its slew the FO-h stage slew of its input edge
FO4_BOUND = 0.15        # second simulation: |tau (4 + p_inv) / FO4 delay - 1| at most this, per edge
FANOUT_BOUND = 0.05     # the FO-h chains' slew at h = 4 against the FO4 chain's own stage edge, per edge
FO4_H = nominalmod.FO4_H
FO4_DECK = ROOT / "benches" / "fo4chain.sp.j2"
FO4_STAGES = 5
FO4_MEASURED = 3        # the middle stage: driven and loaded by chain stages, not by the ramp or the end
FO4_SETTLE = 2e-9       # time between the chain's rising and falling input, and after the fall
EDGES = ("rise", "fall")
SELFLOAD = ("sky130_fd_sc_hd__a221oi_2", "A1")    # the gate whose own effort a second simulation checks
REPORT_DIR = ROOT / "reports"


@dataclass(frozen=True)
class Fit:
    """d(h) = a + b h in seconds; residual = max |d - (a + b h)| / d over its points."""
    a: float
    b: float
    residual: float
    points: int

    def ok(self) -> bool:
        return self.points >= MIN_POINTS and self.residual <= MAX_RESIDUAL

    def why(self) -> str:
        if self.points < MIN_POINTS:
            return f"{self.points} points, fewer than {MIN_POINTS}"
        if self.residual > MAX_RESIDUAL:
            return f"residual {self.residual:.2%} over {MAX_RESIDUAL:.0%}"
        return ""


def fit(hs: list[float], ds: list[float], where: str) -> Fit:
    """Least-squares line through (h, d); a missing, non-finite or non-positive delay fails."""
    if len(hs) != len(ds):
        raise YocinError(f"{where}: {len(hs)} efforts and {len(ds)} delays")
    for h, d in zip(hs, ds):
        if not (math.isfinite(h) and math.isfinite(d)) or not d > 0 or not h > 0:
            raise YocinError(f"{where}: point h={h} d={d} is not a positive finite delay at a positive effort")
    n = len(hs)
    if n < 2 or len(set(hs)) < 2:
        return Fit(math.nan, math.nan, math.inf, n)
    mh, md = sum(hs) / n, sum(ds) / n
    sxx = sum((h - mh) ** 2 for h in hs)
    b = sum((h - mh) * (d - md) for h, d in zip(hs, ds)) / sxx
    a = md - b * mh
    res = max(abs(d - (a + b * h)) / d for h, d in zip(hs, ds))
    return Fit(a, b, res, n)


@dataclass(frozen=True)
class Sweep:
    """One arc's sweep in one side state: delays (s) by output edge at the efforts hs."""
    pin: str
    output: str
    sense: str
    state: dict
    k: int
    hs: tuple
    d: dict                     # output edge -> [delay per h]
    tr: dict                    # output edge -> [output transition per h] (for the report)
    slew: dict                  # output edge -> [the input's slew per h]
    of: int = 0                 # the states a paired sweep's two were picked from (paired); 0: a state's own

    def fits(self, where: str) -> dict[str, Fit]:
        mean = [(r + f) / 2 for r, f in zip(self.d["rise"], self.d["fall"])]
        return {"rise": fit(list(self.hs), self.d["rise"], f"{where} output rise"),
                "fall": fit(list(self.hs), self.d["fall"], f"{where} output fall"),
                "mean": fit(list(self.hs), mean, f"{where} edge mean")}


def c_in(caps: dict, pin: str) -> float:
    """C_in of a pin in farads: Liberty's capacitance, the mean of rise_capacitance and fall_capacitance."""
    return (caps[pin]["rise"]["liberty"]["mean"] + caps[pin]["fall"]["liberty"]["mean"]) / 2


def sweeps(cell, steps, results: dict[int, dict], caps: dict, nominal: dict, vdd: float) -> list[Sweep]:
    """The effort sweeps of one session, one per arc and sensitising state. Each point's load must be
    h x C_in and its slew the FO-h stage slew of its input edge, as the deck was to compute them. A delay runs
    from the input's input threshold to the output's output threshold, keyed by the output edge as Liberty's
    cell_rise and cell_fall are."""
    slews = session.effort_slews(nominal, cell.name)
    pts: dict = {}
    for s in steps:
        if s.kind != "effort":
            continue
        rec = results[s.id]
        out_edge = s.out_edge or waveform.output_edge(s.edge, s.sense)
        h = session.EFFORT_H[s.j]
        where = (f"{cell.name}: {s.pin}->{s.output} input {s.edge} state {s.state} h={h:g} "
                 f"slew {rec['sl']:.4e} load {rec['ld']:.4e}")
        want_ld = h * c_in(caps, s.pin)
        if abs(rec["ld"] - want_ld) > LOAD_MATCH * want_ld:
            raise YocinError(f"{where}: load is not h x C_in = {want_ld:.5e} F")
        want_sl = slews[s.edge][s.j]
        if abs(rec["sl"] - want_sl) > SLEW_MATCH * want_sl:
            raise YocinError(f"{where}: slew is not the FO-{h:g} stage slew of a {s.edge} edge, {want_sl:.5e} s")
        d, tr = timing.measure(rec, out_edge, vdd, where)
        pts.setdefault((s.pin, s.output, s.sense, s.k), (s.state, {}))[1].setdefault(out_edge, {})[s.j] = \
            (d, tr, rec["sl"])
    pts, picked_from = paired(cell, pts)
    out = []
    for (pin, o, sense, k), (state, by_edge) in pts.items():
        where = f"{cell.name}: {pin}->{o} state {state}"
        if set(by_edge) != set(EDGES):
            raise YocinError(f"{where}: effort sweep lacks an output edge ({sorted(by_edge)})")
        js = sorted(by_edge["rise"])
        if sorted(by_edge["fall"]) != js:
            raise YocinError(f"{where}: rise and fall sweeps have different efforts")
        out.append(Sweep(pin, o, sense, state, k, tuple(session.EFFORT_H[j] for j in js),
                         {e: [by_edge[e][j][0] for j in js] for e in EDGES},
                         {e: [by_edge[e][j][1] for j in js] for e in EDGES},
                         {e: [by_edge[e][j][2] for j in js] for e in EDGES}, picked_from.get((pin, o, sense, k), 0)))
    return out


def paired(cell, pts: dict) -> tuple[dict, dict]:
    """A non_unate arc's states each time one output edge (a rising_edge arc's stored level decides it): its one
    sweep takes, for each output edge, the state of the largest slope b of that edge's fit, the slowest; ties keep
    the first in side-state order. Its state names both. Returns the points by sweep, and per paired sweep the
    number of states it was picked from."""
    out, single, picked_from = {}, {}, {}
    for key, (state, by_edge) in pts.items():
        if key[2] == "non_unate" and len(by_edge) == 1:
            single.setdefault(key[:3], []).append((key[3], state, by_edge))
        else:
            out[key] = (state, by_edge)
    for (pin, o, sense), runs in single.items():
        both, names = {}, {}
        for edge in EDGES:
            best = None
            for k, state, by_edge in sorted(runs, key=lambda r: r[0]):
                if edge not in by_edge:
                    continue
                js = sorted(by_edge[edge])
                f = fit([session.EFFORT_H[j] for j in js], [by_edge[edge][j][0] for j in js],
                        f"{cell.name}: {pin}->{o} state {state} output {edge}")
                if best is None or f.b > best[0]:
                    best = (f.b, state, by_edge[edge])
            if best is None:
                raise YocinError(f"{cell.name}: {pin}->{o} {sense}: no state times output {edge}")
            both[edge], names[edge] = best[2], best[1]
        state = {f"{o} {e}": " ".join(f"{q}={v}" for q, v in names[e].items()) for e in EDGES}
        out[(pin, o, sense, -1)] = (state, both)
        picked_from[(pin, o, sense, -1)] = len(runs)
    return out, picked_from


def slowest(cands: list[tuple[Sweep, dict[str, Fit]]], where: str) -> tuple[Sweep, dict[str, Fit]]:
    """The sweep whose edge-mean fit has the largest slope b (the weakest drive per unit of load, the largest
    g); ties keep the first in side-state order."""
    if not cands:
        raise YocinError(f"{where}: no effort sweep")
    cands = sorted(cands, key=lambda c: c[0].k)
    best = cands[0]
    for c in cands[1:]:
        if c[1]["mean"].b > best[1]["mean"].b:
            best = c
    return best


def arcs(cell_name: str, sw: list[Sweep]) -> list[dict]:
    """Per arc (related pin, output, timing_sense): the slowest state's sweep and its three fits."""
    by_arc: dict = {}
    for s in sw:
        where = f"{cell_name}: {s.pin}->{s.output} state {s.state}"
        by_arc.setdefault((s.pin, s.output, s.sense), []).append((s, s.fits(where)))
    out = []
    for (pin, o, sense), cands in by_arc.items():
        s, f = slowest(cands, f"{cell_name}: {pin}->{o} {sense}")
        out.append(dict(cell=cell_name, pin=pin, output=o, sense=sense, state=s.state, sweep=s, fits=f,
                        states=s.of or len(cands)))
    return out


FITS = ("rise", "fall", "mean")


def inv_key() -> str:
    from yocin import cells as cellmod
    return f"brief:R3:{INV}/{cellmod.get_cell(INV).inputs[0]}"


def figures(inv_fits: dict[str, Fit], gate: dict) -> dict:
    """g and p per output edge and on the mean for one arc, each with the same edge's tau from inv_1. A
    figure whose fit missed (the gate's, or inv_1's for its tau) is not written: missing names it, its
    reason, and the pending key of the input whose fit missed."""
    fig: dict = dict(residual=max(gate["fits"][e].residual for e in FITS), missing={})
    for e in FITS:
        sfx = "" if e == "mean" else f"_{e}"
        own, inv = gate["fits"][e], inv_fits[e]
        if not own.ok():
            fig["missing"][e] = (f"{e} fit: {own.why()}", pending_key(gate))
        elif not inv.ok():
            fig["missing"][e] = (f"no tau_{e}: inv_1 {e} fit {inv.why()}", inv_key())
        else:
            if not inv.b > 0:
                raise YocinError(f"inv_1 effort slope {inv.b:.4e} s on the {e} fit is not positive")
            fig[f"g{sfx}"] = own.b / inv.b
            fig[f"p{sfx}"] = own.a / inv.b
    fig["ok"] = not fig["missing"]
    return fig


def taus(inv_fits: dict[str, Fit]) -> dict:
    """tau (s) and p_inv per output edge and on the mean, from inv_1's own fits; None where the fit missed."""
    return {e: dict(tau=inv_fits[e].b, p_inv=inv_fits[e].a / inv_fits[e].b) if inv_fits[e].ok() else None
            for e in FITS}


# --- the stack each input sits in, from the netlist ----------------------------------------------------------

def devices(netlist: Path, cell: str) -> dict[str, set]:
    """The subckt's transistors by type ("n", "p") as (lower, higher channel net, gate net), from its
    transistor lines (X<n> drain gate source bulk model ...). Parallel fingers between the same nets are one."""
    if not Path(netlist).is_file():
        raise YocinError(f"{netlist}: no such netlist")
    devs: dict[str, set] = {"n": set(), "p": set()}
    inside = False
    for line in Path(netlist).read_text().splitlines():
        f = line.split()
        if not f:
            continue
        if f[0].lower() == ".subckt":
            inside = len(f) > 1 and f[1] == cell
            continue
        if f[0].lower() == ".ends":
            inside = False
            continue
        if inside and f[0][0] in "XxMm" and len(f) >= 6:
            model = f[5].lower()
            kind = "n" if "nfet" in model else "p" if "pfet" in model else None
            if kind:
                d, g, s = f[1], f[2], f[3]
                devs[kind].add((min(d, s), max(d, s), g))
    return devs


def stacks(netlist: Path, cell: str, output: str, supplies: dict[str, str],
           devs: dict[str, set] | None = None) -> dict[str, dict[str, set]]:
    """Per gate net and device type ("n", "p"): the (height, position) of every series path from the
    output to its rail (NMOS to ground, PMOS to power) through one of its devices; position 1 is next to
    the output. devs: devices() of the subckt, read here when not given."""
    rail = {"n": next(p for p, r in supplies.items() if r == "ground"),
            "p": next(p for p, r in supplies.items() if r == "power")}
    if devs is None:
        devs = devices(netlist, cell)
    out: dict[str, dict[str, set]] = {}
    for kind, ds in devs.items():
        def walk(node, seen, path):
            if node == rail[kind]:
                for pos, g in enumerate(path, 1):
                    out.setdefault(g, {"n": set(), "p": set()})[kind].add((len(path), pos))
                return
            for a, b, g in ds:
                if node in (a, b):
                    nxt = b if node == a else a
                    if nxt not in seen and nxt != rail["p" if kind == "n" else "n"]:
                        walk(nxt, seen | {nxt}, path + [g])
        walk(output, {output}, [])
    if not out:
        raise YocinError(f"{netlist}: no transistor path from {output} to a rail in .subckt {cell}")
    return out


SENSES = ("positive_unate", "negative_unate")     # by the parity of a path's stage count


def stages(netlist: Path, cell: str, output: str, inputs: list[str],
           supplies: dict[str, str]) -> dict[str, dict[str, tuple]]:
    """Per input and timing_sense: the nets from the input to the output, one a stage, on the fewest stages
    whose count agrees with the sense. A stage is a net's series paths to the rails (stacks()); a gate net on
    them that is neither an input nor a supply is an inner node, the output of a stage of its own.
    Each stage inverts, since a device that its gate turns on pulls its channel toward the rail away from the
    gate's new level. So an odd count is negative_unate, an even one positive_unate, and an input whose own
    devices sit on the output's paths still reaches it positive_unate only through an inner node. A sense
    missing from an input's entry has no such path; an inner node that no path drives fails."""
    devs = devices(netlist, cell)
    gates: dict[str, list[str]] = {}
    out: dict[str, dict[str, tuple]] = {}
    level, seen = [(output,)], {(output, 0)}

    # walk back from the output one stage a level, so the first path found to an input is the shortest
    while level:
        nxt = []
        for chain in level:
            net = chain[0]
            if net not in gates:
                gates[net] = sorted(stacks(netlist, cell, net, supplies, devs))
            for g in gates[net]:
                if g in supplies:
                    continue
                path, n = (g, *chain), len(chain)
                if g in inputs:
                    out.setdefault(g, {}).setdefault(SENSES[n % 2], path)
                elif (g, n % 2) not in seen:
                    seen.add((g, n % 2))
                    nxt.append(path)
        level = nxt
    return out


def stage_words(path: tuple) -> str:
    """'1', or 'multi-stage, 2 via `a_283_205#`': the stage count and the inner nodes of a path from stages()."""
    n = len(path) - 1
    if n < 1:
        raise YocinError(f"stage path {path} has no stage")
    return f"{n}" if n == 1 else f"multi-stage, {n} via " + ", ".join(f"`{x}`" for x in path[1:-1])


def stack_words(st: dict[str, set]) -> str:
    """'NMOS 2-high at 1, PMOS 3-high at 3': height and position (1 = next to the output) per type."""
    parts = []
    for kind, name in (("n", "NMOS"), ("p", "PMOS")):
        hp = sorted(st.get(kind, ()))
        parts.append(f"{name} " + (" or ".join(f"{h}-high at {p}" for h, p in hp) if hp else "none"))
    return ", ".join(parts)


# --- second simulation: FO4 inv_1 chain -----------------------------------------------------------------

def fo4_render(corner, th, nominal: dict, models: Path, netlist: Path, supplies: dict[str, str],
               run_dir: Path | None = None, reltol: float = session.REFTOL) -> str:
    ports = session.subckt_ports(netlist, INV)
    vdd = corner.vdd
    io = session.rise_then_fall(th, vdd, session.slew_nom(nominal), FO4_SETTLE)
    rise, fall = io["rise"], io["fall"]
    g, e = session.g, (lambda x: f"{x:.4e}")
    return session.template(FO4_DECK).render(
        corner=corner, models=str(models), include=session.include_path(netlist, run_dir), reltol=reltol,
        inst=lambda name, nets: session.instance(name, ports, INV, nets, supplies),
        stages=FO4_STAGES, measured=FO4_MEASURED, side_copies=lambda k: 3 if k < FO4_STAGES else 4,
        load_nom=e(float(nominal["load_nom"])), vdd=g(vdd), t_start=e(session.T_START), ramp_rise=e(io["ramp_rise"]),
        ramp_fall=e(io["ramp_fall"]), t_fall=e(io["t_fall"]), t_stop=e(io["t_stop"]),
        step_per_ramp=session.STEP_PER_RAMP, step_per_stop=session.STEP_PER_STOP,
        vin_rise=g(rise.v_threshold_in), vin_fall=g(fall.v_threshold_in),
        vout_rise=g(rise.v_threshold_out), vout_fall=g(fall.v_threshold_out), **session.slew_levels(rise, fall))


FO4_FIELDS = ("d_rise", "d_fall", "s_in_rise", "s_in_fall")


def fo4_parse(text: str, where: str) -> dict:
    """The FO4 stage's delays (s) by output edge and its input's slews, from the deck's RESULT lines."""
    out = session.one_record(text, where, "FO4 chain", "fo4", FO4_FIELDS)
    return {"rise": out["d_rise"], "fall": out["d_fall"],
            "slew_in": {"rise": out["s_in_rise"], "fall": out["s_in_fall"]}}


def fanout_check(fo4: dict, slews: dict[str, list[float]]) -> dict:
    """Per input edge: the FO-h chains' stage slew at FO4_H, linear in h between the chains on either side,
    against the FO4 chain's own stage input slew, their ratio and whether it lies within FANOUT_BOUND. slews:
    session.effort_slews(); fo4: fo4_parse()."""
    hs = list(session.EFFORT_H)
    lo = max(h for h in nominalmod.FANOUT_H if h < FO4_H)
    hi = min(h for h in nominalmod.FANOUT_H if h > FO4_H)
    out = {}
    for e in EDGES:
        s_lo, s_hi, meas = slews[e][hs.index(lo)], slews[e][hs.index(hi)], fo4["slew_in"][e]
        if not (s_lo > 0 and s_hi > 0 and meas > 0):
            raise YocinError(f"FO-h chains {e}: slews {s_lo:.4e}, {s_hi:.4e} s and the FO4 chain's {meas:.4e} s "
                             f"must be positive")
        chains = s_lo + (s_hi - s_lo) * (FO4_H - lo) / (hi - lo)
        err = chains / meas - 1
        out[e] = dict(low=lo, high=hi, chains=chains, measured=meas, error=err, ok=abs(err) <= FANOUT_BOUND)
    return out


def fo4_check(fo4: dict, tp: dict) -> dict:
    """Per output edge: predicted tau (FO4_H + p_inv), the FO4 chain's delay, their ratio and whether it
    lies within FO4_BOUND. tp: taus() of inv_1 (None for an edge whose fit missed: that edge is not
    compared, ok None); fo4: fo4_parse()."""
    out = {}
    for e in EDGES:
        meas = fo4[e]
        if tp[e] is None:
            out[e] = dict(predicted=None, measured=meas, error=None, ok=None)
            continue
        pred = tp[e]["tau"] * (FO4_H + tp[e]["p_inv"])
        if not (pred > 0 and meas > 0):
            raise YocinError(f"FO4 {e}: predicted {pred:.4e} s and measured {meas:.4e} s must be positive")
        err = pred / meas - 1
        out[e] = dict(predicted=pred, measured=meas, error=err, ok=abs(err) <= FO4_BOUND)
    return out


def run_fo4(corner_name: str, nominal: dict) -> dict:
    from yocin import kit as kitmod
    kit = kitmod.load_kit()
    corner = kitmod.corner(corner_name)
    th = waveform.Thresholds.from_header(kit.header())
    rd = folders.fo4_run_dir(corner_name)
    deck = fo4_render(corner, th, nominal, kit.models, ROOT / "netlists" / f"{INV}.spice", kit.supplies,
                      run_dir=rd)
    where = f"FO4 chain at {corner_name}"
    return fo4_parse(session.run_ngspice(deck, rd, "fo4chain", where), where)


# --- the command -----------------------------------------------------------------------------------------

def cell_arcs(cell_name: str, corner: str) -> list[dict]:
    """The slowest-state arcs of one cell from its stored session result (fingerprint checked)."""
    from yocin import jobs, pincap
    su, res = jobs.stored_cell(cell_name, corner)
    results = {int(k): v for k, v in res["steps"].items()}
    vdd = su.corner.vdd
    frac = {e: waveform.Edge(e, su.th, vdd).frac for e in EDGES}
    caps = pincap.build(su.cell, su.steps, results, frac, vdd)
    out = arcs(cell_name, sweeps(su.cell, su.steps, results, caps, su.nominal, vdd))
    netlist = ROOT / "netlists" / f"{cell_name}.spice"
    for a in out:
        a["c_in"] = c_in(caps, a["pin"])
        st = stacks(netlist, cell_name, a["output"], su.kit.supplies)
        a["stack"] = st.get(a["pin"], {})
        a["stages"] = arc_stages(netlist, cell_name, a, su.cell.inputs, su.kit.supplies)
    return out


def arc_stages(netlist: Path, cell_name: str, a: dict, inputs: list[str], supplies: dict[str, str]) -> tuple:
    """The path of stages() for one arc's input, output and timing_sense; a sense the netlist can't give fails."""
    found = stages(netlist, cell_name, a["output"], inputs, supplies).get(a["pin"], {})
    if a["sense"] == "non_unate":
        # a non_unate arc (a clock to a stored output) takes the shorter of its senses' paths
        paths = [p for p in (found.get("negative_unate"), found.get("positive_unate")) if p]
        path = min(paths, key=len) if paths else None
    else:
        path = found.get(a["sense"])
    if path is None:
        raise YocinError(f"{cell_name}: the netlist has no {a['sense']} path of stages from {a['pin']} to "
                         f"{a['output']}")
    return path


def pending_key(a: dict) -> str:
    return f"brief:R3:{a['cell']}/{a['pin']}"


def evaluate(arcs_by_cell: dict[str, list[dict]]) -> tuple[dict, dict, list[dict]]:
    """inv_1's fits, tau and p_inv per edge, and each arc with its figures (or why not)."""
    if INV not in arcs_by_cell:
        raise YocinError(f"effort needs {INV} at the same corner for tau")
    (inv,) = arcs_by_cell[INV]
    rows = [dict(a, **figures(inv["fits"], a)) for arcs_ in arcs_by_cell.values() for a in arcs_]
    return inv["fits"], taus(inv["fits"]), rows


def causes(rows: list[dict], chk: dict, inv_fits: dict[str, Fit], self_chk: dict | None = None) -> dict[str, list[str]]:
    """Pending key -> what it holds back: every figure not written, and each edge of a second simulation not
    compared."""
    out: dict[str, list[str]] = {}
    for r in rows:
        for e, (why, key) in r["missing"].items():
            out.setdefault(key, []).append(f"{_short(r['cell'])}/{r['pin']} -> {r['output']} {r['sense']} "
                                           f"{'g, p' if e == 'mean' else f'g_{e}, p_{e}'} ({why})")
    for e in EDGES:
        if chk[e]["ok"] is None:
            out.setdefault(inv_key(), []).append(f"FO4 second simulation, output {e} (no tau_{e}: "
                                                 f"inv_1 {e} fit {inv_fits[e].why()})")
    for e, c in (self_chk or {}).items():
        if c["g_ok"] is None:
            key = inv_key() if c["tau"] is None else f"brief:R3:{SELFLOAD[0]}/{SELFLOAD[1]}"
            out.setdefault(key, []).append(f"{_short(SELFLOAD[0])}/{SELFLOAD[1]} self-load second simulation, "
                                           f"{'edge mean' if e == 'mean' else f'output {e}'} ({c['why']})")
    return out


def _short(cell: str) -> str:
    return cell.removeprefix("sky130_fd_sc_hd__")


def report(corner: str, inv_fits: dict[str, Fit], tp: dict, rows: list[dict], fo4: dict, chk: dict,
           pend: dict[str, list[str]], run: str, self_lines: list[str] = (), nominal: dict | None = None,
           fan: dict | None = None) -> str:
    ps = 1e12
    hs = ", ".join(f"{h:g}" for h in session.EFFORT_H)

    def num(r, k):
        return f"{r[k]:.3f}" if k in r else "not written"
    L = [f"# Logical effort at {corner}", "",
         f"Run: {run}. Generated by `yocin effort --corner {corner} --report`; do not edit.", "",
         "Definitions (architecture 5.8): block 2 of each cell's session sweeps loads h x C_in, "
         f"h in {{{hs}}}, C_in = the pin's capacitance (Liberty's `capacitance`, from block 1), the input the "
         "library's ramp at the FO-h stage slew of its edge (the table below), in every sensitising side state; "
         "delay from the input's to the output's "
         "crossing of the header's thresholds, named by the output edge (as cell_rise / cell_fall). "
         "Least-squares d(h) = a + b h per output edge and on the edge mean. A row is an arc, its input, output "
         "and timing_sense, so a non-unate input has a row per sense, and its slowest state is the one of the "
         "row's own sense whose edge-mean slope b is largest. "
         "tau = b(inv_1), g = b/tau, p = a/tau, p_inv = a(inv_1)/tau, "
         "each with the same edge's tau; residual = max |d - (a + b h)| / d over the sweep, the worst of "
         f"the three fits in the table. A fit over {MAX_RESIDUAL:.0%} or of fewer than {MIN_POINTS} points "
         "writes no figure, nor any figure that needs its tau; each such input stands on signoff/pending.", ""]
    if nominal is not None:
        L += slew_lines(nominal)
    L += ["| inv_1 fit | tau (ps) | p_inv | residual |", "|---|---|---|---|"]
    for e, name in (("rise", "output rise"), ("fall", "output fall"), ("mean", "edge mean")):
        f = inv_fits[e]
        if tp[e] is None:
            L.append(f"| {name} | not written | not written | {f.residual:.2%} ({f.why()}) |")
        else:
            L.append(f"| {name} | {tp[e]['tau'] * ps:.2f} | {tp[e]['p_inv']:.3f} | {f.residual:.2%} |")
    L += ["", "| cell | input -> output | timing_sense | stages | slowest sensitising state | C_in (fF) | g_rise "
          "| g_fall | g | p_rise | p_fall | p | residual |", "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        st = ", ".join(f"{k}={v}" for k, v in r["state"].items()) or "none"
        L.append(f"| {_short(r['cell'])} | {r['pin']} -> {r['output']} | {r['sense']} | {stage_words(r['stages'])} | "
                 f"{st} (of {r['states']}) | "
                 f"{r['c_in'] * 1e15:.3f} | {num(r, 'g_rise')} | {num(r, 'g_fall')} | {num(r, 'g')} | "
                 f"{num(r, 'p_rise')} | {num(r, 'p_fall')} | {num(r, 'p')} | {r['residual']:.2%} |")
    L += ["", "stages counts the cell's inverting stages from the input to the output on the netlist's shortest path "
          "of the row's timing_sense and names the inner nodes of a multi-stage row, whose g and p fit the same line "
          "d(h) = a + b h but are the whole path's, not a single gate's."]
    L += ["", f"Fits of the slowest state (a, b of d(h) = a + b h; delays at h = {hs}):", "",
          "| cell | input -> output | timing_sense | fit | a (ps) | b (ps) | residual | delays (ps) "
          "| d - (a + b h) (ps) |", "|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        sw = r["sweep"]
        for e in FITS:
            f = r["fits"][e]
            ds = sw.d[e] if e != "mean" else [(x + y) / 2 for x, y in zip(sw.d["rise"], sw.d["fall"])]
            L.append(f"| {_short(r['cell'])} | {r['pin']} -> {r['output']} | {r['sense']} | {e} | {f.a * ps:.2f} | "
                     f"{f.b * ps:.3f} | {f.residual:.2%} | {', '.join(f'{x * ps:.2f}' for x in ds)} | "
                     f"{', '.join(f'{(d - f.a - f.b * h) * ps:+.2f}' for h, d in zip(sw.hs, ds))} |")
    for short, n in (("nand2_1", 2), ("nand4_1", 4)):
        nand = [r for r in rows if _short(r["cell"]) == short]
        if nand:
            # the lecture's n-input NAND: g = (n + 2) / 3, p = n (in units of p_inv)
            gb = f"{(n + 2) / 3:.3f}"
            L += ["", f"{short} beside the lecture's {n}-input NAND (g = (n + 2)/3 = {gb}, p = n = {n}), per output "
                  "edge and on the edge mean, compared only, not a pass mark; the stack each input sits in (1 = next "
                  "to the output):", "",
                  "| input | g_rise | g_fall | g | (n + 2)/3 | p_rise | p_fall | p | n | stack |",
                  "|---|---|---|---|---|---|---|---|---|---|"]
            L += [f"| {r['pin']} | {num(r, 'g_rise')} | {num(r, 'g_fall')} | {num(r, 'g')} | {gb} | "
                  f"{num(r, 'p_rise')} | {num(r, 'p_fall')} | {num(r, 'p')} | {n} | {stack_words(r['stack'])} |"
                  for r in nand]
    aoi = [r for r in rows if _short(r["cell"]) == "a221oi_2"]
    if aoi:
        ranked = sorted(aoi, key=lambda r: (-r["g"] if "g" in r else math.inf, r["pin"]))
        L += ["", "a221oi_2's inputs ranked by g (edge mean; largest first), with the stack each sits in "
              "(1 = next to the output):", "", "| rank | input | g | p | stack |", "|---|---|---|---|---|"]
        L += [f"| {n} | {r['pin']} | {num(r, 'g')} | {num(r, 'p')} | {stack_words(r['stack'])} |"
              for n, r in enumerate(ranked, 1)]
    L += ["", f"## Second simulation: FO4 inv_1 (bound {FO4_BOUND:.0%})", "",
          f"The middle stage (X{FO4_MEASURED}) of a {FO4_STAGES}-stage inv_1 chain (benches/fo4chain.sp.j2), each "
          "stage loaded by four inv_1 inputs (the side copies' outputs carry load_nom), the chain's input the "
          "library's ramp at slew_nom; its delay per output edge against tau (4 + p_inv) of the same edge.", "",
          "| output edge | tau (4 + p_inv) (ps) | FO4 chain (ps) | error | stage input slew (ps) | verdict |",
          "|---|---|---|---|---|---|"]
    for e in EDGES:
        c = chk[e]
        # an inverter's output rises on a falling input
        ein = "fall" if e == "rise" else "rise"
        sl = f"{fo4['slew_in'][ein] * ps:.2f} ({ein})"
        if c["ok"] is None:
            f = inv_fits[e]
            L.append(f"| {e} | not written | {c['measured'] * ps:.2f} | not compared | {sl} | not compared: no "
                     f"tau_{e} (inv_1 {e} fit {f.why()}); the unwritten fit's a + 4b = {(f.a + FO4_H * f.b) * ps:.2f} "
                     f"ps, shown for the study of its cause only |")
        else:
            L.append(f"| {e} | {c['predicted'] * ps:.2f} | {c['measured'] * ps:.2f} | {c['error']:+.2%} | {sl} | "
                     f"{'within bound' if c['ok'] else 'OUTSIDE bound'} |")
    if fan is not None:
        lo, hi = fan["rise"]["low"], fan["rise"]["high"]
        L += ["", f"The same chain's stage input slew against the nominal job's FO-h chains at h = {FO4_H}, linear "
              f"in h between h = {lo} and h = {hi} (bound {FANOUT_BOUND:.0%}), a second simulation of "
              "the chains' input edges from a deck of its own.", "",
              f"| input edge | FO-h chains at h = {FO4_H} (ps) | FO4 chain (ps) | error | verdict |",
              "|---|---|---|---|---|"]
        L += [f"| {e} | {fan[e]['chains'] * ps:.2f} | {fan[e]['measured'] * ps:.2f} | {fan[e]['error']:+.2%} | "
              f"{'within bound' if fan[e]['ok'] else 'OUTSIDE bound'} |" for e in EDGES]
    if nominal is not None:
        # the sweep's h = 4 input against the FO4 chain's own stage edge
        nom = session.slew_nom(nominal)
        diff = ", ".join(f"{e} {fo4['slew_in'][e] * ps:.2f} ps against {nom[e] * ps:.2f} ps "
                         f"({fo4['slew_in'][e] / nom[e] - 1:+.2%})" for e in EDGES)
        L += ["", f"The chain's own stage input slews against slew_nom, the sweep's input at h = {FO4_H}: {diff}. "
              "slew_nom is the output edge of the nominal job's FO4 stage, two stages from a ramp with the first "
              "stage's side copies unloaded. Where the two differ, the sweep's h = 4 input is off the FO-h "
              "family's edges, and the fits of the output edge it drives show their largest residual there."]
    if self_lines:
        L += ["", *self_lines]
    L += ["", "## Not written (each on signoff/pending under its key)", ""]
    L += [f"- `{k}`: {'; '.join(v)}" for k, v in sorted(pend.items())] or ["- none"]
    missed = [(r, e) for r in rows for e in EDGES if not r["fits"][e].ok()]
    if missed:
        L += ["", "Each missed fit's sweep: the input's slew against the output's own transition (between the "
              "slew thresholds) over the sweep, and the delay's increments per unit of h:", ""]
    for r, e in missed:
        sw = r["sweep"]
        inc = [(d1 - d0) / (h1 - h0) for (h0, d0), (h1, d1) in zip(zip(sw.hs, sw.d[e]), list(zip(sw.hs, sw.d[e]))[1:])]
        L.append(f"- {_short(r['cell'])}/{r['pin']} -> {r['output']} {r['sense']}, output {e}: input slew "
                 f"{sw.slew[e][0] * ps:.2f} ps at "
                 f"h = {sw.hs[0]:g} to {sw.slew[e][-1] * ps:.2f} ps at h = {sw.hs[-1]:g}; output "
                 f"transition {sw.tr[e][0] * ps:.2f} ps at h = {sw.hs[0]:g} to {sw.tr[e][-1] * ps:.2f} ps at "
                 f"h = {sw.hs[-1]:g}; increments {', '.join(f'{x * ps:.2f}' for x in inc)} ps per unit h")
    return "\n".join(L) + "\n"


def slew_lines(nominal: dict) -> list[str]:
    """The report's table of the effort sweep's input slew at each h, with the nominal run that made it."""
    ps = 1e12
    slews = session.effort_slews(nominal, f"nominal job {nominal.get('corner')}")
    fanout = nominal.get("fanout", {})
    L = [f"Input slew at each h (ps), between the slew thresholds: the nominal job's inv_1 chains whose stages "
         f"each drive h inv_1 inputs, the middle stage's input (the chains deck {fanout.get('deck', 'unknown')}, "
         f"fingerprint {str(fanout.get('fingerprint', 'unknown'))[:12]}); at h = {FO4_H} the FO4 stage's "
         f"slew_nom (nominal job fingerprint {str(nominal.get('fingerprint', 'unknown'))[:12]}). The input "
         "edge is named by the input, so an inverter's output fall follows the rising input's slew.", "",
         "| input edge | " + " | ".join(f"h = {h:g}" for h in session.EFFORT_H) + " |",
         "|---|" + "---|" * len(session.EFFORT_H)]
    for e in EDGES:
        L.append(f"| {e} | " + " | ".join(f"{x * ps:.2f}" for x in slews[e]) + " |")
    return L + [""]


def git_head() -> str:
    s = git_state()
    if s["commit"] is None:
        return "no git"
    return s["commit"] + (" with uncommitted changes" if s["dirty"] else "")


def run(args) -> int:
    cells = args.cells or [INV, "sky130_fd_sc_hd__nand2_1"]
    if INV not in cells:
        cells = [INV, *cells]
    inv_fits, tp, rows = evaluate({c: cell_arcs(c, args.corner) for c in cells})
    nominal = nominalmod.obtain(args.corner, run_if_needed=False)
    fo4 = run_fo4(args.corner, nominal)
    chk = fo4_check(fo4, tp)
    fan = fanout_check(fo4, session.effort_slews(nominal, f"nominal job {args.corner}"))
    self_chk, self_lines = selfload_check(args.corner, rows, tp, nominal)
    pend = causes(rows, chk, inv_fits, self_chk)
    run_name = (f"`yocin effort --corner {args.corner}` at {git_head()}, {datetime.date.today().isoformat()}, "
                f"on the stored sessions of {', '.join(_short(c) for c in cells)}")
    text = report(args.corner, inv_fits, tp, rows, fo4, chk, pend, run_name, self_lines, nominal, fan)
    print(text)
    if args.report:
        out = Path(args.report) if args.report != "-" else REPORT_DIR / f"effort-{args.corner}.md"
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
        print(f"wrote {out}")
    status = 0
    for e in EDGES:
        c = chk[e]
        if c["ok"] is False:
            print(f"yocin effort: FO4 output {e}: tau (4 + p_inv) {c['predicted'] * 1e12:.2f} ps against the "
                  f"chain's {c['measured'] * 1e12:.2f} ps ({c['error']:+.2%}), outside {FO4_BOUND:.0%}",
                  file=sys.stderr)
            status = 1
    for e, c in fan.items():
        if not c["ok"]:
            print(f"yocin effort: FO-h chains, {e} edge: {c['chains'] * 1e12:.2f} ps at h = {FO4_H} against the FO4 "
                  f"chain's stage input slew {c['measured'] * 1e12:.2f} ps ({c['error']:+.2%}), outside "
                  f"{FANOUT_BOUND:.0%}", file=sys.stderr)
            status = 1
    for e, c in self_chk.items():
        for k in ("g", "p"):
            if c[f"{k}_ok"] is False:
                print(f"yocin effort: self-load {_short(SELFLOAD[0])}/{SELFLOAD[1]} "
                      f"{'edge mean' if e == 'mean' else f'output {e}'}: {k}2 {c[f'{k}2']:.3f} against {k} "
                      f"{c[k]:.3f} ({c[f'{k}_err']:+.2%}), outside its bound", file=sys.stderr)
                status = 1
    for msg in pending_problems(pend, pending_keys()):
        print(f"yocin effort: {msg}", file=sys.stderr)
        status = 1
    return status


def selfload_check(corner: str, rows: list[dict], tp: dict, nominal: dict) -> tuple[dict, list[str]]:
    """SELFLOAD's input driving copies of its own pin (yocin.selfload): its check and report lines. The
    cell's effort row must be among the rows: without it the check can't run, and fails."""
    from yocin import selfload
    cell, pin = SELFLOAD
    found = [r for r in rows if r["cell"] == cell and r["pin"] == pin]
    if len(found) != 1:
        raise YocinError(f"the self-load second simulation needs the effort row of {cell} {pin}: "
                         f"add {cell} to --cells (its stored session)")
    row = found[0]
    chk = selfload.check(selfload.run(corner, cell, row, nominal), row, tp)
    return chk, selfload.report_lines(chk, row)


def pending_problems(pend: dict[str, list[str]], keys: set[str]) -> list[str]:
    """A missed fit stands on signoff/pending by name with what it holds back; a listed input whose
    figures are all written must leave it."""
    listed = {k for k in keys if k.startswith("brief:R3:") and "/" in k}
    out = [f"not written: {'; '.join(what)}; signoff/pending needs the row {key}"
           for key, what in sorted(pend.items()) if key not in listed]
    out += [f"{key} stands on signoff/pending but nothing is held back under it: drop the row"
            for key in sorted(listed - set(pend))]
    return out


def add_parser(subparsers) -> argparse.ArgumentParser:
    p = subparsers.add_parser("effort", help="R3: g, p, tau from the stored sessions, and the FO4 second simulation",
                              description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    p.add_argument("--corner", default="tt_025C_1v80")
    p.add_argument("--cells", nargs="*", help="cells whose stored sessions are read (inv_1 always, for tau)")
    p.add_argument("--report", nargs="?", const="-", default=None,
                   help="write the report (default path reports/effort-<corner>.md)")
    p.set_defaults(func=run)
    return p
