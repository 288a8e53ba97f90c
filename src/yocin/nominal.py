"""The corner's nominal job."""

from __future__ import annotations

import json
from dataclasses import dataclass
from pathlib import Path

import jinja2

from yocin import ROOT, YocinError
from yocin import folders, session, waveform

DECK = ROOT / "decks" / "nominal.sp.j2"
INV = "sky130_fd_sc_hd__inv_1"
FO4_SLEW = 100e-12          # slew of the ramp into the FO4 shaping stage; the measured stage sees XF1's edge
FO4_ITERATIONS = 3          # receiver load iterations (a limit by count)
FO4_CONVERGED = 0.02        # the last iteration's load within 2 % of the load_nom it gives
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


def render(corner, th, models: Path, netlist: Path, supplies: dict[str, str], run_dir: Path | None = None,
           reltol: float = session.REFTOL) -> str:
    ports = session.subckt_ports(netlist, INV)

    def inst(name, nets):
        return session.instance(name, ports, INV, nets, supplies)

    vdd = corner.vdd
    rise, fall = waveform.Edge("rise", th, vdd), waveform.Edge("fall", th, vdd)
    g = session.g
    v = dict(slew_lower_rise=g(rise.v_lower), slew_upper_rise=g(rise.v_upper),
             slew_lower_fall=g(fall.v_lower), slew_upper_fall=g(fall.v_upper),
             swing_rise=g(rise.frac * vdd), swing_fall=g(fall.frac * vdd))
    env = jinja2.Environment(undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
                             loader=jinja2.FileSystemLoader(str(DECK.parent)))
    return env.get_template(DECK.name).render(
        corner=corner, models=str(models), include=session.include_path(netlist, run_dir), reltol=reltol,
        inst=inst, vdd=g(vdd), v=v, t_start=session.T_START, fo4_ramp=FO4_SLEW / rise.frac,
        iterations=FO4_ITERATIONS, shape_pcts=waveform.SHAPE_PCTS,
        level={p: g(vdd * p / 100) for p in waveform.SHAPE_PCTS})


def setup(corner_name: str) -> Setup:
    from yocin import kit as kitmod
    kit = kitmod.load_kit()
    corner = kitmod.corner(corner_name)
    th = waveform.Thresholds.from_header(kit.header())
    netlist = ROOT / "netlists" / f"{INV}.spice"
    deck = render(corner, th, kit.models, netlist, kit.supplies, run_dir=folders.nominal_run_dir(corner_name))
    fp = session.fingerprint(deck, netlist.read_text(), session.tree_hash(kit.models.parent),
                             session.ngspice_version())
    return Setup(corner, deck, fp)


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


def run(su: Setup) -> dict:
    """Run the nominal job and store its result (temporary name, then rename)."""
    name = su.corner.name
    text = session.run_ngspice(su.deck, folders.nominal_run_dir(name), "nominal", f"nominal job {name}")
    res = dict(job=folders.NOMINAL, corner=name, fingerprint=su.fingerprint, **parse(text, f"nominal job {name}"))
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
