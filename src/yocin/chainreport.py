"""Chain report and the chain command."""

from __future__ import annotations

import argparse
import datetime
import json
import re
import sys
from pathlib import Path

from yocin import ROOT, YocinError, cells, git_state, kit, liberty, lookup
from yocin import chain
from yocin.chain import (ANALYSES, BEFORE, EDGES, REPORTS, RESULT_JSON, SCHEMA, Chain, Stage, _arc, evaluate,
                         lib_digests, load_chains, pct, worst_over_chains)
from yocin.sta import shown as _show

SCALARS = "scalars"      # the report's folder in the run folder: the Liberty without its capacitance ranges
LOOKUP_AGREE_PS = 0.01  # OpenSTA prints 1 fs; its input slew's rounding moves a lookup by less than that
PATH_AGREE_PS = 0.01    # the path's arrival against the sum of its stages' delays, each printed to 1 fs


def _study_copy(lib_dir: Path, out: Path, edit, counted: re.Pattern) -> dict[str, int]:
    """Each Liberty file of lib_dir edited, written into out. Per file, the matches of counted that the edit
    removed."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    removed = {}
    for p in sorted(Path(lib_dir).glob("*.lib")):
        text = p.read_text()
        new = edit(text)
        removed[p.name] = len(counted.findall(text)) - len(counted.findall(new))
        (out / p.name).write_text(new)
    return removed


def before_lib(lib_dir: Path, out: Path) -> dict[str, int]:
    """The corner's Liberty without its `when` groups (liberty.without_when), written into out: the library as it
    was before the state groups. Per file, the timing groups removed."""
    return _study_copy(lib_dir, out, liberty.without_when, liberty.TIMING_HEAD)


def scalar_lib(lib_dir: Path, out: Path) -> dict[str, int]:
    """The corner's Liberty without its capacitance ranges (liberty.without_ranges), written into out: OpenSTA
    then loads a net with rise_capacitance and fall_capacitance in both analyses. Per file, the ranges removed;
    the copy is checked (check_no_range)."""
    removed = _study_copy(lib_dir, out, liberty.without_ranges, liberty.RANGE)
    check_no_range(out)
    return removed


def check_no_range(folder: Path) -> None:
    """A study copy without ranges must hold Liberty and no rise/fall_capacitance_range: checked before OpenSTA
    reads it, since OpenSTA would take a range left in it without a word."""
    libs = sorted(Path(folder).glob("*.lib"))
    if not libs:
        raise YocinError(f"{_show(folder)}: no Liberty file in the study copy")
    for p in libs:
        for n, line in enumerate(p.read_text().splitlines(), 1):
            if liberty.RANGE.search(line):
                raise YocinError(f"{_show(p)}:{n}: the study copy without ranges still holds {line.strip()}")


def study(result: dict, chains: list[Chain], lib_dir: Path, work: Path) -> dict:
    """The run's ngspice figures against OpenSTA on another Liberty folder of the corner: per chain figures."""
    return evaluate(chains, result["corner"], result["deck_figures"], lib_dir, work)["chains"]


def stage_group(lib_dir: Path, s: Stage) -> tuple[lookup.TimingGroup, str]:
    """The timing group whose delay OpenSTA takes for the stage: a clocked stage's rising_edge group, else the
    `when` group of its tied side inputs where the arc has one, else the arc's default group of the stage's sense
    (OpenSTA's too, with no `when` that holds). With the group, its label: rising_edge, the `when` or
    "default"."""
    cell = cells.get_cell(s.cell)
    groups = [g for g in lookup.read_groups(Path(lib_dir) / f"{s.cell}.lib", s.cell)
              if s.pin in g.related_pin.split() and g.output == s.output]
    if s.clocked:
        clock = [g for g in groups if g.timing_type == "rising_edge"]
        if len(clock) != 1:
            raise YocinError(f"{s.cell}: {len(clock)} rising_edge groups of {s.pin}->{s.output}, one is read")
        return clock[0], "rising_edge"
    when = liberty.when_text(cell, dict(s.ties))
    if s.ties and any(g.when == when for g in groups):
        return lookup.find_group(groups, s.pin, s.output, when), when
    sense = "negative_unate" if s.inverting else "positive_unate"
    default = [g for g in groups if g.when is None and g.timing_sense in (sense, "non_unate")]
    if len(default) != 1:
        raise YocinError(f"{s.cell}: {len(default)} default timing groups of {s.pin}->{s.output} {sense}, one is read")
    return default[0], "default"


def split(chain: Chain, after: dict, scalars: dict, nominal: dict, lib_dir: Path) -> list[dict]:
    """Each stage's max-analysis delay error, per case, in four parts that add up to it (ps):
    own, the written tables (the stage's group) at the circuit's own input slew and receiver charge against
    ngspice; slew, the same tables at OpenSTA's input slew instead (the scalar run's, which carries the
    previous stage's slew errors and its merged slew); load, OpenSTA's scalar load instead of the charge; tops,
    the range tops instead of the scalars (the run as it is against the run on the copy without ranges).
    Besides, merge: OpenSTA's output slew in max analysis against its group's own at the same input slew and
    load. A lookup off the written grid fails, naming chain, stage and value; so does a scalar-run delay that
    the lookup does not give again, which would mean another group than OpenSTA's."""
    ng = {(r["inst"], r["case"]): r for r in after["stages"]}
    sc = {(r["inst"], r["case"]): r for r in scalars["stages"]}
    top = {(r["net"], r["case"]): r for r in after["loads"]}
    flat = {(r["net"], r["case"]): r for r in scalars["loads"]}
    rows = []
    for e in EDGES:
        slew_ng = slew_sc = slew_max = nominal[f"slew_{chain.input_edge(e)}_ps"]
        for s in chain.stages:
            r, q = ng[(s.inst, e)], sc[(s.inst, e)]
            g, label = stage_group(lib_dir, s)
            out_edge = r["out_edge"]
            where = (f"chain {chain.name} stage {s.inst} ({s.cell.split('__', 1)[-1]} {s.pin}), "
                     f"input {chain.case_text(e)}")

            # look up delay and slew in ps at a slew in ps and a load in fF
            def delay(slew_ps: float, load_ff: float) -> float:
                return g.delay(out_edge, slew_ps * 1e-12, load_ff * 1e-15, where) * 1e12

            def slew(slew_ps: float, load_ff: float) -> float:
                return g.transition(out_edge, slew_ps * 1e-12, load_ff * 1e-15, where) * 1e12

            charge = top[(s.out_net, e)]["c_ff"]
            scalar = flat[(s.out_net, e)]["sta_max_ff"]
            range_top = top[(s.out_net, e)]["sta_max_ff"]
            own, own_slew = delay(slew_ng, charge), slew(slew_ng, charge)
            at_sta_slew = delay(slew_sc, charge)

            # check that the lookup is OpenSTA's own on the scalar run
            again = delay(slew_sc, scalar)
            if abs(again - q["sta_max_delay_ps"]) > LOOKUP_AGREE_PS:
                raise YocinError(f"{where}: the {label} group at OpenSTA's slew {slew_sc:.4f} ps and load "
                                 f"{scalar:.4f} fF gives {again:.4f} ps, OpenSTA {q['sta_max_delay_ps']:.4f} ps")
            d_ng = r["ngspice_delay_ps"]
            rows.append(dict(
                inst=s.inst, cell=s.cell, input_edge=r["input_edge"], case=e, pin_edge=r["pin_edge"],
                out_edge=out_edge, group=label,
                ngspice_delay_ps=d_ng, ngspice_slew_ps=r["ngspice_slew_ps"], ngspice_in_slew_ps=slew_ng,
                sta_in_slew_ps=slew_sc, charge_ff=charge, scalar_ff=scalar, top_ff=range_top,
                own_delay_ps=own, own_slew_ps=own_slew, own_delay_err_pct=pct(own, d_ng),
                own_slew_err_pct=pct(own_slew, r["ngspice_slew_ps"]),
                scalar_delay_err_pct=pct(q["sta_max_delay_ps"], d_ng),
                scalar_slew_err_pct=pct(q["sta_max_slew_ps"], r["ngspice_slew_ps"]),
                own_ps=own - d_ng, slew_ps=at_sta_slew - own, load_ps=q["sta_max_delay_ps"] - at_sta_slew,
                tops_ps=r["sta_max_delay_ps"] - q["sta_max_delay_ps"], max_err_ps=r["sta_max_delay_ps"] - d_ng,
                merge_ps=r["sta_max_slew_ps"] - slew(slew_max, range_top)))
            slew_ng, slew_sc, slew_max = r["ngspice_slew_ps"], q["sta_max_slew_ps"], r["sta_max_slew_ps"]
    return rows


def path_split(rows: list[dict], after: dict) -> list[dict]:
    """Per case, the stages' parts summed over the path, in ps and in % of the ngspice path; the parts add up to
    the max-analysis path error."""
    out = []
    for p in after["paths"]:
        mine = [r for r in rows if r["case"] == p["case"]]
        t = p["ngspice_ps"]
        row = {"edge": p["edge"], "case": p["case"], "ngspice_ps": t, "max_err_pct": p["max_err_pct"]}
        for k in ("own", "slew", "load", "tops", "max_err"):
            row[f"{k}_ps"] = sum(r[f"{k}_ps"] for r in mine)
            row[f"{k}_pct"] = row[f"{k}_ps"] / t * 100
        if abs(row["max_err_ps"] - (p["sta_max_ps"] - t)) > PATH_AGREE_PS:
            raise YocinError(f"case {p['case']}: the stages' errors add up to {row['max_err_ps']:.4f} ps, the "
                             f"max-analysis path's is {p['sta_max_ps'] - t:.4f} ps")
        out.append(row)
    return out


def _fmt(x: float, d: int = 2) -> str:
    return f"{x:+.{d}f}" if abs(x) >= 0.005 else f"{x:.{d}f}"


def _written(folder: Path) -> str:
    """When a folder's Liberty files were last written, UTC."""
    t = max(p.stat().st_mtime for p in Path(folder).glob("*.lib"))
    return datetime.datetime.fromtimestamp(t, datetime.timezone.utc).isoformat(timespec="seconds")


def _made(git: dict) -> str:
    if not git.get("commit"):
        return "no git commit (outside a git work tree)"
    return f"commit {git['commit']}" + (" with uncommitted changes in the work tree" if git.get("dirty") else "")


def _stage_table(chain: Chain, cols: list[tuple[str, dict]]) -> list[str]:
    """Per stage and input edge: ngspice delay and slew, and each column's max- and min-analysis errors."""
    heads = [f"{a} {what} err % {label}" for what in ("delay", "slew") for a in ANALYSES for label, _ in cols]
    out = ["| arc | input edge | ngspice delay ps | ngspice slew ps | " + " | ".join(heads) + " |",
           "|---|---|---:|---:|" + "---:|" * len(heads)]
    rows = {label: f["stages"] for label, f in cols}
    for k, r in enumerate(cols[0][1]["stages"]):
        cells = [_fmt(rows[label][k][f"{a}_{what}_err_pct"]) for what in ("delay", "slew") for a in ANALYSES
                 for label, _ in cols]
        out.append(f"| {_arc(chain, r)} | {chain.case_text(r['case'])} | {r['ngspice_delay_ps']:.2f} | "
                   f"{r['ngspice_slew_ps']:.2f} | "
                   + " | ".join(cells) + " |")
    return out


def _ratio_table(chain: Chain, cols: list[tuple[str, dict]]) -> list[str]:
    out = ["| figure | " + " | ".join(label for label, _ in cols) + " |", "|---|" + "---:|" * len(cols)]
    for key in ("chain_load_err_ratio", "chain_path_err_ratio"):
        out.append(f"| {key}_{chain.name} | " + " | ".join(f"{f['ratios'][key]:.3f}" for _, f in cols) + " |")
    for k, p in enumerate(cols[0][1]["paths"]):
        case = chain.case_text(p["case"])
        out.append(f"| path ngspice ps, input {case} | " + " | ".join(f"{f['paths'][k]['ngspice_ps']:.2f}"
                                                                      for _, f in cols) + " |")
        for a in ANALYSES:
            out.append(f"| path {a}-analysis ps (error %), input {case} | "
                       + " | ".join(f"{f['paths'][k][f'sta_{a}_ps']:.2f} ({_fmt(f['paths'][k][f'{a}_err_pct'])})"
                                    for _, f in cols) + " |")
    return out


def _non_unate(s: Stage) -> bool:
    """Whether the stage's path pin is non_unate over all its states, whatever its ties. A clocked stage's one
    rising_edge group serves both output edges, and merges no slew of another group."""
    if s.clocked:
        return False
    return cells.timing_sense(cells.get_cell(s.cell), s.pin, s.output) == "non_unate"


def _has_when(lib_dir: Path, cell: str, pin: str) -> bool:
    """Whether the cell's Liberty in lib_dir holds a `when` group on the arc from pin."""
    text = (Path(lib_dir) / f"{cell}.lib").read_text()
    kept = liberty.without_when(text)
    rel = re.compile(rf'related_pin : "{re.escape(pin)}";')
    return len(rel.findall(text)) > len(rel.findall(kept))


def _split_table(chain: Chain, rows: list[dict], paths: list[dict]) -> list[str]:
    """Per input edge and stage, the max-analysis delay error in its four parts (ps), then the path's sums."""
    out = ["| arc | input edge | group | ngspice delay ps | tables' own ps | OpenSTA's input slew ps | scalar load ps | "
           "range tops ps | max-analysis error ps | output slew merge ps |",
           "|---|---|---|---:|---:|---:|---:|---:|---:|---:|"]
    for r in rows:
        out.append(f"| {_arc(chain, r)} | {chain.case_text(r['case'])} | {r['group']} | "
                   f"{r['ngspice_delay_ps']:.2f} | {_fmt(r['own_ps'])} | {_fmt(r['slew_ps'])} | {_fmt(r['load_ps'])} | "
                   f"{_fmt(r['tops_ps'])} | {_fmt(r['max_err_ps'])} | {_fmt(r['merge_ps'])} |")
    for p in paths:
        out.append(f"| path, % of ngspice's | {chain.case_text(p['case'])} | | {p['ngspice_ps']:.2f} | "
                   f"{_fmt(p['own_pct'])} | {_fmt(p['slew_pct'])} | {_fmt(p['load_pct'])} | {_fmt(p['tops_pct'])} | "
                   f"{_fmt(p['max_err_pct'])} | |")
    return out


def _own_table(chain: Chain, rows: list[dict]) -> list[str]:
    """Per stage and input edge: the tables' own delay and slew errors, and OpenSTA's without ranges."""
    out = ["| arc | input edge | group | input slew ps (ngspice) | charge fF | scalar fF | range top fF | "
           "tables' own delay err % | tables' own slew err % | no-ranges max delay err % | no-ranges max slew err % |",
           "|---|---|---|---:|---:|---:|---:|---:|---:|---:|---:|"]
    for r in rows:
        out.append(f"| {_arc(chain, r)} | {chain.case_text(r['case'])} | {r['group']} | "
                   f"{r['ngspice_in_slew_ps']:.2f} | "
                   f"{r['charge_ff']:.4f} | {r['scalar_ff']:.4f} | {r['top_ff']:.4f} | {_fmt(r['own_delay_err_pct'])} | "
                   f"{_fmt(r['own_slew_err_pct'])} | {_fmt(r['scalar_delay_err_pct'])} | "
                   f"{_fmt(r['scalar_slew_err_pct'])} |")
    return out


def report_markdown(result: dict, chains: list[Chain], run_cmd: str, report_cmd: str, before: dict,
                    removed: dict[str, int], scalars: dict, ranges: dict[str, int], splits: dict,
                    study_f: dict | None = None, study_cmd: str | None = None, study_lib: str | None = None) -> str:
    corner = result["corner"]
    nom = result["nominal"]
    after = {f["chain"]: f for f in result["chains"]}
    lib_dir = ROOT / result["lib_dir"]
    worst_after = result["worst"]
    worst_before = worst_over_chains(before)
    worst_scalars = worst_over_chains(scalars)
    gone = ", ".join(f"{n} {k}" for n, k in removed.items() if k) or "none: no file holds a `when` group"
    cut = ", ".join(f"{n} {k}" for n, k in ranges.items() if k) or "none: no file holds a range"
    folder = result.get("chains_dir", "sta/chains")
    bench = folder == "sta/chains"
    deck = "benches/chain.sp" if bench else f"a deck rendered for {folder}/ from benches/chain.sp.j2"
    L = [f"# A3 chains, {corner}: OpenSTA against ngspice, and where each stage's error comes from", "",
         f"Generated by `{report_cmd}` (src/yocin/chainreport.py) from the post script's `chain.json` of run "
         f"`{result['run_dir']}`. That run: `{run_cmd}`, at {_made(result)}, {result['date']}. Every number below comes "
         f"from that run" + (" and from the study Liberty named in its section." if study_f else ".")
         + f" Report written at {_made(git_state())}, {datetime.date.today().isoformat()}.", "",
         f"After: OpenSTA on `{result['lib_dir']}` ({', '.join(result['libraries'])}) as that run read it (the files' "
         f"digests in chain.json equal the folder's now). Before: OpenSTA on a copy of it with every timing group that "
         f"holds a `when` removed (`{result['run_dir']}/{BEFORE}/lib/{corner}`; timing groups removed: {gone}): the "
         "library as it was with one default group per arc, each point's slowest side state. No ranges: OpenSTA on a "
         f"copy with every rise_capacitance_range and fall_capacitance_range removed (`{result['run_dir']}/{SCALARS}/"
         f"lib/{corner}`; ranges removed: {cut}), so that a net's load is its receivers' rise_capacitance or "
         "fall_capacitance in both analyses. All three against the same ngspice figures.", "",
         f"Input: the library's ramp at the nominal point of cap.json, slew {nom['slew_rise_ps']:g} ps rising and "
         f"{nom['slew_fall_ps']:g} ps falling; load on each chain's output {nom['load_ff']:g} fF (4 x C(inv_1 A)). "
         f"ngspice: {deck}, every chain in one transient, on {result['netlists']}. OpenSTA: sta/dcalc.tcl; "
         "each stage's delay and slew from the path report (report_checks), the analysis itself. Errors are "
         "(STA - ngspice) / ngspice.", ""]
    if not bench:
        L += [f"These chains ({folder}/) are not the chain bench's (sta/chains/): they are not gated, and the ratios "
              "below are those the spec rows define, computed the same way, for comparison.", ""]
    L += [("## Gated ratios (spec rows, max 1): the worst over chains" if bench else
           "## Ratios as the spec rows define them (not gated): the worst over these chains"), "",
          "| figure | before | after | no ranges | worst chain after | definition |", "|---|---:|---:|---:|---|---|",
          f"| chain_load_err_ratio | {worst_before['chain_load_err_ratio']['ratio']:.3f} | "
          f"{worst_after['chain_load_err_ratio']['ratio']:.3f} | {worst_scalars['chain_load_err_ratio']['ratio']:.3f} | "
          f"{worst_after['chain_load_err_ratio']['chain']} | per "
          "chain, worst over nets and edges: how far the receivers' charge over swing (+ the fixed load on the output) "
          "lies outside STA's [min-analysis, max-analysis] load, over max(5 % of it, 0.1 fF) |",
          f"| chain_path_err_ratio | {worst_before['chain_path_err_ratio']['ratio']:.3f} | "
          f"{worst_after['chain_path_err_ratio']['ratio']:.3f} | {worst_scalars['chain_path_err_ratio']['ratio']:.3f} | "
          f"{worst_after['chain_path_err_ratio']['chain']} | per "
          "chain, worst over input edges: the larger of how far the ngspice path lies outside STA's [min, max] path and "
          "abs(max-analysis path - ngspice), over 5 % of the ngspice path |", "",
          "| chain | stages | load ratio before | after | no ranges | path ratio before | after | no ranges |",
          "|---|---|---:|---:|---:|---:|---:|---:|"]
    for c in chains:
        b, a, n = before[c.name]["ratios"], after[c.name]["ratios"], scalars[c.name]["ratios"]
        L.append(f"| {c.name} | {c.describe()} | {b['chain_load_err_ratio']:.3f} | {a['chain_load_err_ratio']:.3f} | "
                 f"{n['chain_load_err_ratio']:.3f} | {b['chain_path_err_ratio']:.3f} | "
                 f"{a['chain_path_err_ratio']:.3f} | {n['chain_path_err_ratio']:.3f} |")
    L += ["", "## The max-analysis path error in its parts", "",
          "Each stage's max-analysis delay error is split into four parts that add up to it, and a path's parts "
          "are its stages' sums, in % of the ngspice path below.", "",
          "| part | what it is |", "|---|---|",
          "| tables' own | the written tables of the stage's timing group (the tied state's `when` group where the arc "
          "has one) looked up as OpenSTA interpolates, at the stage's input slew and the receivers' charge over "
          "swing as ngspice measured them, against ngspice's delay: the library's own error, with no STA choice "
          "in it |",
          "| OpenSTA's input slew | the same tables at the input slew OpenSTA carries in the run without ranges "
          "instead of ngspice's: the earlier stages' slew errors, and the slew OpenSTA merges over every timing "
          "group of a tied arc |",
          "| scalar load | OpenSTA's delay in the run without ranges against the same tables at the charge: the "
          "receivers' rise_capacitance or fall_capacitance (a mean over sensitising states at the nominal point) "
          "against what they draw |",
          "| range tops | OpenSTA's max analysis as written against the run without ranges: the capacitance-range "
          "tops, which load each net in max analysis whatever its receivers' ties and slews |", "",
          "| chain | input edge | ngspice path ps | max-analysis error % | tables' own % | OpenSTA's input slew % | "
          "scalar load % | range tops % |", "|---|---|---:|---:|---:|---:|---:|---:|"]
    paths = {c.name: path_split(splits[c.name], after[c.name]) for c in chains}
    for c in chains:
        for p in paths[c.name]:
            L.append(f"| {c.name} | {c.case_text(p['case'])} | {p['ngspice_ps']:.2f} | {_fmt(p['max_err_pct'])} | "
                     f"{_fmt(p['own_pct'])} | {_fmt(p['slew_pct'])} | {_fmt(p['load_pct'])} | {_fmt(p['tops_pct'])} |")
    L += ["", "Causes, common to the chains. OpenSTA 3.1.0 loads a net with its receivers' rise_capacitance_range "
          "or fall_capacitance_range, the top in max analysis and the bottom in min, whatever the receivers' side "
          "inputs are tied to, under set_case_analysis too (tests/test_sta_load.py). A range is the (min, max) "
          "over every state at the nominal point and the capacitance table's grid points (the table's state only), "
          "and its top is the slow-light Miller charge, which a slow net's receiver "
          "really draws, so the max analysis of a fast chain is slow by the top's distance from the charge. "
          "OpenSTA times a tied arc's delay by the tied state's `when` group but carries an output slew merged "
          "over every timing group of the arc, the largest in max analysis, with sta_cond_default_arcs_enabled 0 "
          "too (tests/test_sta_when.py), so the next stage's delay takes the slowest state's slew. A range bottom "
          "lies below what the receivers draw, so min analysis is fast, and NLDM is characterised with a straight "
          "ramp, not the driving stage's real edge: the tables' own column shows that limit.", ""]
    for c in chains:
        b, a, n = before[c.name], after[c.name], scalars[c.name]
        if b["loads"] != a["loads"]:
            raise YocinError(f"{c.name}: STA's loads differ before and after; `when` groups carry no pin capacitance")
        L += [f"## Chain `{c.name}`: {c.describe()}", "", f"{c.about}", ""]
        if c.clocked:
            s = c.stages[0]
            L += [f"The chain's input is {s.inst}'s clock {s.pin}, which only rises, so the chain has no falling "
                  f"input. Its rows are the two clock rises: `rise, {s.output} rise` and `rise, {s.output} fall`, "
                  f"the second in the place of a falling input, and its printed figures name them "
                  f"{c.case_name('rise')} and {c.case_name('fall')}. OpenSTA's path starts at the clock's rise "
                  f"and goes through {s.output}'s edge.", ""]
        L += [*_ratio_table(c, [("before", b), ("after", a), ("no ranges", n)]), "",
              "Stage delay and output slew errors, % ((STA - ngspice) / ngspice), before and after:", "",
              *_stage_table(c, [("before", b), ("after", a)]), "",
              "The tables' own errors and OpenSTA's without ranges, % of ngspice's:", "",
              *_own_table(c, splits[c.name]), "",
              "The max-analysis delay error in its parts, ps; the output slew merge is OpenSTA's max-analysis output "
              "slew against its group's own at the same input slew and load:", "",
              *_split_table(c, splits[c.name], paths[c.name]), ""]
        merged = [s for s in c.stages if _has_when(lib_dir, s.cell, s.pin) or _non_unate(s)]
        for s in merged:
            if s is c.stages[-1]:
                L += [f"Slew at `{s.to_pin}` ({s.cell.split('__', 1)[-1]}): this stage is the chain's last, so the "
                      "slew OpenSTA merges over the arc's groups reaches only the fixed load.", ""]
            elif _non_unate(s):
                L += [f"Slew at `{s.to_pin}` ({s.cell.split('__', 1)[-1]}): {s.pin} is non_unate. The ties select "
                      "one sense and OpenSTA times the delay by that sense's groups only, but it carries an output "
                      "slew merged over every timing group that ends in the output's edge, the other sense's "
                      "included, whatever the ties. That slew reaches the next stage's delay.", ""]
            else:
                L += [f"Slew at `{s.to_pin}` ({s.cell.split('__', 1)[-1]}): the slew OpenSTA merges over the arc's "
                      "groups reaches the next stage's delay, in its input slew part.", ""]
        L += ["Net loads (the same before and after: `when` groups carry no pin capacitance):", "",
              "| net | edge | input edge | charge / swing fF | STA min fF | STA max fF | top above charge % | ratio |",
              "|---|---|---|---:|---:|---:|---:|---:|"]
        L += [f"| {r['net']} | {r['edge']} | {c.case_text(r['case'])} | {r['c_ff']:.4f} | {r['sta_min_ff']:.4f} | "
              f"{r['sta_max_ff']:.4f} | {_fmt(r['top_above_pct'])} | {r['ratio']:.3f} |" for r in a["loads"]]
        L.append("")
    if study_f:
        L += ["## Study: the arcs characterised under the FO4 edge shape", "",
              f"Liberty from `{study_cmd}` (`{study_lib}`, not written to lib/; its files written "
              f"{_written(ROOT / study_lib)}), read by the same sta/dcalc.tcl at the same nominal point, against the "
              "same ngspice figures of the run above. A study only: shaped tables moved the kit timing median past "
              "signoff's 10 %. Each chain's first stage is driven by the ideal ramp, so shaped tables misstate it "
              "by construction; the later stages are driven by real edges, which is what the shape models.", ""]
        for c in chains:
            L += [f"### `{c.name}`", "", *_ratio_table(c, [("ramp Liberty (lib/)", after[c.name]),
                                                            ("FO4-shape Liberty", study_f[c.name])]), "",
                  *_stage_table(c, [("FO4 shape", study_f[c.name])]), ""]
    return "\n".join(L)


def report(run: Path, corner: str, run_cmd: str, out: Path | None = None, study_lib: Path | None = None,
           study_cmd: str | None = None) -> Path:
    """reports/chain-<corner>.md (or out) from run/chain.json: OpenSTA again on the Liberty without its `when`
    groups (run/before) and on the Liberty without its capacitance ranges (run/scalars), against the run's
    ngspice figures, and each stage's error split (split)."""
    run = Path(run)
    path = run / RESULT_JSON
    if not path.is_file():
        raise YocinError(f"{_show(path)} is missing: run the chain bench first")
    result = json.loads(path.read_text())
    if result.get("schema") != SCHEMA or result.get("corner") != corner:
        raise YocinError(f"{_show(path)} is not a {SCHEMA} result at {corner}")
    folder = ROOT / result.get("chains_dir", "sta/chains")
    chains = load_chains(folder)
    names = [f["chain"] for f in result["chains"]]
    if names != [c.name for c in chains]:
        raise YocinError(f"the run holds chains {names}, {_show(folder)} holds {[c.name for c in chains]}: run it again")
    lib_dir = ROOT / result["lib_dir"]
    if lib_digests(lib_dir) != result["lib_sha256"]:
        raise YocinError(f"{result['lib_dir']} differs from the Liberty the run read (chain.json's lib_sha256): "
                         "the before copy would not be the run's library; run the bench again")

    # run OpenSTA on the copy without `when` groups
    removed = before_lib(lib_dir, run / BEFORE / "lib" / corner)
    before = evaluate(chains, corner, result["deck_figures"], run / BEFORE / "lib" / corner, run / BEFORE)["chains"]

    # run OpenSTA on the copy without ranges
    scalar_dir = run / SCALARS / "lib" / corner
    ranges = scalar_lib(lib_dir, scalar_dir)
    scalars = evaluate(chains, corner, result["deck_figures"], scalar_dir, run / SCALARS)["chains"]

    # split each stage's error
    after = {f["chain"]: f for f in result["chains"]}
    splits = {c.name: split(c, after[c.name], scalars[c.name], result["nominal"], lib_dir) for c in chains}

    study_f = study(result, chains, study_lib, run / "study") if study_lib else None
    report_cmd = (f"yocin chain --report --corner {corner} --run {_show(run)}"
                  + (f" --study-lib {_show(study_lib)}" if study_lib else ""))
    text = report_markdown(result, chains, run_cmd, report_cmd, before, removed, scalars, ranges, splits, study_f,
                           study_cmd, _show(study_lib) if study_lib else None)
    out = Path(out) if out else REPORTS / f"chain-{corner}.md"
    out.write_text(text)
    return out


# --------------------------------------------------------------------------------------------- CLI

def run(args) -> int:
    try:
        if args.write_deck or args.check_deck:
            text = chain.fresh_deck()
            if args.check_deck:
                if not chain.DECK.is_file() or chain.DECK.read_text() != text:
                    raise YocinError(f"{_show(chain.DECK)} is not the fresh rendering: {chain.GENERATOR}")
                print(f"{_show(chain.DECK)} equals a fresh rendering")
            else:
                chain.DECK.write_text(text)
                print(f"wrote {_show(chain.DECK)}")
            return 0
        if args.simulate:
            work = Path(args.work) if args.work else ROOT / "build" / "chain" / args.corner
            folder = Path(args.chains) if args.chains else chain.CHAINS
            chain.simulate(args.corner, work, folder)
            c = kit.corner(args.corner)
            env = chain.ENV
            chain.post({env["dir"]: str(work), env["corner"]: args.corner, env["vdd"]: repr(c.vdd),
                        env["temp"]: repr(c.temp)},
                       netlists="netlists/ (a run by hand, `yocin chain --simulate`)", folder=folder)
            return 0
        if args.report:
            if not args.run:
                raise YocinError("--report needs --run: the run folder whose chain.json it reports")
            out = report(Path(args.run), args.corner, args.run_command, args.out,
                         Path(args.study_lib) if args.study_lib else None, args.study_command)
            print(f"wrote {_show(out)}")
            return 0
        raise YocinError("say what to do: --write-deck, --check-deck, --simulate or --report")
    except YocinError as e:
        print(f"chain: error: {e}", file=sys.stderr)
        return 2


def add_parser(subparsers) -> argparse.ArgumentParser:
    p = subparsers.add_parser("chain", help="A3: the STA chains' deck, a run by hand, and its report")
    g = p.add_mutually_exclusive_group()
    g.add_argument("--write-deck", action="store_true", help=f"render {_show(chain.DECK)} from its template")
    g.add_argument("--check-deck", action="store_true", help="fail unless the committed deck is a fresh rendering")
    g.add_argument("--simulate", action="store_true", help="run the deck by hand on netlists/, then the post script")
    g.add_argument("--report", action="store_true", help="write reports/chain-<corner>.md from a run's chain.json")
    p.add_argument("--corner", default="tt_025C_1v80")
    p.add_argument("--work", help="run folder of --simulate (default build/chain/<corner>)")
    p.add_argument("--chains", help="--simulate: another folder of chains than sta/chains/ (a deck rendered for them "
                                    "in the run folder); --report takes the run's own")
    p.add_argument("--run", help="run folder holding chain.json (--report)")
    p.add_argument("--run-command", default="signoff sim signoff/yocin.toml chain --corner tt_025C_1v80",
                   help="the command that made the run, as the report names it")
    p.add_argument("--study-lib", help="a study Liberty folder (the corner's), read by OpenSTA against the run's figures")
    p.add_argument("--study-command", help="the command that made the study Liberty, as the report names it")
    p.add_argument("--out", help="report file (default reports/chain-<corner>.md)")
    p.set_defaults(func=run)
    return p
