"""Cell jobs and their pool."""

from __future__ import annotations

import json
import os
import threading
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from yocin import ROOT, YocinError, pending_keys
from yocin import capmodel, cells as cellmod, constraint, folders, kit as kitmod, liberty, nominal as nominalmod
from yocin import pincap
from yocin import session, timing
from yocin.folders import JOB
from yocin.waveform import Edge, Thresholds


def default_jobs() -> int:
    return len(os.sched_getaffinity(0))


@dataclass
class CellAt:
    """What a job of a cell at a corner, and the merge of a cell's jobs, read: the cell, the corner, the kit, its
    header, the header's thresholds and the plan's steps (a job's share, or the cell's whole plan)."""
    cell: object
    corner: object
    kit: object
    header: object
    th: Thresholds
    steps: list


@dataclass
class Setup(CellAt):
    """One job: its deck and the fingerprint of what its result depends on."""
    deck: str
    fingerprint: str
    nominal: dict                 # the corner's nominal job result the deck was rendered with
    job: str = JOB
    shape: str | None = None
    part: str = ""                # "" a bench job's one session; session.LINE a cell's line job; else its pin
                                  # group's name (a cell of one group: one session, the line inside)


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
          reltol: float = session.REFTOL, group: tuple | None = None, line: dict | None = None) -> Setup:
    """One job of one cell at one corner. nominal: the corner's nominal result; by default the stored one,
    which must match the nominal deck as it is now (yocin characterize runs it when it does not).
    plan, method, reltol: session.render's (yocin bench's jobs: plan "bench", a change set's numerics); the
    deck holds all three, so the fingerprint follows them. group, line: session.render's; group None is a
    bench job's one session (its run folder the cell's), a tuple a part of a cell in pin groups: () its line
    job, every pin with line None one session, else a pin group's session with its line job's figures."""
    netlist_dir = Path(netlist_dir) if netlist_dir else ROOT / "netlists"
    b = basis(cell_name, corner_name)
    if nominal is None:
        nominal = nominalmod.obtain(corner_name, run_if_needed=False)
    if nominal.get("corner") != corner_name:
        raise YocinError(f"{cell_name} at {corner_name}: nominal result is of corner {nominal.get('corner')}")
    steps = b.steps(plan=plan)
    part = ""
    if group is not None:
        group = tuple(group)
        part = session.group_name(group) if group else session.LINE
        if line is not None or not group:
            steps = session.share(steps, group)
    deck = b.deck(nominal, netlist_dir, shape=shape, run_dir=folders.run_dir(corner_name, cell_name, job, part),
                  plan=plan, method=method, reltol=reltol, group=group, line=line)
    nl = netlist_dir / f"{cell_name}.spice"
    fp = session.fingerprint(deck, nl.read_text(), session.tree_hash(b.kit.models.parent), repr(b.cell),
                             session.ngspice_version())
    return Setup(b.cell, b.corner, b.kit, b.header, b.th, steps, deck, fp, nominal, job, shape, part)


def store(rp: Path, res: dict) -> None:
    """A result under a temporary name, then renamed: a reader never sees half a file."""
    rp.parent.mkdir(parents=True, exist_ok=True)
    tmp = rp.with_suffix(".json.tmp")
    tmp.write_text(json.dumps(res) + "\n")
    tmp.replace(rp)


def simulate(su: Setup, resume: bool, progress=None) -> dict:
    """Run the job (or take a matching result when resuming) and store its result."""
    rp = folders.result_path(su.corner.name, su.cell.name, su.job, su.part)
    if resume and rp.is_file():
        old = json.loads(rp.read_text())
        if old.get("fingerprint") == su.fingerprint:
            if progress:
                progress(session.result_lines(su.steps))
            return old
    where = f"{su.cell.name}/{su.part}" if su.part else su.cell.name
    usage: dict = {}
    pins = session.level_pins(su.cell, su.part)
    by_id, line = session.run(su.deck, folders.run_dir(su.corner.name, su.cell.name, su.job, su.part), su.steps,
                              where, progress, usage,
                              levels=lambda text: session.check_levels(su.cell, text, su.corner.vdd, pins))
    pincap.check_swing(su.cell, su.steps, by_id, su.corner.vdd)
    nom = {k: su.nominal[k] for k in nominalmod.NOM_FIELDS}
    # usage: the run's own clock and CPU (session.run_ngspice), which the benchmark reads; no figure uses it
    res = dict(job=su.job, cell=su.cell.name, corner=su.corner.name, part=su.part, fingerprint=su.fingerprint,
               nominal_fingerprint=su.nominal["fingerprint"], nominal=dict(nom, **line), usage=usage,
               steps={str(k): v for k, v in sorted(by_id.items())})
    store(rp, res)
    return res


@dataclass
class CellPlan(CellAt):
    """A cell's characterisation in pin groups: its parts (session.split), their jobs, and the merge of their
    results into the cell's one result. steps is the whole plan; fingerprint one hash of the parts'
    fingerprints (known once every part's deck is, after the line job)."""
    nominal: dict
    groups: list
    job: str = JOB
    shape: str | None = None
    netlist_dir: Path | None = None
    parts: dict = field(default_factory=dict)     # part name -> Setup
    shares: dict = field(default_factory=dict)    # part name -> its steps (session.split)
    weight: int = 1                               # transistors, a transient's weight (job_cost)

    @property
    def one_session(self) -> bool:
        return len(self.groups) == 1

    def part_setup(self, group: tuple, line: dict | None = None) -> Setup:
        su = setup(self.cell.name, self.corner.name, netlist_dir=self.netlist_dir, shape=self.shape, job=self.job,
                   nominal=self.nominal, group=group, line=line)
        self.parts[su.part] = su
        return su

    def first(self) -> Setup:
        """The job that starts the cell: its one session, or its line job."""
        return self.part_setup(self.groups[0] if self.one_session else ())

    def group_setups(self, line_res: dict) -> list[Setup]:
        """The pin groups' sessions, their decks holding the line job's figures exactly."""
        lsu = self.parts[session.LINE]
        if line_res.get("fingerprint") != lsu.fingerprint:
            raise YocinError(f"{self.cell.name}/{session.LINE}: result is from another deck, netlist, model or "
                             "ngspice")
        exact = line_res["nominal"].get("exact")
        if not isinstance(exact, dict) or set(exact) != set(session.LINE_FIGURES):
            raise YocinError(f"{self.cell.name}/{session.LINE}: result holds no exact C_max line figures")
        line = dict(exact, fingerprint=lsu.fingerprint)
        return [self.part_setup(g, line) for g in self.groups]

    @property
    def fingerprint(self) -> str:
        names = [session.group_name(g) for g in self.groups] + ([] if self.one_session else [session.LINE])
        if missing := [n for n in names if n not in self.parts]:
            raise YocinError(f"{self.cell.name}: part {missing[0]} has no deck yet (its line job's result first)")
        return session.fingerprint(*(f"{n} {self.parts[n].fingerprint}" for n in sorted(names)))

    def merge(self, results: dict[str, dict]) -> dict:
        """The cell's result from its parts' results. A part whose result is missing, of another fingerprint
        (foreign) or not its share of the plan, each step once (failed or garbled), fails the cell, naming it.
        A session's numbers do not depend on which pins share its process, so the merge equals one session's
        result."""
        names = ([] if self.one_session else [session.LINE]) + [session.group_name(g) for g in self.groups]
        steps: dict[str, dict] = {}
        for n in names:
            where = f"{self.cell.name}/{n}"
            res = results.get(n)
            if res is None:
                raise YocinError(f"{where}: no result of its job")
            if n not in self.parts or res.get("fingerprint") != self.parts[n].fingerprint:
                raise YocinError(f"{where}: result is from another deck, netlist, model or ngspice")
            got = res.get("steps")
            want = {str(s.id) for s in self.parts[n].steps}
            if not isinstance(got, dict) or set(got) != want:
                lack = sorted(want - set(got or {}), key=int)
                raise YocinError(f"{where}: result does not hold its steps, each once"
                                 + (f" (step {lack[0]} missing)" if lack else ""))
            steps.update(got)
        session.check_split(self.cell.name, self.steps, {n: self.parts[n].steps for n in names})
        line = results[names[0]]
        return dict(job=self.job, cell=self.cell.name, corner=self.corner.name,
                    groups=[list(g) for g in self.groups], fingerprint=self.fingerprint,
                    parts={n: self.parts[n].fingerprint for n in names},
                    usage={n: results[n].get("usage") for n in names},
                    nominal_fingerprint=line["nominal_fingerprint"], nominal=line["nominal"],
                    steps={k: steps[k] for k in sorted(steps, key=int)})


def transistors(cell_name: str, netlist_dir: Path | None = None) -> int:
    """The cell's transistors, the weight of one of its transients in a job's cost."""
    from yocin import extract
    folder = Path(netlist_dir) if netlist_dir else ROOT / "netlists"
    return len(extract.netlist_devices(folder / f"{cell_name}.spice"))


def job_cost(steps: list, weight: int) -> int:
    """A job's cost for the pool: its transients times its cell's transistors. A transient's time grows with
    the devices it solves (inv_1 about 0.1 s, a221oi_2 0.5 s, fa_1 0.7 s), so transients alone would rank a
    small cell's job above a larger cell's that takes longer."""
    return session.transients(steps) * weight


def short_cells(costs: dict[str, tuple[int, list[int]]]) -> list[str]:
    """The cells, of those in pin groups, whose one session (the first cost of each) costs less than the
    run's longest job (the largest of every cell's job costs, the second)."""
    longest = max(c for _, jobs_ in costs.values() for c in jobs_)
    return [name for name, (whole, jobs_) in costs.items() if len(jobs_) > 1 and whole < longest]


def one_group_where_short(plans: list["CellPlan"], fixed: set[str]) -> list["CellPlan"]:
    """The plans with each short cell (short_cells) in one session: its loads of the models fall away and the
    run's critical path stays. Cells in `fixed` keep their groups."""
    costs = {cp.cell.name: (job_cost(cp.steps, cp.weight), [job_cost(part, cp.weight) for part in cp.shares.values()])
             for cp in plans}
    short = set(short_cells(costs)) - fixed
    return [cell_plan(cp.cell.name, cp.corner.name, groups=[list(cp.cell.inputs)], nominal=cp.nominal, job=cp.job,
                      shape=cp.shape, netlist_dir=cp.netlist_dir) if cp.cell.name in short else cp
            for cp in plans]


def cell_plan(cell_name: str, corner_name: str, groups: list | None = None, nominal: dict | None = None,
              job: str = JOB, shape: str | None = None, netlist_dir: Path | None = None) -> CellPlan:
    """A cell's characterisation at a corner in pin groups (session.pin_groups: by default one pin a group; a
    bad group list fails here, before any run)."""
    b = basis(cell_name, corner_name)
    if nominal is None:
        nominal = nominalmod.obtain(corner_name, run_if_needed=False)
    grps = session.pin_groups(b.cell, groups)
    if session.LINE in [session.group_name(g) for g in grps]:
        raise YocinError(f"{cell_name}: a pin group named {session.LINE} would share the line job's folder")
    steps = b.steps()
    cp = CellPlan(b.cell, b.corner, b.kit, b.header, b.th, steps, nominal, grps, job, shape,
                  Path(netlist_dir) if netlist_dir else None)
    cp.shares = ({session.group_name(grps[0]): steps} if cp.one_session
                 else session.split(b.cell, steps, grps))
    cp.weight = transistors(cell_name, netlist_dir)
    return cp


def stored_cell(cell_name: str, corner_name: str, job: str = JOB) -> tuple[CellPlan, dict]:
    """A cell's stored result (no simulation) with the plan that made it: the pin groups it names, each part's
    deck rendered again (a group's with the stored line figures) and its fingerprint compared. A missing
    result, or one of another deck, netlist, model or ngspice, fails."""
    rp = folders.result_path(corner_name, cell_name, job)
    if not rp.is_file():
        raise YocinError(f"{cell_name} at {corner_name}: no stored result {rp}; run yocin characterize")
    res = json.loads(rp.read_text())
    cp = cell_plan(cell_name, corner_name, groups=res.get("groups"), job=job)
    cp.first()
    stored = res.get("parts") if isinstance(res.get("parts"), dict) else {}
    if not cp.one_session:
        # the groups' decks hold the line's figures: the stored ones, if the line's deck is still the same
        cp.group_setups(dict(fingerprint=stored.get(session.LINE), nominal=res.get("nominal", {})))
    for n, su in cp.parts.items():
        if stored.get(n) != su.fingerprint:
            raise YocinError(f"{cell_name}/{n} at {corner_name}: stored result is from another deck, netlist, model "
                             "or ngspice; characterize again")
    check_fingerprint(cp, res)
    return cp, res


@dataclass
class Task:
    """A job for the pool: its name (cell/part), its cost (job_cost), what runs it, which returns the jobs it
    makes ready, and the costs of those jobs where known before it runs (a line job's pin groups)."""
    name: str
    cost: int
    run: Callable[[], list]
    next_costs: tuple = ()

    @property
    def rank(self) -> int:
        """Its place in the pool's order: its cost and the costliest job it makes ready, which waits for it. A
        line job costs little but holds its cell's groups back: sdfxtp_1's ranked last by its own cost, and its
        groups started after every other cell's jobs."""
        return self.cost + max(self.next_costs, default=0)


def may_start(task: Task, running: list[Task], workers: int) -> bool:
    """Whether a free thread may take the task. It leaves a thread for each job that a running job will make
    ready and that costs more than the task, unless the task costs no more than that running job and so is
    likely done before the costlier job is ready. Without this a cell's cheap groups, ready a minute early,
    take the threads that a costlier cell's groups need when its line job ends, and that cell waits for them."""
    held = sum(1 for r in running for c in r.next_costs if c > task.cost > r.cost)
    return workers - len(running) > held


def run_longest_first(tasks: list[Task], workers: int, started: list | None = None) -> dict[str, str]:
    """Run every task in one pool of `workers` threads (a thread only waits on its ngspice process); each
    free thread takes the ready task of the largest rank (ties by name), as far as may_start lets it. A failed
    task (YocinError) is returned by name with its message, and the rest run on. started: the names in start
    order."""
    if workers < 1:
        raise YocinError(f"--jobs {workers}: at least one")
    ready, running, errors = list(tasks), {}, {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        while ready or running:
            ready.sort(key=lambda t: (-t.rank, t.name))
            while ready and len(running) < workers and may_start(ready[0], list(running.values()), workers):
                t = ready.pop(0)
                if started is not None:
                    started.append(t.name)
                running[pool.submit(t.run)] = t
            done, _ = wait(running, return_when=FIRST_COMPLETED)
            for f in done:
                t = running.pop(f)
                try:
                    ready += f.result()
                except YocinError as e:
                    errors[t.name] = str(e)
    return errors


def search_setups(cell_name: str, corner_name: str, pins: list[str] | None = None, nominal: dict | None = None,
                  netlist_dir: Path | None = None, job: str = JOB) -> list[constraint.Job]:
    """The constraint search jobs of a cell with an ff group on its base grid, the parts of each of `pins` (default
    all); none for another cell. nominal: the corner's nominal result, by default the stored one."""
    b = basis(cell_name, corner_name)
    names = constraint.pins(b.cell)
    if foreign := [p for p in pins or [] if p not in names]:
        raise YocinError(f"{cell_name}: no constraint search of pin {foreign[0]!r} (pins {names})")
    if not names:
        return []
    axes = constraint.grids(b.th, b.max_tr)
    return [search_job(b, pin, part, axes, nominal, netlist_dir, job)
            for pin in pins or names for part in constraint.parts(b.cell, pin)]


def search_job(b, pin: str, search: constraint.Plan, axes: tuple, nominal: dict | None, netlist_dir: Path | None,
               job: str) -> constraint.Job:
    """One part's job: its deck on these axes and its fingerprint."""
    netlist_dir = Path(netlist_dir) if netlist_dir else ROOT / "netlists"
    if nominal is None:
        nominal = nominalmod.obtain(b.corner.name, run_if_needed=False)
    run_dir = folders.run_dir(b.corner.name, b.cell.name, job, search.name)
    deck = constraint.render(b.cell, b.corner, nominal, b.th, b.corner.vdd, b.max_tr, b.kit.models, netlist_dir,
                             b.kit.supplies, pin, run_dir=run_dir, search=search, axes=axes)
    fp = session.fingerprint(deck, (netlist_dir / f"{b.cell.name}.spice").read_text(),
                             session.tree_hash(b.kit.models.parent), repr(b.cell), session.ngspice_version())
    return constraint.Job(b.cell, b.corner, pin, search, axes, deck, fp, nominal, job)


def refinement_jobs(base: list[constraint.Job], results: dict[str, dict], netlist_dir: Path | None = None
                    ) -> tuple[tuple, list[constraint.Job]]:
    """A pin's extra grid lines, where its largest state changes, from its base parts' results, and the jobs that
    search them on the refined axes (none where nothing is added)."""
    first = base[0]
    raw: tuple[list, list] = ([], [])
    for cj in base:
        found = constraint.crossings(cj.search, constraint.result_points(cj, results[cj.part]), cj.axes)
        raw[0].extend(found[0])
        raw[1].extend(found[1])
    extra = (constraint.merged(first.axes[0], raw[0]), constraint.merged(first.axes[1], raw[1]))
    b = basis(first.cell.name, first.corner.name)
    full = constraint.refined(first.axes, extra)
    return extra, [search_job(b, cj.pin, plan, full, cj.nominal, netlist_dir, cj.job)
                   for cj in base for plan in constraint.refinement(first.cell, cj.search, cj.axes, extra)]


def search(cj: constraint.Job, resume: bool = False, progress=None) -> dict:
    """Run a constraint search part (or take a matching stored result when resuming) and store its result."""
    rp = folders.result_path(cj.corner.name, cj.cell.name, cj.job, cj.part)
    if resume and rp.is_file():
        old = json.loads(rp.read_text())
        if old.get("fingerprint") == cj.fingerprint:
            if progress:
                progress(cj.result_lines())
            return old
    where = f"{cj.cell.name}/{cj.part}"
    usage: dict = {}
    text = session.run_ngspice(cj.deck, cj.run_dir, cj.part, where, progress, usage)
    points = constraint.parse(text, cj.cell, cj.search, where)
    res = dict(job=cj.job, cell=cj.cell.name, corner=cj.corner.name, part=cj.part, pin=cj.pin,
               fingerprint=cj.fingerprint, nominal_fingerprint=cj.nominal["fingerprint"], usage=usage,
               transients=sum(line.startswith("SEARCH ") for line in text.splitlines())
               + len(cj.search.references()),
               points=[dict(constraint=c, edge=e, state=k, i=i, j=j, **v) for (c, e, k, i, j), v in points.items()])
    store(rp, res)
    return res


def constraint_groups(searches: list[constraint.Job], results: dict[str, dict], netlist_dir: Path | None = None
                      ) -> list[dict]:
    """A cell's setup, hold and pulse-width groups from its parts' results (by part, the refinement rounds' too),
    pin by pin, each on its refined axes."""
    out = []
    for pin in dict.fromkeys(cj.pin for cj in searches):
        base = [cj for cj in searches if cj.pin == pin]
        extra, more = refinement_jobs(base, results, netlist_dir)
        full = constraint.refined(base[0].axes, extra)
        points = {k: v for cj in base
                  for k, v in constraint.reindexed(constraint.result_points(cj, results[cj.part]), cj.axes,
                                                   full).items()}
        for cj in more:
            if cj.part not in results:
                raise YocinError(f"{cj.cell.name}/{cj.part} at {cj.corner.name}: no refinement result")
            points.update(constraint.result_points(cj, results[cj.part]))
        whole = constraint.plan(base[0].cell, pin, sizes=(len(full[0]), len(full[1])))
        out += constraint.groups(base[0].cell, whole, points, full)
    return out


def stored_constraints(cell_name: str, corner_name: str, job: str = JOB, netlist_dir: Path | None = None) -> list[dict]:
    """Every constraint group of a cell from its stored search results (no simulation); [] for a cell without
    an ff group. A missing result, or one of another deck, netlist, model or ngspice, fails."""
    searches = search_setups(cell_name, corner_name, netlist_dir=netlist_dir, job=job)

    def read(cj: constraint.Job) -> dict:
        rp = folders.result_path(corner_name, cell_name, job, cj.part)
        if not rp.is_file():
            raise YocinError(f"{cell_name}/{cj.part} at {corner_name}: no stored constraint result {rp}; run yocin "
                             f"characterize")
        return json.loads(rp.read_text())

    results = {cj.part: read(cj) for cj in searches}
    for pin in dict.fromkeys(cj.pin for cj in searches):
        _, more = refinement_jobs([cj for cj in searches if cj.pin == pin], results, netlist_dir)
        results.update({cj.part: read(cj) for cj in more})
    return constraint_groups(searches, results, netlist_dir)


def check_fingerprint(su, res: dict) -> None:
    """A result is read only by the deck, netlist, models and ngspice that made it (a cell in pin groups: by
    each of its parts')."""
    try:
        fp = su.fingerprint
    except YocinError:
        fp = None
    if res.get("fingerprint") != fp:
        raise YocinError(f"{su.cell.name} at {su.corner.name}: stored result is from another deck, netlist, "
                         f"model or ngspice; characterize again")


def models_from(su, res: dict, constraints: list | None = None) -> tuple[dict, str]:
    """cap.json data and Liberty text for one cell from its stored result. constraints: the cell's setup, hold
    and pulse-width groups (constraint.groups); by default its stored search results, which must match their
    decks as they are now ([] for a cell without an ff group)."""
    check_fingerprint(su, res)
    if constraints is None:
        constraints = (stored_constraints(su.cell.name, su.corner.name, su.job, getattr(su, "netlist_dir", None))
                       if su.cell.ff else [])
    results = {int(k): v for k, v in res["steps"].items()}
    vdd = su.corner.vdd
    frac = {e: Edge(e, su.th, vdd).frac for e in ("rise", "fall")}
    caps = pincap.by_output(su.cell, pincap.build(su.cell, su.steps, results, frac, vdd))
    out_caps = pincap.output_caps(su.cell, su.steps, results, frac, vdd)
    groups = timing.build(su.cell, su.steps, results, vdd)
    nom = res["nominal"]
    cmax = float(nom["cmax"])
    if not cmax > 10 * session.TABLE_MIN_LOAD:
        raise YocinError(f"{su.cell.name}: C_max {cmax:.4e} F is not above the grid's smallest load")
    edges = "shaped like the FO4 stage output, not the declared ramp" if su.shape == "fo4" else "the ramp"
    study = "" if su.job == JOB else f" (study job {su.job}: not for lib/; input edges {edges})"
    decks = "decks/session.sp.j2, decks/constraint.sp.j2" if su.cell.ff else "decks/session.sp.j2"
    gen = (f"generated by yocin characterize --corner {su.corner.name}{study} from {decks} and "
           f"liberty/cell.lib.j2; do not edit")
    cap = dict(generator=gen, cell=su.cell.name, corner=su.corner.name, process=su.corner.process,
               vdd=vdd, temp=su.corner.temp, units=dict(capacitance="fF", time="ps"),
               thresholds=dict(slew_lower_rise=su.th.slew_lower_rise, slew_upper_rise=su.th.slew_upper_rise,
                               slew_lower_fall=su.th.slew_lower_fall, slew_upper_fall=su.th.slew_upper_fall),
               nominal=dict(slew_rise_ps=float(nom["slew_nom_rise"]) * 1e12,
                            slew_fall_ps=float(nom["slew_nom_fall"]) * 1e12,
                            load_ff=float(nom["load_nom"]) * 1e15, cmax_ff=cmax * 1e15),
               block_1=dict(switching_run_loads=list(su.cell.outputs), held_run_holds=list(su.cell.outputs)),
               pins={p: {"class": su.cell.pin_class[p],
                         "edges": {e: cap_edge(caps[p][e], su.cell.pin_class[p]) for e in ("rise", "fall")}}
                     for p in su.cell.inputs})
    if out_caps:
        cap["outputs"] = {o: {"class": "three_state", "edges": {e: output_edge(out_caps[o][e]) for e in ("rise", "fall")}}
                          for o in out_caps}
    left = liberty.left_out(su.cell.name, su.corner.name, pending_keys())
    lib = liberty.render(su.cell, su.corner, su.header, su.kit.cell_area(su.cell.name), su.kit.supplies,
                         caps, groups, cmax, gen, left, out_caps, constraints=constraints)
    return cap, lib


def cap_edge(e: dict, pin_class: str = "switching") -> dict:
    """One pin edge as cap.json holds it: no Liberty figures, and nothing another entry gives (C_held =
    C_switching - Miller; a nominal state's outputs before the edge follow from the cell's function; the
    output the table serves is the first of switching_outputs). A pin that no output follows has no Miller
    part."""
    out = {k: v for k, v in e.items() if k not in ("liberty", "c_held", "output")}
    out["nominal_states"] = [{k: v for k, v in s.items() if k not in ("c_held", "outputs_before")}
                             for s in e["nominal_states"]]
    if pin_class != "switching":
        out["miller"] = capmodel.MILLER_NA
        for s in out["nominal_states"]:
            s["miller"] = capmodel.MILLER_NA
    return out


def output_edge(e: dict) -> dict:
    """One three-state output edge as cap.json holds it (fF, ps): its slews, and per off state C at the nominal
    slew and over the slews."""
    return dict(slew_ps=[x * 1e12 for x in e["slews"] or []],
                states=[dict(state=x["state"], c_nominal=x["c_nominal"] * 1e15, c=[y * 1e15 for y in x["c"]])
                        for x in e["states"]])


def write_models(su, res: dict, out: Path, constraints: list | None = None) -> tuple[Path, Path]:
    cap, lib = models_from(su, res, constraints)
    d = Path(out) / su.corner.name
    cp, lp = d / f"{su.cell.name}.cap.json", d / f"{su.cell.name}.lib"
    capmodel.save(cp, cap)
    liberty.write(lp, lib)
    return cp, lp


def characterize(cells: list[str], corner: str, out: Path, jobs: int, resume: bool = False,
                 simulate_only: bool = False, shape: str | None = None, netlist_dir: Path | None = None,
                 job: str | None = None, groups: dict[str, list] | None = None) -> list[tuple[Path, Path]]:
    """All cells at one corner, every job of every cell in one pool (run_longest_first). groups: a cell's pin
    groups (lists of pins); by default one pin a group, or one session where that costs less than the run's
    longest job (one_group_where_short). A cell with an ff group runs a constraint search a pin beside its
    sessions. A failed part fails its cell, naming it; nothing is written for that cell, and the other cells
    go on."""
    from rich.progress import Progress

    job = job or (JOB if shape is None else f"study-{shape}")
    groups = groups or {}
    if foreign := sorted(set(groups) - set(cells)):
        raise YocinError(f"pin groups for {foreign[0]}, which is not among the cells")
    for c in cells:
        # a bad group list fails before any job runs, the nominal job's too
        session.pin_groups(cellmod.get_cell(c), groups.get(c))
    # the corner's nominal point first: every cell's deck holds its figures
    nom = nominalmod.obtain(corner, run_if_needed=True)
    plans = [cell_plan(c, corner, groups=groups.get(c), nominal=nom, job=job, shape=shape, netlist_dir=netlist_dir)
             for c in cells]
    plans = one_group_where_short(plans, set(groups))
    results: dict[str, dict] = {cp.cell.name: {} for cp in plans}
    searches = {cp.cell.name: search_setups(cp.cell.name, corner, nominal=nom, netlist_dir=netlist_dir, job=job)
                for cp in plans}
    found: dict[str, dict] = {cp.cell.name: {} for cp in plans}
    lock, refined = threading.Lock(), set()
    with Progress() as prog:
        bars = {cp.cell.name: prog.add_task(cp.cell.name, total=sum(session.result_lines(s) for s in cp.shares.values())
                                            + sum(cj.result_lines() for cj in searches[cp.cell.name]))
                for cp in plans}

        def task(cp: CellPlan, su: Setup) -> Task:
            def run() -> list[Task]:
                res = simulate(su, resume, lambda n: prog.advance(bars[cp.cell.name], n))
                results[cp.cell.name][su.part] = res
                return [task(cp, g) for g in cp.group_setups(res)] if su.part == session.LINE else []
            after = (tuple(job_cost(part, cp.weight) for name, part in cp.shares.items() if name != session.LINE)
                     if su.part == session.LINE else ())
            return Task(f"{cp.cell.name}/{su.part}", job_cost(su.steps, cp.weight), run, after)

        def search_task(cp: CellPlan, cj: constraint.Job) -> Task:
            def run() -> list[Task]:
                mine = found[cp.cell.name]
                mine[cj.part] = search(cj, resume, lambda n: prog.advance(bars[cp.cell.name], n))

                # the pin's second round, once its base parts are in
                base = [b for b in searches[cp.cell.name] if b.pin == cj.pin]
                with lock:
                    if cj.search.label or any(b.part not in mine for b in base) or (cp.cell.name, cj.pin) in refined:
                        return []
                    refined.add((cp.cell.name, cj.pin))
                _, more = refinement_jobs(base, mine, netlist_dir)
                return [search_task(cp, m) for m in more]
            # weigh a search's transient by the cell's transistors, as a session's (its cost counts it at half)
            return Task(f"{cp.cell.name}/{cj.part}", cj.cost * cp.weight, run)

        first = [task(cp, cp.first()) for cp in plans]
        failed = run_longest_first(first + [search_task(cp, cj) for cp in plans for cj in searches[cp.cell.name]],
                                   jobs)
    written, errors = [], [f"{n}: {e}" if not e.startswith(n) else e for n, e in failed.items()]
    for cp in plans:
        if any(n.split("/")[0] == cp.cell.name for n in failed):
            continue
        try:
            res = cp.merge(results[cp.cell.name])
            store(folders.result_path(corner, cp.cell.name, job), res)
            if not simulate_only:
                bounds = constraint_groups(searches[cp.cell.name], found[cp.cell.name], netlist_dir)
                written.append(write_models(cp, res, out, constraints=bounds))
        except YocinError as e:
            errors.append(str(e))
    if errors:
        raise YocinError("; ".join(errors))
    return written
