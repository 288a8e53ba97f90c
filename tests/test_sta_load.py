"""OpenSTA's stage load from capacitance ranges."""

import pytest

from yocin import cells, kit, liberty, sta

INV = "sky130_fd_sc_hd__inv_1"
A221 = "sky130_fd_sc_hd__a221oi_2"
CORNER = "tt_025C_1v80"
SLEWS, LOADS = [10e-12, 1.5e-9], [0.5e-15, 100e-15]
DELAY = [[20e-12, 60e-12], [80e-12, 200e-12]]
TRANS = [[10e-12, 90e-12], [150e-12, 300e-12]]
SLEW_NS, LOAD_PF = 0.1, 0.01
PRINTED_PF = 6e-7                                        # half of the last printed digit, and a little

# A1's ranges and means in fF: no two of the seven values a load could be taken from are alike
A1_RISE = dict(mean=2.0, range=(1.5, 2.5))
A1_FALL = dict(mean=2.4, range=(1.1, 3.3))
SIDE = dict(mean=9.0, range=(8.0, 10.0))

# A1's sensitising states of a221oi_2 (A2 = 1, C1 = 0, not B1 & B2)
STATES = [{"A2": 1, "B1": 0, "B2": 0, "C1": 0}, {"A2": 1, "B1": 0, "B2": 1, "C1": 0},
          {"A2": 1, "B1": 1, "B2": 0, "C1": 0}]
OTHER = {"rise": "fall", "fall": "rise"}


def tables() -> dict:
    tab = dict(slews=SLEWS, loads=LOADS, delay=DELAY, transition=TRANS)
    return {"rise": tab, "fall": tab}


def cap(fF: dict) -> dict:
    return {"liberty": dict(mean=fF["mean"] * 1e-15, range=tuple(x * 1e-15 for x in fF["range"]))}


def render(name: str, groups: list[dict], caps: dict) -> str:
    cell = cells.get_cell(name)
    k_ = kit.load_kit()
    caps = {p: caps.get(p, {"rise": cap(SIDE), "fall": cap(SIDE)}) for p in cell.inputs}
    return liberty.render(cell, kit.corner(CORNER), k_.header(), 10.0, k_.supplies, caps, groups, 0.1e-12,
                          "tests/test_sta_load.py")


@pytest.fixture(scope="module")
def lib_dir(tmp_path_factory):
    """inv_1 as the driver, and a221oi_2 as the receiver with a default A1 -> Y group and a `when` group per
    state."""
    d = tmp_path_factory.mktemp("load_lib")
    base = dict(output="Y", timing_sense="negative_unate", timing_type="combinational", tables=tables())

    # write the driver
    inv = [dict(base, related_pin="A", when=None, states={"rise": {}, "fall": {}}, per_point={})]
    (d / f"{INV}.lib").write_text(render(INV, inv, {}))

    # write the receiver
    a221 = [dict(base, related_pin="A1", when=None, states={"rise": STATES[0], "fall": STATES[0]}, per_point={})]
    a221 += [dict(base, related_pin="A1", when=st, states={"rise": st, "fall": st}) for st in STATES]
    text = render(A221, a221, {"A1": {"rise": cap(A1_RISE), "fall": cap(A1_FALL)}})
    assert "rise_capacitance_range (0.0015, 0.0025)" in text and "fall_capacitance_range (0.0011, 0.0033)" in text
    (d / f"{A221}.lib").write_text(text)
    return d


def run(lib_dir, tmp_path, state: dict, how: str):
    """in -> u0 (inv_1) -> n1 -> u1/A1 -> out, u1's side inputs tied to constants or free ports under case
    analysis."""
    if how == "tied":
        ports, decl, case = "in, out", "  input in;\n", None
        conns = ", ".join(f".{p}(1'b{v})" for p, v in state.items())
    else:
        ports, decl = "in, a2, b1, b2, c1, out", "  input in, a2, b1, b2, c1;\n"
        conns, case = ".A2(a2), .B1(b1), .B2(b2), .C1(c1)", {p.lower(): v for p, v in state.items()}
    v = tmp_path / "t.v"
    v.write_text(f"module t ({ports});\n{decl}  output out;\n  wire n1;\n"
                 f"  {INV} u0 (.A(in), .Y(n1));\n"
                 f"  {A221} u1 (.A1(n1), {conns}, .Y(out));\nendmodule\n")
    text = sta.run_dcalc(lib_dir, v, "t", "in", "out", [("u0/A", "u0/Y"), ("u1/A1", "u1/Y")], SLEW_NS, SLEW_NS,
                         LOAD_PF, tmp_path / "sta.log", case=case)
    return sta.parse(text, "sta.log")


def test_the_ranges_tell_every_wrong_load_apart():
    """A load from the other edge's range, the scalar rise_ or fall_capacitance, or capacitance would fail."""
    values = [*A1_RISE["range"], *A1_FALL["range"], A1_RISE["mean"], A1_FALL["mean"],
              (A1_RISE["mean"] + A1_FALL["mean"]) / 2]
    gaps = [abs(a - b) * 1e-3 for k, a in enumerate(values) for b in values[k + 1:]]
    assert min(gaps) > 100 * PRINTED_PF


@pytest.mark.parametrize("how", ["tied", "case"])
@pytest.mark.parametrize("state", STATES, ids=["B1lo_B2lo", "B1lo_B2hi", "B1hi_B2lo"])
def test_load_is_the_range_top_in_max_and_bottom_in_min_per_net_edge(lib_dir, tmp_path, state, how):
    """n1's load, in the path report's Cap at u0/Y and in report_dcalc's total_output_net_capacitance of u0, is
    A1's range of n1's edge, whatever u1's side inputs are tied to or cased to."""
    print(f"u1 side inputs {how} {state}")
    rep = run(lib_dir, tmp_path, state, how)
    ranges = {"rise": A1_RISE["range"], "fall": A1_FALL["range"]}
    for (edge, analysis), path in rep.paths.items():
        net_edge = OTHER[edge]
        want = ranges[net_edge][1 if analysis == "max" else 0] * 1e-3
        (pt,) = [x for x in path.points if x.pin == "u0/Y"]
        (arc,) = rep.arcs[(analysis, "u0/A", edge)]
        print(f"  in {edge} {analysis}: n1 {pt.edge}, Cap {pt.cap} pF, report_dcalc {arc.load} pF, range {want} pF")
        assert pt.edge == arc.out_edge == net_edge
        assert pt.cap == pytest.approx(want, abs=PRINTED_PF), (edge, analysis)
        assert arc.load == pytest.approx(want, abs=PRINTED_PF), (edge, analysis)
