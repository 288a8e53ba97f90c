"""The project's signoff configuration holds every committed library to its gates.

The locked limits hold one Liberty corner and no heldout row (second review of the plan, case 1), so
the project's own copy could leave a row out or ease it and still end in SIGNOFF PASS. Until the
specification adds them, this test stands in: every lib/<corner>/ is a locked corner, every cell there
is in [library] cells, has its cap.json (design review O1), a heldout bench and a heldout spec row of
max 1.0 at every corner.
"""

import tomllib
from pathlib import Path

from yocin import ROOT

HELDOUT_MAX = 1.0   # architecture 6.1: spec row heldout_<cell>, max 1 (A1)


def problems(config: dict, limits: dict, lib_dir: Path) -> list[str]:
    out = []
    locked = {c["name"]: c for c in limits.get("corner", [])}
    cells = set(config.get("library", {}).get("cells", []))
    benches = {b["name"]: b for b in config.get("bench", [])}
    specs = {s["figure"]: s for s in config.get("spec", [])}
    corners = sorted(d for d in lib_dir.iterdir() if d.is_dir()) if lib_dir.is_dir() else []
    if not corners:
        out.append(f"no corner folder under {lib_dir}")
    for d in corners:
        libs = sorted(d.glob("*.lib"))
        if not libs:
            continue
        if d.name not in locked:
            out.append(f"{d.name}: not a locked corner")
        elif f"lib/{d.name}/*.lib" not in locked[d.name].get("lib", []):
            out.append(f"{d.name}: the locked corner does not read lib/{d.name}/*.lib")
        for lib in libs:
            cell = lib.stem
            short = cell.removeprefix("sky130_fd_sc_hd__")
            if cell not in cells:
                out.append(f"{cell}: not in [library] cells")
            if not (d / f"{cell}.cap.json").is_file():
                out.append(f"{cell}/{d.name}: no cap.json beside the Liberty")
            b = benches.get(f"heldout_{short}")
            if b is None or b.get("cell") != cell or "heldout" not in b.get("command", ""):
                out.append(f"{cell}: no heldout_{short} bench running yocin heldout on it")
            s = specs.get(f"heldout_{short}.cap_err_ratio")
            if s is None:
                out.append(f"{cell}: no spec row on heldout_{short}.cap_err_ratio")
            elif s.get("max") != HELDOUT_MAX or "min" in s or s.get("stretch") or "corners" in s:
                out.append(f"{cell}: heldout row is not max {HELDOUT_MAX} at every corner: {s}")
    return out


def _load():
    config = tomllib.loads((ROOT / "signoff" / "yocin.toml").read_text())
    limits = tomllib.loads((ROOT / "signoff" / "yocin.limits.toml").read_text())
    return config, limits


def test_committed_libraries_have_their_rows():
    config, limits = _load()
    assert problems(config, limits, ROOT / "lib") == []


def test_an_eased_or_missing_row_is_found(tmp_path):
    config, limits = _load()
    eased = dict(config, spec=[dict(s, max=2.0) for s in config["spec"]])
    assert any("not max 1.0" in p for p in problems(eased, limits, ROOT / "lib"))
    missing = dict(config, spec=config["spec"][1:])
    assert any("no spec row" in p for p in problems(missing, limits, ROOT / "lib"))
    narrowed = dict(config, spec=[dict(s, corners=["tt_025C_1v80"]) for s in config["spec"]])
    assert problems(narrowed, limits, ROOT / "lib")


def test_an_unlocked_corner_or_missing_model_is_found(tmp_path):
    config, limits = _load()
    d = tmp_path / "ss_100C_1v60"
    d.mkdir()
    (d / "sky130_fd_sc_hd__inv_1.lib").write_text("library (x) { }\n")
    found = problems(config, limits, tmp_path)
    assert any("not a locked corner" in p for p in found)
    assert any("no cap.json" in p for p in found)


def test_an_empty_lib_folder_fails(tmp_path):
    config, limits = _load()
    assert problems(config, limits, tmp_path / "absent")
