"""Constraint search."""

import json
import math
import re

import pytest

from yocin import YocinError, constraint, jobs, session

from common import near, nominal_result

SDF = "sky130_fd_sc_hd__sdfxtp_1"
CORNER = "tt_025C_1v80"
WHERE = "test"
# a made-up curve: clock-to-Q 10 % long at its threshold; none of these numbers is a measurement
CURVE = dict(at=0.3, shift=0, scale=1e-12, reference=3e-10, reverse=False, stored_wrong=False)


# no resolution: the search halves its bracket STEPS times
COUNT_ONLY = (0.0, 0.0)


PRODUCT = (constraint.RESOLUTION, constraint.RESOLUTION_SHARE)


def deck(tmp_path, pin="D", curve=None, steps=constraint.STEPS, resolution=PRODUCT, **points):
    """A pin's deck, rendered for a part of its search, and that part."""
    b = jobs.basis(SDF, CORNER)
    search = constraint.plan(b.cell, pin, **points)
    text = constraint.render(b.cell, b.corner, nominal_result(), b.th, b.corner.vdd, b.max_tr, b.kit.models,
                             session.ROOT / "netlists", b.kit.supplies, pin, run_dir=tmp_path, search=search,
                             curve=curve, steps=steps, resolution=resolution)
    return b.cell, search, text


def run_curve(tmp_path, pin="D", resolution=COUNT_ONLY, **curve):
    """A closed-form search at point (1,1), setup rising, and the ngspice output."""
    points = dict(points_i=[1]) if pin == "CLK" else dict(constraints=["setup"], edges=["rise"], points_i=[1],
                                                          points_j=[1])
    cell, search, text = deck(tmp_path, pin, dict(CURVE, **curve), resolution=resolution, **points)
    return cell, search, session.run_ngspice(text, tmp_path, f"curve-{pin}", WHERE)


def widths(text: str) -> list[float]:
    """The bracket's width after each step that the search ran, from its SEARCH lines."""
    x_pass, x_fail = starts(text)
    out = [abs(x_pass - x_fail)]
    for m in re.finditer(r"^SEARCH .* n=(\d+) x=(\S+) .* ok=(\S+)$", text, re.M):
        x = float(m.group(2))
        if float(m.group(3)) > 0.5:
            x_pass = x
        else:
            x_fail = x
        out.append(abs(x_pass - x_fail))
    return out


def starts(text: str) -> tuple[float, float]:
    """The bracket's passing and failing ends as the first two search steps ran them."""
    x = {int(m.group(1)): float(m.group(2)) for m in re.finditer(r"^SEARCH .* n=(-?\d+) x=(\S+)", text, re.M)}
    return x[-2], x[-1]


def good_text():
    """A whole clean RESULT listing of D's setup rise at (1,1)."""
    return ("RESULT block=cref pin=d state=0 q_edge=rise i=1 cq=3.7e-10 ok=1 want=0 q_pre=1e-6 q_end=1.8\n"
            "RESULT block=cref pin=d state=0 q_edge=fall i=1 cq=3.6e-10 ok=1 want=1 q_pre=1.8 q_end=1e-6\n"
            "RESULT block=c pin=d constraint=setup edge=rise state=0 i=1 j=1 value=1.3e-10 pass=1.3e-10 "
            "fail=1.27e-10 steps=8 cq_ref=3.7e-10\n"
            "RESULT end\n")


def one_point():
    b = jobs.basis(SDF, CORNER)
    return b.cell, constraint.plan(b.cell, "D", constraints=["setup"], edges=["rise"], points_i=[1], points_j=[1])


def test_grid_transitions_by_hand():
    print("the clock's and the data pin's transitions, lo + (hi - lo) (k / (n - 1))^2, by hand at three points")
    b = jobs.basis(SDF, CORNER)
    clock, data = constraint.grids(b.th, b.max_tr)
    assert (len(clock), len(data)) == (constraint.CLOCK_POINTS, constraint.DATA_POINTS)
    assert clock[0] == pytest.approx(10e-12, rel=1e-12) and clock[-1] == pytest.approx(1.5e-9, rel=1e-12)
    assert data[0] == pytest.approx(10e-12, rel=1e-12) and data[-1] == pytest.approx(1.5e-9, rel=1e-12)
    assert constraint.axis(10e-12, 1.5e-9, 7)[2] == pytest.approx(10e-12 + 1.49e-9 * 4 / 36, rel=1e-12)
    steps = [b - a for a, b in zip(clock, clock[1:])]
    assert all(later > earlier for earlier, later in zip(steps, steps[1:]))


def test_pins_and_states_follow_the_cells_file():
    print("the searched pins and each pin's side states")
    b = jobs.basis(SDF, CORNER)
    assert constraint.pins(b.cell) == ["D", "SCD", "SCE", "CLK"]
    assert constraint.data_states(b.cell, "D") == [{"SCD": 0, "SCE": 0}]
    assert constraint.data_states(b.cell, "SCD") == [{"D": 0, "SCE": 1}]
    assert constraint.data_states(b.cell, "SCE") == [{"D": 0, "SCD": 1}, {"D": 1, "SCD": 0}]
    assert constraint.pins(jobs.basis("sky130_fd_sc_hd__inv_1", CORNER).cell) == []


@pytest.mark.parametrize("reverse", [False, True])
def test_bisection_stops_on_the_passing_side(tmp_path, reverse):
    print(f"closed-form curve, bracket {'reversed' if reverse else 'as the product orders it'}")
    cell, search, text = run_curve(tmp_path, reverse=reverse)
    x_pass, x_fail = starts(text)
    # the curve's threshold lies at share `at` of the bracket from its tight end
    relaxed, tight = (x_fail, x_pass) if reverse else (x_pass, x_fail)
    threshold = tight + CURVE["at"] * (relaxed - tight)
    point = constraint.parse(text, cell, search, WHERE)[("setup", "rise", 0, 1, 1)]
    width = abs(x_pass - x_fail)
    assert point["steps"] == constraint.STEPS
    assert (point["value"] - threshold) * (x_pass - x_fail) >= 0
    assert abs(point["value"] - threshold) <= width / 2 ** constraint.STEPS * 1.0001
    assert abs(point["pass"] - point["fail"]) == pytest.approx(width / 2 ** constraint.STEPS, rel=1e-4)


@pytest.mark.parametrize("at", [0.3, 0.9])
def test_bisection_stops_at_the_resolution(tmp_path, at):
    print(f"closed-form curve at share {at} of the bracket: the search stops once its bracket is narrow enough")
    cell, search, text = run_curve(tmp_path, resolution=PRODUCT, at=at)
    point = constraint.parse(text, cell, search, WHERE)[("setup", "rise", 0, 1, 1)]
    wanted = lambda x: max(constraint.RESOLUTION, constraint.RESOLUTION_SHARE * abs(x))  # noqa: E731
    got = widths(text)
    assert len(got) == point["steps"] + 1
    assert got[-1] == pytest.approx(abs(point["pass"] - point["fail"]), rel=1e-4)
    assert got[-1] <= wanted(point["pass"]) * 1.0001
    assert got[-2] > wanted(point["pass"])
    assert 0 < point["steps"] < constraint.STEPS


def seeded_run(tmp_path, name, seed):
    """The closed-form search at (1,1), setup rising, seeded with (value, half width)."""
    b = jobs.basis(SDF, CORNER)
    search = constraint.plan(b.cell, "D", constraints=["setup"], edges=["rise"], points_i=[1], points_j=[1])
    text = constraint.render(b.cell, b.corner, nominal_result(), b.th, b.corner.vdd, b.max_tr, b.kit.models,
                             session.ROOT / "netlists", b.kit.supplies, "D", run_dir=tmp_path, search=search,
                             curve=CURVE, given={(1, 1): seed})
    out = session.run_ngspice(text, tmp_path / name, name, WHERE)
    return constraint.parse(out, b.cell, search, WHERE)[("setup", "rise", 0, 1, 1)], out


# seeds around the made-up curve's threshold, in units of the final resolution: (offset of the value, half width)
SEEDS = {"holding": (0.3, 4), "all on the passing side": (9, 4), "all on the failing side": (-9, 4),
         "past the relaxed end": (1e6, 10), "past the tight end": (-1e6, 10)}


@pytest.mark.parametrize("case", list(SEEDS))
def test_a_seed_that_misses_falls_back_to_the_full_bracket(tmp_path, case):
    print(f"a seed {case}: the search ends on the curve's threshold within its resolution all the same")
    _, _, text = run_curve(tmp_path, resolution=PRODUCT)
    relaxed, tight = starts(text)
    threshold = tight + CURVE["at"] * (relaxed - tight)
    res = max(constraint.RESOLUTION, constraint.RESOLUTION_SHARE * abs(threshold))
    offset, half = SEEDS[case]
    point, out = seeded_run(tmp_path, "seeded", (threshold + offset * res, half * res))
    tried = [float(m.group(1)) for m in re.finditer(r"^SEARCH .* x=(\S+) ", out, re.M)]
    assert point["value"] >= threshold > point["fail"]
    assert point["value"] - point["fail"] <= max(constraint.RESOLUTION,
                                                 constraint.RESOLUTION_SHARE * abs(point["value"])) * 1.0001
    if case == "holding":
        assert tried[:2] == pytest.approx([threshold + 4.3 * res, threshold - 3.7 * res], rel=1e-5)
        assert len(tried) < 2 + math.log2((relaxed - tight) / res)
    if case == "past the relaxed end":
        assert tried[0] == pytest.approx(relaxed, rel=1e-5)
    if case == "past the tight end":
        assert tried[:2] == pytest.approx([tight, relaxed], rel=1e-5)


@pytest.mark.parametrize("at, end", [(1.02, "relaxed"), (-0.02, "tight")])
def test_a_bracket_that_does_not_hold_fails_naming_the_point(tmp_path, at, end):
    print(f"threshold just past the {end} end")
    cell, search, text = run_curve(tmp_path, at=at)
    with pytest.raises(YocinError, match=rf"setup_rising edge rise state 0 point \(1,1\).*{end} end"):
        constraint.parse(text, cell, search, WHERE)


def test_a_wrong_stored_level_fails_naming_both_levels(tmp_path):
    print("Q not at its stored level before the edge")
    cell, search, text = run_curve(tmp_path, stored_wrong=True)
    with pytest.raises(YocinError, match=r"D setup_rising edge rise state 0 point \(1,1\).*want 0, seen 1.8"):
        constraint.parse(text, cell, search, WHERE)


def test_the_pulse_search_runs_the_same_macro(tmp_path):
    print("closed-form curve through the clock's deck")
    cell, search, text = run_curve(tmp_path, pin="CLK")
    points = constraint.parse(text, cell, search, WHERE)
    assert set(points) == {("pulse", e, k, 1, 0) for e in ("rise", "fall") for k in (0, 1)}
    assert all(p["steps"] == constraint.STEPS for p in points.values())


@pytest.mark.parametrize("shift", [0.2, -0.2])
def test_sce_writes_the_larger_of_its_two_assignments(tmp_path, shift):
    print(f"SCE with the threshold {'later' if shift > 0 else 'earlier'} in its second assignment")
    cell, search, text = deck(tmp_path, "SCE", dict(CURVE, shift=shift), constraints=["setup"])
    points = constraint.parse(session.run_ngspice(text, tmp_path, "curve-SCE", WHERE), cell, search, WHERE)
    table = constraint.groups(cell, search, points, constraint.grids(jobs.basis(SDF, CORNER).th, 1.5e-9))[0]["tables"]["rise"]
    first, second = points[("setup", "rise", 0, 1, 1)]["value"], points[("setup", "rise", 1, 1, 1)]["value"]
    assert first != second
    assert table[1][1] == max(first, second)


@pytest.mark.parametrize("order", [(1e-10, 2e-10), (2e-10, 1e-10)])
def test_groups_take_the_larger_state_in_both_orders(order):
    print(f"two states valued {order}")
    b = jobs.basis(SDF, CORNER)
    search = constraint.plan(b.cell, "SCE", constraints=["hold"])
    points = {key: dict(value=-1e-12) for key in search.points()}
    for k in (0, 1):
        points[("hold", "rise", k, 1, 2)]["value"] = order[k]
    groups = constraint.groups(b.cell, search, points, constraint.grids(b.th, b.max_tr))
    assert [g["timing_type"] for g in groups] == ["hold_rising"]
    assert groups[0]["tables"]["rise"][1][2] == max(order)
    assert groups[0]["tables"]["fall"][0][0] == -1e-12


def test_parse_reads_a_clean_listing():
    print("a clean listing")
    cell, search = one_point()
    point = constraint.parse(good_text(), cell, search, WHERE)[("setup", "rise", 0, 1, 1)]
    assert point == dict(value=1.3e-10, **{"pass": 1.3e-10}, fail=1.27e-10, steps=8, cq_ref=3.7e-10)


@pytest.mark.parametrize("change, message", [
    (lambda t: t.replace("RESULT block=c pin", "RESULT block=x pin"), "unknown or missing block"),
    (lambda t: re.sub(r"RESULT block=c .*\n", "", t), r"setup_rising edge rise state 0 point \(1,1\): no RESULT"),
    (lambda t: re.sub(r"(RESULT block=c .*\n)", r"\1\1", t), r"point \(1,1\): printed twice"),
    (lambda t: t.replace("value=1.3e-10", "value=nan1"), r"point \(1,1\): value = 'nan1' is not a number"),
    (lambda t: t.replace("steps=8", f"steps={constraint.STEPS + 1}"),
     rf"point \(1,1\): {constraint.STEPS + 1} search steps, at most {constraint.STEPS}"),
    (lambda t: t.replace("value=1.3e-10", "value=1.2e-10"), r"point \(1,1\): the value is not the passing end"),
    (lambda t: t.replace(" cq_ref=3.7e-10", ""), r"point \(1,1\): RESULT line lacks cq_ref"),
    (lambda t: t.replace("steps=8", "steps 8"), r"unparsed RESULT field 'steps'.*i=1 j=1"),
    (lambda t: t.replace("cq=3.6e-10 ok=1 want=1 q_pre=1.8", "cq=-1 ok=0 want=1 q_pre=0.02"),
     r"reference run \(0, 'fall', 1\).*did not capture cleanly: Q's stored level want 1, seen 0.02 V"),
    (lambda t: re.sub(r"RESULT block=cref .*q_edge=fall.*\n", "", t), r"no reference line for \(0, 'fall', 1\)"),
    (lambda t: t.replace("RESULT end\n", ""), "did not reach its end"),
    (lambda t: t.replace("RESULT block=c pin", "Error: something\nRESULT block=c pin"), "ngspice: Error"),
])
def test_a_garbled_or_missing_record_fails(change, message):
    print(f"a listing that must fail: {message}")
    cell, search = one_point()
    with pytest.raises(YocinError, match=message):
        constraint.parse(change(good_text()), cell, search, WHERE)


def test_the_product_deck_holds_the_same_search(tmp_path):
    print("the search text of the product deck and the curve's deck")
    _, _, product = deck(tmp_path, constraints=["setup"], edges=["rise"], points_i=[1], points_j=[1])
    _, _, curve = deck(tmp_path, curve=CURVE, constraints=["setup"], edges=["rise"], points_i=[1], points_j=[1])
    tail = product[product.index("    * judge: Q at its stored level"):product.index('echo "RESULT end"')]
    assert tail in curve
    assert f"while (n < {constraint.STEPS}) & (bad < 0.5) & (width > resolution)" in product


def test_real_bracket_at_the_middle_point(tmp_path):
    print("ngspice on the cell: D setup rise at (1,1), the bracket's two ends and no halving")
    cell, search, text = deck(tmp_path, steps=0, constraints=["setup"], edges=["rise"], points_i=[1], points_j=[1])
    out = session.run_ngspice(text, tmp_path, "constraint-D", WHERE)
    point = constraint.parse(out, cell, search, WHERE)[("setup", "rise", 0, 1, 1)]
    x_pass, x_fail = starts(out)
    assert point["steps"] == 0
    assert (point["pass"], point["fail"]) == (pytest.approx(x_pass, rel=1e-5), pytest.approx(x_fail, rel=1e-5))
    assert x_pass > 0 > x_fail
    assert 0.2e-9 < point["cq_ref"] < 0.6e-9


LINE = dict(cmax=1.40391e-13, tra=2.67257e-11, trb=10494.1, tda=2.3597e-11, tdb=7363.1, lines=[],
            exact=dict(cmax=1.40390504520787043e-13, tra=2.67256666666666413e-11, trb=1.04941166666666686e+04,
                       tda=2.35970000000000013e-11, tdb=7.36310000000000036e+03))


def fake_build(tmp_path, monkeypatch):
    """A build folder, the nominal result of the fixtures and made-up session records."""
    from yocin import folders, nominal
    monkeypatch.setattr(folders, "BUILD", tmp_path)
    monkeypatch.setattr(nominal, "obtain", lambda corner, run_if_needed: nominal_result())

    def fake_run(deck, run_dir, steps, cell, progress=None, usage=None, levels=None):
        return {s.id: {"sl": 1e-10} for s in steps}, (LINE if any(s.kind == "line" for s in steps) else {})

    monkeypatch.setattr(session, "run", fake_run)


def test_a_failed_search_fails_its_cell(tmp_path, monkeypatch):
    print("the four searches join the pool beside the sessions; SCE's fails the cell")
    fake_build(tmp_path, monkeypatch)
    ran = []

    def fake_search(cj, resume, progress=None):
        ran.append(cj.part)
        if cj.part == "constraint-SCE-hold-fall":
            raise YocinError(f"{cj.cell.name}/{cj.part}: the bracket does not hold")
        return dict(points=[])

    monkeypatch.setattr(jobs, "search", fake_search)
    with pytest.raises(YocinError, match=r"sdfxtp_1/constraint-SCE-hold-fall: the bracket does not hold"):
        jobs.characterize([SDF], CORNER, tmp_path / "lib", jobs=2, simulate_only=True)
    parts = [f"constraint-{pin}-{c}-{e}" for pin in ("D", "SCD", "SCE") for c in ("setup", "hold")
             for e in ("rise", "fall")] + ["constraint-CLK-rise", "constraint-CLK-fall"]
    assert sorted(ran) == sorted(parts)


def test_parts_cover_the_whole_search_once():
    print("each pin's parts, one a constraint and edge or a pulse, together hold its points once")
    cell = jobs.basis(SDF, CORNER).cell
    for pin in constraint.pins(cell):
        keys = [k for part in constraint.parts(cell, pin) for k in part.points()]
        assert len(keys) == len(set(keys))
        assert set(keys) == set(constraint.plan(cell, pin).points())


def test_stored_groups_must_be_there_and_current(tmp_path, monkeypatch):
    print("yocin liberty reads each part's stored search: missing, stale, then current")
    from yocin import folders
    fake_build(tmp_path, monkeypatch)
    with pytest.raises(YocinError, match=r"sdfxtp_1/constraint-D-setup-rise at tt_025C_1v80: no stored constraint "
                                         r"result"):
        jobs.stored_constraints(SDF, CORNER)

    # store made-up values: a point's value is its grid indices, negative for the second state
    searches = jobs.search_setups(SDF, CORNER)
    for cj in searches:
        points = [dict(constraint=c, edge=e, state=k, i=i, j=j, value=(1 - 2 * k) * (10 * i + j) * 1e-12)
                  for c, e, k, i, j in cj.search.points()]
        jobs.store(folders.result_path(CORNER, SDF, part=cj.part), dict(fingerprint=cj.fingerprint, points=points))
    groups = jobs.stored_constraints(SDF, CORNER)
    assert [(g["pin"], g["timing_type"]) for g in groups] == [
        (pin, t) for pin in ("D", "SCD", "SCE") for t in ("setup_rising", "hold_rising")] + [("CLK", "min_pulse_width")]
    assert groups[0]["tables"]["fall"][2][1] == pytest.approx(21e-12)
    assert groups[-1]["tables"]["rise"] == near([10e-12 * i for i in range(constraint.CLOCK_POINTS)])

    # a part of another deck, and a part short of a point
    stale = folders.result_path(CORNER, SDF, part="constraint-SCD-hold-rise")
    good = stale.read_text()
    jobs.store(stale, dict(fingerprint="0" * 64, points=[]))
    with pytest.raises(YocinError, match=r"sdfxtp_1/constraint-SCD-hold-rise at tt_025C_1v80: stored constraint "
                                         r"result is from another deck"):
        jobs.stored_constraints(SDF, CORNER)
    import json
    short = json.loads(good)
    short["points"] = short["points"][1:]
    jobs.store(stale, short)
    with pytest.raises(YocinError, match=r"constraint-SCD-hold-rise at tt_025C_1v80: stored constraint result does "
                                         r"not hold its points once each"):
        jobs.stored_constraints(SDF, CORNER)
    assert jobs.stored_constraints("sky130_fd_sc_hd__inv_1", CORNER) == []


def test_compose_reads_negative_values_one_by_one(tmp_path):
    print("a vector with negative values: compose reads each value, not their difference")
    text = ("* compose\nV1 a 0 1\nR1 a 0 1\n.control\n"
            f"compose v values {constraint.vector([1e-12, 2e-12, -3e-12, 4e-12])}\n"
            "let n = length(v)\nlet c = v[2]\necho \"RESULT n=$&n c=$&c\"\nquit\n.endc\n.end\n")
    out = session.run_ngspice(text, tmp_path, "compose", WHERE)
    assert re.search(r"^RESULT n=4 c=-3E-12$", out, re.M)
    assert constraint.vector([-1]) == "( -1 ) 0"


# a made-up 3 x 3 grid (s) for the second round's tests; none of these values is a measurement
AXIS = [10e-12, 100e-12, 1000e-12]
MIDDLE = math.sqrt(100e-12 * 1000e-12)
WX = (MIDDLE - 100e-12) / 900e-12


def trading(delta: float, along: int) -> tuple:
    """SCE hold rise on the made-up grid: state 0 at -30 ps and state 1 delta below it, the two trading places
    between index 1 and 2 of one axis (0 the clock's, 1 the data pin's)."""
    b = jobs.basis(SDF, CORNER)
    search = constraint.plan(b.cell, "SCE", constraints=["hold"], edges=["rise"], sizes=(3, 3))
    points = {}
    for i in range(3):
        for j in range(3):
            later = (i, j)[along] == 2
            low = -30e-12 - delta
            points[("hold", "rise", 0, i, j)] = dict(value=low if later else -30e-12)
            points[("hold", "rise", 1, i, j)] = dict(value=-30e-12 if later else low)
    return search, points


@pytest.mark.parametrize("along", [0, 1])
@pytest.mark.parametrize("delta, split", [(4.1e-12, False), (4.2e-12, True)])
def test_a_cell_where_the_states_trade_places_is_split_past_half_the_bound(along, delta, split):
    # the table reads -30 ps at the cell's log-middle, the larger state -30 ps - WX * delta: past 1 ps, half the
    # 2 ps floor, from delta = 1 ps / WX = 4.16 ps
    print(f"states {delta * 1e12:.1f} ps apart trade places along axis {along}: split {split}")
    search, points = trading(delta, along)
    got = constraint.crossings(search, points, (AXIS, AXIS))
    want = [[], []]
    if split:
        want[along] = [MIDDLE] * 2
    assert [list(x) for x in got] == [near(w) for w in want]


def test_one_state_or_states_that_keep_their_order_add_nothing():
    print("no second round for one state, nor for states that never trade places")
    search, points = trading(10e-12, 0)
    for i in range(3):
        for j in range(3):
            points[("hold", "rise", 1, i, j)] = dict(value=-90e-12)
    assert constraint.crossings(search, points, (AXIS, AXIS)) == ([], [])
    b = jobs.basis(SDF, CORNER)
    one = constraint.plan(b.cell, "D", constraints=["hold"], edges=["rise"], sizes=(3, 3))
    assert constraint.crossings(one, {}, (AXIS, AXIS)) == ([], [])


@pytest.mark.parametrize("extra, want", [
    ([55e-12], [55e-12]),                              # middle of its interval
    ([100e-12 - 0.14 * 90e-12], []),                   # just inside MERGE of a grid point
    ([100e-12 - 0.16 * 90e-12], [100e-12 - 0.16 * 90e-12]),   # just past it
    ([400e-12, 400e-12 + 0.14 * 900e-12], [400e-12 + 0.07 * 900e-12]),   # two close lines joined at their mean
    ([400e-12, 400e-12 + 0.16 * 900e-12], [400e-12, 400e-12 + 0.16 * 900e-12]),
    ([600e-12, 300e-12, 600e-12], [300e-12, 600e-12]),
])
def test_merged_lines_keep_their_distance(extra, want):
    print(f"extra lines {[round(x * 1e12, 1) for x in extra]} ps on 10, 100, 1000 ps")
    assert constraint.merged(AXIS, extra) == near(want)


def test_refinement_runs_the_new_rows_and_the_old_rows_on_new_columns():
    print("the second round of SCE hold rise: new rows over every column, old rows over the new columns")
    b = jobs.basis(SDF, CORNER)
    base = constraint.plan(b.cell, "SCE", constraints=["hold"], edges=["rise"], sizes=(3, 3))
    extra = ([MIDDLE], [30e-12, 300e-12])
    rows, columns = constraint.refinement(b.cell, base, (AXIS, AXIS), extra)
    assert (rows.name, columns.name) == ("constraint-SCE-hold-rise-rows", "constraint-SCE-hold-rise-columns")
    assert (rows.points_i, rows.points_j) == ((2,), (0, 1, 2, 3, 4))
    assert (columns.points_i, columns.points_j) == ((0, 1, 3), (1, 3))
    full = constraint.refined((AXIS, AXIS), extra)
    moved = constraint.reindexed({("hold", "rise", 1, 2, 1): dict(value=1)}, (AXIS, AXIS), full)
    assert moved == {("hold", "rise", 1, 3, 2): dict(value=1)}
    keys = set(constraint.reindexed({k: {} for k in base.points()}, (AXIS, AXIS), full))
    keys |= set(rows.points()) | set(columns.points())
    assert keys == set(constraint.plan(b.cell, "SCE", constraints=["hold"], edges=["rise"], sizes=(4, 5)).points())
    clock = constraint.plan(b.cell, "CLK", edges=["rise"], sizes=(3, 1))
    assert [p.label for p in constraint.refinement(b.cell, clock, (AXIS, [0.0]), ([MIDDLE], []))] == ["rows"]


def test_stored_groups_take_the_second_round_where_the_states_trade_places(tmp_path, monkeypatch):
    print("SCE's made-up states trade places between CLK index 4 and 5: its groups need the rows part, then read "
          "on 11 CLK transitions")
    from yocin import folders
    fake_build(tmp_path, monkeypatch)

    # store made-up base values: SCE's state 0 above state 1 up to CLK index 4, below it after
    def value(pin, k, i, j):
        if pin != "SCE":
            return -(10 * i + j + 1) * 1e-12
        return -30e-12 if (k == 0) == (i <= 4) else -40e-12

    for cj in jobs.search_setups(SDF, CORNER):
        points = [dict(constraint=c, edge=e, state=k, i=i, j=j, value=value(cj.pin, k, i, j))
                  for c, e, k, i, j in cj.search.points()]
        jobs.store(folders.result_path(CORNER, SDF, part=cj.part), dict(fingerprint=cj.fingerprint, points=points))
    with pytest.raises(YocinError, match=r"sdfxtp_1/constraint-SCE-setup-rise-rows at tt_025C_1v80: no stored "
                                         r"constraint result"):
        jobs.stored_constraints(SDF, CORNER)

    # store the rows, at -35 ps in both states
    base = [cj for cj in jobs.search_setups(SDF, CORNER) if cj.pin == "SCE"]
    results = {cj.part: json.loads(folders.result_path(CORNER, SDF, part=cj.part).read_text()) for cj in base}
    extra, more = jobs.refinement_jobs(base, results)
    clock = constraint.grids(jobs.basis(SDF, CORNER).th, 1.5e-9)[0]
    assert extra == (near([math.sqrt(clock[4] * clock[5])]), [])
    assert [cj.part for cj in more] == [f"constraint-SCE-{c}-{e}-rows" for c in ("setup", "hold") for e in ("rise", "fall")]
    for cj in more:
        points = [dict(constraint=c, edge=e, state=k, i=i, j=j, value=-35e-12) for c, e, k, i, j in cj.search.points()]
        jobs.store(folders.result_path(CORNER, SDF, part=cj.part), dict(fingerprint=cj.fingerprint, points=points))
    groups = {(g["pin"], g["timing_type"]): g for g in jobs.stored_constraints(SDF, CORNER)}
    sce, d = groups[("SCE", "hold_rising")], groups[("D", "hold_rising")]
    assert len(sce["related"]) == constraint.CLOCK_POINTS + 1 and len(d["related"]) == constraint.CLOCK_POINTS
    assert [row[0] for row in sce["tables"]["rise"]][3:7] == near([-30e-12, -30e-12, -35e-12, -30e-12])


def test_a_part_costs_the_pool_half_a_session_transient_a_transient():
    print("a search part's cost: its references and 7 transients a point, at half a session's steps each")
    parts = jobs.search_setups(SDF, CORNER, nominal=nominal_result())
    d = next(cj for cj in parts if cj.part == "constraint-D-setup-rise")
    points, references = constraint.CLOCK_POINTS * constraint.DATA_POINTS, constraint.CLOCK_POINTS * 2
    assert d.search.typical() == references + 7 * points
    assert d.cost == (references + 7 * points) * constraint.STEP_PER_STOP // session.STEP_PER_STOP
    assert d.cost * 2 == d.search.typical()
