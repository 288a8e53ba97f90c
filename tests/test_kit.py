"""Kit descriptor, corners and the Liberty header reader (architecture 5.1, review O2)."""

import re

import pytest

from yocin import YocinError
from yocin.kit import corner, load_corners, load_kit, read_header

HEADER = """library (t) {
  /* a comment { with a brace */
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1.0, "pf");
  default_max_transition : 1.5;
  slew_lower_threshold_pct_rise : 20.0;
  slew_lower_threshold_pct_fall : 20.0;
  slew_upper_threshold_pct_rise : 80.0;
  slew_upper_threshold_pct_fall : 80.0;
  input_threshold_pct_rise : 50.0;
  input_threshold_pct_fall : 50.0;
  output_threshold_pct_rise : 50.0;
  output_threshold_pct_fall : 50.0;
  operating_conditions ("x") { voltage : 1.8; }
  normalized_driver_waveform ("tmpl") {
    driver_waveform_name : "ramp";
    index_1 ("0.01, 0.1");
    values ("0, 0.5", \\
            "0, 1.0");
  }
  cell (c) {
    area : 1;
  }
}
"""


def write(tmp_path, text):
    p = tmp_path / "h.lib"
    p.write_text(text)
    return p


def test_six_kit_headers_agree():
    """O2: one source header stands for all six kit corners."""
    kit = load_kit()
    heads = {c: read_header(kit.liberty(c)) for c in kit.liberty_files}
    assert len(heads) == 6
    ref = kit.header()
    assert kit.source_header == kit.liberty("tt_025C_1v80")
    for c, h in heads.items():
        assert h == ref, c
    assert (ref.slew_lower_threshold_pct_rise, ref.slew_upper_threshold_pct_fall) == (20.0, 80.0)
    assert (ref.input_threshold_pct_rise, ref.output_threshold_pct_fall) == (50.0, 50.0)
    assert ref.capacitive_load_unit == (1.0, "pf") and ref.time_unit == "1ns"
    assert ref.time_scale == 1e-9 and ref.cap_scale == 1e-12
    assert ref.default_max_transition == 1.5
    assert ref.driver_waveform_name == "ramp" and ref.driver_model == "ramp"


def test_kit_fields():
    kit = load_kit()
    assert kit.sections == ("tt", "ss", "ff", "sf", "fs")
    assert kit.supplies == {"VPWR": "power", "VGND": "ground", "VPB": "nwell", "VNB": "pwell"}
    for p in (kit.models, kit.magicrc, kit.spice, kit.lef):
        assert p.is_file()
    assert kit.mag_dir.is_dir()
    assert kit.cell_area("sky130_fd_sc_hd__nand2_1") == pytest.approx(1.38 * 2.72)
    with pytest.raises(YocinError, match="sky130_fd_sc_hd__nand2_99"):
        kit.cell_area("sky130_fd_sc_hd__nand2_99")
    with pytest.raises(YocinError, match="sf_n40C_1v80"):
        kit.liberty("sf_n40C_1v80")


def test_nokit():
    with pytest.raises(YocinError, match="nokit"):
        load_kit("nokit")


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(YocinError, match="PDK_ROOT"):
        load_kit()


def test_header_reads_own_units(tmp_path):
    h = read_header(write(tmp_path, HEADER.replace('"1ns"', '"1ps"').replace('"pf"', '"ff"')))
    assert h.time_scale == 1e-12 and h.cap_scale == 1e-15
    assert h.driver_waveform_name == "ramp" and h.driver_model is None


@pytest.mark.parametrize("attr", ["slew_upper_threshold_pct_fall", "capacitive_load_unit",
                                  "default_max_transition", "driver_waveform_name"])
def test_header_missing_attribute(tmp_path, attr):
    text = "\n".join(l for l in HEADER.splitlines() if attr not in l)
    p = write(tmp_path, text)
    with pytest.raises(YocinError, match=attr) as e:
        read_header(p)
    assert str(p) in str(e.value)


@pytest.mark.parametrize("old,new,attr", [
    ("slew_lower_threshold_pct_rise : 20.0", "slew_lower_threshold_pct_rise : abc",
     "slew_lower_threshold_pct_rise"),
    ('time_unit : "1ns"', 'time_unit : "1 fortnight"', "time_unit"),
    ('(1.0, "pf")', '(1.0, "nf")', "capacitive_load_unit"),
    ("slew_upper_threshold_pct_rise : 80.0", "slew_upper_threshold_pct_rise : 15.0",
     "slew_upper_threshold_pct_rise"),
])
def test_header_garbled_value(tmp_path, old, new, attr):
    p = write(tmp_path, HEADER.replace(old, new))
    with pytest.raises(YocinError, match=attr) as e:
        read_header(p)
    assert str(p) in str(e.value)


def test_header_missing_file(tmp_path):
    with pytest.raises(YocinError, match="none.lib"):
        read_header(tmp_path / "none.lib")


def test_unknown_corner():
    with pytest.raises(YocinError, match="xx_025C_1v80"):
        corner("xx_025C_1v80")


def test_corners_table():
    corners = load_corners()
    lib = {n: (c.process, c.vdd, c.temp) for n, c in corners.items() if c.liberty}
    assert lib == {"tt_025C_1v80": ("tt", 1.80, 25.0), "tt_100C_1v80": ("tt", 1.80, 100.0),
                   "ss_100C_1v60": ("ss", 1.60, 100.0), "ss_n40C_1v60": ("ss", 1.60, -40.0),
                   "ff_100C_1v95": ("ff", 1.95, 100.0), "ff_n40C_1v95": ("ff", 1.95, -40.0)}
    bench = {(c.process, c.vdd, c.temp) for c in corners.values() if c.bench}
    assert bench == {(p, 1.80, t) for p in ("tt", "ss", "ff", "sf", "fs") for t in (-40.0, 25.0, 125.0)}
    assert corner("sf_n40C_1v80").bench and not corner("sf_n40C_1v80").liberty
    assert corner("tt_025C_1v80").bench and corner("tt_025C_1v80").liberty
    # each Liberty corner has a kit Liberty whose operating point is the corner's own
    kit = load_kit()
    for n, (_, vdd, temp) in lib.items():
        with open(kit.liberty(n)) as f:
            head = "".join(next(f) for _ in range(200))
        assert float(re.search(r"nom_voltage : ([\d.]+);", head).group(1)) == vdd
        assert float(re.search(r"nom_temperature : (-?[\d.]+);", head).group(1)) == temp


def test_corner_name_mismatch(tmp_path):
    p = tmp_path / "c.toml"
    p.write_text('kit = "sky130hd"\n[corner.tt_025C_1v80]\nprocess = "tt"\nvdd = 1.8\ntemp = 27.0\n'
                 "liberty = true\nbench = true\n")
    with pytest.raises(YocinError, match="tt_027C_1v80"):
        load_corners(p)
    p.write_text(p.read_text().replace("27.0", "25.0").replace('"tt"', '"zz"').replace("tt_", "zz_"))
    with pytest.raises(YocinError, match="zz"):
        load_corners(p)
