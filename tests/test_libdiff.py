"""libdiff: the largest change of any Liberty value between two versions of a cell (the benchmark report's
figure). Small hand-written libraries; each kind's largest change found whichever place holds it."""

import pytest

from yocin import YocinError, libdiff

CELL = "sky130_fd_sc_hd__inv_1"


def lib(c=0.002, rng=(0.0018, 0.0025), d=((0.01, 0.02), (0.03, 0.04)), s=((0.05, 0.06), (0.07, 0.08)),
        extra=""):
    rows = lambda t: ", \\\n".join('"' + ", ".join(f"{x:g}" for x in r) + '"' for r in t)  # noqa: E731
    return f"""library ("x") {{
    time_unit : "1ns";
    cell ("{CELL}") {{
        area : 3.75;
        pin ("A") {{
            direction : "input";
            capacitance : {c:g};
            rise_capacitance_range ({rng[0]:g}, {rng[1]:g});{extra}
        }}
        pin ("Y") {{
            direction : "output";
            timing () {{
                related_pin : "A";
                cell_rise ("t") {{
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.1");
                    values ({rows(d)});
                }}
                rise_transition ("t") {{
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.1");
                    values ({rows(s)});
                }}
            }}
        }}
    }}
}}
"""


def diff(tmp_path, old, new):
    (tmp_path / "a.lib").write_text(old)
    (tmp_path / "b.lib").write_text(new)
    return libdiff.compare(libdiff.values(tmp_path / "a.lib", CELL), libdiff.values(tmp_path / "b.lib", CELL), CELL)


def test_hand_figures(tmp_path):
    """0.002 -> 0.00201 is 0.5 %; a delay table entry 0.03 -> 0.0303 is 1 %; each under its own kind."""
    w = diff(tmp_path, lib(), lib(c=0.00201, d=((0.01, 0.02), (0.0303, 0.04))))
    assert w["C"][0] == pytest.approx(0.005, rel=1e-9) and w["C"][1][-2] == "capacitance"
    assert w["delay"][0] == pytest.approx(0.01, rel=1e-9) and w["delay"][1][-1] == 2
    assert "cell_rise" in w["delay"][1][-3]
    assert w["slew"][0] == 0 and w["range"][0] == 0 and w["index"][0] == 0


@pytest.mark.parametrize("first_bigger", [True, False])
def test_largest_in_either_place(tmp_path, first_bigger):
    """Two slews move by 2 % and 3 %; the 3 % one is reported wherever it stands."""
    big, small = 1.03, 1.02
    a, b = (big, small) if first_bigger else (small, big)
    w = diff(tmp_path, lib(), lib(s=((0.05 * a, 0.06), (0.07, 0.08 * b))))
    assert w["slew"][0] == pytest.approx(0.03, rel=1e-6)
    assert w["slew"][1][-1] == (0 if first_bigger else 3)


def test_range_bounds_both_read(tmp_path):
    w = diff(tmp_path, lib(), lib(rng=(0.0018, 0.002525)))
    assert w["range"][0] == pytest.approx(0.01, rel=1e-6) and w["range"][1][-1] == 1


def test_a_value_on_one_side_only_fails(tmp_path):
    with pytest.raises(YocinError, match="one side only"):
        diff(tmp_path, lib(), lib(extra="\n            fall_capacitance : 0.002;"))


def test_missing_garbled_or_other_cell_fails(tmp_path):
    with pytest.raises(YocinError, match="missing"):
        libdiff.values(tmp_path / "absent.lib", CELL)
    (tmp_path / "g.lib").write_text(lib()[:-3])
    with pytest.raises(YocinError, match="unbalanced"):
        libdiff.values(tmp_path / "g.lib", CELL)
    (tmp_path / "o.lib").write_text(lib())
    with pytest.raises(YocinError, match="no cell sky130_fd_sc_hd__nand2_1"):
        libdiff.values(tmp_path / "o.lib", "sky130_fd_sc_hd__nand2_1")


def test_committed_library_reads_whole():
    """The committed nand2_1: two arcs, four 9 x 8 tables each, two input pins with C and ranges."""
    from yocin import ROOT
    cell = "sky130_fd_sc_hd__nand2_1"
    v = libdiff.values(ROOT / "lib" / "tt_025C_1v80" / f"{cell}.lib", cell)
    kinds = [libdiff.kind(k) for k in v]
    assert kinds.count("delay") == 2 * 2 * 72 and kinds.count("slew") == 2 * 2 * 72
    assert kinds.count("C") == 2 * 3 and kinds.count("range") == 2 * 2 * 2
    assert libdiff.compare(v, v, cell)["delay"][0] == 0
