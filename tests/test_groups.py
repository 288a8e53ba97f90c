"""Pin groups."""

import json
import math

import pytest

from yocin import YocinError, cells, folders, jobs, nominal, session

from common import INV, LOG, nominal_result

NAND2 = "sky130_fd_sc_hd__nand2_1"
A221 = "sky130_fd_sc_hd__a221oi_2"
BUILT = [INV, NAND2, "sky130_fd_sc_hd__nand4_1", A221]
CORNER = "tt_025C_1v80"
LINE_EXTRA = dict(cmax=1.40391e-13, tra=2.67257e-11, trb=10494.1, tda=2.3597e-11, tdb=7363.1, lines=[],
                  exact=dict(cmax=1.40390504520787043e-13, tra=2.67256666666666413e-11, trb=1.04941166666666686e+04,
                             tda=2.35970000000000013e-11, tdb=7.36310000000000036e+03))


def nom(**change):
    return nominal_result() | change


def plan(cell):
    return jobs.basis(cell, CORNER).steps()


# --- the split ------------------------------------------------------------------------------------------

@pytest.mark.parametrize("cell", BUILT)
def test_split_holds_every_step_once(cell):
    c = cells.get_cell(cell)
    steps = plan(cell)
    for groups in (session.pin_groups(c), [tuple(c.inputs)], [tuple(c.inputs[:1]), tuple(c.inputs[1:])]):
        if not groups[-1]:
            continue
        parts = session.split(c, steps, groups)
        ids = sorted(s.id for ss in parts.values() for s in ss)
        assert ids == [s.id for s in steps]
        assert all(s.kind == "line" for s in parts[session.LINE])
        for g in groups:
            assert {s.pin for s in parts[session.group_name(g)]} == set(g)


def test_split_a221oi_2_shares():
    """C1 sensitises in 9 side states, each other pin in 3: its group holds the most transients, a third of the
    cell's (the longest job of the four cells)."""
    c = cells.get_cell(A221)
    steps = plan(A221)
    parts = session.split(c, steps, session.pin_groups(c))
    n = {k: session.transients(v) for k, v in parts.items()}
    assert n == {"line": 84, "A1": 938, "A2": 938, "B1": 938, "B2": 938, "C1": 1886}
    assert sum(n.values()) == session.transients(steps) == 5722


@pytest.mark.parametrize("fault", ["dropped", "doubled", "unknown"])
def test_split_step_dropped_doubled_or_unknown_fails(fault):
    c = cells.get_cell(NAND2)
    steps = plan(NAND2)
    parts = session.split(c, steps, session.pin_groups(c))
    victim = parts["B"][7]
    if fault == "dropped":
        parts["B"] = [s for s in parts["B"] if s.id != victim.id]
        msg = f"{victim.where()} is in no part"
    elif fault == "doubled":
        parts["A"] = parts["A"] + [victim]
        msg = f"{victim.where()} is in part A and in part B"
    else:
        from dataclasses import replace
        parts["A"] = parts["A"] + [replace(victim, id=len(steps))]
        msg = f"part A holds step {len(steps)}, which the plan lacks"
    with pytest.raises(YocinError, match=msg.replace("(", r"\(").replace(")", r"\)").replace("+", r"\+")):
        session.check_split(NAND2, steps, parts)


# --- group lists -----------------------------------------------------------------------------------------

@pytest.mark.parametrize("spec, msg", [
    ([["A1", "A2"], ["B1", "B2"], ["C1", "D1"]], "pin group C1\\+D1 names D1, which the cell lacks"),
    ([["A1", "A2"], ["B1", "B2"]], "pin groups leave out C1"),
    ([["A1", "A2"], ["A2", "B1", "B2", "C1"]], "pin A2 is in more than one pin group"),
    ([["A1", "A2", "B1", "B2", "C1"], []], "pin group 2 is empty"),
])
def test_bad_group_list_fails_naming_the_pin(spec, msg):
    with pytest.raises(YocinError, match=msg):
        session.pin_groups(cells.get_cell(A221), spec)


def test_group_lists_default_and_given():
    c = cells.get_cell(A221)
    assert session.pin_groups(c) == [("A1",), ("A2",), ("B1",), ("B2",), ("C1",)]
    # a group's pins in the cell's port order, whatever order the list gives
    assert session.pin_groups(c, [["C1"], ["B2", "A1", "A2", "B1"]]) == [("C1",), ("A1", "A2", "B1", "B2")]


def test_bad_group_list_fails_before_any_run(tmp_path, monkeypatch):
    monkeypatch.setattr(folders, "BUILD", tmp_path)
    ran = []
    monkeypatch.setattr(nominal, "run", lambda su: ran.append("nominal"))
    monkeypatch.setattr(session, "run", lambda *a, **k: ran.append("session"))
    with pytest.raises(YocinError, match="pin groups leave out B"):
        jobs.characterize([INV, NAND2], CORNER, tmp_path / "lib", jobs=2, groups={NAND2: [["A"]]})
    with pytest.raises(YocinError, match="pin groups for .*nand4_1, which is not among the cells"):
        jobs.characterize([INV], CORNER, tmp_path / "lib", jobs=2, groups={"sky130_fd_sc_hd__nand4_1": [["A"]]})
    assert ran == []


def test_cli_group_spec():
    from yocin.cli import parse_groups
    assert parse_groups([f"{A221}=A1+A2,B1+B2,C1"]) == {A221: [["A1", "A2"], ["B1", "B2"], ["C1"]]}
    assert parse_groups(None) == {}
    for bad in (f"{A221}", f"{A221}=", "=A1"):
        with pytest.raises(YocinError, match="not CELL=PIN"):
            parse_groups([bad])
    with pytest.raises(YocinError, match="names .* twice"):
        parse_groups([f"{A221}=A1,A2,B1,B2,C1", f"{A221}=A1+A2+B1+B2+C1"])


# --- the pool --------------------------------------------------------------------------------------------

def tasks_of(costs: dict, log: list, follow: dict | None = None, fail: str = ""):
    def make(name):
        def run():
            log.append(name)
            if name == fail:
                raise YocinError(f"{name}: planted failure")
            return [make(n) for n in (follow or {}).get(name, [])]
        return jobs.Task(name, costs[name], run)
    return [make(n) for n in costs if not any(n in v for v in (follow or {}).values())]


@pytest.mark.parametrize("costs, want", [
    ({"x": 5, "y": 9, "z": 1}, ["y", "x", "z"]),
    ({"x": 9, "y": 5, "z": 1}, ["x", "y", "z"]),
    ({"x": 1, "y": 5, "z": 9}, ["z", "y", "x"]),
])
def test_longest_first_in_both_orders(costs, want):
    started = []
    assert jobs.run_longest_first(tasks_of(costs, []), 1, started) == {}
    assert started == want


def test_a_line_job_makes_its_groups_ready_and_they_take_their_place_by_length():
    """A cell's groups join the ready jobs when its line job ends, and go before a shorter job that was ready."""
    costs = {"big/line": 84, "big/C1": 1742, "big/A1": 890, "small/A": 546, "tiny/A": 10}
    started = []
    jobs.run_longest_first(tasks_of(costs, [], {"big/line": ["big/C1", "big/A1"]}), 1, started)
    assert started == ["small/A", "big/line", "big/C1", "big/A1", "tiny/A"]


def _task(name: str, cost: int, after: tuple = ()) -> "jobs.Task":
    return jobs.Task(name, cost, lambda: [], after)


@pytest.mark.parametrize("free, want", [(3, True), (2, False)])
def test_a_free_thread_is_left_for_each_costlier_job_about_to_be_ready(free, want):
    """A line job (cost 5) will make ready two groups of 100: a task of 50 may start only while more threads are
    free than those two, 3 just past the limit, 2 at it."""
    running = [_task("fa/line", 5, (100, 100))] + [_task(f"busy{k}", 1000) for k in range(5 - free)]
    assert jobs.may_start(_task("a221/A1", 50), running, 6) is want


@pytest.mark.parametrize("cost, want", [(4, True), (5, True), (6, False), (99, False), (100, True), (101, True)])
def test_only_a_task_between_the_line_job_and_its_groups_waits(cost, want):
    """One free thread, held for a group of 100 behind a line job of 5: a task that costs no more than the line job
    (likely done first) or no less than the group (it goes first anyway) takes it; one between waits."""
    running = [_task("fa/line", 5, (100,)), _task("busy", 1000)]
    assert jobs.may_start(_task("x", cost), running, 3) is want


def test_a_held_thread_waits_for_the_line_jobs_groups(tmp_path):
    """Three threads: a long job, a line job that will make a group of 100 ready, and one more line job whose two
    groups of 50 are ready at once. The line job of the costlier group ranks first; the other line job, costlier
    than the running line job and cheaper than its group, waits for the held thread, and so do its groups of 50,
    though a thread is free, until the group of 100 has taken it."""
    import threading
    line_done, end = threading.Event(), threading.Event()
    started = []

    def long_job():
        end.wait(30)
        return []

    def line():
        line_done.wait(30)
        return [jobs.Task("fa/A", 100, lambda: [])]

    def other_line():
        return [jobs.Task("a221/A1", 50, lambda: []), jobs.Task("a221/A2", 50, lambda: [])]

    tasks = [jobs.Task("long", 1000, long_job), jobs.Task("fa/line", 5, line, (100,)),
             jobs.Task("a221/line", 6, other_line, (50, 50))]
    pool = threading.Thread(target=jobs.run_longest_first, args=(tasks, 3, started))
    pool.start()
    for _ in range(200):
        if len(started) >= 2:
            break
        threading.Event().wait(0.01)
    threading.Event().wait(0.2)
    print("started before the line job ends:", started)
    assert "a221/A1" not in started
    line_done.set()
    for _ in range(200):
        if "fa/A" in started:
            break
        threading.Event().wait(0.01)
    end.set()
    pool.join(30)
    print("started:", started)
    assert started[:4] == ["long", "fa/line", "fa/A", "a221/line"] and set(started[4:]) == {"a221/A1", "a221/A2"}


def test_a_failed_job_is_named_and_the_rest_run_on():
    costs = {"a/line": 3, "a/A": 2, "b/A": 1}
    log = []
    errors = jobs.run_longest_first(tasks_of(costs, log, {"a/line": ["a/A"]}, fail="a/line"), 2)
    assert errors == {"a/line": "a/line: planted failure"} and sorted(log) == ["a/line", "b/A"]
    with pytest.raises(YocinError, match="--jobs 0"):
        jobs.run_longest_first([], 0)


# --- merge and resume ------------------------------------------------------------------------------------

def fake_records(steps):
    return {s.id: {"sl": 1e-10 + s.id * 1e-15} for s in steps}


@pytest.fixture
def nand2_parts():
    cp = jobs.cell_plan(NAND2, CORNER, nominal=nom())
    lsu = cp.first()
    base = dict(nominal_fingerprint="f" * 64, nominal=dict(nom(), **LINE_EXTRA))

    def res(su):
        return dict(base, fingerprint=su.fingerprint, steps={str(k): v for k, v in fake_records(su.steps).items()})

    results = {"line": res(lsu)}
    for su in cp.group_setups(results["line"]):
        results[su.part] = res(su)
    return cp, results


def test_merge_holds_every_step_and_one_fingerprint_a_part(nand2_parts):
    cp, results = nand2_parts
    m = cp.merge(results)
    assert list(m["steps"]) == [str(s.id) for s in plan(NAND2)]
    assert m["steps"] == {str(k): v for k, v in fake_records(plan(NAND2)).items()}
    assert m["groups"] == [["A"], ["B"]] and set(m["parts"]) == {"line", "A", "B"}
    assert m["parts"]["B"] == cp.parts["B"].fingerprint != cp.parts["A"].fingerprint
    assert m["nominal"]["exact"] == LINE_EXTRA["exact"] and m["fingerprint"] == cp.fingerprint


@pytest.mark.parametrize("fault, msg", [
    ("missing", "nand2_1/B: no result of its job"),
    ("foreign", "nand2_1/B: result is from another deck"),
    ("step lost", "nand2_1/B: result does not hold its steps, each once \\(step"),
    ("step extra", "nand2_1/B: result does not hold its steps, each once"),
    ("garbled", "nand2_1/B: result does not hold its steps"),
])
def test_merge_fails_naming_the_group(nand2_parts, fault, msg):
    cp, results = nand2_parts
    b = results["B"]
    if fault == "missing":
        del results["B"]
    elif fault == "foreign":
        b["fingerprint"] = "0" * 64
    elif fault == "step lost":
        b["steps"].pop(next(iter(b["steps"])))
    elif fault == "step extra":
        b["steps"]["0"] = {}          # step 0 is the line job's
    else:
        b["steps"] = "garbled"
    with pytest.raises(YocinError, match=msg):
        cp.merge(results)


def test_groups_decks_hold_the_line_figures_exactly(nand2_parts):
    cp, _ = nand2_parts
    deck = cp.parts["A"].deck
    for k, x in LINE_EXTRA["exact"].items():
        m, e = math.frexp(x)
        assert f"let {k} = {int(m * 2 ** 53)} * 2^({e - 53})" in deck
    assert "set group = ( a )" in deck and "RESULT block=2l" not in deck
    with pytest.raises(YocinError, match="nand2_1/line: result is from another deck"):
        cp.group_setups({"fingerprint": "0" * 64, "nominal": LINE_EXTRA})
    with pytest.raises(YocinError, match="holds no exact C_max line figures"):
        cp.group_setups({"fingerprint": cp.parts["line"].fingerprint, "nominal": {"cmax": 1e-13}})


def fake_sessions(tmp_path, monkeypatch) -> list[str]:
    """A build folder with a nominal result, and sessions that give made-up records: the jobs run, in order."""
    monkeypatch.setattr(folders, "BUILD", tmp_path)
    folders.nominal_result_path(CORNER).parent.mkdir(parents=True)
    folders.nominal_result_path(CORNER).write_text(json.dumps(nom(fingerprint=nominal.setup(CORNER).fingerprint)))
    ran = []

    def fake_run(deck, run_dir, steps, cell, progress=None, usage=None, levels=None):
        ran.append(cell)
        return fake_records(steps), (LINE_EXTRA if any(s.kind == "line" for s in steps) else {})

    monkeypatch.setattr(session, "run", fake_run)
    return ran


def test_resume_reruns_only_the_parts_without_a_matching_result(tmp_path, monkeypatch):
    ran = fake_sessions(tmp_path, monkeypatch)
    char = lambda: jobs.characterize([NAND2], CORNER, tmp_path / "lib", jobs=1, resume=True,  # noqa: E731
                                     simulate_only=True)
    char()
    assert ran == [f"{NAND2}/line", f"{NAND2}/A", f"{NAND2}/B"]
    whole = json.loads(folders.result_path(CORNER, NAND2).read_text())
    assert whole["steps"] == {str(k): v for k, v in fake_records(plan(NAND2)).items()}
    folders.result_path(CORNER, NAND2, part="B").unlink()
    char()
    assert ran[3:] == [f"{NAND2}/B"]
    # a garbled group result with its fingerprint: resume takes it, the merge names it
    pa = folders.result_path(CORNER, NAND2, part="A")
    ra = json.loads(pa.read_text())
    ra["steps"].pop(next(iter(ra["steps"])))
    pa.write_text(json.dumps(ra))
    with pytest.raises(YocinError, match="nand2_1/A: result does not hold its steps"):
        char()
    assert ran[4:] == []
    # the stored cell result is read through its parts' decks; a part of another deck fails it
    cp, res = jobs.stored_cell(NAND2, CORNER)
    assert res["fingerprint"] == cp.fingerprint and cp.steps == plan(NAND2)
    res["parts"]["A"] = "0" * 64
    folders.result_path(CORNER, NAND2).write_text(json.dumps(res))
    with pytest.raises(YocinError, match="nand2_1/A at tt_025C_1v80: stored result is from another deck"):
        jobs.stored_cell(NAND2, CORNER)


@pytest.mark.parametrize("costs, want", [
    ({"small": (99, [40, 59]), "large": (300, [100, 100, 100])}, ["small"]),
    ({"large": (300, [100, 100, 100]), "small": (99, [40, 59])}, ["small"]),
    ({"small": (100, [40, 60]), "large": (300, [100, 100, 100])}, []),
    ({"small": (99, [40, 59]), "one": (50, [50]), "large": (300, [100, 99])}, ["small"]),
])
def test_a_cell_in_one_session_only_below_the_longest_job(costs, want):
    """One session costing 99 against a longest job of 100 is short, 100 is not; the longest is found whichever
    cell holds it; a cell already in one session is left as it is."""
    assert jobs.short_cells(costs) == want


def test_characterize_runs_a_short_cell_in_one_session(tmp_path, monkeypatch):
    """nand2_1's whole session (1140 transients x 4 transistors) costs less than one of nand4_1's pin groups
    (590 x 8), so beside nand4_1 it runs as one session; named groups are kept."""
    ran = fake_sessions(tmp_path, monkeypatch)
    nand4 = "sky130_fd_sc_hd__nand4_1"
    assert jobs.job_cost(plan(NAND2), jobs.transistors(NAND2)) == 1140 * 4
    jobs.characterize([NAND2, nand4], CORNER, tmp_path / "lib", jobs=1, simulate_only=True)
    assert sorted(ran) == sorted([f"{NAND2}/A+B", f"{nand4}/line"] + [f"{nand4}/{p}" for p in "ABCD"])
    ran.clear()
    jobs.characterize([NAND2, nand4], CORNER, tmp_path / "lib", jobs=1, simulate_only=True,
                      groups={NAND2: [["A"], ["B"]]})
    assert sorted(ran) == sorted([f"{NAND2}/line", f"{NAND2}/A", f"{NAND2}/B", f"{nand4}/line"]
                                 + [f"{nand4}/{p}" for p in "ABCD"])
    ran.clear()
    jobs.characterize([NAND2], CORNER, tmp_path / "lib", jobs=1, simulate_only=True)
    assert ran == [f"{NAND2}/line", f"{NAND2}/A", f"{NAND2}/B"]


def test_a_failed_part_fails_its_cell_only(tmp_path, monkeypatch):
    monkeypatch.setattr(folders, "BUILD", tmp_path)
    folders.nominal_result_path(CORNER).parent.mkdir(parents=True)
    folders.nominal_result_path(CORNER).write_text(json.dumps(nom(fingerprint=nominal.setup(CORNER).fingerprint)))

    def fake_run(deck, run_dir, steps, cell, progress=None, usage=None, levels=None):
        if cell == f"{NAND2}/B":
            raise YocinError(f"{cell}: block 1 pin B edge rise: no RESULT line")
        return fake_records(steps), (LINE_EXTRA if any(s.kind == "line" for s in steps) else {})

    monkeypatch.setattr(session, "run", fake_run)
    with pytest.raises(YocinError, match=f"^{NAND2}/B: block 1 pin B edge rise: no RESULT line$"):
        jobs.characterize([INV, NAND2], CORNER, tmp_path / "lib", jobs=2, simulate_only=True)
    assert folders.result_path(CORNER, INV).is_file() and not folders.result_path(CORNER, NAND2).is_file()


# --- the deck's forms and the exact figures ----------------------------------------------------------------

def test_one_group_is_the_one_session_deck():
    b = jobs.basis(NAND2, CORNER)
    assert b.deck(nom(), group=("A", "B")) == b.deck(nom())
    with pytest.raises(YocinError, match="pin group A needs its line job's figures"):
        b.deck(nom(), group=("A",))
    with pytest.raises(YocinError, match="the line job takes no line figures"):
        b.deck(nom(), group=(), line=dict(LINE_EXTRA["exact"], fingerprint="0"))


@pytest.mark.parametrize("x", [1.40390504520787043e-13, 2.67256666666666413e-11, 10494.116666666669, 0.0, -3.5e-12,
                               2.2250738585072014e-308, 1.7976931348623157e308])
def test_exact_is_an_integer_times_a_power_of_two(x):
    text = session.exact(x, "t")
    if x == 0:
        assert text == "0"
        return
    sign = -1 if text.startswith("-") else 1
    m, e = text.lstrip("-").split(" * 2^")
    assert sign * int(m) * 2.0 ** int(e.strip("()")) == x and int(m) < 2 ** 53


@pytest.mark.parametrize("x, msg", [(math.nan, "is not a finite number"), (math.inf, "is not a finite number"),
                                    (1, "is not a finite number"), ("1e-13", "is not a finite number"),
                                    (5e-324, "is not a normal double")])
def test_exact_refuses_what_it_cannot_write_exactly(x, msg):
    with pytest.raises(YocinError, match=msg):
        session.exact(x, "t")


def fixture_steps():
    return jobs.basis(INV, CORNER).steps(nldm_points=2, cap_points=2)


def test_parse_reads_the_exact_figures():
    by_id, extra = session.parse(LOG.read_text(), fixture_steps(), INV)
    assert set(extra["exact"]) == {"cmax", "tra", "trb", "tda", "tdb"}
    for k, x in extra["exact"].items():
        assert x == pytest.approx(extra[k], rel=session.EXACT_TOL, abs=0)


@pytest.mark.parametrize("garble, msg", [
    (lambda t: "\n".join(ln for ln in t.splitlines() if not ln.startswith("tra = ")), "printed cmax, tda, tdb, trb of"),
    (lambda t: t.replace("\ncmax = ", "\ncmax = 1.2e-13\ncmax = ", 1), "cmax printed twice at 17 digits"),
    (lambda t: "\n".join(("trb = 1.2.3" if ln.startswith("trb = ") else ln) for ln in t.splitlines()),
     "trb = '1.2.3' is not a number"),
    (lambda t: "\n".join(("trb = 1.05e+04" if ln.startswith("trb = ") else ln) for ln in t.splitlines()),
     "trb printed at 17 digits .* is not its RESULT value"),
])
def test_parse_garbled_exact_figures_fail(garble, msg):
    with pytest.raises(YocinError, match=msg):
        session.parse(garble(LOG.read_text()), fixture_steps(), INV)


def test_a_group_session_that_prints_c_max_fails():
    """inv_1's pin A as a group: its share parses from the fixture's lines less the line job's (block 2 at i=0,
    the 2l lines, C_max and its 17-digit figures); with C_max's figures left in, it fails."""
    steps = fixture_steps()
    share = session.share(steps, ("A",))
    text = LOG.read_text().splitlines()
    line_job = [ln for ln in text if ln.startswith(("RESULT block=2l", "RESULT block=cmax"))
                or session.EXACT_RE.match(ln) or (ln.startswith("RESULT block=2 ") and " i=0 " in ln)]
    own = "\n".join(ln for ln in text if ln not in line_job)
    by_id, extra = session.parse(own, share, INV)
    assert set(by_id) == {s.id for s in share} and extra == {}
    assert len(line_job) == 2 * 2 + 2 + 1 + 5          # 4 line points, 2 lines, C_max, 5 figures
    figures = "\n".join(ln for ln in line_job if session.EXACT_RE.match(ln))
    with pytest.raises(YocinError, match="printed C_max"):
        session.parse(own + "\n" + figures, share, INV)


# --- real runs -----------------------------------------------------------------------------------------------

def test_one_group_and_two_groups_give_the_same_records(tmp_path):
    """nand2_1 on 2 x 2 grids (~40 s): one session against its line job and a session each for A and B, the
    groups' decks taking the line's figures exactly. Every record equal, digit for digit."""
    b = jobs.basis(NAND2, CORNER)
    g = dict(nldm_points=2, cap_points=2)
    steps = b.steps(**g)
    one, ex1 = session.run(b.deck(nominal_result(), **g), tmp_path / "one", steps, NAND2)
    parts = session.split(b.cell, steps, [("A",), ("B",)])
    merged, exl = session.run(b.deck(nominal_result(), group=(), **g), tmp_path / "line", parts["line"], NAND2)
    assert exl == ex1
    for grp in ("A", "B"):
        deck = b.deck(nominal_result(), group=(grp,), line=dict(exl["exact"], fingerprint="0" * 64), **g)
        recs, extra = session.run(deck, tmp_path / grp, parts[grp], NAND2)
        assert extra == {} and set(recs) == {s.id for s in parts[grp]}
        merged.update(recs)
    assert merged == one


def test_a_cheap_line_job_ranks_by_the_group_it_makes_ready():
    """A line job ranks by its cost plus its costliest group: one of 5 before a group of 100 goes ahead of a
    job of 80, and one with no group after it (sdfxtp_1's line job ran after every other cell's jobs by its own
    cost)."""
    started = []
    tasks = [jobs.Task("mid", 80, lambda: []), jobs.Task("sdf/line", 5, lambda: [], (100,)),
             jobs.Task("lone", 4, lambda: [])]
    jobs.run_longest_first(tasks, 1, started)
    print("started:", started)
    assert started == ["sdf/line", "mid", "lone"]
    assert [t.rank for t in tasks] == [80, 105, 4]
