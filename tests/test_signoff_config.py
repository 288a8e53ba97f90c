"""The project's signoff configuration holds every committed library to its gates.

The locked limits hold the heldout rows of the cells locked so far (review at the first landing, F4) and
one Liberty corner; a later cell's row stands in the project's configuration until the lock holds it
(second review of the plan, case 1). This test holds the two together: every lib/<corner>/ is a locked
corner, every cell there is in [library] cells, has its cap.json (design review O1), a heldout bench and
a heldout spec row of max 1.0 at every corner, in the lock or in the project's file but not in both.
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
    specs = {}
    for where, rows in (("limits", limits.get("spec", [])), ("config", config.get("spec", []))):
        for s in rows:
            if s["figure"] in specs:
                out.append(f"{s['figure']}: a spec row in two places (second in the {where} file)")
            specs[s["figure"]] = s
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
    """Wherever the rows stand (lock or project file), an eased, missing, narrowed or doubled row is found."""
    config, limits = _load()
    rows = limits.get("spec", []) + config.get("spec", [])
    assert any(s["figure"] == "heldout_inv_1.cap_err_ratio" for s in limits.get("spec", []))
    both = dict(config, spec=[])
    bare = dict(limits, spec=[])
    assert problems(both, dict(bare, spec=rows), ROOT / "lib") == []
    assert problems(dict(both, spec=rows), bare, ROOT / "lib") == []
    eased = [dict(s, max=2.0) for s in rows]
    assert any("not max 1.0" in p for p in problems(dict(both, spec=eased), bare, ROOT / "lib"))
    assert any("not max 1.0" in p for p in problems(both, dict(bare, spec=eased), ROOT / "lib"))
    assert any("no spec row" in p for p in problems(both, dict(bare, spec=rows[1:]), ROOT / "lib"))
    narrowed = [dict(s, corners=["tt_025C_1v80"]) for s in rows]
    assert problems(both, dict(bare, spec=narrowed), ROOT / "lib")
    doubled = problems(dict(both, spec=rows[:1]), dict(bare, spec=rows), ROOT / "lib")
    assert any("in two places" in p for p in doubled)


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
