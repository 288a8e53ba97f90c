"""Three-state cells: ebufn_4's session, its quiet pin, its output's own capacitance and its arcs."""

import re

import pytest

from yocin import ROOT, YocinError, cells, jobs, liberty, pincap, session, timing
from yocin.waveform import Edge, Thresholds

from common import DATA, near, nominal_result

EBUFN = "sky130_fd_sc_hd__ebufn_4"
NAND2 = "sky130_fd_sc_hd__nand2_1"
CORNER = "tt_025C_1v80"
VDD = 1.8
TH = Thresholds(20, 80, 20, 80, 50, 50, 50, 50)   # the kit header's (tt_025C_1v80)
MAX_TR = 1.5e-9
FRAC = Edge("rise", TH, VDD).frac
T_IN = 1e-9


def ebufn():
    return cells.get_cell(EBUFN)


def steps_2x2(plan="full"):
    return session.build_steps(ebufn(), TH, VDD, MAX_TR, nldm_points=2, cap_points=2, plan=plan)


def deck(cell=EBUFN, n=None, **kw):
    """The session deck on the test thresholds and the fixture's nominal figures."""
    grids = dict(nldm_points=n, cap_points=n) if n else {}
    b = jobs.basis(cell, CORNER)
    return session.render(b.cell, b.corner, nominal_result(), TH, VDD, MAX_TR, b.kit.models, ROOT / "netlists",
                          b.kit.supplies, **grids, **kw)


# --- the plan ----------------------------------------------------------------------------------------

def test_plan_measures_a_only_with_the_driver_off():
    """A is quiet: block 1 measures it in TE_B = 1 alone, with the swing on every step; TE_B in both A states."""
    steps = steps_2x2()
    print("block-1 states of A:", sorted({tuple(s.state.items()) for s in steps if s.block == 1 and s.pin == "A"
                                          and s.kind == "nominal"}))
    a_nominal = [s for s in steps if s.block == 1 and s.pin == "A" and s.kind == "nominal"]
    assert [s.state for s in a_nominal] == [{"TE_B": 1}, {"TE_B": 1}]
    te_nominal = [s for s in steps if s.block == 1 and s.pin == "TE_B" and s.kind == "nominal"]
    assert [s.state for s in te_nominal] == [{"A": 0}, {"A": 1}] * 2
    assert all(s.swing for s in steps if s.block == 1)
    assert not any(s.swing for s in session.build_steps(cells.get_cell(NAND2), TH, VDD, MAX_TR, 2, 2))


def test_plan_output_capacitance_in_each_off_state():
    """Block 4: Z in both A states with TE_B = 1, each edge, at the nominal slew and the capacitance slews; the
    bench plan at the nominal slew alone; TE_B's pin group runs it."""
    steps = steps_2x2()
    z = [s for s in steps if s.block == 4]
    assert {tuple(sorted(s.state.items())) for s in z} == {(("A", 0), ("TE_B", 1)), (("A", 1), ("TE_B", 1))}
    assert len(z) == 2 * 2 * (1 + 2)
    assert all(s.runs_with == "TE_B" and s.pin == "Z" for s in z)
    assert len([s for s in steps_2x2("bench") if s.block == 4]) == 2 * 2
    parts = session.split(ebufn(), steps, [("A",), ("TE_B",)])
    assert all(s.block != 4 for s in parts["A"]) and len([s for s in parts["TE_B"] if s.block == 4]) == len(z)


def test_plan_arcs_time_their_own_edges():
    """Enable and disable points only on the edge that turns Z on or off, the output edge by the state; the
    line has enable points but no disable ones; the effort sweep has A->Z alone."""
    steps = steps_2x2()
    got = {(s.block, s.kind, s.timing_type, s.edge, s.out_edge, s.state.get("A")) for s in steps
           if s.pin == "TE_B" and s.block in (2, 3) and s.kind in ("line", "nominal")}
    assert got == {(2, "line", "three_state_enable", "fall", "fall", 0),
                   (2, "line", "three_state_enable", "fall", "rise", 1),
                   (3, "nominal", "three_state_enable", "fall", "fall", 0),
                   (3, "nominal", "three_state_enable", "fall", "rise", 1),
                   (3, "nominal", "three_state_disable", "rise", "rise", 0),
                   (3, "nominal", "three_state_disable", "rise", "fall", 1)}
    assert {s.pin for s in steps if s.kind == "effort"} == {"A"}
    assert all(s.state == {"TE_B": 0} for s in steps if s.pin == "A" and s.block in (2, 3))


# --- the deck ----------------------------------------------------------------------------------------

def test_deck_keeps_an_off_output_and_pulls_a_released_one():
    text = deck()
    print(f"ebufn_4 deck: {len(text.splitlines())} lines")
    assert f"alter rh_{{$o}} = {session.R_KEEP:g}" in text
    assert f"alter rh_{{$out}} = {session.DISABLE_PULL:g}" in text
    assert "compose hz_te_b_z_fall values 1 1" in text and "compose hz_a_z_rise values 1 1" not in text
    assert "compose nom_a values 0 1" in text and "set zouts = ( z )" in text
    assert re.search(r"^VOH_Z ho_Z 0 pwl\(0 0 1 0\)$", text, re.M)
    assert "RESULT block=3z" in text and "RESULT block=4" in text and "swing=$&swing" in text


def test_deck_does_not_grow_with_the_grid():
    assert len(deck(n=5).splitlines()) == len(deck(n=8).splitlines())


def test_deck_of_a_cell_without_three_state_output_has_none_of_it():
    text = deck(NAND2)
    for word in ("hz_", "zouts", "R_KEEP", "swing=", "block=3z", "block=4", "ho_Y 0 pwl", "nom_a"):
        assert word not in text, word


def test_pin_group_deck_runs_block_4_only_with_te_b():
    line = dict(cmax=2.5e-13, tra=3e-11, trb=5e3, tda=1.4e-10, tdb=4e3, fingerprint="x" * 64)
    assert "set zouts" in deck(group=("TE_B",), line=line)
    assert "set zouts" not in deck(group=("A",), line=line)
    assert "set zouts" not in deck(group=())


# --- records -----------------------------------------------------------------------------------------

def records(steps, swing=0.05, z_sign=1.0, z0_off=0.02, t_mv_extra=0.0, bad=None):
    """A record for every step: block 1 with C 2 fF switching and 1.8 fF held; block 4 with C 8 fF (rise) and
    9 fF (fall) in A = 0, 7 and 10 fF in A = 1; blocks 2 and 3 delays and transitions that differ by state and
    output edge, so a swapped edge shows."""
    out = {}
    for s in steps:
        sign = 1 if s.edge == "rise" else -1
        if s.block == 1:
            sl, ld = (60e-12, 8e-15) if s.i < 0 else ([10e-12, 1.5e-9][s.i], [0.5e-15, 250e-15][s.j])
            out[s.id] = dict(sl=sl, ld=ld, w_a=1e-10, w_b=2e-10, wh_a=1e-10, wh_b=2e-10, v_pre=1e-3,
                             q_sw=sign * 2e-15 * FRAC * VDD, q_hold=sign * 1.8e-15 * FRAC * VDD, swing=swing)
            if s.k < 0:
                out[s.id]["k"] = 1 if s.pin == "A" else 0
        elif s.block == 4:
            c = {(0, "rise"): 8, (0, "fall"): 9, (1, "rise"): 7, (1, "fall"): 10}[(s.state["A"], s.edge)]
            sl = 100e-12 if s.i < 0 else [10e-12, 1.5e-9][s.i]
            out[s.id] = dict(sl=sl, w_a=1e-10, w_b=2e-10, q=z_sign * sign * (c + max(s.i, 0)) * 1e-15 * FRAC * VDD)
        else:
            base = {"rise": 50e-12, "fall": 80e-12}[s.out_edge] + 10e-12 * max(s.i, 0) + 20e-12 * max(s.j, 0)
            sl, ld = [10e-12, 122e-12, 1.5e-9][max(s.i, 0)], 0.5e-15 * 500 ** max(s.j, 0)
            if s.timing_type == "three_state_disable":
                before = s.held[s.output]
                out[s.id] = dict(sl=sl, ld=ld, w_a=0.9e-9, w_b=1.1e-9, t_in=T_IN,
                                 z0=before * VDD + (z0_off if before == 0 else -z0_off),
                                 t_mv=T_IN + 2 * base + t_mv_extra, o_a=T_IN + 2 * base, o_b=T_IN + 5 * base)
            else:
                end = VDD if s.out_edge == "rise" else 0.0
                out[s.id] = dict(sl=sl, ld=ld, w_a=0.9e-9, w_b=1.1e-9, t_in=T_IN, t_out=T_IN + base,
                                 o_a=T_IN, o_b=T_IN + 3 * base, v_end=end)
    return out


def text_of(steps, recs, drop=None, swing_on=None):
    """RESULT lines for the records as the deck prints them."""
    lines = []
    for s in steps:
        if s.id == drop:
            continue
        r = recs[s.id]
        key = s.key()
        k = str(r["k"]) if s.block == 1 and s.k < 0 else key[4]
        out = f" out={key[2]}" if key[2] else ""
        vals = " ".join(f"{n}={r[n]:.6g}" for n in session.VALUES[s.tag])
        if s.block == 1 and (s.swing if swing_on is None else swing_on):
            vals += f" swing={r['swing']:.6g}"
        lines.append(f"RESULT block={s.tag} pin={key[1]}{out} edge={s.edge} state={k} i={key[5]} j={key[6]} {vals}")
    return "\n".join(lines + ["RESULT end"]) + "\n"


def test_parse_reads_every_block():
    steps = steps_2x2()
    recs = records(steps)
    steps = [s for s in steps if s.kind != "line"]
    by_id, _ = session.parse(text_of(steps, recs), steps, EBUFN)
    print(f"{len(by_id)} records read")
    z = next(s for s in steps if s.block == 4)
    assert by_id[z.id]["q"] == near(recs[z.id]["q"], rel=1e-5)
    d = next(s for s in steps if s.timing_type == "three_state_disable")
    assert by_id[d.id]["z0"] == near(recs[d.id]["z0"], rel=1e-5)


def test_parse_swing_missing_or_extra_fails():
    steps = [s for s in steps_2x2() if s.kind != "line"]
    recs = records(steps)
    with pytest.raises(YocinError, match="swing of the outputs is missing"):
        session.parse(text_of(steps, recs, swing_on=False), steps, EBUFN)
    nand = [s for s in session.build_steps(cells.get_cell(NAND2), TH, VDD, MAX_TR, 2, 2) if s.kind == "nominal"
            and s.block == 1][:1]
    line = text_of(nand, records(nand), swing_on=True)
    with pytest.raises(YocinError, match="has no three-state output"):
        session.parse(line, nand, NAND2)


def test_parse_missing_block_4_line_fails():
    steps = [s for s in steps_2x2() if s.kind != "line"]
    z = next(s for s in steps if s.block == 4)
    with pytest.raises(YocinError, match="block 4 pin Z.*no RESULT line"):
        session.parse(text_of(steps, records(steps), drop=z.id), steps, EBUFN)


# --- the swing check ---------------------------------------------------------------------------------

@pytest.mark.parametrize("swing, ok", [(0.179, True), (0.181, False)])
def test_swing_just_inside_and_just_past_ten_percent(swing, ok):
    steps = steps_2x2()
    recs = records(steps, swing=swing)
    print(f"swing {swing} V against {pincap.SWING_LIMIT * VDD:.3f} V")
    if ok:
        pincap.check_swing(ebufn(), steps, recs, VDD)
        return
    with pytest.raises(YocinError, match=r"ebufn_4/A: block 1 pin A edge rise state TE_B=1 nominal.*swing 0\.181 V"):
        pincap.check_swing(ebufn(), steps, recs, VDD)


def test_swing_of_a_switching_pin_is_not_judged():
    """TE_B turns Z on, so Z swings the whole rail on its steps."""
    steps = steps_2x2()
    recs = records(steps)
    for s in steps:
        if s.block == 1 and s.pin == "TE_B":
            recs[s.id]["swing"] = 1.8
    pincap.check_swing(ebufn(), steps, recs, VDD)


def test_swing_missing_from_a_quiet_record_fails():
    steps = steps_2x2()
    recs = records(steps)
    del recs[next(s.id for s in steps if s.block == 1 and s.pin == "A")]["swing"]
    with pytest.raises(YocinError, match="no swing"):
        pincap.check_swing(ebufn(), steps, recs, VDD)


# --- the output's own capacitance --------------------------------------------------------------------

def test_output_capacitance_by_hand():
    """C = |Q| / (frac vdd); Liberty's figure the mean over the two off states at the nominal slew."""
    steps = steps_2x2()
    oc = pincap.output_caps(ebufn(), steps, records(steps), {"rise": FRAC, "fall": FRAC}, VDD)
    print("Z rise, fall:", oc["Z"]["rise"]["liberty"]["mean"], oc["Z"]["fall"]["liberty"]["mean"])
    assert oc["Z"]["rise"]["liberty"]["mean"] == near((8 + 7) / 2 * 1e-15, rel=1e-9)
    assert oc["Z"]["fall"]["liberty"]["mean"] == near((9 + 10) / 2 * 1e-15, rel=1e-9)
    assert [x["c"] for x in oc["Z"]["rise"]["states"]] == near([[8e-15, 9e-15], [7e-15, 8e-15]], rel=1e-9)
    assert oc["Z"]["rise"]["slews"] == [10e-12, 1.5e-9]


def test_output_capacitance_of_the_wrong_sign_fails():
    steps = steps_2x2()
    with pytest.raises(YocinError, match="not into the pin"):
        pincap.output_caps(ebufn(), steps, records(steps, z_sign=-1), {"rise": FRAC, "fall": FRAC}, VDD)


def test_output_capacitance_reversed_window_fails():
    steps = steps_2x2()
    recs = records(steps)
    z = next(s for s in steps if s.block == 4)
    recs[z.id]["w_a"], recs[z.id]["w_b"] = recs[z.id]["w_b"], recs[z.id]["w_a"]
    with pytest.raises(YocinError, match="window reversed"):
        pincap.output_caps(ebufn(), steps, recs, {"rise": FRAC, "fall": FRAC}, VDD)


def test_output_capacitance_of_the_bench_plan_is_the_nominal_slew():
    steps = steps_2x2("bench")
    oc = pincap.output_caps(ebufn(), steps, records(steps), {"rise": FRAC, "fall": FRAC}, VDD)
    assert oc["Z"]["rise"]["slews"] == [] and oc["Z"]["rise"]["liberty"]["mean"] == near(7.5e-15, rel=1e-9)


# --- timing ------------------------------------------------------------------------------------------

def test_timing_groups_take_each_edge_from_its_own_state():
    """The enable arc's cell_rise is A = 1's (Z driven high), its cell_fall A = 0's; each state's group holds its
    one edge; the disable arc's cell_rise is A = 0's (0 to Z). Delays differ by output edge, so a swap shows."""
    steps = steps_2x2()
    groups = timing.build(ebufn(), steps, records(steps), VDD)
    kinds = [(g["timing_type"], g["when"] and dict(g["when"]), sorted(g["tables"])) for g in groups]
    print(kinds)
    assert kinds == [("combinational", None, ["fall", "rise"]),
                     ("three_state_enable", None, ["fall", "rise"]),
                     ("three_state_enable", {"A": 0}, ["fall"]),
                     ("three_state_enable", {"A": 1}, ["rise"]),
                     ("three_state_disable", None, ["fall", "rise"]),
                     ("three_state_disable", {"A": 0}, ["rise"]),
                     ("three_state_disable", {"A": 1}, ["fall"])]
    enable, disable = groups[1], groups[4]
    assert enable["states"] == {"fall": {"A": 0}, "rise": {"A": 1}}
    assert enable["tables"]["rise"]["delay"][0][0] == near(50e-12) and enable["tables"]["fall"]["delay"][0][0] == near(80e-12)
    assert disable["states"] == {"rise": {"A": 0}, "fall": {"A": 1}}
    assert disable["tables"]["rise"]["delay"][0][0] == near(100e-12)
    assert disable["tables"]["rise"]["transition"][0][0] == near(150e-12)


@pytest.mark.parametrize("off, ok", [(0.17, True), (0.19, False)])
def test_disable_level_before_the_edge_just_inside_and_past_the_rail(off, ok):
    steps = steps_2x2()
    recs = records(steps, z0_off=off)
    if ok:
        timing.build(ebufn(), steps, recs, VDD)
        return
    with pytest.raises(YocinError, match="the pull holds it off"):
        timing.build(ebufn(), steps, recs, VDD)


def test_disable_move_before_the_edge_starts_fails():
    steps = steps_2x2()
    with pytest.raises(YocinError, match="before the input's edge starts"):
        timing.build(ebufn(), steps, records(steps, t_mv_extra=-5e-9), VDD)


def test_disable_move_before_the_threshold_is_a_negative_delay():
    """A slow input weakens the driver before its threshold: the move comes first, and the delay is negative."""
    rec = dict(z0=1.75, t_mv=0.8e-9, t_in=1e-9, o_a=0.9e-9, o_b=2e-9)
    d, t = timing.disable_measure(rec, "fall", 1, VDD, "test")
    assert d == near(-0.2e-9) and t == near(1.1e-9)


# --- Liberty -----------------------------------------------------------------------------------------

def liberty_text(out_caps=True):
    steps = steps_2x2()
    recs = records(steps)
    b = jobs.basis(EBUFN, CORNER)
    frac = {"rise": FRAC, "fall": FRAC}
    caps = pincap.by_output(b.cell, pincap.build(b.cell, steps, recs, frac, VDD))
    oc = pincap.output_caps(b.cell, steps, recs, frac, VDD) if out_caps else None
    groups = timing.build(b.cell, steps, recs, VDD)
    return liberty.render(b.cell, b.corner, b.header, 16.2656, b.kit.supplies, caps, groups, 2.5e-13, "test",
                          set(), oc)


def test_liberty_three_state_output_and_its_groups():
    text = liberty_text()
    z = text[text.index('pin ("Z")'):]
    for attr in ('three_state : "TE_B";', 'function : "A";', "capacitance : 0.0085;", "rise_capacitance : 0.0075;",
                 "fall_capacitance : 0.0095;", 'timing_type : "three_state_enable";',
                 'timing_type : "three_state_disable";', 'when : "!A";', 'when : "A";'):
        assert attr in z, attr
    assert z.count("under a 40 kOhm pull resistor") == 3


def test_liberty_without_the_outputs_own_capacitance_fails():
    with pytest.raises(YocinError, match="Z has no capacitance of its own"):
        liberty_text(out_caps=False)


def test_liberty_when_state_that_does_not_turn_the_output_off_fails():
    g = dict(related_pin="TE_B", output="Z", timing_sense="negative_unate", timing_type="three_state_enable",
             when={"A": 2})
    with pytest.raises(YocinError, match="does not give each side input"):
        liberty.check_when(ebufn(), g)
    fake = cells.Cell("tri", ["A", "B", "EN"], {"A": "switching", "B": "switching", "EN": "switching"},
                      {"Z": cells.Output("Z", "A&B", "!EN&!B")})
    g = dict(related_pin="EN", output="Z", timing_sense="positive_unate", timing_type="three_state_enable",
             when={"A": 0, "B": 1})
    with pytest.raises(YocinError, match="does not turn Z on or off"):
        liberty.check_when(fake, g)


def test_quiet_pin_miller_is_not_written():
    """cap.json holds no Miller part for A: no output follows it."""
    steps = steps_2x2()
    caps = pincap.by_output(ebufn(), pincap.build(ebufn(), steps, records(steps), {"rise": FRAC, "fall": FRAC}, VDD))
    e = jobs.cap_edge(caps["A"]["rise"], "quiet")
    assert e["miller"] == "n/a: output does not follow the pin"
    assert all(s["miller"] == "n/a: output does not follow the pin" for s in e["nominal_states"])
    assert isinstance(jobs.cap_edge(caps["TE_B"]["rise"], "switching")["miller"], list)


# --- a real bench job --------------------------------------------------------------------------------

BENCH_LOG = DATA / "bench_ebufn_4_tt_025C_1v80.txt"


def bench_job():
    """ebufn_4's bench job as ngspice ran it (tests/data/make_fixtures.py): its plan, records and text."""
    b = jobs.basis(EBUFN, CORNER)
    steps = b.steps(plan="bench")
    text = BENCH_LOG.read_text()
    by_id, _ = session.parse(text, steps, EBUFN)
    return b, session.resolve_tables(b.cell, steps, by_id), by_id, text


def test_real_bench_job_reads_levels_and_figures():
    """The level check passes with Z off in half the states; Z's capacitance is the charge over the swing, by
    hand from its own line; TE_B's enable steps swing Z the whole rail."""
    b, steps, by_id, text = bench_job()
    session.check_levels(b.cell, text, VDD, list(b.cell.inputs))
    oc = pincap.output_caps(b.cell, steps, by_id, {"rise": FRAC, "fall": FRAC}, VDD)
    z = next(s for s in steps if s.block == 4 and s.edge == "rise" and s.state == {"A": 0, "TE_B": 1})
    line = next(ln for ln in text.splitlines() if ln.startswith("RESULT block=4 pin=z edge=rise state=0 i=nom"))
    q = float(re.search(r" q=(\S+)", line).group(1))
    print(f"Z rise with A = 0: q {q:.4e} C, C {q / (FRAC * VDD) * 1e15:.3f} fF")
    assert oc["Z"]["rise"]["states"][0]["c_nominal"] == near(q / (0.6 * 1.8), rel=1e-6)
    assert by_id[z.id]["q"] == near(q, rel=1e-6)
    enable = [by_id[s.id]["swing"] for s in steps if s.block == 1 and s.pin == "TE_B" and s.edge == "fall"
              and s.kind == "nominal"]
    print("TE_B fall swings:", enable)
    assert min(enable) > 0.9 * VDD


@pytest.mark.xfail(strict=True, reason="listed miss: with the driver off, ebufn_4's A edge couples through the "
                   "output stage and moves a floating Z 0.30 V (17 % of vdd) at the nominal point and 0.47 to 0.55 V "
                   "at 0.5 fF, past the 10 % of vdd the Z-swing check allows (brief:cell:sky130_fd_sc_hd__ebufn_4 "
                   "on signoff/pending)")
def test_driver_off_a_steps_stay_within_ten_percent():
    b, steps, by_id, _ = bench_job()
    for s in steps:
        if s.block == 1 and s.pin == "A":
            print(f"A {s.edge} {s.kind} load {by_id[s.id]['ld'] * 1e15:.3g} fF: Z swings {by_id[s.id]['swing']:.3f} V")
    pincap.check_swing(b.cell, steps, by_id, VDD)


def test_disable_note_is_what_the_disable_check_reads():
    """The Liberty writer states the pull in the group's comment, and the disable check reads it back."""
    from yocin import disablecheck
    m = disablecheck.NOTE.fullmatch(liberty.disable_note())
    assert m and float(m.group(1)) == session.DISABLE_MOVE * 100 and float(m.group(2)) * 1e3 == session.DISABLE_PULL


def test_driver_on_fault_moves_z_the_whole_rail(tmp_path):
    """The planted fault (tests/faults/ebufn_driver_on.patch, applied to a copy) measures A with the driver on:
    Z follows A on every A step and the swing check fails it, where the clean bench job's driver-off swings stay
    under a third of vdd. About 40 s of ngspice."""
    import shutil
    import subprocess
    import sys
    for part in ("src", "decks", "cells", "kits", "netlists", "tests"):
        shutil.copytree(ROOT / part, tmp_path / part, ignore=shutil.ignore_patterns("__pycache__", "*.log"))
    shutil.copy(ROOT / "corners.toml", tmp_path / "corners.toml")
    patch = ROOT / "tests" / "faults" / "ebufn_driver_on.patch"
    r = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert r.returncode == 0 and "fuzz" not in r.stdout, r.stdout + r.stderr
    script = (
        "import sys\n"
        "sys.path.insert(0, 'tests')\n"
        "from pathlib import Path\n"
        "from common import nominal_result\n"
        "from yocin import jobs, pincap, session\n"
        f"b = jobs.basis('{EBUFN}', '{CORNER}')\n"
        "steps = b.steps(plan='bench')\n"
        "text = session.run_ngspice(b.deck(nominal_result(), plan='bench'), Path('run'), 'session', 'fault')\n"
        f"by_id, _ = session.parse(text, steps, '{EBUFN}')\n"
        "for s in steps:\n"
        "    if s.block == 1 and s.pin == 'A':\n"
        "        print('SWING', by_id[s.id]['swing'], flush=True)\n"
        "pincap.check_swing(b.cell, steps, by_id, b.corner.vdd)\n")
    print("running the faulted copy's ebufn_4 bench job", flush=True)
    run = subprocess.run([sys.executable, "-c", script], cwd=tmp_path, capture_output=True, text=True,
                         env={"PYTHONPATH": "src", "PATH": __import__("os").environ["PATH"],
                              "PDK_ROOT": __import__("os").environ.get("PDK_ROOT", "")})
    faulted = [float(ln.split()[1]) for ln in run.stdout.splitlines() if ln.startswith("SWING")]
    _, steps, by_id, _ = bench_job()
    clean = [by_id[s.id]["swing"] for s in steps if s.block == 1 and s.pin == "A"]
    print(f"A swings, driver on: {faulted}; driver off: {clean}")
    assert run.returncode != 0 and "the driver is not off" in run.stderr, run.stderr[-2000:]
    assert len(faulted) == len(clean) == 4
    assert min(faulted) > 0.6 * VDD and max(clean) < VDD / 3


def test_liberty_indexes_the_outputs_tables_by_the_nets_whole_capacitance():
    """STA adds Z's own capacitance to its net, so Z's tables index the session's load plus it (8.5 fF here, the
    mean of the rise and fall figures): the first index is 0.5 + 8.5 fF, and max_capacitance is C_max + 8.5 fF."""
    text = liberty_text()
    z = text[text.index('pin ("Z")'):]
    firsts = {float(m.split(",")[0]) for m in re.findall(r'index_2 \("([^"]+)"\)', z)}
    print("first load index of Z's tables:", firsts)
    assert len(firsts) == 1 and firsts.pop() == pytest.approx(0.009, rel=1e-6)
    assert "max_capacitance : 0.2585;" in z
    assert "indexed by the net's whole capacitance, Z's own (0.0085 pf) included" in text


def test_liberty_of_a_cell_without_three_state_output_is_not_shifted():
    """A driven output's tables index the session's load as it is."""
    from yocin.lookup import read_groups
    lib = ROOT / "lib" / CORNER / f"{NAND2}.lib"
    groups = read_groups(lib, NAND2)
    print(f"{len(groups)} groups of nand2_1")
    assert all(g.tables["cell_rise"].loads[0] == pytest.approx(0.5e-15, rel=1e-6) for g in groups)
