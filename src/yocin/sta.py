"""OpenSTA runner and report parser."""

from __future__ import annotations

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from yocin import ROOT, YocinError

DCALC = ROOT / "sta" / "dcalc.tcl"
STA_DIGITS = 6                         # digits OpenSTA prints (dcalc.tcl's CHAIN_DIGITS)
STA_AGREE = 1.5e-6                     # two of its prints of one value agree within 1e-6 unit (plus rounding)

NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def num(x: float) -> str:
    """A value as dcalc.tcl's environment and the chain deck take it: 9 significant digits."""
    return f"{x:.9g}"


def shown(path: Path) -> str:
    """A path as messages and reports name it: from the project root when inside it (no machine path)."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


# ------------------------------------------------------------------------------------------ report

@dataclass(frozen=True)
class Arc:
    """One arc set of report_dcalc, in the Liberty's units."""
    analysis: str
    from_pin: str
    to_pin: str
    in_edge: str
    out_edge: str
    in_slew: float
    load: float          # total_output_net_capacitance, the axis value of the lookup
    delay: float
    slew: float


@dataclass(frozen=True)
class PathPoint:
    pin: str             # "in", "u1/A", "u1/Y", ...
    edge: str
    cap: float | None
    slew: float | None
    delay: float
    time: float


@dataclass(frozen=True)
class StaPath:
    edge: str            # of the input port
    analysis: str
    points: tuple[PathPoint, ...]
    arrival: float


@dataclass(frozen=True)
class StaReport:
    libraries: tuple[str, ...]
    units: dict
    arcs: dict           # (analysis, from_pin, in_edge) -> (Arc, ...): every arc set report_dcalc printed, in order
    paths: dict          # (edge, analysis) -> StaPath


_EDGE = {"^": "rise", "v": "fall"}
_FORMS = {
    "marker_lib": re.compile(r"chain: read_liberty (\S+)"),
    "marker_units": re.compile(r"chain: units"),
    "marker_dcalc": re.compile(r"chain: dcalc (\S+) (\S+) (max|min)"),
    "marker_path": re.compile(r"chain: path (rise|fall) (max|min)"),
    "marker_end": re.compile(r"chain: end"),
    "unit": re.compile(r" (\w+) 1(\w+)"),
    "library": re.compile(r"Library: (\S+)"),
    "cell": re.compile(r"Cell: (\S+)"),
    "sense": re.compile(r"Arc sense: (\w+)"),
    "type": re.compile(r"Arc type: (\w+(?: \w+)*)"),
    "arc": re.compile(r"(\S+) ([\^v]) -> (\S+) ([\^v])"),
    "pvt": re.compile(rf"P = {NUM} V = {NUM} T = {NUM}"),
    "axis1": re.compile(rf"-+ (\w+) = ({NUM})"),
    "axis2": re.compile(rf"\|\s+(\w+) = ({NUM})"),
    "index2": re.compile(rf"\|(?:\s+{NUM})+"),
    "rule": re.compile(r"v\s+-+"),
    "row": re.compile(rf"{NUM} \|(?:\s+{NUM})+"),
    "table": re.compile(rf"Table value = {NUM}"),
    "scale": re.compile(rf"PVT scale factor = {NUM}"),
    "delay": re.compile(rf"Delay = ({NUM})"),
    "slew": re.compile(rf"Slew = ({NUM})"),
    "driver": re.compile(rf"Driver waveform slew = {NUM}"),
    "dots": re.compile(r"\.{3,}"),
    "start": re.compile(r"Startpoint: (\S+) \((?:input port|rising edge-triggered flip-flop clocked by \S+)\)"),
    "end": re.compile(r"Endpoint: (\S+) \(output port\)"),
    "group": re.compile(r"Path Group: unconstrained"),
    "ptype": re.compile(r"Path Type: (max|min)"),
    "columns": re.compile(r"\s*Cap\s+Slew\s+Delay\s+Time\s+Description"),
    "dashes": re.compile(r"-{10,}"),
    # a path point: [cap] [slew] delay time edge pin (cell) -- the fields asked for are slew and cap:
    # 4 numbers: cap slew delay time (a driver or a port with load); 3: slew delay time; 2: the external delay
    "point": re.compile(rf"\s*((?:{NUM}\s+){{1,3}}{NUM}) ([\^v]) (.+)"),
    "arrival": re.compile(rf"\s*({NUM})\s+data arrival time"),
    "unconstrained": re.compile(r"\(Path is unconstrained\)"),
}
_SECTION_FORMS = {
    None: (),
    "units": ("unit",),
    "dcalc": ("library", "cell", "sense", "type", "arc", "pvt", "axis1", "axis2", "index2", "rule", "row",
              "table", "scale", "delay", "slew", "driver", "dots"),
    "path": ("start", "end", "group", "ptype", "columns", "dashes", "point", "arrival", "unconstrained"),
    "end": (),
}
_MARKERS = ("marker_lib", "marker_units", "marker_dcalc", "marker_path", "marker_end")


def parse(text: str, where: str = "sta output") -> StaReport:
    """Every line of dcalc.tcl's output against a known form; an unknown line fails, naming it. report_dcalc
    prints one arc set per timing group of the arc (a cell with `when` groups: the default and each state's),
    each kept in order under its (analysis, from pin, input edge)."""
    libraries, units, arcs, paths = [], {}, {}, {}
    section, ctx, cur, path = None, None, None, None

    def fail(k: int, line: str, why: str = "unparsed line") -> YocinError:
        return YocinError(f"{where} line {k}: {why}: {line!r}")

    def close_arc(k: int, line: str):
        nonlocal cur
        if cur is None:
            return
        need = ("in_slew", "load", "delay", "slew")
        if any(x not in cur for x in need):
            raise fail(k, line, f"arc {cur['from_pin']} {cur['in_edge']} lacks {[x for x in need if x not in cur]}")
        key = (cur["analysis"], cur["from_pin"], cur["in_edge"])
        arcs[key] = arcs.get(key, ()) + (Arc(**cur),)
        cur = None

    def close_path(k: int, line: str):
        nonlocal path
        if path is None:
            return
        if "arrival" not in path or not path["points"]:
            raise fail(k, line, f"path {path['edge']} {path['analysis']} has no arrival time")
        key = (path["edge"], path["analysis"])
        if key in paths:
            raise fail(k, line, f"path {key} reported twice")
        paths[key] = StaPath(path["edge"], path["analysis"], tuple(path["points"]), path["arrival"])
        path = None

    for k, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        marker = None
        for name in _MARKERS:
            if m := _FORMS[name].fullmatch(line):
                marker = name
                break
        if marker:
            close_arc(k, line)
            close_path(k, line)
            if section == "end":
                raise fail(k, line, "output after the end marker")
            if marker == "marker_lib":
                section = None
                libraries.append(m.group(1))
            elif marker == "marker_units":
                section = "units"
            elif marker == "marker_dcalc":
                section, ctx = "dcalc", (m.group(1), m.group(2), m.group(3))
            elif marker == "marker_path":
                section = "path"
                path = {"edge": m.group(1), "analysis": m.group(2), "points": []}
            else:
                section = "end"
            continue
        form = next((f for f in _SECTION_FORMS[section] if _FORMS[f].fullmatch(line)), None)
        if form is None:
            raise fail(k, line)
        m = _FORMS[form].fullmatch(line)
        if section == "units":
            units[m.group(1)] = m.group(2)
        elif section == "dcalc":
            if form == "library":
                close_arc(k, line)
            elif form == "arc":
                close_arc(k, line)
                frm, to, analysis = ctx
                if m.group(1) != frm.split("/")[-1] or m.group(3) != to.split("/")[-1]:
                    raise fail(k, line, f"arc is not {frm} -> {to}")
                cur = {"analysis": analysis, "from_pin": frm, "to_pin": to, "in_edge": _EDGE[m.group(2)],
                       "out_edge": _EDGE[m.group(4)]}
            elif form in ("axis1", "axis2"):
                if cur is None:
                    raise fail(k, line, "table outside an arc")
                key = {"input_net_transition": "in_slew", "total_output_net_capacitance": "load"}.get(m.group(1))
                if key is None:
                    raise fail(k, line, f"table axis {m.group(1)} is not input_net_transition or "
                                        "total_output_net_capacitance")
                v = float(m.group(2))
                if key in cur and abs(cur[key] - v) > STA_AGREE:
                    raise fail(k, line, f"{m.group(1)} differs between the arc's delay and slew tables")
                cur[key] = v
            elif form in ("delay", "slew"):
                if cur is None or form in cur:
                    raise fail(k, line, f"{form} outside an arc or twice")
                cur[form] = float(m.group(1))
        elif section == "path":
            if form == "ptype" and m.group(1) != path["analysis"]:
                raise fail(k, line, f"path type is not {path['analysis']}")
            elif form == "point":
                nums = [float(x) for x in m.group(1).split()]
                desc = m.group(3).strip()
                if len(nums) == 2:
                    if desc != "input external delay":
                        raise fail(k, line, "a point with two numbers that is not the input external delay")
                    continue
                pin = desc.split(" (")[0]
                cap, slew = (nums[0], nums[1]) if len(nums) == 4 else (None, nums[0])
                path["points"].append(PathPoint(pin, _EDGE[m.group(2)], cap, slew, nums[-2], nums[-1]))
            elif form == "arrival":
                if "arrival" in path:
                    raise fail(k, line, "two arrival times")
                path["arrival"] = float(m.group(1))
    if section != "end":
        raise YocinError(f"{where}: no end marker: OpenSTA stopped before the end of sta/dcalc.tcl")
    return StaReport(tuple(libraries), units, arcs, paths)


# ------------------------------------------------------------------------------------------- units

def sta_units(header) -> dict:
    """The units dcalc.tcl's values are in: the Liberty's time and capacitance units, as report_units names them."""
    from yocin import kit
    t = kit.unit_scale(header.time_unit, "s", "time_unit", header.path)
    c = header.cap_scale
    return {"time_s": t, "cap_f": c}


def check_units(report: StaReport, units: dict) -> None:
    """report_units must name the Liberty's units: the values passed in and read back are in them."""
    from yocin import kit
    for name, base, scale in (("time", "s", units["time_s"]), ("capacitance", "F", units["cap_f"])):
        text = report.units.get(name)
        if text is None:
            raise YocinError(f"sta: report_units gives no {name} unit")
        got = kit.unit_scale("1" + text, base, name, "report_units")
        if abs(got / scale - 1) > 1e-9:
            raise YocinError(f"sta: {name} unit is 1{text}, the Liberty's is {scale:g} {base}")


# ------------------------------------------------------------------------------------------ runner

def words(name: str, pairs: dict | None) -> str:
    """Name-value pairs as one of dcalc.tcl's list variables; a name or value that is empty or holds a space fails."""
    out = []
    for k, v in (pairs or {}).items():
        for w in (str(k), str(v)):
            if not w or w.split() != [w]:
                raise YocinError(f"sta: {name} takes no empty name or value nor one with a space: {k!r} {v!r}")
        out += [str(k), str(v)]
    return " ".join(out)


def run_dcalc(lib_dir: Path, verilog: Path, top: str, inp: str, out: str, arcs: list[tuple[str, str]],
              slew_rise: float, slew_fall: float, load: float, log: Path, digits: int = STA_DIGITS,
              case: dict[str, int] | None = None, variables: dict[str, int | str] | None = None) -> str:
    """OpenSTA with sta/dcalc.tcl, run from the project root: every *.lib of lib_dir, the Verilog's module top,
    input port inp, output port out, report_dcalc of each (from, to) arc; values in the Liberty's units. case sets
    case analysis on ports or pins ({"a2": 1, "u1/B1": 0}), variables sets OpenSTA variables
    ({"sta_cond_default_arcs_enabled": 0}), both after link_design; neither is set by default, and a name that
    is no port, pin or variable, or a value OpenSTA refuses, fails the run. Its whole output goes to log and is
    returned; sta missing, dcalc.tcl missing or a non-zero exit fails."""
    sta = shutil.which("sta")
    if not sta:
        raise YocinError("sta (OpenSTA) is not on PATH")
    if not DCALC.is_file():
        raise YocinError(f"{shown(DCALC)} is missing")

    # set both lists even when empty, so that none comes in from the caller's environment
    env = dict(os.environ, CHAIN_LIB_DIR=str(Path(lib_dir).resolve()), CHAIN_VERILOG=str(Path(verilog).resolve()),
               CHAIN_TOP=top, CHAIN_IN=inp, CHAIN_OUT=out, CHAIN_ARCS=" ".join(f"{a} {b}" for a, b in arcs),
               CHAIN_SLEW_RISE=num(slew_rise), CHAIN_SLEW_FALL=num(slew_fall), CHAIN_LOAD=num(load),
               CHAIN_DIGITS=str(digits), CHAIN_CASE=words("case", case),
               CHAIN_VARIABLES=words("variables", variables))
    done = subprocess.run([sta, "-no_init", "-no_splash", "-exit", shown(DCALC)], env=env, cwd=ROOT,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    text = done.stdout + done.stderr
    Path(log).write_text(text)
    if done.returncode != 0:
        raise YocinError(f"sta exited with {done.returncode}; see {log}")
    return text
