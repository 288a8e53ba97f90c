"""A corner's nominal job."""

from __future__ import annotations

import json
import re
from dataclasses import dataclass
from pathlib import Path

from yocin import ROOT, YocinError
from yocin import folders, session, waveform

DECK = ROOT / "decks" / "nominal.sp.j2"
FANOUT_DECK = ROOT / "decks" / "fanout.sp.j2"
INV = "sky130_fd_sc_hd__inv_1"
FO4_SLEW = 100e-12          # slew of the ramp into the FO4 shaping stage; the measured stage sees XF1's edge
FO4_ITERATIONS = 3          # receiver load iterations (a limit by count)
FO4_CONVERGED = 0.02        # the last iteration's load within 2 % of the load_nom it gives
FO4_H = 4

# FO-h chains: the effort sweep's input edge at each h other than FO4's
FANOUT_H = tuple(h for h in session.EFFORT_H if h != FO4_H)
FANOUT_STAGES = 5
FANOUT_MIDDLE = 3
FANOUT_SETTLED = 0.01       # stage slews of the middle stage's input and output agree this closely
FANOUT_SETTLE_SLEWS = 16    # time after each input edge, in FO4 stage slews
FANOUT_STEP_SHARE = 3       # an FO-1 stage's fastest edge against the FO4 stage's
FANOUT_FIELDS = ("h", "rise_in", "fall_in", "rise_out", "fall_out")
FANOUT_MEASURE = re.compile(r"measure\s+(rise|fall)_(lower|upper)_(\d+)_(\d+)\b")
ITER_FIELDS = ("cr", "r_lo", "r_hi", "q_r", "f_hi", "f_lo", "q_f") + tuple(
    f"s{e}{p}" for p in waveform.SHAPE_PCTS for e in "rf")
# slew_nom: the FO4 inv_1 stage's output transitions between the slew thresholds; load_nom: 4 x C(inv_1 A),
# the four receivers' charge over the swing, mean of both edges
NOM_FIELDS = ("slew_nom_rise", "slew_nom_fall", "load_nom")


@dataclass
class Setup:
    corner: object
    deck: str
    fingerprint: str
    th: object = None
    models: Path | None = None
    netlist: Path | None = None
    supplies: dict | None = None


def render(corner, th, models: Path, netlist: Path, supplies: dict[str, str], run_dir: Path | None = None,
           reltol: float = session.REFTOL) -> str:
    ports = session.subckt_ports(netlist, INV)

    def inst(name, nets):
        return session.instance(name, ports, INV, nets, supplies)

    vdd = corner.vdd
    rise, fall = waveform.Edge("rise", th, vdd), waveform.Edge("fall", th, vdd)
    g = session.g
    v = dict(session.slew_levels(rise, fall), swing_rise=g(rise.frac * vdd), swing_fall=g(fall.frac * vdd))
    return session.template(DECK).render(
        corner=corner, models=str(models), include=session.include_path(netlist, run_dir), reltol=reltol,
        inst=inst, vdd=g(vdd), v=v, t_start=session.T_START, fo4_ramp=FO4_SLEW / rise.frac,
        iterations=FO4_ITERATIONS, shape_pcts=waveform.SHAPE_PCTS,
        level={p: g(vdd * p / 100) for p in waveform.SHAPE_PCTS})


def render_fanout(corner, th, nom: dict, models: Path, netlist: Path, supplies: dict[str, str],
                  run_dir: Path | None = None, reltol: float = session.REFTOL) -> str:
    """The FO-h chains deck, at the FO4 deck's slew_nom and load_nom."""
    ports = session.subckt_ports(netlist, INV)
    vdd = corner.vdd
    slew = max(float(nom["slew_nom_rise"]), float(nom["slew_nom_fall"]))
    io = session.rise_then_fall(th, vdd, session.slew_nom(nom), FANOUT_SETTLE_SLEWS * slew)
    step = min(io["ramp_rise"], io["ramp_fall"]) / (FANOUT_STEP_SHARE * session.STEP_PER_RAMP)
    g, e = session.g, (lambda x: f"{x:.4e}")
    return session.template(FANOUT_DECK).render(
        corner=corner, models=str(models), include=session.include_path(netlist, run_dir), reltol=reltol,
        inst=lambda name, nets: session.instance(name, ports, INV, nets, supplies),
        fanouts=FANOUT_H, stages=FANOUT_STAGES, middle=FANOUT_MIDDLE,
        side_load={h: e(h * float(nom["load_nom"]) / FO4_H) for h in FANOUT_H}, vdd=g(vdd),
        t_start=e(session.T_START), ramp_rise=e(io["ramp_rise"]), ramp_fall=e(io["ramp_fall"]),
        t_fall=e(io["t_fall"]), t_stop=e(io["t_stop"]), t_max=e(step), **session.slew_levels(io["rise"], io["fall"]))


def setup(corner_name: str) -> Setup:
    from yocin import kit as kitmod
    kit = kitmod.load_kit()
    corner = kitmod.corner(corner_name)
    th = waveform.Thresholds.from_header(kit.header())
    netlist = ROOT / "netlists" / f"{INV}.spice"
    deck = render(corner, th, kit.models, netlist, kit.supplies, run_dir=folders.nominal_run_dir(corner_name))

    # the chains deck follows from the FO4 deck's figures, its template and its constants
    chains = f"{FANOUT_DECK.read_text()} {FANOUT_H} {FANOUT_STAGES} {FANOUT_MIDDLE} {FANOUT_SETTLED} " \
             f"{FANOUT_SETTLE_SLEWS} {FANOUT_STEP_SHARE}"
    fp = session.fingerprint(deck, chains, netlist.read_text(), session.tree_hash(kit.models.parent),
                             session.ngspice_version())
    return Setup(corner, deck, fp, th, kit.models, netlist, dict(kit.supplies))


def parse(text: str, where: str) -> dict:
    """The iterations and the nominal figures of a nominal job's output; fails on anything amiss."""
    iters: dict[int, dict] = {}
    nom: dict = {}
    for line, block, fields in session.result_records(text, where, "nominal job"):
        if block == "0":
            session.check_keys(fields, ("iter",) + ITER_FIELDS, where, line)
            n = fields.pop("iter")
            if not n.isdigit() or int(n) >= FO4_ITERATIONS:
                raise YocinError(f"{where}: RESULT line of an iteration {n!r} the job does not have: {line}")
            if int(n) in iters:
                raise YocinError(f"{where}: iteration {n} printed twice")
            iters[int(n)] = session.numbers(fields, ITER_FIELDS, f"{where}: iteration {n}")
        elif block == "nom":
            session.check_keys(fields, NOM_FIELDS, where, line)
            if nom:
                raise YocinError(f"{where}: nominal figures printed twice")
            nom = session.numbers(fields, NOM_FIELDS, f"{where}: nominal figures")
        else:
            raise YocinError(f"{where}: RESULT line with unknown or missing block {block!r}: {line}")
    if missing := [n for n in range(FO4_ITERATIONS) if n not in iters]:
        raise YocinError(f"{where}: iteration {missing[0]}: no RESULT line")
    if not nom:
        raise YocinError(f"{where}: no nominal figures (block=nom)")
    for k in NOM_FIELDS:
        if not nom[k] > 0:
            raise YocinError(f"{where}: {k} = {nom[k]:.4e} is not positive")
    last = iters[FO4_ITERATIONS - 1]
    used, found = last["cr"], nom["load_nom"]
    if abs(used - found) > FO4_CONVERGED * found:
        raise YocinError(f"{where}: block 0 did not settle in {FO4_ITERATIONS} iterations: receiver load "
                         f"{used:.4e} F gave load_nom {found:.4e} F (more than {FO4_CONVERGED:.0%} apart)")
    shape = {k: last[k] for k in ITER_FIELDS if k[0] == "s"}
    return dict(nom, **shape, iterations=[iters[n] for n in range(FO4_ITERATIONS)])


def parse_fanout(text: str, where: str) -> dict[int, dict]:
    """Each FO-h chain's stage slews (s) by fanout: the middle stage's input and output, per edge."""

    # name the chain and edge of a failed measure
    for line in text.splitlines():
        found = FANOUT_MEASURE.search(line)
        if found and line.lstrip().startswith("Error"):
            edge, _, stage, h = found.groups()
            raise YocinError(f"{where}: FO-{h} chain, {edge} edge: stage {stage} did not switch "
                             f"(ngspice: {line.strip()})")

    # read one line a chain
    chains: dict[int, dict] = {}
    for line, block, fields in session.result_records(text, where, "FO-h chains"):
        if block != "fanout":
            raise YocinError(f"{where}: RESULT line with unknown or missing block {block!r}: {line}")
        session.check_keys(fields, FANOUT_FIELDS, where, line)
        h = fields.pop("h")
        if not h.isdigit() or int(h) not in FANOUT_H:
            raise YocinError(f"{where}: RESULT line of a chain {h!r} the deck does not have: {line}")
        if int(h) in chains:
            raise YocinError(f"{where}: FO-{h} chain printed twice")
        figures = session.numbers(fields, FANOUT_FIELDS[1:], f"{where}: FO-{h} chain")
        for k, v in figures.items():
            if not v > 0:
                raise YocinError(f"{where}: FO-{h} chain: {k} = {v:.4e} is not positive")
        chains[int(h)] = figures
    if missing := [h for h in FANOUT_H if h not in chains]:
        raise YocinError(f"{where}: FO-{missing[0]} chain: no RESULT line")

    # check the edge has settled to the chain's own shape
    for h in FANOUT_H:
        for edge in session.EDGES:
            a, b = chains[h][f"{edge}_in"], chains[h][f"{edge}_out"]
            if abs(b - a) > FANOUT_SETTLED * a:
                raise YocinError(
                    f"{where}: FO-{h} chain, {edge} edge: stage {FANOUT_MIDDLE - 1} slew {a * 1e12:.3f} ps and "
                    f"stage {FANOUT_MIDDLE} slew {b * 1e12:.3f} ps differ by {(b - a) / a:+.2%}, more than "
                    f"{FANOUT_SETTLED:.0%}: the edge has not settled to the chain's own shape")
    return chains


def build_effort_slews(nom: dict, chains: dict[int, dict]) -> dict[str, list[float]]:
    """The effort sweep's input slew per edge at each h: slew_nom at FO4's, the FO-h chain's elsewhere."""
    return {e: [float(nom[f"slew_nom_{e}"]) if h == FO4_H else chains[h][f"{e}_in"] for h in session.EFFORT_H]
            for e in session.EDGES}


def run(su: Setup) -> dict:
    """Run the nominal job and store its result (temporary name, then rename)."""
    name = su.corner.name

    # run the FO4 deck
    folder = folders.nominal_run_dir(name)
    text = session.run_ngspice(su.deck, folder, "nominal", f"nominal job {name}")
    nom = parse(text, f"nominal job {name}")

    # run the FO-h chains at its figures
    where = f"nominal job {name}, FO-h chains"
    deck = render_fanout(su.corner, su.th, nom, su.models, su.netlist, su.supplies, run_dir=folder)
    chains = parse_fanout(session.run_ngspice(deck, folder, "fanout", where), where)
    fanout = dict(deck=f"runs/{folders.NOMINAL}/{name}/fanout.sp", fingerprint=session.fingerprint(deck),
                  chains={str(h): c for h, c in chains.items()})
    res = dict(job=folders.NOMINAL, corner=name, fingerprint=su.fingerprint, **nom,
               effort_slew=build_effort_slews(nom, chains), fanout=fanout)
    rp = folders.nominal_result_path(name)
    rp.parent.mkdir(parents=True, exist_ok=True)
    tmp = rp.with_suffix(".json.tmp")
    tmp.write_text(json.dumps(res) + "\n")
    tmp.replace(rp)
    return res


def stored(su: Setup) -> dict | None:
    """The stored result when it is of this corner and this fingerprint, else None."""
    rp = folders.nominal_result_path(su.corner.name)
    if not rp.is_file():
        return None
    try:
        res = json.loads(rp.read_text())
    except json.JSONDecodeError:
        return None
    if res.get("corner") != su.corner.name or res.get("fingerprint") != su.fingerprint:
        return None
    return res


def obtain(corner: str, run_if_needed: bool) -> dict:
    """The corner's nominal result: the stored one when it matches, else (run_if_needed) a new run."""
    su = setup(corner)
    res = stored(su)
    if res is not None:
        return res
    if not run_if_needed:
        raise YocinError(f"{corner}: no nominal result of this deck, netlist, models and ngspice "
                         f"({folders.nominal_result_path(corner)}); run yocin characterize")
    return run(su)
