"""A3: OpenSTA on a three-cell chain built from the written Liberty, against ngspice on the same chain.

Architecture 5.12 (design review O3, O6, F1). The chain is sta/chain.v, its one definition. Three parts:

- the deck: benches/chain.sp, rendered from benches/chain.sp.j2 by `yocin chain --write-deck`; a signoff
  deck bench holding the nominal point (cap.json "nominal") of every corner in lib/; it measures threshold
  crossings and receiver charges (names in the template's header);
- the post script (benches/chain_post.py -> post_main): reads the deck's run.log, runs OpenSTA with
  sta/dcalc.tcl on lib/<corner>, parses every line of its output, and prints, as ratios to their bounds,

    chain_load_err_ratio = max over nets and edges of  outside(C, [STA min load, STA max load]) / max(5 % C, 0.1 fF)
    chain_path_err_ratio = max over input edges of    max(outside(t, [STA min path, STA max path]),
                                                          |STA max path - t|) / (5 % t)

  where C is the charge the net's receiver pins draw over the net's slew window, over the swing between the
  slew thresholds (plus the fixed load on the output), and t the ngspice path delay. OpenSTA takes a pin's
  load from rise/fall_capacitance_range (top in max analysis, bottom in min; review F1): a rising net is
  judged against the rise ranges. With min <= max, which is checked, the second term of the path ratio
  bounds the first; both are computed as 5.12 states them.
- the report: `yocin chain --report` writes reports/chain-<corner>.md from a named run's chain.json.
"""

from __future__ import annotations

import argparse
import datetime
import json
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

import jinja2

from yocin import ROOT, YocinError, git_state, session
from yocin.waveform import Edge, Thresholds

CHAIN_V = ROOT / "sta" / "chain.v"
DCALC = ROOT / "sta" / "dcalc.tcl"
TEMPLATE = ROOT / "benches" / "chain.sp.j2"
DECK = ROOT / "benches" / "chain.sp"
LIB = ROOT / "lib"
REPORTS = ROOT / "reports"
GENERATOR = "yocin chain --write-deck"
RESULT_JSON = "chain.json"
STA_LOG = "sta.log"
SCHEMA = "yocin-chain-1"

EDGES = ("rise", "fall")
ANALYSES = ("max", "min")
LOAD_REL, LOAD_FLOOR_FF = 0.05, 0.1    # A1's bound: 5 % of the charge over swing, or 0.1 fF
PATH_REL = 0.05                        # 5 % of the ngspice path delay
SETTLE_RAMPS = 10                      # settle time after each input edge, in the longer ramp
SETTLE_TOL = 0.01                      # a net has settled within 1 % of vdd of its rail
NOMINAL_REL = 1e-6                     # the deck's point against cap.json (ngspice prints 7 digits)
SLEW_MATCH = 1e-3                      # the measured input slew against the point's slew
STA_DIGITS = 6                         # digits OpenSTA prints (dcalc.tcl); agreement within 1e-6 unit
STA_AGREE = 1.5e-6

ENV = {"dir": "SIGNOFF_DIR", "corner": "SIGNOFF_CORNER", "vdd": "SIGNOFF_VDD", "temp": "SIGNOFF_TEMP"}
TIE = {"1'b1": 1, "1'b0": 0}
THRESHOLDS = tuple(f"{kind}_threshold_pct_{edge}" for kind in ("slew_lower", "slew_upper", "input", "output")
                   for edge in ("rise", "fall"))


def other(edge: str) -> str:
    return "fall" if edge == "rise" else "rise"


# ------------------------------------------------------------------------------------------- chain

@dataclass(frozen=True)
class Stage:
    inst: str
    cell: str
    pin: str                  # the input pin on the path
    output: str
    ties: tuple[tuple[str, int], ...]   # side inputs tied to a level
    in_net: str
    out_net: str
    inverting: bool

    @property
    def from_pin(self) -> str:
        return f"{self.inst}/{self.pin}"

    @property
    def to_pin(self) -> str:
        return f"{self.inst}/{self.output}"

    @property
    def receiver(self) -> str:
        """The name of the receiver pin in the deck's figures (q_<receiver>_<edge>): u2_a."""
        return f"{self.inst}_{self.pin}".lower()


@dataclass(frozen=True)
class Chain:
    top: str
    input: str
    output: str
    stages: tuple[Stage, ...]

    @property
    def nets(self) -> list[str]:
        return [self.input] + [s.out_net for s in self.stages]

    @property
    def cells(self) -> list[str]:
        return sorted({s.cell for s in self.stages})

    def driver(self, net: str) -> Stage | None:
        return next((s for s in self.stages if s.out_net == net), None)

    def receivers(self, net: str) -> list[Stage]:
        return [s for s in self.stages if s.in_net == net]

    def net_edge(self, net: str, in_edge: str) -> str:
        """The edge of a net when the chain's input has in_edge: each inverting stage flips it."""
        edge = in_edge
        for s in self.stages:
            if s.in_net == net:
                return edge
            edge = other(edge) if s.inverting else edge
            if s.out_net == net:
                return edge
        if net == self.input:
            return in_edge
        raise YocinError(f"chain: {net} is not a net of the chain")

    def describe(self) -> str:
        """inv_1 -> nand2_1 (A; B high) -> inv_1"""
        parts = []
        for s in self.stages:
            name = s.cell.split("__", 1)[-1]
            if s.ties:
                ties = ", ".join(f"{p} {'high' if v else 'low'}" for p, v in s.ties)
                name += f" ({s.pin}; {ties})"
            parts.append(name)
        return " -> ".join(parts)


_VCOMMENT = re.compile(r"//[^\n]*|/\*.*?\*/", re.S)
_MODULE = re.compile(r"module\s+(\w+)\s*\(([^()]*)\)")
_DECL = re.compile(r"(input|output|wire)\s+(\w+(?:\s*,\s*\w+)*)")
_INST = re.compile(r"(\w+)\s+(\w+)\s*\((.*)\)", re.S)
_CONN = re.compile(r"\.(\w+)\s*\(\s*(\w+|1'b[01])\s*\)")


def parse_verilog(text: str, where: str = "sta/chain.v") -> Chain:
    """The chain from structural Verilog: one module, scalar ports in and out, instances with named
    connections; a side input may be tied to 1'b1 or 1'b0. Anything else is an error naming it."""
    from yocin import cells

    body = _VCOMMENT.sub(" ", text)
    statements = [s.strip() for s in body.split(";")]
    if statements[-1] != "endmodule":
        raise YocinError(f"{where}: does not end with endmodule")
    statements = statements[:-1]
    m = _MODULE.fullmatch(statements[0]) if statements else None
    if not m:
        raise YocinError(f"{where}: no `module NAME (ports)` first")
    top, ports = m.group(1), [p.strip() for p in m.group(2).split(",")]
    inputs, outputs, wires, insts = [], [], [], []
    for st in statements[1:]:
        if not st:
            raise YocinError(f"{where}: an empty statement")
        if d := _DECL.fullmatch(st):
            names = [n.strip() for n in d.group(2).split(",")]
            {"input": inputs, "output": outputs, "wire": wires}[d.group(1)].extend(names)
        elif i := _INST.fullmatch(st):
            pairs = _CONN.findall(i.group(3))
            conns = dict(pairs)
            if len(conns) != len(pairs):
                raise YocinError(f"{where}: instance {i.group(2)} connects a pin twice")
            if _CONN.sub("", i.group(3)).replace(",", "").strip():
                raise YocinError(f"{where}: instance {i.group(2)}: connections not all .PIN(net): {i.group(3).strip()}")
            insts.append((i.group(2), i.group(1), conns))
        else:
            raise YocinError(f"{where}: unparsed statement: {st}")
    if len(inputs) != 1 or len(outputs) != 1 or sorted(ports) != sorted(inputs + outputs):
        raise YocinError(f"{where}: the chain needs one input and one output port, both in the port list "
                         f"(ports {ports}, inputs {inputs}, outputs {outputs})")
    known = set(inputs) | set(outputs) | set(wires)
    stages, net, seen = [], inputs[0], set()
    pending = {name: (cell, conns) for name, cell, conns in insts}
    if len(pending) != len(insts):
        raise YocinError(f"{where}: two instances share a name")
    while pending:
        on_net = [n for n, (_, conns) in pending.items() if net in conns.values()]
        if len(on_net) != 1:
            raise YocinError(f"{where}: net {net} drives {len(on_net)} of the remaining instances "
                             f"{sorted(pending)}; a chain has one stage on each net")
        name = on_net[0]
        cell_name, conns = pending.pop(name)
        cell = cells.get_cell(cell_name)
        if set(conns) != set(cell.inputs) | set(cell.outputs):
            raise YocinError(f"{where}: {name} ({cell_name}) connects {sorted(conns)}, the cell has "
                             f"{sorted(set(cell.inputs) | set(cell.outputs))}")
        if len(cell.outputs) != 1:
            raise YocinError(f"{where}: {name} ({cell_name}) has {len(cell.outputs)} outputs; a chain stage has one")
        out = next(iter(cell.outputs))
        path = [p for p in cell.inputs if conns[p] == net]
        if len(path) != 1:
            raise YocinError(f"{where}: {name} takes net {net} on {len(path)} pins")
        pin = path[0]
        ties = []
        for p in cell.inputs:
            if p == pin:
                continue
            if conns[p] not in TIE:
                raise YocinError(f"{where}: {name}.{p} is on net {conns[p]}; side inputs are tied (1'b1, 1'b0)")
            ties.append((p, TIE[conns[p]]))
        side = dict(ties)
        low = cells.output_level(cell, out, {**side, pin: 0})
        high = cells.output_level(cell, out, {**side, pin: 1})
        if low == high:
            raise YocinError(f"{where}: {name} ({cell_name}) output {out} does not follow {pin} with {side}")
        out_net = conns[out]
        for n in (net, out_net):
            if n not in known:
                raise YocinError(f"{where}: net {n} is not declared")
        if out_net in seen or out_net == inputs[0]:
            raise YocinError(f"{where}: net {out_net} closes a loop")
        seen.add(out_net)
        stages.append(Stage(name, cell_name, pin, out, tuple(ties), net, out_net, inverting=high < low))
        net = out_net
    if net != outputs[0]:
        raise YocinError(f"{where}: the chain ends on net {net}, not on the output port {outputs[0]}")
    if not stages:
        raise YocinError(f"{where}: no instance")
    return Chain(top, inputs[0], outputs[0], tuple(stages))


def load_chain(path: Path = CHAIN_V) -> Chain:
    path = Path(path)
    if not path.is_file():
        raise YocinError(f"chain netlist {path} is missing")
    return parse_verilog(path.read_text(), _show(path))


def _show(path: Path) -> str:
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def liberty_files(chain: Chain, lib_dir: Path) -> list[Path]:
    """Every *.lib of the corner (OpenSTA reads them all); each chain cell must have its own."""
    lib_dir = Path(lib_dir)
    if not lib_dir.is_dir():
        raise YocinError(f"Liberty folder {_show(lib_dir)} is missing")
    for cell in chain.cells:
        if not (lib_dir / f"{cell}.lib").is_file():
            raise YocinError(f"chain cell {cell} is not in {_show(lib_dir)}: no {cell}.lib")
    return sorted(lib_dir.glob("*.lib"))


# ---------------------------------------------------------------------------------- nominal point

@dataclass(frozen=True)
class Nominal:
    """A corner's nominal point (cap.json "nominal", architecture 5.6), in ps and fF."""
    corner: str
    process: str
    vdd: float
    temp: float
    slew_rise_ps: float
    slew_fall_ps: float
    load_ff: float

    def slew_ps(self, edge: str) -> float:
        return self.slew_rise_ps if edge == "rise" else self.slew_fall_ps


def nominal_point(corner: str, chain: Chain, lib: Path = LIB) -> Nominal:
    """The nominal point from the cap.json of each chain cell at the corner; they must agree."""
    from yocin import capmodel
    points = {}
    for cell in chain.cells:
        path = Path(lib) / corner / f"{cell}.cap.json"
        if not path.is_file():
            raise YocinError(f"chain cell {cell} has no capacitance model {_show(path)}")
        d = capmodel.load(path)
        nom = d.get("nominal")
        if d.get("corner") != corner:
            raise YocinError(f"{_show(path)} is for corner {d.get('corner')!r}, not {corner}")
        if d.get("units") != {"capacitance": "fF", "time": "ps"}:
            raise YocinError(f"{_show(path)}: units are {d.get('units')!r}, not fF and ps")
        try:
            points[cell] = Nominal(corner, str(d["process"]), float(d["vdd"]), float(d["temp"]),
                                   float(nom["slew_rise_ps"]), float(nom["slew_fall_ps"]), float(nom["load_ff"]))
        except (KeyError, TypeError, ValueError) as e:
            raise YocinError(f"{_show(path)}: no usable nominal point ({e})") from None
    first, *rest = points.values()
    for cell, p in points.items():
        if p != first:
            raise YocinError(f"nominal points differ at {corner}: {chain.cells[0]} {first}, {cell} {p}")
        if not (p.slew_rise_ps > 0 and p.slew_fall_ps > 0 and p.load_ff > 0 and p.vdd > 0):
            raise YocinError(f"nominal point at {corner} is not positive: {p}")
    return first


def lib_corners(lib: Path = LIB) -> list[str]:
    """The corners present in lib/: folders holding a Liberty file."""
    return sorted(d.name for d in Path(lib).iterdir() if d.is_dir() and any(d.glob("*.lib")))


# -------------------------------------------------------------------------------------------- deck

def _kit():
    from yocin import kit
    k = kit.load_kit()
    return k, k.header()


def deck_names(chain: Chain) -> list[str]:
    """Every figure the deck prints, in one place: the template and the run.log reader both use it."""
    names = ["chain_vdd", "chain_temp", "chain_slew_rise", "chain_slew_fall", "chain_load"]
    for case in _cases(chain):
        for n in case["nets"]:
            names += [f"{n['net']}_{case['edge']}_{x}" for x in ("t1", "t2") + (("tin",) if n["tin"] else ())
                      + (("tout",) if n["tout"] else ()) + ("vend",)]
            names += [f"q_{r}_{case['edge']}" for r in n["receivers"]]
    return names


def _cases(chain: Chain) -> list[dict]:
    """Per input edge: each net's edge, its slew thresholds in the order the edge meets them, and which
    threshold crossings it needs (tin: it feeds a stage; tout: a stage drives it)."""
    cases = []
    for e in EDGES:
        nets = []
        for net in chain.nets:
            ne = chain.net_edge(net, e)
            first, second = (f"vsl_{ne}", f"vsu_{ne}") if ne == "rise" else (f"vsu_{ne}", f"vsl_{ne}")
            nets.append({"net": net, "edge": ne, "first": first, "second": second,
                         "tin": bool(chain.receivers(net)), "tout": chain.driver(net) is not None,
                         "receivers": [s.receiver for s in chain.receivers(net)]})
        cases.append({"edge": e, "nets": nets})
    return cases


def _num(x: float) -> str:
    return f"{x:.9g}"


def render_deck(chain: Chain, nominals: list[Nominal], header, supplies: dict[str, str],
                ports: dict[str, list[str]]) -> str:
    """The deck's text: the chain's instances with an ammeter before each receiver pin, the nominal
    points as control-language vectors, and the measurements of _cases."""
    pairs = {}
    for n in nominals:
        key = (round(n.vdd, 6), round(n.temp, 6))
        if key in pairs:
            raise YocinError(f"corners {pairs[key]} and {n.corner} share vdd {n.vdd} V and {n.temp} C: "
                             "the deck picks a corner by these two")
        pairs[key] = n.corner
    level = {"power": "vpwr", "nwell": "vpwr", "ground": "0", "pwell": "0"}
    stages = []
    for s in chain.stages:
        pin_node = f"{s.inst}_{s.pin}".lower()
        nodes = []
        for port in ports[s.cell]:
            if port in supplies:
                nodes.append(level[supplies[port]])
            elif port == s.pin:
                nodes.append(pin_node)
            elif port == s.output:
                nodes.append(s.out_net)
            elif port in dict(s.ties):
                nodes.append("vpwr" if dict(s.ties)[port] else "0")
            else:
                raise YocinError(f"{s.cell}: port {port} is neither a supply, a chain pin nor tied")
        ties = ", ".join(f"{p} tied {'high' if v else 'low'}" for p, v in s.ties)
        stages.append({"inst": s.inst, "cell": s.cell, "pin": s.pin, "in_net": s.in_net,
                       "pin_node": pin_node, "nodes": nodes, "ties": ties})
    # the header's thresholds as shares of vdd (the deck scales them by the run's vdd), and the share of the
    # swing between the slew thresholds: yocin.waveform's definitions
    ed = {e: Edge(e, Thresholds.from_header(header), 1.0) for e in EDGES}
    edges = [{"edge": e, "lower": _num(ed[e].v_lower), "upper": _num(ed[e].v_upper),
              "input": _num(ed[e].v_threshold_in), "output": _num(ed[e].v_threshold_out)} for e in EDGES]
    swing = {e: _num(ed[e].frac) for e in EDGES}
    corners = [{"name": n.corner, "vdd": _num(n.vdd), "temp": _num(n.temp),
                "slew_rise": f"{_num(n.slew_rise_ps)}e-12", "slew_fall": f"{_num(n.slew_fall_ps)}e-12",
                "load": f"{_num(n.load_ff)}e-15"} for n in nominals]
    sup = ", ".join(f"{p} = {'vdd' if level[r] == 'vpwr' else '0'}" for p, r in supplies.items())
    env = jinja2.Environment(undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    text = env.from_string(TEMPLATE.read_text()).render(
        description=chain.describe(), generator=GENERATOR, input=chain.input, output=chain.output,
        supplies=sup.replace(" = ", " at "), stages=stages, corners=corners, edges=edges, swing=swing,
        settle=SETTLE_RAMPS, nets=chain.nets, cases=_cases(chain),
        step_per_ramp=session.STEP_PER_RAMP, step_per_stop=session.STEP_PER_STOP)
    return text


def fresh_deck(lib: Path = LIB) -> str:
    """The deck as `yocin chain --write-deck` renders it now."""
    from yocin.heldout import subckt_ports
    chain = load_chain()
    k, header = _kit()
    corners = lib_corners(lib)
    if not corners:
        raise YocinError(f"no corner in {_show(lib)}")
    nominals = []
    for c in corners:
        liberty_files(chain, Path(lib) / c)
        nominals.append(nominal_point(c, chain, lib))
    ports = {cell: subckt_ports(ROOT / "netlists" / f"{cell}.spice", cell) for cell in chain.cells}
    return render_deck(chain, nominals, header, dict(k.supplies), ports)


# ----------------------------------------------------------------------------------------- run.log

NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_FIGURE = re.compile(rf"\s*([A-Za-z_]\w*)\s*=\s*({NUM})(?:\s+(?:targ|trig|from|to)=.*)?\s*")
_FAILED = re.compile(r"\bfailed\b|^\s*Error\b", re.I)


def read_run_log(text: str, names: list[str], where: str = "run.log") -> dict[str, float]:
    """The deck's figures by name; a failed measure, an ngspice error, a missing or doubled figure fails."""
    found: dict[str, float] = {}
    for k, line in enumerate(text.splitlines(), 1):
        if _FAILED.search(line):
            raise YocinError(f"{where} line {k}: {line.strip()}")
        m = _FIGURE.fullmatch(line)
        if m and m.group(1) in names:
            if m.group(1) in found:
                raise YocinError(f"{where} line {k}: {m.group(1)} printed twice")
            value = float(m.group(2))
            if not math.isfinite(value):
                raise YocinError(f"{where} line {k}: {m.group(1)} is {m.group(2)}")
            found[m.group(1)] = value
    missing = [n for n in names if n not in found]
    if missing:
        raise YocinError(f"{where} lacks figure {missing[0]}" + (f" and {len(missing) - 1} more" if len(missing) > 1 else ""))
    return found


# ---------------------------------------------------------------------------------------------- sta

@dataclass(frozen=True)
class Arc:
    """One report_dcalc arc, in the Liberty's units."""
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
    arcs: dict           # (analysis, from_pin, in_edge) -> Arc
    paths: dict          # (edge, analysis) -> StaPath


_EDGE = {"^": "rise", "v": "fall"}
_STA_FORMS = {
    "marker_lib": re.compile(r"chain: read_liberty (\S+)"),
    "marker_units": re.compile(r"chain: units"),
    "marker_dcalc": re.compile(r"chain: dcalc (\S+) (\S+) (max|min)"),
    "marker_path": re.compile(r"chain: path (rise|fall) (max|min)"),
    "marker_end": re.compile(r"chain: end"),
    "unit": re.compile(r" (\w+) 1(\w+)"),
    "library": re.compile(r"Library: (\S+)"),
    "cell": re.compile(r"Cell: (\S+)"),
    "sense": re.compile(r"Arc sense: (\w+)"),
    "type": re.compile(r"Arc type: (\w+)"),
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
    "start": re.compile(r"Startpoint: (\S+) \(input port\)"),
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


def parse_sta(text: str, where: str = "sta output") -> StaReport:
    """Every line of dcalc.tcl's output against a known form; an unknown line fails, naming it."""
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
        if key in arcs:
            raise fail(k, line, f"arc {key} reported twice")
        arcs[key] = Arc(**cur)
        cur = None

    def close_path(k: int, line: str):
        nonlocal path
        if path is None:
            return
        if "arrival" not in path or not path["points"]:
            raise fail(k, line, f"path {path['edge']} {path['analysis']} has no arrival time")
        paths[(path["edge"], path["analysis"])] = StaPath(path["edge"], path["analysis"], tuple(path["points"]),
                                                        path["arrival"])
        path = None

    for k, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        marker = None
        for name in ("marker_lib", "marker_units", "marker_dcalc", "marker_path", "marker_end"):
            if m := _STA_FORMS[name].fullmatch(line):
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
        form = next((f for f in _SECTION_FORMS[section] if _STA_FORMS[f].fullmatch(line)), None)
        if form is None:
            raise fail(k, line)
        m = _STA_FORMS[form].fullmatch(line)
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


def run_sta(chain: Chain, lib_dir: Path, nominal: Nominal, units: dict, log: Path) -> str:
    """OpenSTA with sta/dcalc.tcl; its whole output goes to log and is returned. Values in the Liberty's units."""
    sta = shutil.which("sta")
    if not sta:
        raise YocinError("sta (OpenSTA) is not on PATH")
    if not DCALC.is_file():
        raise YocinError(f"{_show(DCALC)} is missing")
    arcs = " ".join(f"{s.from_pin} {s.to_pin}" for s in chain.stages)
    env = dict(os.environ, CHAIN_LIB_DIR=str(lib_dir), CHAIN_VERILOG=str(CHAIN_V), CHAIN_TOP=chain.top,
               CHAIN_IN=chain.input, CHAIN_OUT=chain.output, CHAIN_ARCS=arcs,
               CHAIN_SLEW_RISE=_num(nominal.slew_rise_ps * 1e-12 / units["time_s"]),
               CHAIN_SLEW_FALL=_num(nominal.slew_fall_ps * 1e-12 / units["time_s"]),
               CHAIN_LOAD=_num(nominal.load_ff * 1e-15 / units["cap_f"]),
               CHAIN_DIGITS=str(STA_DIGITS))
    done = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(DCALC)], env=env, cwd=ROOT,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    text = done.stdout + done.stderr
    Path(log).write_text(text)
    if done.returncode != 0:
        raise YocinError(f"sta exited with {done.returncode}; see {log}")
    return text


# ------------------------------------------------------------------------------------------ figures

def load_err_ratio(c_ff: float, lo_ff: float, hi_ff: float) -> float:
    """How far C lies outside [lo, hi], over max(5 % C, 0.1 fF); 0 inside. lo > hi is an error."""
    if lo_ff > hi_ff:
        raise YocinError(f"min-analysis load {lo_ff:.4f} fF above max-analysis load {hi_ff:.4f} fF")
    return max(lo_ff - c_ff, c_ff - hi_ff, 0.0) / max(LOAD_REL * c_ff, LOAD_FLOOR_FF)


def path_err_ratio(t_ps: float, lo_ps: float, hi_ps: float) -> float:
    """max((a) how far t lies outside [lo, hi], (b) |hi - t|), over 5 % t. lo > hi is an error."""
    if lo_ps > hi_ps:
        raise YocinError(f"min-analysis path {lo_ps:.3f} ps above max-analysis path {hi_ps:.3f} ps")
    if not t_ps > 0:
        raise YocinError(f"ngspice path delay {t_ps:.4g} ps is not positive")
    outside = max(lo_ps - t_ps, t_ps - hi_ps, 0.0)
    return max(outside, abs(hi_ps - t_ps)) / (PATH_REL * t_ps)


def pct(sta: float, ref: float) -> float:
    return (sta - ref) / ref * 100


@dataclass(frozen=True)
class Measured:
    """ngspice figures of the chain, in ps, fF and V."""
    vdd: float
    temp: float
    slew_in_ps: dict         # input edge -> measured 20-80 slew of the chain's input
    delay_ps: dict           # (inst, input edge) -> stage delay
    slew_ps: dict            # (inst, input edge) -> stage output slew
    path_ps: dict            # input edge -> path delay
    load_ff: dict            # (net, net edge) -> receiver charge over swing (+ the fixed load on the output)
    point: dict              # the deck's point: slew_rise_ps, slew_fall_ps, load_ff


def measured(chain: Chain, fig: dict[str, float], header) -> Measured:
    """From the deck's figures. Delay: tout of the stage's output net - tin of its input net (input and output
    thresholds); slew: t2 - t1 of a net (its slew thresholds, in the order its edge meets them); C = Q /
    ((upper - lower)/100 vdd), Q over [t1, t2] of the receiver's net, the sign checked before any absolute
    value: charge flows into the pin on a rising net and out of it on a falling one."""
    vdd = fig["chain_vdd"]
    if not vdd > 0:
        raise YocinError(f"chain_vdd is {vdd}")
    slew_in, delay, slew, path, load = {}, {}, {}, {}, {}
    for e in EDGES:
        t = lambda net, x: fig[f"{net}_{e}_{x}"]   # noqa: E731
        window = {}
        for net in chain.nets:
            ne = chain.net_edge(net, e)
            t1, t2 = t(net, "t1"), t(net, "t2")
            if not t1 < t2:
                raise YocinError(f"{net} {ne} (input {e}): reversed window, t1 {t1:.6g} s not before t2 {t2:.6g} s")
            window[net] = (t2 - t1) * 1e12
            rail = vdd if ne == "rise" else 0.0
            vend = t(net, "vend")
            if abs(vend - rail) > SETTLE_TOL * vdd:
                raise YocinError(f"{net} {ne} (input {e}): {vend:.4g} V at the end of the settle time, not within "
                                 f"{SETTLE_TOL:.0%} of vdd of {rail:g} V")
            swing = Edge(ne, Thresholds.from_header(header), vdd).frac * vdd
            c = 0.0
            for s in chain.receivers(net):
                q = fig[f"q_{s.receiver}_{e}"]
                if not (q > 0 if ne == "rise" else q < 0):
                    way = "into" if ne == "rise" else "out of"
                    raise YocinError(f"{s.from_pin} on {net} {ne} (input {e}): charge {q * 1e15:+.4g} fC into the pin; "
                                     f"a {ne.replace('rise', 'rising').replace('fall', 'falling')} net draws charge {way} it")
                c += abs(q) / swing * 1e15
            if net == chain.output:
                c += fig["chain_load"] * 1e15
            load[(net, ne)] = c
        slew_in[e] = window[chain.input]
        for s in chain.stages:
            delay[(s.inst, e)] = (t(s.out_net, "tout") - t(s.in_net, "tin")) * 1e12
            slew[(s.inst, e)] = window[s.out_net]
        path[e] = (t(chain.output, "tout") - t(chain.input, "tin")) * 1e12
    point = {"slew_rise_ps": fig["chain_slew_rise"] * 1e12, "slew_fall_ps": fig["chain_slew_fall"] * 1e12,
             "load_ff": fig["chain_load"] * 1e15}
    return Measured(vdd, fig["chain_temp"], slew_in, delay, slew, path, load, point)


def check_point(m: Measured, nominal: Nominal, vdd: float | None = None, temp: float | None = None) -> None:
    """The deck ran at cap.json's nominal point (a stale generated deck fails) and at the run's corner."""
    want = {"slew_rise_ps": nominal.slew_rise_ps, "slew_fall_ps": nominal.slew_fall_ps, "load_ff": nominal.load_ff}
    for k, v in want.items():
        if abs(m.point[k] / v - 1) > NOMINAL_REL:
            raise YocinError(f"the deck ran at {k} {m.point[k]:.7g}, cap.json's nominal point at {nominal.corner} "
                             f"is {v:.7g}: render benches/chain.sp again ({GENERATOR})")
    for e in EDGES:
        if abs(m.slew_in_ps[e] / nominal.slew_ps(e) - 1) > SLEW_MATCH:
            raise YocinError(f"the input's measured {e} slew {m.slew_in_ps[e]:.5g} ps is not the nominal "
                             f"{nominal.slew_ps(e):.5g} ps")
    for name, got, want in (("vdd", m.vdd, nominal.vdd), ("temperature", m.temp, nominal.temp),
                            ("vdd", m.vdd, vdd), ("temperature", m.temp, temp)):
        if want is not None and abs(got - want) > 1e-6 * max(1.0, abs(want)):
            raise YocinError(f"the deck ran at {name} {got:g}, {nominal.corner}'s is {want:g}")


@dataclass(frozen=True)
class StaView:
    """STA's figures per net, stage and path, in ps and fF."""
    load_ff: dict            # (analysis, net, net edge)
    delay_ps: dict           # (analysis, inst, input edge)
    slew_ps: dict            # (analysis, inst, input edge)
    path_ps: dict            # (analysis, input edge)


def sta_view(chain: Chain, rep: StaReport, units: dict, nominal: Nominal) -> StaView:
    """STA's loads, stage delays and slews, and paths, per analysis. A driven net's load is report_dcalc's
    total_output_net_capacitance; the input port's is the Cap column of its path point. The path report
    must agree with report_dcalc at every driver (load, delay, slew), which is what shows the dcalc figure
    is the net's whole load."""
    ps, ff = units["time_s"] / 1e-12, units["cap_f"] / 1e-15
    load, delay, slew, path = {}, {}, {}, {}
    for a in ANALYSES:
        for e in EDGES:
            p = rep.paths.get((e, a))
            if p is None:
                raise YocinError(f"sta: no {a}-analysis path for input {e}")
            pts = {pt.pin: pt for pt in p.points}
            port = pts.get(chain.input)
            if port is None or port.cap is None or port.edge != e:
                raise YocinError(f"sta: the {a} path for input {e} has no {chain.input} point with its load")
            if abs(port.slew * units["time_s"] - nominal.slew_ps(e) * 1e-12) > STA_AGREE * units["time_s"]:
                raise YocinError(f"sta: input slew {port.slew} is not the nominal {nominal.slew_ps(e)} ps")
            load[(a, chain.input, e)] = port.cap * ff
            for s in chain.stages:
                ie = chain.net_edge(s.in_net, e)
                ne = chain.net_edge(s.out_net, e)
                arc = rep.arcs.get((a, s.from_pin, ie))
                if arc is None or arc.out_edge != ne or arc.to_pin != s.to_pin:
                    raise YocinError(f"sta: no {a}-analysis arc {s.from_pin} {ie} -> {s.to_pin} {ne}")
                drv = pts.get(s.to_pin)
                if drv is None or drv.cap is None or drv.edge != ne:
                    raise YocinError(f"sta: the {a} path for input {e} lacks {s.to_pin} {ne} with its load")
                for what, x, y in (("load", drv.cap, arc.load), ("delay", drv.delay, arc.delay),
                                   ("slew", drv.slew, arc.slew)):
                    if abs(x - y) > STA_AGREE:
                        raise YocinError(f"sta: {a} path for input {e} gives {s.to_pin} {what} {x}, "
                                         f"report_dcalc {y}")
                load[(a, s.out_net, ne)] = arc.load * ff
                delay[(a, s.inst, e)] = arc.delay * ps
                slew[(a, s.inst, e)] = arc.slew * ps
            path[(a, e)] = p.arrival * ps
    return StaView(load, delay, slew, path)


def figures(chain: Chain, m: Measured, v: StaView) -> dict:
    """Every figure of the bench: the two gated ratios first, then the printed ones (not gated)."""
    loads, paths, stages = [], [], []
    for net in chain.nets:
        for ne in EDGES:
            c = m.load_ff[(net, ne)]
            lo, hi = v.load_ff[("min", net, ne)], v.load_ff[("max", net, ne)]
            loads.append({"net": net, "edge": ne, "c_ff": c, "sta_min_ff": lo, "sta_max_ff": hi,
                          "ratio": load_err_ratio(c, lo, hi), "top_above_pct": pct(hi, c)})
    for e in EDGES:
        t, lo, hi = m.path_ps[e], v.path_ps[("min", e)], v.path_ps[("max", e)]
        paths.append({"edge": e, "ngspice_ps": t, "sta_min_ps": lo, "sta_max_ps": hi,
                      "ratio": path_err_ratio(t, lo, hi), "min_err_pct": pct(lo, t), "max_err_pct": pct(hi, t)})
    for e in EDGES:
        for s in chain.stages:
            row = {"inst": s.inst, "cell": s.cell, "input_edge": e, "pin_edge": chain.net_edge(s.in_net, e),
                   "out_edge": chain.net_edge(s.out_net, e), "ngspice_delay_ps": m.delay_ps[(s.inst, e)],
                   "ngspice_slew_ps": m.slew_ps[(s.inst, e)]}
            for a in ANALYSES:
                row[f"sta_{a}_delay_ps"] = v.delay_ps[(a, s.inst, e)]
                row[f"sta_{a}_slew_ps"] = v.slew_ps[(a, s.inst, e)]
                row[f"{a}_delay_err_pct"] = pct(row[f"sta_{a}_delay_ps"], row["ngspice_delay_ps"])
                row[f"{a}_slew_err_pct"] = pct(row[f"sta_{a}_slew_ps"], row["ngspice_slew_ps"])
            stages.append(row)
    worst_load = max(loads, key=lambda r: r["ratio"])
    worst_path = max(paths, key=lambda r: r["ratio"])
    printed = {"chain_load_err_ratio": worst_load["ratio"], "chain_path_err_ratio": worst_path["ratio"]}
    for p in paths:
        printed[f"chain_path_min_err_pct_in_{p['edge']}"] = p["min_err_pct"]
        printed[f"chain_path_max_err_pct_in_{p['edge']}"] = p["max_err_pct"]
    for r in stages:
        for a in ANALYSES:
            printed[f"chain_delay_err_pct_{a}_{r['inst']}_in_{r['input_edge']}"] = r[f"{a}_delay_err_pct"]
            printed[f"chain_slew_err_pct_{a}_{r['inst']}_in_{r['input_edge']}"] = r[f"{a}_slew_err_pct"]
    last = chain.stages[-1].inst
    for r in stages:
        if r["inst"] == last:
            for a in ANALYSES:
                printed[f"chain_last_slew_err_pct_{a}_{chain.output}_{r['out_edge']}"] = r[f"{a}_slew_err_pct"]
    for r in loads:
        printed[f"chain_load_top_above_pct_{r['net']}_{r['edge']}"] = r["top_above_pct"]
    return {"printed": printed, "loads": loads, "paths": paths, "stages": stages,
            "worst_load": worst_load, "worst_path": worst_path}


def table_lines(chain: Chain, f: dict) -> list[str]:
    """The bench's tables; no line has the form `name = number`, which signoff would read as a figure."""
    out = ["net load: receiver charge over swing (+ fixed load) against STA's [min, max] (rise/fall_capacitance_range)",
           f"  {'net':<5} {'edge':<4} {'charge/swing fF':>15} {'sta min fF':>10} {'sta max fF':>10} {'top above %':>11} {'ratio':>6}"]
    out += [f"  {r['net']:<5} {r['edge']:<4} {r['c_ff']:15.4f} {r['sta_min_ff']:10.4f} {r['sta_max_ff']:10.4f} "
            f"{r['top_above_pct']:11.2f} {r['ratio']:6.3f}" for r in f["loads"]]
    out += [f"path {chain.input} -> {chain.output}, by input edge",
            f"  {'edge':<4} {'ngspice ps':>10} {'sta min ps':>10} {'sta max ps':>10} {'min err %':>9} {'max err %':>9} {'ratio':>6}"]
    out += [f"  {r['edge']:<4} {r['ngspice_ps']:10.3f} {r['sta_min_ps']:10.3f} {r['sta_max_ps']:10.3f} "
            f"{r['min_err_pct']:9.2f} {r['max_err_pct']:9.2f} {r['ratio']:6.3f}" for r in f["paths"]]
    out += ["stages (not gated): delay and output slew, ngspice against STA max and min analysis",
            f"  {'arc':<22} {'delay ps':>8} {'max %':>7} {'min %':>7} {'slew ps':>8} {'max %':>7} {'min %':>7}"]
    arrow = {"rise": "^", "fall": "v"}
    for r in f["stages"]:
        s = next(x for x in chain.stages if x.inst == r["inst"])
        arc = f"{s.from_pin} {arrow[r['pin_edge']]} -> {s.output} {arrow[r['out_edge']]}"
        out.append(f"  {arc:<22} {r['ngspice_delay_ps']:8.3f} {r['max_delay_err_pct']:7.2f} {r['min_delay_err_pct']:7.2f} "
                   f"{r['ngspice_slew_ps']:8.3f} {r['max_slew_err_pct']:7.2f} {r['min_slew_err_pct']:7.2f}")
    wl, wp = f["worst_load"], f["worst_path"]
    out.append(f"worst load: {wl['net']} {wl['edge']}: charge/swing {wl['c_ff']:.4f} fF, STA [{wl['sta_min_ff']:.4f}, "
               f"{wl['sta_max_ff']:.4f}] fF")
    out.append(f"worst path: input {wp['edge']}: ngspice {wp['ngspice_ps']:.3f} ps, STA [{wp['sta_min_ps']:.3f}, "
               f"{wp['sta_max_ps']:.3f}] ps")
    return out


# -------------------------------------------------------------------------------------- the bench

def _header_of(libs: list[Path]):
    """The Liberty header the chain's files share (thresholds and units); they must agree with each other
    and with the kit's source header, whose thresholds the deck was rendered with."""
    from yocin import kit
    _, kh = _kit()
    heads = [kit.read_header(p) for p in libs]
    keys = list(THRESHOLDS) + ["time_unit", "capacitive_load_unit"]
    for p, h in zip(libs, heads):
        for key in keys:
            if getattr(h, key) != getattr(heads[0], key):
                raise YocinError(f"{_show(p)}: {key} {getattr(h, key)} differs from {_show(libs[0])}'s")
        for key in THRESHOLDS:
            if getattr(h, key) != getattr(kh, key):
                raise YocinError(f"{_show(p)}: {key} {getattr(h, key)} is not the kit header's {getattr(kh, key)}")
    return heads[0]


def evaluate(chain: Chain, corner: str, raw: dict[str, float], lib_dir: Path, work: Path,
             vdd: float | None = None, temp: float | None = None) -> tuple[dict, Nominal, StaReport]:
    """The deck's figures (raw) and OpenSTA on lib_dir -> every figure. The STA log goes to work."""
    libs = liberty_files(chain, lib_dir)
    nominal = nominal_point(corner, chain)
    header = _header_of(libs)
    m = measured(chain, raw, header)
    check_point(m, nominal, vdd, temp)
    units = sta_units(header)
    rep = parse_sta(run_sta(chain, lib_dir, nominal, units, Path(work) / STA_LOG), STA_LOG)
    check_units(rep, units)
    read = sorted(Path(x).name for x in rep.libraries)
    if read != sorted(p.name for p in libs):
        raise YocinError(f"sta read {read}, the folder holds {[p.name for p in libs]}")
    return figures(chain, m, sta_view(chain, rep, units, nominal)), nominal, rep


def post(env=os.environ) -> dict:
    """The signoff post script: run.log in SIGNOFF_DIR and OpenSTA -> printed figures and chain.json."""
    for key in ("dir", "corner", "vdd", "temp"):
        if not env.get(ENV[key]):
            raise YocinError(f"{ENV[key]} is not set: not a signoff run?")
    work, corner = Path(env[ENV["dir"]]), env[ENV["corner"]]
    try:
        vdd, temp = float(env[ENV["vdd"]]), float(env[ENV["temp"]])
    except ValueError:
        raise YocinError(f"{ENV['vdd']}={env[ENV['vdd']]!r} or {ENV['temp']}={env[ENV['temp']]!r} is not a number") from None
    chain = load_chain()
    lib_dir = LIB / corner
    liberty_files(chain, lib_dir)
    print(f"chain: {chain.describe()} from lib/{corner}")
    log = work / "run.log"
    if not log.is_file():
        raise YocinError(f"the deck's log {log} is missing")
    raw = read_run_log(log.read_text(errors="replace"), deck_names(chain), str(log))
    f, nominal, rep = evaluate(chain, corner, raw, lib_dir, work, vdd, temp)
    print(f"nominal point (cap.json): slew {nominal.slew_rise_ps:g} ps rising, {nominal.slew_fall_ps:g} ps falling, "
          f"load {nominal.load_ff:g} fF; {corner} ({nominal.process}, {vdd:g} V, {temp:g} C)")
    print("\n".join(table_lines(chain, f)))
    for name, value in f["printed"].items():
        print(f"{name} = {value:.6g}")
    result = {"schema": SCHEMA, "generator": "benches/chain_post.py (yocin.chain.post)",
              "corner": corner, "chain": chain.describe(), "lib_dir": f"lib/{corner}",
              "libraries": sorted(Path(x).name for x in rep.libraries), "run_dir": _show(work),
              **git_state(), "date": datetime.datetime.now(datetime.timezone.utc).isoformat(timespec="seconds"),
              "nominal": asdict(nominal), "deck_figures": raw, **f}
    tmp = work / (RESULT_JSON + ".tmp")
    tmp.write_text(json.dumps(result, indent=1, sort_keys=False) + "\n")
    tmp.rename(work / RESULT_JSON)
    return result


def post_main() -> int:
    try:
        post()
    except YocinError as e:
        print(f"chain: error: {e}", file=sys.stderr)
        return 1
    return 0


# ---------------------------------------------------------------------------------- run by hand

def simulate(corner: str, work: Path) -> Path:
    """The committed deck by hand, as signoff runs it: the title line, then models, .temp, .param vdd and the
    chain cells' netlists (netlists/), then the deck. Output in work/run.log; ngspice exits 0 or fails."""
    from yocin import kit
    chain = load_chain()
    c = kit.corner(corner)
    k, _ = _kit()
    if c.process not in k.sections:
        raise YocinError(f"process {c.process} is not a section of {k.models}")
    if not DECK.is_file():
        raise YocinError(f"{_show(DECK)} is missing: {GENERATOR}")
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    title, _, body = DECK.read_text().partition("\n")
    nets = [os.path.relpath(ROOT / "netlists" / f"{cell}.spice", work.resolve()) for cell in chain.cells]
    lines = [title, f"* run by hand: `yocin chain --simulate --corner {corner}`; signoff writes its own header",
             f'.lib "{k.models}" {c.process}', f".temp {c.temp:g}", f".param vdd={c.vdd:g}"]
    lines += [f'.include "{n}"' for n in nets]
    # run.sp and run.log, the names signoff gives a deck run and its output
    session.run_ngspice("\n".join(lines) + "\n" + body, work, "run", f"chain deck at {corner}")
    return work


# -------------------------------------------------------------------------------------------- report

def study(result: dict, lib_dir: Path, work: Path) -> dict:
    """The same ngspice chain figures against OpenSTA on another Liberty (the FO4 edge-shape study)."""
    chain = load_chain()
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    f, _, _ = evaluate(chain, result["corner"], result["deck_figures"], lib_dir, work)
    return f


ING = {"rise": "rising", "fall": "falling"}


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


def report_markdown(result: dict, run_cmd: str, report_cmd: str, study_f: dict | None, study_cmd: str | None,
                    study_lib: str | None) -> str:
    chain = load_chain()
    corner = result["corner"]
    made = _made(result)
    nom = result["nominal"]
    arrow = {"rise": "^", "fall": "v"}
    L = [f"# A3 chain, {corner}: OpenSTA against ngspice", "",
         f"Generated by `{report_cmd}` (src/yocin/chain.py) from the post script's `chain.json` of run "
         f"`{result['run_dir']}`. That run: `{run_cmd}`, at {made}, {result['date']}. Every number below comes "
         f"from that run" + (" and from the study run named in its section." if study_f else ".")
         + f" Report written at {_made(git_state())}, {datetime.date.today().isoformat()}.", "",
         f"Chain: {result['chain']} (sta/chain.v), Liberty `{result['lib_dir']}` ({', '.join(result['libraries'])}). "
         f"Input: the library's ramp at the nominal point of cap.json, slew {nom['slew_rise_ps']:g} ps rising and "
         f"{nom['slew_fall_ps']:g} ps falling; load on `{chain.output}` {nom['load_ff']:g} fF (4 x C(inv_1 A)). "
         "ngspice: benches/chain.sp on signoff's extraction of the kit layout. OpenSTA: sta/dcalc.tcl. "
         "Errors are (STA - ngspice) / ngspice.", "",
         "## Gated ratios (spec rows, max 1)", "",
         "| figure | value | definition |", "|---|---:|---|",
         f"| chain_load_err_ratio | {result['printed']['chain_load_err_ratio']:.3f} | worst over nets and edges: how far "
         "the receivers' charge over swing (+ the fixed load on the output) lies outside STA's [min-analysis, "
         "max-analysis] load, over max(5 % of it, 0.1 fF) |",
         f"| chain_path_err_ratio | {result['printed']['chain_path_err_ratio']:.3f} | worst over input edges: the larger "
         "of how far the ngspice path lies outside STA's [min, max] path and abs(max-analysis path - ngspice), over "
         "5 % of the ngspice path |", "",
         "Cause: OpenSTA takes a pin's load from rise/fall_capacitance_range, the top in max analysis and the bottom in "
         "min (architecture 5.12; design review F1), so the load is judged as a bracket and the path by its "
         "max analysis; per-stage errors are NLDM's edge-shape limit and are reported, not gated (architecture 5.5).", "",
         "## Path delay in -> out", "",
         "| input edge | ngspice ps | STA max ps | STA min ps | max error % | min error % | ratio |",
         "|---|---:|---:|---:|---:|---:|---:|"]
    L += [f"| {p['edge']} | {p['ngspice_ps']:.2f} | {p['sta_max_ps']:.2f} | {p['sta_min_ps']:.2f} | "
          f"{_fmt(p['max_err_pct'])} | {_fmt(p['min_err_pct'])} | {p['ratio']:.3f} |" for p in result["paths"]]
    L += ["", "Min-analysis path error (printed, not gated). Cause: min analysis loads each pin with its range "
          "bottom, the smallest C over every side state at the nominal point and the table's grid points "
          "(architecture 5.7): for nand2_1 A the non-sensitising state B = 0, for inv_1 A a fast edge or a heavy load, where Miller is least; both lie "
          "below what the chain's receivers draw. And NLDM is characterised with a straight ramp, which is not the "
          "driving stage's real edge, so STA is fast even with exact loads (design review F1: -6.8 % rising, "
          "-6.3 % falling on this chain at review, and 3.9 % fast with exact loads). The max-analysis path lands "
          "nearer because the range tops' extra load slows each stage it loads, which offsets much of that edge "
          "error: compare, in the stage rows below, the stages loaded by a range top with the last one, whose "
          "load is the fixed one.", "",
          "## Net loads", "",
          "| net | edge | charge / swing fF | STA min fF | STA max fF | top above charge % | ratio |",
          "|---|---|---:|---:|---:|---:|---:|"]
    L += [f"| {r['net']} | {r['edge']} | {r['c_ff']:.4f} | {r['sta_min_ff']:.4f} | {r['sta_max_ff']:.4f} | "
          f"{_fmt(r['top_above_pct'])} | {r['ratio']:.3f} |" for r in result["loads"]]
    L += ["", "How far each bracket top sits above the charge. Cause: a range top is the largest C over every side "
          "state at the nominal point and the grid points of the pin's table (architecture 5.7), found where Miller is largest, a slow edge "
          "into a light load, while the chain's receiver sees one slew (its driver's) and one load (architecture "
          "5.5, 5.6; design review O3, O6, F1). "
          f"The `{chain.output}` net holds only the fixed load; STA prints it to 1 aF.", "",
          "## Stages: delay and output slew under both analyses", "",
          "| arc | input edge | ngspice delay ps | STA max | err % | STA min | err % | ngspice slew ps | STA max | err % | STA min | err % |",
          "|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|"]

    def stage_rows(f: dict) -> list[str]:
        rows = []
        for r in f["stages"]:
            s = next(x for x in chain.stages if x.inst == r["inst"])
            arc = f"{s.from_pin} {arrow[r['pin_edge']]} -> {s.output} {arrow[r['out_edge']]}"
            rows.append(f"| {arc} | {r['input_edge']} | {r['ngspice_delay_ps']:.2f} | {r['sta_max_delay_ps']:.2f} | "
                        f"{_fmt(r['max_delay_err_pct'])} | {r['sta_min_delay_ps']:.2f} | {_fmt(r['min_delay_err_pct'])} | "
                        f"{r['ngspice_slew_ps']:.2f} | {r['sta_max_slew_ps']:.2f} | {_fmt(r['max_slew_err_pct'])} | "
                        f"{r['sta_min_slew_ps']:.2f} | {_fmt(r['min_slew_err_pct'])} |")
        return rows

    L += stage_rows(result)
    last = [r for r in result["stages"] if r["inst"] == chain.stages[-1].inst]
    L += ["", "Cause: NLDM carries no edge shape; each table was characterised with a straight ramp, while in the chain "
          "each stage is driven by the previous stage's curved edge (architecture 5.5; design review O3).", "",
          "## Last output slew", ""]
    L += [f"- `{chain.output}` {ING[r['out_edge']]} (input {r['input_edge']}): ngspice {r['ngspice_slew_ps']:.2f} ps, "
          f"STA max {r['sta_max_slew_ps']:.2f} ps ({_fmt(r['max_slew_err_pct'])} %), STA min "
          f"{r['sta_min_slew_ps']:.2f} ps ({_fmt(r['min_slew_err_pct'])} %)" for r in last]
    L += ["", "Cause: as for the stages, a table characterised with a straight ramp read for a curved edge, at the "
          "input slew STA itself carried from the stage before. Design review F1 reported -9.0 % \"rising\" at "
          "review; on this chain that is the output falling under a rising input.", ""]
    if study_f:
        L += ["## Study: the three arcs characterised under the FO4 edge shape", "",
              f"Liberty from `{study_cmd}` (`{study_lib}`, not written to lib/; its files written "
              f"{_written(ROOT / study_lib)}), read by the same sta/dcalc.tcl at the "
              "same nominal point, against the same ngspice figures of the run above. A study only: shaped tables "
              "moved the kit timing median past signoff's 10 % (architecture 5.5; design review O6). The first "
              "stage is driven by the ideal ramp in the chain, so shaped tables misstate it by construction; the "
              "later stages are driven by real edges, which is what the shape models.", "",
              "| figure | ramp Liberty (lib/) | FO4-shape Liberty |", "|---|---:|---:|"]
        for k in ("chain_load_err_ratio", "chain_path_err_ratio"):
            L.append(f"| {k} | {result['printed'][k]:.3f} | {study_f['printed'][k]:.3f} |")
        for p, q in zip(result["paths"], study_f["paths"]):
            L.append(f"| path max error %, input {p['edge']} | {_fmt(p['max_err_pct'])} | {_fmt(q['max_err_pct'])} |")
            L.append(f"| path min error %, input {p['edge']} | {_fmt(p['min_err_pct'])} | {_fmt(q['min_err_pct'])} |")
        L += ["", "Per stage under the FO4-shape Liberty:", "",
              "| arc | input edge | ngspice delay ps | STA max | err % | STA min | err % | ngspice slew ps | STA max | err % | STA min | err % |",
              "|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|"]
        L += stage_rows(study_f)
        L.append("")
    return "\n".join(L)


# --------------------------------------------------------------------------------------------- CLI

def _rel(p: Path) -> str:
    return _show(Path(p))


def run(args) -> int:
    try:
        if args.write_deck or args.check_deck:
            text = fresh_deck()
            if args.check_deck:
                if not DECK.is_file() or DECK.read_text() != text:
                    raise YocinError(f"{_show(DECK)} is not the fresh rendering: {GENERATOR}")
                print(f"{_show(DECK)} equals a fresh rendering")
            else:
                DECK.write_text(text)
                print(f"wrote {_show(DECK)}")
            return 0
        if args.simulate:
            work = Path(args.work) if args.work else ROOT / "build" / "chain" / args.corner
            simulate(args.corner, work)
            from yocin import kit
            c = kit.corner(args.corner)
            post({ENV["dir"]: str(work), ENV["corner"]: args.corner, ENV["vdd"]: repr(c.vdd), ENV["temp"]: repr(c.temp)})
            return 0
        if args.report:
            if not args.run:
                raise YocinError("--report needs --run: the run folder whose chain.json it reports")
            path = Path(args.run) / RESULT_JSON
            if not path.is_file():
                raise YocinError(f"{path} is missing: run the chain bench first")
            result = json.loads(path.read_text())
            if result.get("schema") != SCHEMA or result.get("corner") != args.corner:
                raise YocinError(f"{path} is not a {SCHEMA} result at {args.corner}")
            study_f = None
            if args.study_lib:
                study_f = study(result, Path(args.study_lib), Path(args.run) / "study")
            report_cmd = (f"yocin chain --report --corner {args.corner} --run {_rel(args.run)}"
                          + (f" --study-lib {_rel(args.study_lib)}" if args.study_lib else ""))
            text = report_markdown(result, args.run_command, report_cmd, study_f, args.study_command,
                                   _rel(args.study_lib) if args.study_lib else None)
            out = Path(args.out) if args.out else REPORTS / f"chain-{args.corner}.md"
            out.write_text(text)
            print(f"wrote {_show(out)}")
            return 0
        raise YocinError("say what to do: --write-deck, --check-deck, --simulate or --report")
    except YocinError as e:
        print(f"chain: error: {e}", file=sys.stderr)
        return 2


def add_parser(subparsers) -> argparse.ArgumentParser:
    p = subparsers.add_parser("chain", help="A3: the STA chain's deck, a run by hand, and its report",
                              description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    g = p.add_mutually_exclusive_group()
    g.add_argument("--write-deck", action="store_true", help=f"render {_show(DECK)} from its template")
    g.add_argument("--check-deck", action="store_true", help="fail unless the committed deck is a fresh rendering")
    g.add_argument("--simulate", action="store_true", help="run the deck by hand on netlists/, then the post script")
    g.add_argument("--report", action="store_true", help="write reports/chain-<corner>.md from a run's chain.json")
    p.add_argument("--corner", default="tt_025C_1v80")
    p.add_argument("--work", help="run folder of --simulate (default build/chain/<corner>)")
    p.add_argument("--run", help="run folder holding chain.json (--report)")
    p.add_argument("--run-command", default="signoff sim signoff/yocin.toml chain --corner tt_025C_1v80",
                   help="the command that made the run, as the report names it")
    p.add_argument("--study-lib", help="a study Liberty folder (the corner's), read by OpenSTA against the run's figures")
    p.add_argument("--study-command", help="the command that made the study Liberty, as the report names it")
    p.add_argument("--out", help="report file (default reports/chain-<corner>.md)")
    p.set_defaults(func=run)
    return p
