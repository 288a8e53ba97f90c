"""Jobs: one per (cell, corner), one ngspice process and one run folder each (architecture 5.4).

Run folder build/runs/characterize/<corner>/<cell>/, result build/results/characterize/<corner>/<cell>.json,
written to a temporary name and renamed. The job type is part of both paths, and each result carries a
fingerprint of its deck, netlists, models, cell description and ngspice version: `--resume` takes a
result only when that fingerprint matches (second design review, case 3). The corner's nominal job
(yocin.nominal) runs first when its result is missing or of another fingerprint; each cell's deck holds
its figures, so a cell's fingerprint follows the nominal result it was run with.
"""

from __future__ import annotations

import json
import os
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from yocin import ROOT, YocinError
from yocin import capmodel, cells as cellmod, kit as kitmod, liberty, nominal as nominalmod, pincap, session, timing
from yocin.waveform import Edge, Thresholds

BUILD = ROOT / "build"
JOB = "characterize"


def default_jobs() -> int:
    return len(os.sched_getaffinity(0))


@dataclass
class Setup:
    cell: object
    corner: object
    kit: object
    header: object
    th: Thresholds
    steps: list
    deck: str
    fingerprint: str
    nominal: dict                 # the corner's nominal job result the deck was rendered with
    job: str = JOB
    shape: str | None = None


@dataclass(frozen=True)
class Basis:
    """What a session of one cell at one corner is built from: the kit, its source header, the corner, the
    cell description, the header's thresholds and default_max_transition in seconds."""
    kit: object
    header: object
    corner: object
    cell: object
    th: Thresholds
    max_tr: float

    def steps(self, **grids) -> list:
        return session.build_steps(self.cell, self.th, self.corner.vdd, self.max_tr, **grids)

    def deck(self, nominal: dict, netlist_dir: Path | None = None, **kw) -> str:
        return session.render(self.cell, self.corner, nominal, self.th, self.corner.vdd, self.max_tr,
                              self.kit.models, Path(netlist_dir) if netlist_dir else ROOT / "netlists",
                              self.kit.supplies, **kw)


def basis(cell_name: str, corner_name: str) -> Basis:
    kit = kitmod.load_kit()
    header = kit.header()
    return Basis(kit, header, kitmod.corner(corner_name), cellmod.get_cell(cell_name), Thresholds.from_header(header),
                 header.default_max_transition * header.time_scale)


def setup(cell_name: str, corner_name: str, netlist_dir: Path | None = None, shape: str | None = None,
          job: str = JOB, nominal: dict | None = None, plan: str = "full", method: str = "trap",
          reltol: float = session.REFTOL) -> Setup:
    """The session of one cell at one corner. nominal: the corner's nominal result; by default the stored
    one, which must match the nominal deck as it is now (yocin characterize runs it when it does not).
    plan, method, reltol: session.render's (yocin bench's jobs: plan "bench", a change set's numerics); the
    deck holds all three, so the fingerprint follows them."""
    netlist_dir = Path(netlist_dir) if netlist_dir else ROOT / "netlists"
    b = basis(cell_name, corner_name)
    if nominal is None:
        nominal = nominalmod.obtain(corner_name, run_if_needed=False)
    if nominal.get("corner") != corner_name:
        raise YocinError(f"{cell_name} at {corner_name}: nominal result is of corner {nominal.get('corner')}")
    deck = b.deck(nominal, netlist_dir, shape=shape, run_dir=run_dir(corner_name, cell_name, job), plan=plan,
                  method=method, reltol=reltol)
    nl = netlist_dir / f"{cell_name}.spice"
    fp = session.fingerprint(deck, nl.read_text(), session.tree_hash(b.kit.models.parent), repr(b.cell),
                             session.ngspice_version())
    return Setup(b.cell, b.corner, b.kit, b.header, b.th, b.steps(plan=plan), deck, fp, nominal, job, shape)


def result_path(corner: str, cell: str, job: str = JOB) -> Path:
    return BUILD / "results" / job / corner / f"{cell}.json"


def run_dir(corner: str, cell: str, job: str = JOB) -> Path:
    return BUILD / "runs" / job / corner / cell


def simulate(su: Setup, resume: bool, progress=None) -> dict:
    """Run the session (or take a matching result when resuming) and store its result."""
    rp = result_path(su.corner.name, su.cell.name, su.job)
    if resume and rp.is_file():
        old = json.loads(rp.read_text())
        if old.get("fingerprint") == su.fingerprint:
            if progress:
                progress(session.result_lines(su.steps))
            return old
    by_id, line = session.run(su.deck, run_dir(su.corner.name, su.cell.name, su.job), su.steps, su.cell.name,
                              progress)
    nom = {k: su.nominal[k] for k in nominalmod.NOM_FIELDS}
    res = dict(job=su.job, cell=su.cell.name, corner=su.corner.name, fingerprint=su.fingerprint,
               nominal_fingerprint=su.nominal["fingerprint"], nominal=dict(nom, **line),
               steps={str(k): v for k, v in sorted(by_id.items())})
    rp.parent.mkdir(parents=True, exist_ok=True)
    tmp = rp.with_suffix(".json.tmp")
    tmp.write_text(json.dumps(res) + "\n")
    tmp.replace(rp)
    return res


def check_fingerprint(su: Setup, res: dict) -> None:
    """A result is read only by the deck, netlist, models and ngspice that made it."""
    if res.get("fingerprint") != su.fingerprint:
        raise YocinError(f"{su.cell.name} at {su.corner.name}: stored result is from another deck, netlist, "
                         f"model or ngspice; characterize again")


def stored_result(su: Setup) -> dict:
    """The stored result of a session (no simulation); a missing or foreign one fails."""
    rp = result_path(su.corner.name, su.cell.name, su.job)
    if not rp.is_file():
        raise YocinError(f"{su.cell.name} at {su.corner.name}: no stored result {rp}; run yocin characterize")
    res = json.loads(rp.read_text())
    check_fingerprint(su, res)
    return res


def models_from(su: Setup, res: dict) -> tuple[dict, str]:
    """cap.json data and Liberty text for one cell from its stored result."""
    check_fingerprint(su, res)
    results = {int(k): v for k, v in res["steps"].items()}
    vdd = su.corner.vdd
    frac = {e: Edge(e, su.th, vdd).frac for e in ("rise", "fall")}
    caps = pincap.build(su.cell, su.steps, results, frac, vdd)
    groups = timing.build(su.cell, su.steps, results, vdd)
    nom = res["nominal"]
    cmax = float(nom["cmax"])
    if not cmax > 10 * session.TABLE_MIN_LOAD:
        raise YocinError(f"{su.cell.name}: C_max {cmax:.4e} F is not above the grid's smallest load")
    edges = "shaped like the FO4 stage output, not the declared ramp" if su.shape == "fo4" else "the ramp"
    study = "" if su.job == JOB else f" (study job {su.job}: not for lib/; input edges {edges})"
    gen = (f"generated by yocin characterize --corner {su.corner.name}{study} from decks/session.sp.j2 and "
           f"liberty/cell.lib.j2; do not edit")
    cap = dict(generator=gen, cell=su.cell.name, corner=su.corner.name, process=su.corner.process,
               vdd=vdd, temp=su.corner.temp, units=dict(capacitance="fF", time="ps"),
               thresholds=dict(slew_lower_rise=su.th.slew_lower_rise, slew_upper_rise=su.th.slew_upper_rise,
                               slew_lower_fall=su.th.slew_lower_fall, slew_upper_fall=su.th.slew_upper_fall),
               nominal=dict(slew_rise_ps=float(nom["slew_nom_rise"]) * 1e12,
                            slew_fall_ps=float(nom["slew_nom_fall"]) * 1e12,
                            load_ff=float(nom["load_nom"]) * 1e15, cmax_ff=cmax * 1e15),
               pins={p: {"class": su.cell.pin_class[p],
                         "edges": {e: cap_edge(caps[p][e]) for e in ("rise", "fall")}} for p in su.cell.inputs})
    lib = liberty.render(su.cell, su.corner, su.header, su.kit.cell_area(su.cell.name), su.kit.supplies,
                         caps, groups, cmax, gen)
    return cap, lib


def cap_edge(e: dict) -> dict:
    """One pin edge as cap.json holds it: no Liberty figures, and nothing another entry gives (C_held =
    C_switching - Miller; a nominal state's outputs before the edge follow from the cell's function)."""
    out = {k: v for k, v in e.items() if k not in ("liberty", "c_held")}
    out["nominal_states"] = [{k: v for k, v in s.items() if k not in ("c_held", "outputs_before")}
                             for s in e["nominal_states"]]
    return out


def write_models(su: Setup, res: dict, out: Path) -> tuple[Path, Path]:
    cap, lib = models_from(su, res)
    d = Path(out) / su.corner.name
    cp, lp = d / f"{su.cell.name}.cap.json", d / f"{su.cell.name}.lib"
    capmodel.save(cp, cap)
    liberty.write(lp, lib)
    return cp, lp


def characterize(cells: list[str], corner: str, out: Path, jobs: int, resume: bool = False,
                 simulate_only: bool = False, shape: str | None = None, netlist_dir: Path | None = None,
                 job: str | None = None) -> list[tuple[Path, Path]]:
    """All cells at one corner. A failed cell fails the command; nothing is written for that cell."""
    from rich.progress import Progress

    job = job or (JOB if shape is None else f"study-{shape}")
    # the corner's nominal point first: every cell's deck holds its figures
    nom = nominalmod.obtain(corner, run_if_needed=True)
    setups = [setup(c, corner, netlist_dir=netlist_dir, shape=shape, job=job, nominal=nom) for c in cells]
    written, errors = [], []
    with Progress() as prog, ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        # threads only wait on ngspice processes: one process, one thread, per job
        tasks = {su.cell.name: prog.add_task(su.cell.name, total=session.result_lines(su.steps))
                 for su in setups}
        futs = {pool.submit(simulate, su, resume,
                            lambda n, t=tasks[su.cell.name]: prog.advance(t, n)): su for su in setups}
        for f in as_completed(futs):
            su = futs[f]
            try:
                res = f.result()
                if not simulate_only:
                    written.append(write_models(su, res, out))
            except YocinError as e:
                errors.append(str(e))
    if errors:
        raise YocinError("; ".join(errors))
    return written
