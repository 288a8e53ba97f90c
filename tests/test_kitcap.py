"""kitref (Liberty pin capacitances) and the kitcap gate (architecture 6.2, A2)."""

import pytest

from yocin import YocinError
from yocin.kitcap import KITCAP_MEDIAN_PCT, kitcap, main, text_table
from yocin.kitref import FIGURES, pin_caps

CORNER = "tt_025C_1v80"


def liberty(unit, cells):
    """A small Liberty text; cells: {cell: {pin: (capacitance, rise, fall)}} in `unit`."""
    out = [f'library (x) {{\n  capacitive_load_unit (1.0, "{unit}");']
    for cell, pins in cells.items():
        out.append(f'  cell ("{cell}") {{\n    area : 1.0;\n    pg_pin (VPWR) {{ pg_type : primary_power; }}')
        for pin, (c, r, f) in pins.items():
            out.append(f"    pin ({pin}) {{\n      direction : input;\n      capacitance : {c};\n"
                       f'      rise_capacitance : {r};\n      fall_capacitance : {f};\n'
                       f'      internal_power () {{ rise_power (t) {{ values ("1, 2"); }} }}\n    }}')
        out.append('    pin ("Y") { direction : output; capacitance : 9; function : "(!A)"; }\n'
                   '    test_cell () { pin (T) { direction : input; capacitance : 9; } }\n  }')
    out.append("}\n")
    return "\n".join(out)


def setup(tmp_path, ours, kit):
    """ours / kit: {cell: {pin: (c, r, f)}} in pF; writes lib/<corner>/<cell>.lib and kit.lib."""
    folder = tmp_path / "lib" / CORNER
    folder.mkdir(parents=True)
    for cell, pins in ours.items():
        (folder / f"{cell}.lib").write_text(liberty("pf", {cell: pins}))
    (tmp_path / "kit.lib").write_text(liberty("pf", kit))
    return tmp_path / "lib", tmp_path / "kit.lib"


def test_pin_caps_units(tmp_path):
    for unit, scale in (("pf", 1000.0), ("ff", 1.0)):
        p = tmp_path / f"{unit}.lib"
        p.write_text(liberty(unit, {"c1": {"A": (0.002, 0.0021, 0.0019)},
                                    "c2": {"A": (0.5, 0.6, 0.4), "B": (0.7, 0.8, 0.6)}}))
        got = pin_caps(p, "c2")
        assert set(got) == {"A", "B"}   # no output pin, no test_cell pin
        assert got["B"] == pytest.approx({"capacitance": 0.7 * scale, "rise_capacitance": 0.8 * scale,
                                          "fall_capacitance": 0.6 * scale})
        assert pin_caps(p, "c1")["A"]["rise_capacitance"] == pytest.approx(0.0021 * scale)


def test_pin_caps_missing_cell(tmp_path):
    p = tmp_path / "k.lib"
    p.write_text(liberty("pf", {"c1": {"A": (1, 1, 1)}}))
    with pytest.raises(YocinError, match="c9"):
        pin_caps(p, "c9")


def test_pin_caps_kit_file():
    from yocin.kit import load_kit
    caps = pin_caps(load_kit().liberty(CORNER), "sky130_fd_sc_hd__sdfxtp_1")
    assert set(caps) == {"CLK", "D", "SCD", "SCE"}
    assert all(0 < v < 20 for p in caps.values() for v in p.values())


@pytest.mark.parametrize("ours,passed", [("0.0022", True), ("0.0022001", False), ("0.0021", True)])
def test_gate_at_limit(tmp_path, ours, passed):
    # kit 2 fF; ours 2.2 fF is exactly 10 %, 2.2001 fF just past it
    lib, kit = setup(tmp_path, {"c": {"A": (ours, ours, ours)}}, {"c": {"A": ("0.002",) * 3}})
    res = kitcap(CORNER, lib, kit_lib=kit)
    assert res.passed is passed
    assert (float(res.median_pct) <= KITCAP_MEDIAN_PCT) is passed


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_worst_pin(tmp_path, order):
    # pin B is off by 30 % on fall, pin A by 5 %; worst is B whatever the order
    vals = {"A": ("0.00105", "0.00105", "0.00105"), "B": ("0.001", "0.001", "0.0013")}
    pins = {p: vals[p] for p in order}
    lib, kit = setup(tmp_path, {"c": pins}, {"c": {p: ("0.001",) * 3 for p in order}})
    w = kitcap(CORNER, lib, kit_lib=kit).worst
    assert (w.pin, w.figure, float(w.ours_ff), float(w.kit_ff)) == ("B", "fall_capacitance", 1.3, 1.0)
    assert float(w.error_pct) == pytest.approx(30.0)


def test_cell_medians(tmp_path):
    lib, kit = setup(tmp_path, {"good": {"A": ("0.00102",) * 3}, "bad": {"A": ("0.0012",) * 3}},
                     {"good": {"A": ("0.001",) * 3}, "bad": {"A": ("0.001",) * 3}})
    res = kitcap(CORNER, lib, kit_lib=kit)
    assert {c: float(m) for c, m in res.cell_medians.items()} == pytest.approx({"good": 2.0, "bad": 20.0})
    assert res.cells_over() == ["bad"]


def test_missing_lib_dir(tmp_path):
    with pytest.raises(YocinError, match="missing"):
        kitcap(CORNER, tmp_path / "nolib", kit_lib=tmp_path / "kit.lib")
    assert main(["kitcap", "--corner", CORNER, "--lib-dir", str(tmp_path / "nolib")]) == 2


def test_no_lib_file(tmp_path):
    (tmp_path / "lib" / CORNER).mkdir(parents=True)
    with pytest.raises(YocinError, match="no .lib"):
        kitcap(CORNER, tmp_path / "lib", kit_lib=tmp_path / "kit.lib")


@pytest.mark.parametrize("old,new", [("rise_capacitance : 0.001;", "rise_capacitance : abc;"),
                                     ("fall_capacitance : 0.001;", "")])
def test_garbled_pin(tmp_path, old, new):
    lib, kit = setup(tmp_path, {"c": {"A": ("0.001",) * 3}}, {"c": {"A": ("0.001",) * 3}})
    f = lib / CORNER / "c.lib"
    f.write_text(f.read_text().replace(old, new))
    with pytest.raises(YocinError, match="pin A.*(rise|fall)_capacitance"):
        kitcap(CORNER, lib, kit_lib=kit)


def test_cell_absent_from_kit(tmp_path):
    lib, kit = setup(tmp_path, {"c": {"A": ("0.001",) * 3}}, {"other": {"A": ("0.001",) * 3}})
    with pytest.raises(YocinError, match=r"cell c of .*c\.lib has no entry in the kit Liberty .*kit\.lib: no kit "):
        kitcap(CORNER, lib, kit_lib=kit)


def test_pin_sets_differ(tmp_path):
    lib, kit = setup(tmp_path, {"c": {"A": ("0.001",) * 3}},
                     {"c": {"A": ("0.001",) * 3, "B": ("0.001",) * 3}})
    with pytest.raises(YocinError, match="input pins"):
        kitcap(CORNER, lib, kit_lib=kit)


def test_cli_exit_and_markdown(tmp_path, capsys, monkeypatch):
    """run() reads the kit Liberty of the corner from the kit; here a fake kit names a synthetic file."""
    import types

    import yocin.kitcap
    lib, kit = setup(tmp_path, {"c": {"A": ("0.0021",) * 3}}, {"c": {"A": ("0.002",) * 3}})
    monkeypatch.setattr(yocin.kitcap, "load_kit", lambda: types.SimpleNamespace(liberty=lambda c: kit))
    md = tmp_path / "kitcap.md"
    assert main(["kitcap", "--corner", CORNER, "--lib-dir", str(lib), "--markdown", str(md)]) == 0
    assert "| c | A | capacitance | 2.1000 | 2.0000 | 5.00 |" in md.read_text()
    assert "PASS" in capsys.readouterr().out
    (lib / CORNER / "c.lib").write_text(liberty("pf", {"c": {"A": ("0.0023",) * 3}}))
    assert main(["kitcap", "--corner", CORNER, "--lib-dir", str(lib)]) == 1
    out = capsys.readouterr().out
    assert "FAIL" in out and "worst c/A capacitance ours 2.3000 fF, kit 2.0000 fF" in out


def three_state_lib(z_cap, unit="pf"):
    """A Liberty of one three-state cell: input A (2 fF) and output Z with three_state and, where given, its own
    capacitance."""
    cap = f"      capacitance : {z_cap};\n" if z_cap is not None else ""
    return (f'library (x) {{\n  capacitive_load_unit (1.0, "{unit}");\n  cell ("tri") {{\n    area : 1.0;\n'
            f"    pin (A) {{\n      direction : input;\n      capacitance : 0.002;\n"
            f"      rise_capacitance : 0.002;\n      fall_capacitance : 0.002;\n    }}\n"
            f'    pin (Z) {{\n      direction : output;\n      function : "A";\n      three_state : "TE_B";\n'
            f"{cap}    }}\n  }}\n}}\n")


def test_three_state_output_is_one_row(tmp_path):
    """Z's own capacitance against the kit's, the one figure the kit gives a three-state output; unequal values
    in both orders give the same row with the sign of the error."""
    folder = tmp_path / "lib" / CORNER
    folder.mkdir(parents=True)
    for ours, kit, err in ((0.006, 0.004, 50.0), (0.004, 0.006, -100 / 3)):
        (folder / "tri.lib").write_text(three_state_lib(ours))
        (tmp_path / "kit.lib").write_text(three_state_lib(kit))
        res = kitcap(CORNER, tmp_path / "lib", tmp_path / "kit.lib")
        z = [r for r in res.rows if r.pin == "Z"]
        print([(r.pin, r.figure, float(r.error_pct)) for r in res.rows])
        assert [(r.figure, float(r.error_pct)) for r in z] == [("capacitance", pytest.approx(err))]
        assert len(res.rows) == 4


def test_three_state_output_without_capacitance_fails(tmp_path):
    p = tmp_path / "k.lib"
    p.write_text(three_state_lib(None))
    with pytest.raises(YocinError, match="three-state output Z lacks capacitance"):
        pin_caps_three_state(p)


def test_three_state_output_missing_from_one_side_fails(tmp_path):
    folder = tmp_path / "lib" / CORNER
    folder.mkdir(parents=True)
    (folder / "tri.lib").write_text(three_state_lib(0.006))
    (tmp_path / "kit.lib").write_text(three_state_lib(0.006).replace('      three_state : "TE_B";\n', ""))
    with pytest.raises(YocinError, match=r"three-state outputs \['Z'\] in .*, \[\] in"):
        kitcap(CORNER, tmp_path / "lib", tmp_path / "kit.lib")


def test_kit_ebufn_4_z_capacitance():
    from yocin.kit import load_kit
    got = pin_caps_three_state(load_kit().liberty(CORNER), "sky130_fd_sc_hd__ebufn_4")
    print("kit ebufn_4 Z:", got)
    assert set(got) == {"Z"} and 1 < got["Z"]["capacitance"] < 20


def pin_caps_three_state(path, cell="tri"):
    from yocin.kitref import Library
    return {p: {f: float(v) for f, v in c.items()} for p, c in Library(path).pin_caps(cell, three_state=True).items()}


# ---------------------------------------------------------------------------------------- flip-flop

SDF = "sky130_fd_sc_hd__sdfxtp_1"


def flop_lib(caps: dict, unit="pf") -> str:
    """A Liberty of sdfxtp_1 as yocin writes it: an ff group, a clock pin, data pins with setup and hold groups,
    Q with its rising_edge group. caps: {pin: (capacitance, rise, fall)} in `unit`."""
    table = ('        rise_constraint (c3) { index_1 ("0.01, 0.1225, 1.5"); index_2 ("0.01, 0.1225, 1.5"); '
             'values ("0.1, 0.2, 0.3", "0.1, 0.2, 0.3", "0.1, 0.2, 0.3"); }\n')
    out = [f'library (x) {{\n  capacitive_load_unit (1.0, "{unit}");\n  cell ("{SDF}") {{\n    area : 20.0;',
           '    ff (IQ, IQN) { clocked_on : "CLK"; next_state : "(D&!SCE) | (SCD&SCE)"; }',
           "    pg_pin (VPWR) { pg_type : primary_power; }"]
    for pin, (c, r, f) in caps.items():
        out.append(f"    pin ({pin}) {{\n      direction : input;\n"
                   + ("      clock : true;\n" if pin == "CLK" else "")
                   + f"      capacitance : {c};\n      rise_capacitance : {r};\n      fall_capacitance : {f};")
        if pin == "CLK":
            out.append('      timing () { related_pin : "CLK"; timing_type : min_pulse_width;\n'
                       '        rise_constraint (p3) { index_1 ("0.01, 0.1225, 1.5"); values ("0.2, 0.2, 0.3"); } }')
        else:
            for kind in ("setup_rising", "hold_rising"):
                out.append(f'      timing () {{ related_pin : "CLK"; timing_type : {kind};\n{table}      }}')
        out.append("    }")
    out.append('    pin (Q) {\n      direction : output;\n      function : "IQ";\n'
               '      timing () { related_pin : "CLK"; timing_type : rising_edge; timing_sense : non_unate;\n'
               '        cell_rise (d2) { index_1 ("0.01, 1.5"); index_2 ("0.5, 100"); values ("0.3, 0.9", "0.4, 1.0"); }'
               "\n      }\n    }\n  }\n}\n")
    return "\n".join(out)


FLOP = {"CLK": ("0.0018", "0.0019", "0.0017"), "D": ("0.0016", "0.0017", "0.0015"),
        "SCD": ("0.0017", "0.0018", "0.0016"), "SCE": ("0.0035", "0.0036", "0.0034")}


def flop_setup(tmp_path, ours: dict, kit: str) -> tuple:
    folder = tmp_path / "lib" / CORNER
    folder.mkdir(parents=True)
    (folder / f"{SDF}.lib").write_text(flop_lib(ours))
    (tmp_path / "kit.lib").write_text(kit)
    return tmp_path / "lib", tmp_path / "kit.lib"


def test_flip_flop_clock_and_data_pins_compared(tmp_path):
    """CLK (a clock pin) and the data pins are rows like any input pin; Q, the ff group and the timing groups are
    not read. Ours 10 % above the kit on every SCE figure, 5 % below on CLK fall, equal elsewhere."""
    print("kitcap on a made-up sdfxtp_1 pair", flush=True)
    kit = dict(FLOP)
    ours = dict(FLOP, SCE=("0.00385", "0.00396", "0.00374"), CLK=("0.0018", "0.0019", "0.001615"))
    lib, kit_lib = flop_setup(tmp_path, ours, flop_lib(kit))
    res = kitcap(CORNER, lib, kit_lib=kit_lib)
    print(text_table(res))
    assert [(r.pin, r.figure) for r in res.rows] == [(p, f) for p in ("CLK", "D", "SCD", "SCE") for f in FIGURES]
    errors = {(r.pin, r.figure): float(r.error_pct) for r in res.rows}
    assert errors[("CLK", "fall_capacitance")] == pytest.approx(-5.0)
    assert all(errors[("SCE", f)] == pytest.approx(10.0) for f in FIGURES)
    assert res.cells == [SDF] and res.passed


def test_flip_flop_against_the_kit_file(tmp_path):
    """Our made-up sdfxtp_1 against the kit's own entry: the same four pins, each figure a row with its error."""
    from yocin.kit import load_kit
    kit_path = load_kit().liberty(CORNER)
    lib, _ = flop_setup(tmp_path, FLOP, "")
    res = kitcap(CORNER, lib, kit_lib=kit_path)
    assert {r.pin for r in res.rows} == {"CLK", "D", "SCD", "SCE"} and len(res.rows) == 12
    for r in res.rows:
        assert r.kit_ff > 0 and r.error_pct == (r.ours_ff - r.kit_ff) / r.kit_ff * 100


@pytest.mark.parametrize("kit, says", [
    (flop_lib(FLOP).replace(SDF, "sky130_fd_sc_hd__sdfxtp_2"), f"cell {SDF} of "),
    (flop_lib(FLOP).replace("clock : true;\n      capacitance : 0.0018;\n      rise_capacitance : 0.0019;\n"
                            "      fall_capacitance : 0.0017;",
                            "clock : true;\n      capacitance : 0.0018;\n      rise_capacitance : 0.0019;"),
     "the kit's Liberty: "),
    (flop_lib({p: v for p, v in FLOP.items() if p != "CLK"}), "input pins ['CLK', 'D', 'SCD', 'SCE'] in "),
])
def test_flip_flop_missing_kit_entry_fails(tmp_path, kit, says):
    lib, kit_lib = flop_setup(tmp_path, FLOP, kit)
    with pytest.raises(YocinError) as e:
        kitcap(CORNER, lib, kit_lib=kit_lib)
    print(e.value)
    assert says in str(e.value)
    assert "kit.lib" in str(e.value)
