"""kitmedian: median error against the kit's tables in sets, on small hand-written reference csvs; every row
that can't be read fails with its file and line."""

import pytest

from yocin import YocinError, cli, kitmedian

HEAD = "cell,arc,timing_type,table,index,own_ps,kit_ps\n"
P = "sky130_fd_sc_hd__"


def write(tmp_path, rows, head=HEAD, name="ref.csv"):
    p = tmp_path / name
    p.write_text(head + "".join(r + "\n" for r in rows))
    return p


def row(cell="inv_1", arc="A-Y", table="cell_rise", own="110", kit="100"):
    return f"{P}{cell},{arc},combinational,{table},0 0,{own},{kit}"


# errors +10, -20, +5 % on inv_1 (default); +40 % on nand2_1 under a when condition
ROWS = [row(own="110"), row(own="80", table="cell_fall"), row(own="105", table="rise_transition"),
        row("nand2_1", "A-Y@!B", own="140")]


def test_hand_medians(tmp_path):
    s = kitmedian.sets(kitmedian.read(write(tmp_path, ROWS)))
    # pooled |e| 5, 10, 20, 40: mean of the middle two (10 + 20) / 2 = 15; signed -20, 5, 10, 40: (5 + 10) / 2
    f = s["pooled"]
    assert (f.n, f.med_abs, f.med, f.lo, f.hi, f.above) == (4, pytest.approx(15), pytest.approx(7.5),
                                                             pytest.approx(-20), pytest.approx(40), 2)
    # inv_1: |e| 5, 10, 20 -> 10; signed -20, 5, 10 -> 5
    assert s["inv_1"].med_abs == pytest.approx(10) and s["inv_1"].med == pytest.approx(5) and s["inv_1"].n == 3
    assert s["default"] == s["inv_1"] == s["inv_1 default"]
    assert s["nand2_1"].med_abs == pytest.approx(40) and s["when"].n == 1 and s["nand2_1 when"].n == 1
    assert s["cell_rise"].n == 2 and s["cell_rise"].med_abs == pytest.approx(25)  # (10 + 40) / 2


def test_at_split(tmp_path):
    """Everything after the first '@' is the condition; the entry lands in `when` and its cell's sets."""
    s = kitmedian.sets(kitmedian.read(write(tmp_path, [row("a221oi_2", "A1-Y@A2&!B1@x", own="90")])))
    assert s["when"].med == pytest.approx(-10) and s["a221oi_2"].n == 1 and s["a221oi_2 when"].n == 1
    assert "default" not in s and "a221oi_2 default" not in s


def test_above_limit_strict(tmp_path):
    rows = [row(own="110.01"), row(own="109.99"), row(own="89.99"), row(own="90.01"), row(own="110")]
    assert kitmedian.sets(kitmedian.read(write(tmp_path, rows)))["pooled"].above == 2  # 10.01 and -10.01


BAD = [("cell,arc,timing_type,table,index,own_ps,kit_p\n", [row()], 1, "header"),
       (HEAD, [row(), row() + ",x"], 3, "8 fields"),
       (HEAD, [row(), ""], 3, "0 fields"),
       (HEAD, [row(own="1O")], 2, "not a number"),
       (HEAD, [row(kit="")], 2, "not a number"),
       (HEAD, [row(kit="0")], 2, "is zero"),
       (HEAD, [row(), row(kit="0.0")], 3, "is zero"),
       (HEAD, [row(own="nan")], 2, "not finite"),
       (HEAD, [row(kit="inf")], 2, "not finite"),
       (HEAD, [row(arc="AY")], 2, "arc"),
       (HEAD, [row(arc="A-Y@")], 2, "arc"),
       (HEAD, [row(arc="@A-Y")], 2, "arc"),
       (HEAD, [], 1, "no entries"),
       ("", [], 1, "empty")]


@pytest.mark.parametrize("head,rows,line,what", BAD)
def test_failures_name_file_and_line(tmp_path, head, rows, line, what):
    p = write(tmp_path, rows, head)
    with pytest.raises(YocinError, match=rf"{p}:{line}: .*{what}"):
        kitmedian.read(p)


def test_missing_file(tmp_path):
    with pytest.raises(YocinError, match="missing"):
        kitmedian.read(tmp_path / "none.csv")


def test_cli_before_after(tmp_path, capsys):
    a, b = write(tmp_path, ROWS, name="a.csv"), write(tmp_path, ROWS[:3], name="b.csv")
    assert cli.main(["kitmedian", "--csv", str(a), "--csv", str(b), "--label", "before", "--label", "after"]) == 0
    out = capsys.readouterr().out
    assert "| before entries |" in out and "| after entries |" in out
    assert "| pooled | 4 | 15.000 | +7.500 | -20.000 .. +40.000 | 2 | 3 | 10.000 | +5.000 |" in out
    when = next(ln for ln in out.splitlines() if ln.startswith("| nand2_1 when |"))
    assert when.endswith("| 1 | - | - | - | - | - |")  # only before has it: 40 % is above 10


def test_cli_fails_on_stderr(tmp_path, capsys):
    p = write(tmp_path, [row(kit="0")])
    assert cli.main(["kitmedian", "--csv", str(p)]) != 0
    assert f"{p}:2:" in capsys.readouterr().err
    assert cli.main(["kitmedian", "--csv", str(p), "--label", "a", "--label", "b"]) != 0


def test_negative_kit_value_is_relative_to_its_sign(tmp_path):
    """The kit's own table holds negative delays (a221oi_2 C1 cell_fall at its slowest slew); signoff keeps them:
    own -9.5 ps against kit -13.3392 ps is (-9.5 + 13.3392) / -13.3392 = -28.78 %."""
    s = kitmedian.sets(kitmedian.read(write(tmp_path, [row(own="-9.5", kit="-13.3392")])))
    assert s["pooled"].med == pytest.approx(-28.7813, abs=1e-4) and s["pooled"].med_abs == pytest.approx(28.7813, abs=1e-4)


def test_groups_each_timing_group_its_own_set(tmp_path):
    s = kitmedian.sets(kitmedian.read(write(tmp_path, ROWS)), groups=True)
    # inv_1 A-Y holds +10, -20, +5 %; nand2_1's group A-Y@!B +40 %
    assert s["inv_1 A-Y"].n == 3 and s["inv_1 A-Y"].med_abs == pytest.approx(10)
    assert s["nand2_1 A-Y@!B"].n == 1 and s["nand2_1 A-Y@!B"].med == pytest.approx(40)
    assert "inv_1 A-Y" not in kitmedian.sets(kitmedian.read(write(tmp_path, ROWS)))


def test_constraint_tables_stand_apart_from_the_delay_sets(tmp_path):
    """sdfxtp_1's CLK->Q delay joins the delay sets; its setup and hold tables do not move them and have sets of
    their own: constraints pooled, per cell and per timing_type."""
    flop = [f"{P}sdfxtp_1,CLK-Q,rising_edge,cell_rise,0 0,130,100",                      # +30 %
            f"{P}sdfxtp_1,D-CLK,setup_rising,rise_constraint,0 0,150,100",              # +50 %
            f"{P}sdfxtp_1,D-CLK,hold_rising,fall_constraint,0 0,40,100",                # -60 %
            f"{P}sdfxtp_1,SCE-CLK,setup_rising,fall_constraint,0 0,120,100"]            # +20 %
    s = kitmedian.sets(kitmedian.read(write(tmp_path, ROWS + flop)))
    # delays: inv_1 +10, -20, +5; nand2_1 +40; sdfxtp_1 +30: |e| 5, 10, 20, 30, 40 -> 20
    assert s["pooled"].n == 5 and s["pooled"].med_abs == pytest.approx(20)
    assert s["sdfxtp_1"].n == 1 and s["sdfxtp_1"].med == pytest.approx(30) and s["sdfxtp_1 default"].n == 1
    assert "rise_constraint" not in s and "fall_constraint" not in s
    assert s["constraints"].n == 3 and s["constraints"].med_abs == pytest.approx(50)
    assert s["sdfxtp_1 constraints"] == s["constraints"]
    assert s["setup_rising constraints"].n == 2 and s["setup_rising constraints"].med == pytest.approx(35)
    assert s["hold_rising constraints"].med == pytest.approx(-60)
    names = list(s)
    assert names.index("cell_rise") < names.index("constraints")


def test_only_constraints_leave_the_delay_sets_empty(tmp_path):
    s = kitmedian.sets(kitmedian.read(write(tmp_path, [f"{P}sdfxtp_1,D-CLK,setup_rising,rise_constraint,0 0,110,100"])))
    assert "pooled" not in s and s["constraints"].med == pytest.approx(10)


def test_constraint_tables_stand_apart(tmp_path):
    """Setup, hold and pulse-width rows leave the delay sets and form their own: pooled, each cell's, each
    timing_type's."""
    rows = ROWS + [f"{P}sdfxtp_1,D-D,setup_rising,rise_constraint,0 0,130,100",
                   f"{P}sdfxtp_1,D-D,hold_rising,fall_constraint,0 0,-90,-100",
                   f"{P}sdfxtp_1,CLK-CLK,min_pulse_width,rise_constraint,0,150,100"]
    s = kitmedian.sets(kitmedian.read(write(tmp_path, rows)))
    print({k: (v.n, v.med) for k, v in s.items()})
    # the delay sets as without them
    assert s["pooled"].n == 4 and s["pooled"].med_abs == pytest.approx(15) and "sdfxtp_1" not in s
    # constraints: +30, -10, +50 %
    assert s["constraints"].n == 3 and s["constraints"].med == pytest.approx(30)
    assert s["sdfxtp_1 constraints"].n == 3
    assert s["setup_rising constraints"].med == pytest.approx(30)
    assert s["hold_rising constraints"].med == pytest.approx(-10)
    assert s["min_pulse_width constraints"].n == 1
