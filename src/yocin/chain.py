"""A3 chains: OpenSTA against ngspice."""

from __future__ import annotations

import datetime
import hashlib
import json
import math
import os
import re
import sys
from dataclasses import asdict, dataclass, field
from pathlib import Path

import jinja2

from yocin import ROOT, YocinError, first_largest, git_state, session, sta
from yocin.sta import NUM, STA_AGREE, StaReport
from yocin.sta import num as _num
from yocin.sta import shown as _show
from yocin.waveform import Edge, Thresholds

CHAINS = ROOT / "sta" / "chains"
# chains tied in single states of a221oi_2, run by hand (`--chains sta/tied`) and kept out of the gated bench:
# OpenSTA's state- and slew-blind receiver load and its merged output slew put their max-analysis paths past 5 %
TIED = ROOT / "sta" / "tied"
TEMPLATE = ROOT / "benches" / "chain.sp.j2"
DECK = ROOT / "benches" / "chain.sp"
LIB = ROOT / "lib"
REPORTS = ROOT / "reports"
GENERATOR = "yocin chain --write-deck"
RESULT_JSON = "chain.json"
SCHEMA = "yocin-chain-3"
BEFORE = "before"                      # the report's folder in the run folder: the Liberty without `when` groups

EDGES = ("rise", "fall")
ANALYSES = ("max", "min")
LOAD_REL, LOAD_FLOOR_FF = 0.05, 0.1    # A1's bound: 5 % of the charge over swing, or 0.1 fF
PATH_REL = 0.05                        # 5 % of the ngspice path delay
SETTLE_RAMPS = 10                      # settle time after each input edge, in the longer ramp
SETTLE_TOL = 0.01                      # a net has settled within 1 % of vdd of its rail
NOMINAL_REL = 1e-6                     # the deck's point against cap.json (ngspice prints 7 digits)
SLEW_MATCH = 1e-3                      # the measured input slew against the point's slew
PRINT_REL = 1e-6                       # a 7-digit print of ngspice is within 5e-7 of the value it prints

ENV = {"dir": "SIGNOFF_DIR", "corner": "SIGNOFF_CORNER", "vdd": "SIGNOFF_VDD", "temp": "SIGNOFF_TEMP"}
TIE = {"1'b1": 1, "1'b0": 0}
THRESHOLDS = tuple(f"{kind}_threshold_pct_{edge}" for kind in ("slew_lower", "slew_upper", "input", "output")
                   for edge in ("rise", "fall"))
# the figures every chain shares: the run's point, and the transient's stop against its last measured time
COMMON = ("chain_vdd", "chain_temp", "chain_slew_rise", "chain_slew_fall", "chain_load",
          "chain_tmax", "chain_tstop", "chain_tmeas_last")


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
    clocked: bool = False     # a flip-flop driven by its clock: its output's edge is the case's, not the pin's
    moved: str | None = None  # a clocked stage's data input that the deck flips for the output's fall

    @property
    def from_pin(self) -> str:
        return f"{self.inst}/{self.pin}"

    @property
    def to_pin(self) -> str:
        return f"{self.inst}/{self.output}"

    @property
    def receiver(self) -> str:
        """The receiver pin in the deck's names: u2_a."""
        return f"{self.inst}_{self.pin}".lower()


@dataclass(frozen=True)
class Chain:
    top: str                  # the module, named as its file: the chain's name
    input: str
    output: str
    stages: tuple[Stage, ...]
    path: Path | None = field(default=None, compare=False)
    about: str = field(default="", compare=False)     # the file's head comment

    @property
    def name(self) -> str:
        return self.top

    @property
    def nets(self) -> list[str]:
        return [self.input] + [s.out_net for s in self.stages]

    @property
    def cells(self) -> list[str]:
        return sorted({s.cell for s in self.stages})

    @property
    def source(self) -> str:
        return _show(self.path) if self.path else "(no file)"

    @property
    def clocked(self) -> bool:
        return self.stages[0].clocked

    # A chain is timed in two cases, rise and fall. A combinational chain's case is its input's edge. A clocked
    # chain's input, the clock, only rises: its case is the edge of the first stage's output, from two clock rises.
    def input_edge(self, case: str) -> str:
        return "rise" if self.clocked else case

    def case_name(self, case: str) -> str:
        """The case in printed figure names: in_rise, or q_rise on a clocked chain."""
        return f"{self.stages[0].output.lower()}_{case}" if self.clocked else f"in_{case}"

    def case_text(self, case: str) -> str:
        """The case in the tables' input edge column: rise, or rise, Q fall on a clocked chain."""
        return f"rise, {self.stages[0].output} {case}" if self.clocked else case

    def data_levels(self, case: str) -> dict[str, int]:
        """A clocked chain's data inputs before the case's clock rise: the file's ties for the stored output's
        rise, the moved pin flipped for its fall. The prologue stores with the fall's levels."""
        s = self.stages[0]
        levels = dict(s.ties)
        if case == "fall":
            levels[s.moved] = 1 - levels[s.moved]
        return levels

    def driver(self, net: str) -> Stage | None:
        return next((s for s in self.stages if s.out_net == net), None)

    def receivers(self, net: str) -> list[Stage]:
        return [s for s in self.stages if s.in_net == net]

    def net_edge(self, net: str, case: str) -> str:
        """The edge of a net in a case: each inverting stage flips it, and a clocked stage's output takes the
        case's edge."""
        edge = self.input_edge(case)
        for s in self.stages:
            if s.in_net == net:
                return edge
            edge = case if s.clocked else other(edge) if s.inverting else edge
            if s.out_net == net:
                return edge
        if net == self.input:
            return self.input_edge(case)
        raise YocinError(f"chain {self.top}: {net} is not a net of the chain")

    # the deck's names, one definition: the template, the run.log reader and the figures use them
    def node(self, net: str) -> str:
        return f"{self.top}_{net}"

    def pin_node(self, s: Stage) -> str:
        return f"{self.top}_{s.receiver}"

    def data_node(self, s: Stage) -> str:
        return f"{self.top}_{s.inst}_{s.moved}".lower()

    def figure(self, net: str, case: str, what: str) -> str:
        """<chain>_<net>_<case>_<t1|t2|tin|tout|vend|vstart>"""
        return f"{self.top}_{net}_{case}_{what}"

    def charge(self, s: Stage, case: str) -> str:
        """q_<chain>_<inst>_<pin>_<case>"""
        return f"q_{self.top}_{s.receiver}_{case}"

    def ammeter(self, s: Stage) -> str:
        return f"vq_{self.top}_{s.receiver}"

    def describe(self) -> str:
        """inv_1 -> nand2_1 (A; B high) -> inv_1, or sdfxtp_1 (CLK; D high, SCD low, SCE low; D low for Q
        falling) -> ..."""
        parts = []
        for s in self.stages:
            name = s.cell.split("__", 1)[-1]
            if s.ties:
                ties = ", ".join(f"{p} {'high' if v else 'low'}" for p, v in s.ties)
                if s.clocked:
                    flipped = "high" if self.data_levels("fall")[s.moved] else "low"
                    ties += f"; {s.moved} {flipped} for {s.output} falling"
                name += f" ({s.pin}; {ties})"
            parts.append(name)
        return " -> ".join(parts)


_VCOMMENT = re.compile(r"//[^\n]*|/\*.*?\*/", re.S)
_MODULE = re.compile(r"module\s+(\w+)\s*\(([^()]*)\)")
_DECL = re.compile(r"(input|output|wire)\s+(\w+(?:\s*,\s*\w+)*)")
_INST = re.compile(r"(\w+)\s+(\w+)\s*\((.*)\)", re.S)
_CONN = re.compile(r"\.(\w+)\s*\(\s*(\w+|1'b[01])\s*\)")
_NAME = re.compile(r"[a-z][a-z0-9_]*")      # ngspice prints every name in lowercase: the deck's names are


def parse_verilog(text: str, where: str = "sta/chains/first.v") -> Chain:
    """The chain from structural Verilog: one module, scalar ports in and out, instances with named
    connections; a side input may be tied to 1'b1 or 1'b0, and the ties must sensitise the path pin of
    every stage. Anything else is an error naming the file and the instance."""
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
    for kind, names in (("module", [top]), ("net", inputs + outputs + wires), ("instance", [x[0] for x in insts])):
        for n in names:
            if not _NAME.fullmatch(n):
                raise YocinError(f"{where}: {kind} {n} is not a lowercase name (ngspice prints names in lowercase)")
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
        clocked, moved, low, high = cell.ff is not None, None, 0, 1
        if clocked:
            moved = _clocked_stage(cell, name, pin, out, side, first=not stages, where=where)
        else:
            # take the stage's sense from its ties: a non_unate pin has a sense per state
            low = cells.output_level(cell, out, {**side, pin: 0})
            high = cells.output_level(cell, out, {**side, pin: 1})
        if low == high:
            raise YocinError(f"{where}: instance {name} ({cell_name}): output {out} does not follow {pin} with "
                             f"{side}: its ties do not sensitise the path")
        out_net = conns[out]
        for n in (net, out_net):
            if n not in known:
                raise YocinError(f"{where}: net {n} is not declared")
        if out_net in seen or out_net == inputs[0]:
            raise YocinError(f"{where}: net {out_net} closes a loop")
        seen.add(out_net)
        stages.append(Stage(name, cell_name, pin, out, tuple(ties), net, out_net, inverting=high < low,
                            clocked=clocked, moved=moved))
        net = out_net
    if net != outputs[0]:
        raise YocinError(f"{where}: the chain ends on net {net}, not on the output port {outputs[0]}")
    if not stages:
        raise YocinError(f"{where}: no instance")
    return Chain(top, inputs[0], outputs[0], tuple(stages))


def _clocked_stage(cell, name: str, pin: str, out: str, side: dict[str, int], first: bool, where: str) -> str:
    """Check a flip-flop stage and return the data input the deck flips for its output's fall. The stage is the
    chain's first, driven by its clock, its output shows the stored level, and its ties store a 1 at the clock's
    rise. The flipped input is the first in port order whose flip stores a 0."""
    from yocin import cells
    here = f"{where}: instance {name} ({cell.name})"
    if pin != cell.clock:
        raise YocinError(f"{here}: takes the chain on {pin}; a flip-flop stage takes it on its clock {cell.clock}")
    if not first:
        raise YocinError(f"{here}: a flip-flop stage comes first in a chain, driven by the chain's input")
    if cell.output(out).function != cell.ff.iq:
        raise YocinError(f"{here}: output {out} is {cell.output(out).function}, not the stored {cell.ff.iq}")
    if cells.evaluate(cell.ff.next_state, {**side, pin: 0}) != 1:
        raise YocinError(f"{here}: the ties {side} store 0 at the clock's rise; tie the data inputs so that "
                         f"{out} rises, and the deck flips one of them for its fall")
    for p in cell.inputs:
        if p != pin and cells.evaluate(cell.ff.next_state, {**side, p: 1 - side[p], pin: 0}) == 0:
            return p
    raise YocinError(f"{here}: no data input flipped alone stores 0 from the ties {side}")


def head_comment(text: str) -> str:
    """The `//` lines before the module, joined."""
    lines = []
    for line in text.splitlines():
        if not line.startswith("//"):
            break
        lines.append(line[2:].strip())
    return " ".join(lines)


def load_chain(path: Path) -> Chain:
    """One chain file; its module is named as the file."""
    path = Path(path)
    if not path.is_file():
        raise YocinError(f"chain netlist {_show(path)} is missing")
    text = path.read_text()
    c = parse_verilog(text, _show(path))
    if c.top != path.stem:
        raise YocinError(f"{_show(path)}: module {c.top}; a chain's module is named as its file ({path.stem})")
    return Chain(c.top, c.input, c.output, c.stages, path, head_comment(text))


def load_chains(folder: Path = CHAINS) -> list[Chain]:
    """Every chain of the folder, sorted by name; each must parse and sensitise its path before anything runs."""
    files = sorted(Path(folder).glob("*.v"))
    if not files:
        raise YocinError(f"no chain in {_show(folder)}")
    return [load_chain(p) for p in files]


def chain_cells(chains: list[Chain]) -> list[str]:
    return sorted({cell for c in chains for cell in c.cells})


def liberty_files(chains: list[Chain], lib_dir: Path) -> list[Path]:
    """Every *.lib of the corner (OpenSTA reads them all); each chain cell must have its own."""
    lib_dir = Path(lib_dir)
    if not lib_dir.is_dir():
        raise YocinError(f"Liberty folder {_show(lib_dir)} is missing")
    for cell in chain_cells(chains):
        if not (lib_dir / f"{cell}.lib").is_file():
            raise YocinError(f"chain cell {cell} is not in {_show(lib_dir)}: no {cell}.lib")
    return sorted(lib_dir.glob("*.lib"))


# ---------------------------------------------------------------------------------- nominal point

@dataclass(frozen=True)
class Nominal:
    """A corner's nominal point (cap.json "nominal"), in ps and fF."""
    corner: str
    process: str
    vdd: float
    temp: float
    slew_rise_ps: float
    slew_fall_ps: float
    load_ff: float

    def slew_ps(self, edge: str) -> float:
        return self.slew_rise_ps if edge == "rise" else self.slew_fall_ps


def nominal_point(corner: str, cells: list[str], lib: Path = LIB) -> Nominal:
    """The nominal point from the cap.json of each chain cell at the corner; they must agree."""
    from yocin import capmodel
    points = {}
    for cell in cells:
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
    if not points:
        raise YocinError(f"no chain cell at {corner}")
    first, *rest = points.values()
    for cell, p in points.items():
        if p != first:
            raise YocinError(f"nominal points differ at {corner}: {cells[0]} {first}, {cell} {p}")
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


def _cases(chain: Chain) -> list[dict]:
    """Per case: the deck's start and end times of its window, and each net's edge, its slew thresholds in the
    order the edge meets them, and its figures: t1, t2, vend always; tin where it feeds a stage, tout where a
    stage drives it; vstart, its level as the window starts, on a clocked chain; the charge of each receiver."""
    cases = []
    for e in EDGES:
        nets = []
        for net in chain.nets:
            ne = chain.net_edge(net, e)
            first, second = (f"vsl_{ne}", f"vsu_{ne}") if ne == "rise" else (f"vsu_{ne}", f"vsl_{ne}")
            fig = {x: chain.figure(net, e, x) for x in ("t1", "t2", "vend")}
            fig["tin"] = chain.figure(net, e, "tin") if chain.receivers(net) else None
            fig["tout"] = chain.figure(net, e, "tout") if chain.driver(net) is not None else None
            fig["vstart"] = chain.figure(net, e, "vstart") if chain.clocked else None
            nets.append({"net": net, "node": chain.node(net), "edge": ne, "first": first, "second": second, **fig,
                         "receivers": [{"q": chain.charge(s, e), "ammeter": chain.ammeter(s)}
                                       for s in chain.receivers(net)]})
        window = f"clocked_{e}" if chain.clocked else e
        cases.append({"edge": e, "text": chain.case_text(e), "t0": f"t0_{window}", "tend": f"tend_{window}",
                      "nets": nets})
    return cases


FIGURES = ("t1", "t2", "tin", "tout", "vend", "vstart")


def deck_names(chains: list[Chain]) -> list[str]:
    """Every figure the deck prints, in one place: the template and the run.log reader both use it."""
    names = list(COMMON)
    for chain in chains:
        for case in _cases(chain):
            for n in case["nets"]:
                names += [n[x] for x in FIGURES if n[x]]
                names += [r["q"] for r in n["receivers"]]
    doubled = sorted({n for n in names if names.count(n) > 1})
    if doubled:
        raise YocinError(f"chains print figure {doubled[0]} twice: rename a chain or a net")
    return names


def clock_schedule(nominal: Nominal, header) -> dict[str, float]:
    """The clocked chains' times (s) at a nominal point. The prologue stores a 0 with the fall case's data
    levels. The rise case's clock rise stores a 1 and acts as the fall case's prologue: the clock falls at the
    end of the rise window, the data move to the fall case's levels, and the clock rises again. Each window
    lasts one ramp and the deck's settle time, which is also the prologue's wait."""
    ramp = {e: nominal.slew_ps(e) * 1e-12 / Edge(e, Thresholds.from_header(header), 1.0).frac for e in EDGES}
    settle = SETTLE_RAMPS * max(ramp.values())
    store = session.prologue_times(ramp["rise"], ramp["fall"], settle)

    # shift the same prologue onto the rise case's clock rise
    shift = store["start"] - store["rise"]
    out = {"store_rise": store["rise"], "store_fall": store["fall"], "store_move": store["move"],
           "t0_clocked_rise": store["start"], "release_fall": store["fall"] + shift,
           "release_move": store["move"] + shift, "t0_clocked_fall": store["start"] + shift}
    for e in EDGES:
        out[f"tend_clocked_{e}"] = out[f"t0_clocked_{e}"] + ramp["rise"] + settle
    return out


def render_deck(chains: list[Chain], nominals: list[Nominal], header, supplies: dict[str, str],
                ports: dict[str, list[str]]) -> str:
    """The deck's text: every chain's instances with an ammeter before each receiver pin, the nominal points as
    control-language vectors, and the measurements of _cases."""
    pairs = {}
    for n in nominals:
        key = (round(n.vdd, 6), round(n.temp, 6))
        if key in pairs:
            raise YocinError(f"corners {pairs[key]} and {n.corner} share vdd {n.vdd} V and {n.temp} C: "
                             "the deck picks a corner by these two")
        pairs[key] = n.corner
    names = [c.name for c in chains]
    if len(set(names)) != len(names) or not chains:
        raise YocinError(f"the deck's chains must be named once each: {names}")
    deck_names(chains)
    level = {"power": "vpwr", "nwell": "vpwr", "ground": "0", "pwell": "0"}
    rendered, nodes_seen = [], set()
    for c in chains:
        stages = []
        for s in c.stages:
            nodes = []
            for port in ports[s.cell]:
                if port in supplies:
                    nodes.append(level[supplies[port]])
                elif port == s.moved:
                    nodes.append(c.data_node(s))
                elif port == s.pin:
                    nodes.append(c.pin_node(s))
                elif port == s.output:
                    nodes.append(c.node(s.out_net))
                elif port in dict(s.ties):
                    nodes.append("vpwr" if dict(s.ties)[port] else "0")
                else:
                    raise YocinError(f"{c.source}: {s.cell}: port {port} is neither a supply, a chain pin nor tied")
            ties = ", ".join(f"{p} tied {'high' if v else 'low'}" for p, v in s.ties if p != s.moved)
            stages.append({"inst": s.inst, "cell": s.cell, "pin": s.pin, "in_node": c.node(s.in_net),
                           "pin_node": c.pin_node(s), "ammeter": c.ammeter(s), "nodes": nodes, "ties": ties})
        here = [c.node(n) for n in c.nets] + [c.pin_node(s) for s in c.stages]
        here += [c.data_node(s) for s in c.stages if s.moved]
        clash = (set(here) & nodes_seen) | {n for n in here if here.count(n) > 1}
        if clash:
            raise YocinError(f"deck node {sorted(clash)[0]} belongs to two places; rename a chain or a net")
        nodes_seen |= set(here)
        data = None
        if c.clocked:
            s = c.stages[0]
            data = {"pin": s.moved, "node": c.data_node(s), "source": f"vdata_{c.name}",
                    "rise": "$&vdd" if c.data_levels("rise")[s.moved] else "0",
                    "fall": "$&vdd" if c.data_levels("fall")[s.moved] else "0"}
        rendered.append({"name": c.name, "source": c.source, "description": c.describe(), "clocked": c.clocked,
                         "data": data, "input": c.node(c.input), "output": c.node(c.output), "stages": stages,
                         "nodes": [c.node(n) for n in c.nets], "cases": _cases(c)})
    # the header's thresholds as shares of vdd (the deck scales them by the run's vdd), and the share of the
    # swing between the slew thresholds: yocin.waveform's definitions
    ed = {e: Edge(e, Thresholds.from_header(header), 1.0) for e in EDGES}
    edges = [{"edge": e, "lower": _num(ed[e].v_lower), "upper": _num(ed[e].v_upper),
              "input": _num(ed[e].v_threshold_in), "output": _num(ed[e].v_threshold_out)} for e in EDGES]
    swing = {e: _num(ed[e].frac) for e in EDGES}
    corners = [{"name": n.corner, "vdd": _num(n.vdd), "temp": _num(n.temp),
                "slew_rise": f"{_num(n.slew_rise_ps)}e-12", "slew_fall": f"{_num(n.slew_fall_ps)}e-12",
                "load": f"{_num(n.load_ff)}e-15",
                "clock": {k: _num(v) for k, v in clock_schedule(n, header).items()}} for n in nominals]
    clocked = [c for c in rendered if c["clocked"]]
    sup = ", ".join(f"{p} = {'vdd' if level[r] == 'vpwr' else '0'}" for p, r in supplies.items())
    env = jinja2.Environment(undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    # the folders the chains come from, as the deck's head names them (sta/chains for the bench's deck)
    folders = " and ".join(sorted({str(Path(c.source).parent) for c in chains}))
    return env.from_string(TEMPLATE.read_text()).render(
        generator=GENERATOR, folders=folders, supplies=sup.replace(" = ", " at "), chains=rendered, corners=corners,
        edges=edges, swing=swing, settle=SETTLE_RAMPS, step_per_ramp=session.STEP_PER_RAMP,
        step_per_stop=session.STEP_PER_STOP, combinational=[c for c in rendered if not c["clocked"]],
        clocked=clocked, schedule=list(corners[0]["clock"]) if corners else [])


def cell_ports(cells: list[str]) -> dict[str, list[str]]:
    """Each cell's subcircuit ports, in order, from netlists/."""
    from yocin.heldout import subckt_ports
    return {cell: subckt_ports(ROOT / "netlists" / f"{cell}.spice", cell) for cell in cells}


def fresh_deck(lib: Path = LIB, folder: Path = CHAINS) -> str:
    """The deck as `yocin chain --write-deck` renders it now: every chain of sta/chains/ (or folder), every corner
    of lib/."""
    chains = load_chains(folder)
    k, header = _kit()
    corners = lib_corners(lib)
    if not corners:
        raise YocinError(f"no corner in {_show(lib)}")
    nominals = []
    for c in corners:
        liberty_files(chains, Path(lib) / c)
        nominals.append(nominal_point(c, chain_cells(chains), lib))
    return render_deck(chains, nominals, header, dict(k.supplies), cell_ports(chain_cells(chains)))


# ----------------------------------------------------------------------------------------- run.log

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


def check_stop(fig: dict[str, float]) -> float:
    """The transient runs at least one maximum step past its last measured time (a `find ... at=`
    at the run's very end failed "out of interval"): chain_tstop - chain_tmeas_last >= chain_tmax, the three as
    run.log prints them (7 digits, so within their print's rounding). Returns the margin in steps."""
    tmax, tstop, last = fig["chain_tmax"], fig["chain_tstop"], fig["chain_tmeas_last"]
    if not tmax > 0:
        raise YocinError(f"chain_tmax is {tmax:g} s: no maximum step")
    margin = tstop - last
    if margin < tmax - PRINT_REL * (abs(tstop) + abs(last) + tmax):
        raise YocinError(f"the transient stops at {tstop:.7g} s, {margin:.4g} s after its last measured time "
                         f"{last:.7g} s: less than one maximum step ({tmax:.4g} s)")
    return margin / tmax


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


def pct(sta_value: float, ref: float) -> float:
    return (sta_value - ref) / ref * 100


@dataclass(frozen=True)
class Measured:
    """ngspice figures of one chain, in ps, fF and V, by case (the input's edge, or a clocked chain's output edge)."""
    vdd: float
    temp: float
    slew_in_ps: dict         # case -> measured 20-80 slew of the chain's input
    delay_ps: dict           # (inst, case) -> stage delay
    slew_ps: dict            # (inst, case) -> stage output slew
    path_ps: dict            # case -> path delay
    load_ff: dict            # (net, case) -> receiver charge over swing (+ the fixed load on the output)
    point: dict              # the deck's point: slew_rise_ps, slew_fall_ps, load_ff
    input_edges: dict        # case -> the input's edge


def check_start(chain: Chain, fig: dict[str, float], case: str, vdd: float) -> None:
    """On a clocked chain, every net at its level before the case's edge as the clock's ramp starts: the stored
    output shows the state the prologue or the earlier clock rise stored."""
    first = chain.stages[0]
    for net in chain.nets:
        want = 0.0 if chain.net_edge(net, case) == "rise" else vdd
        seen = fig[chain.figure(net, case, "vstart")]
        if abs(seen - want) <= SETTLE_TOL * vdd:
            continue
        if net == first.out_net:
            state = ", ".join(f"{p}={v}" for p, v in chain.data_levels(other(case)).items())
            raise YocinError(f"{chain.name}: {first.inst}/{first.output} before the clock's rise of case "
                             f"{chain.case_text(case)}: the state stored with {state} shows {seen:.4g} V, "
                             f"want {want:g} V")
        raise YocinError(f"{chain.name}: {net} before the clock's rise of case {chain.case_text(case)} is at "
                         f"{seen:.4g} V, want {want:g} V")


def measured(chain: Chain, fig: dict[str, float], header) -> Measured:
    """From the deck's figures of the chain. Delay: tout of the stage's output net - tin of its input net (input
    and output thresholds); slew: t2 - t1 of a net (its slew thresholds, in the order its edge meets them);
    C = Q / ((upper - lower)/100 vdd), Q over [t1, t2] of the receiver's net, the sign checked before any absolute
    value: charge flows into the pin on a rising net and out of it on a falling one. A clocked chain's nets must
    show the stored state as each case starts."""
    vdd = fig["chain_vdd"]
    if not vdd > 0:
        raise YocinError(f"chain_vdd is {vdd}")
    slew_in, delay, slew, path, load = {}, {}, {}, {}, {}
    for e in EDGES:
        t = lambda net, x: fig[chain.figure(net, e, x)]   # noqa: E731
        if chain.clocked:
            check_start(chain, fig, e, vdd)
        window = {}
        for net in chain.nets:
            ne = chain.net_edge(net, e)
            where = f"{chain.name}: {net} {ne} (input {chain.case_text(e)})"
            t1, t2 = t(net, "t1"), t(net, "t2")
            if not t1 < t2:
                raise YocinError(f"{where}: reversed window, t1 {t1:.6g} s not before t2 {t2:.6g} s")
            window[net] = (t2 - t1) * 1e12
            rail = vdd if ne == "rise" else 0.0
            vend = t(net, "vend")
            if abs(vend - rail) > SETTLE_TOL * vdd:
                raise YocinError(f"{where}: {vend:.4g} V at the end of the settle time, not within "
                                 f"{SETTLE_TOL:.0%} of vdd of {rail:g} V")
            swing = Edge(ne, Thresholds.from_header(header), vdd).frac * vdd
            c = 0.0
            for s in chain.receivers(net):
                q = fig[chain.charge(s, e)]
                if not (q > 0 if ne == "rise" else q < 0):
                    way = "into" if ne == "rise" else "out of"
                    raise YocinError(f"{chain.name}: {s.from_pin} on {net} {ne} (input {chain.case_text(e)}): "
                                     f"charge {q * 1e15:+.4g} fC "
                                     f"into the pin; a {ne.replace('rise', 'rising').replace('fall', 'falling')} net "
                                     f"draws charge {way} it")
                c += abs(q) / swing * 1e15
            if net == chain.output:
                c += fig["chain_load"] * 1e15
            load[(net, e)] = c
        slew_in[e] = window[chain.input]
        for s in chain.stages:
            delay[(s.inst, e)] = (t(s.out_net, "tout") - t(s.in_net, "tin")) * 1e12
            slew[(s.inst, e)] = window[s.out_net]
        path[e] = (t(chain.output, "tout") - t(chain.input, "tin")) * 1e12
    point = {"slew_rise_ps": fig["chain_slew_rise"] * 1e12, "slew_fall_ps": fig["chain_slew_fall"] * 1e12,
             "load_ff": fig["chain_load"] * 1e15}
    return Measured(vdd, fig["chain_temp"], slew_in, delay, slew, path, load, point,
                    {e: chain.input_edge(e) for e in EDGES})


def check_point(m: Measured, nominal: Nominal, vdd: float | None = None, temp: float | None = None,
                chain: str = "") -> None:
    """The deck ran at cap.json's nominal point (a stale generated deck fails) and at the run's corner."""
    want = {"slew_rise_ps": nominal.slew_rise_ps, "slew_fall_ps": nominal.slew_fall_ps, "load_ff": nominal.load_ff}
    for k, v in want.items():
        if abs(m.point[k] / v - 1) > NOMINAL_REL:
            raise YocinError(f"the deck ran at {k} {m.point[k]:.7g}, cap.json's nominal point at {nominal.corner} "
                             f"is {v:.7g}: render benches/chain.sp again ({GENERATOR})")
    for e, edge in m.input_edges.items():
        if abs(m.slew_in_ps[e] / nominal.slew_ps(edge) - 1) > SLEW_MATCH:
            raise YocinError(f"{chain}: the input's measured {edge} slew {m.slew_in_ps[e]:.5g} ps is not the "
                             f"nominal {nominal.slew_ps(edge):.5g} ps")
    for name, got, want in (("vdd", m.vdd, nominal.vdd), ("temperature", m.temp, nominal.temp),
                            ("vdd", m.vdd, vdd), ("temperature", m.temp, temp)):
        if want is not None and abs(got - want) > 1e-6 * max(1.0, abs(want)):
            raise YocinError(f"the deck ran at {name} {got:g}, {nominal.corner}'s is {want:g}")


@dataclass(frozen=True)
class StaView:
    """STA's figures per net, stage and path of one chain, in ps and fF."""
    load_ff: dict            # (analysis, net, case)
    delay_ps: dict           # (analysis, inst, case)
    slew_ps: dict            # (analysis, inst, case)
    path_ps: dict            # (analysis, case)


def sta_view(chain: Chain, rep: StaReport, units: dict, nominal: Nominal) -> StaView:
    """STA's loads, stage delays and slews, and paths, per analysis, all from the path report (report_checks),
    which is the analysis itself: a stage's delay and output slew are its driver point's Delay and Slew, a net's
    load the Cap of its driver (of the port, for the input). Not from report_dcalc: on a Liberty with `when` groups
    OpenSTA as installed prints in report_dcalc every group of the arc, among them ones the path did not take,
    while the path takes the tied state's group for the delay but carries an output slew merged over all the
    arc's groups whatever the ties (max analysis the largest, min the smallest): tests/test_sta_when.py shows
    both; on a non_unate pin the merge takes in the other sense's groups too. report_dcalc stays for two checks on
    the arc sets whose output edge is the one the stage's ties give. Their total_output_net_capacitance must be
    the path's Cap at the driver, which shows the Cap is the net's whole load. One of them must give the path's
    delay, which shows the path took a group of the tied sense and not the other sense's of a non_unate pin.
    A clocked chain's paths are keyed by its output's edge, each from a rise of the clock port."""
    ps, ff = units["time_s"] / 1e-12, units["cap_f"] / 1e-15
    load, delay, slew, path = {}, {}, {}, {}
    for a in ANALYSES:
        for e in EDGES:
            edge, case = chain.input_edge(e), chain.case_text(e)
            p = rep.paths.get((e, a))
            if p is None:
                raise YocinError(f"sta: {chain.name}: no {a}-analysis path for input {case}")
            pts = {pt.pin: pt for pt in p.points}
            port = pts.get(chain.input)
            if port is None or port.cap is None or port.edge != edge:
                raise YocinError(f"sta: {chain.name}: the {a} path for input {case} has no {chain.input} {edge} "
                                 "point with its load")
            if abs(port.slew * units["time_s"] - nominal.slew_ps(edge) * 1e-12) > STA_AGREE * units["time_s"]:
                raise YocinError(f"sta: {chain.name}: input slew {port.slew} is not the nominal "
                                 f"{nominal.slew_ps(edge)} ps")
            load[(a, chain.input, e)] = port.cap * ff
            for s in chain.stages:
                ie = chain.net_edge(s.in_net, e)
                ne = chain.net_edge(s.out_net, e)
                drv = pts.get(s.to_pin)
                if drv is None or drv.cap is None or drv.slew is None or drv.edge != ne:
                    raise YocinError(f"sta: {chain.name}: the {a} path for input {case} lacks {s.to_pin} {ne} "
                                     "with its load")
                printed = rep.arcs.get((a, s.from_pin, ie), ())
                if any(x.to_pin != s.to_pin for x in printed):
                    raise YocinError(f"sta: {chain.name}: report_dcalc of {s.from_pin} names another output pin")

                # keep the arc sets of the tie's sense: a non_unate pin prints the other sense's groups as well
                arcs = [x for x in printed if x.out_edge == ne]
                if not arcs:
                    raise YocinError(f"sta: {chain.name}: no {a}-analysis arc {s.from_pin} {ie} -> {s.to_pin} {ne}")
                for x in arcs:
                    if abs(drv.cap - x.load) > STA_AGREE:
                        raise YocinError(f"sta: {chain.name}: {a} path for input {case} gives {s.to_pin} load "
                                         f"{drv.cap}, report_dcalc {x.load}")

                # check that the path took a group of the tie's sense
                if not any(abs(drv.delay - x.delay) <= STA_AGREE for x in arcs):
                    got = ", ".join(f"{x.delay:g}" for x in arcs)
                    raise YocinError(f"sta: {chain.name}: the {a} path for input {case} gives {s.from_pin} {ie} -> "
                                     f"{s.to_pin} {ne} delay {drv.delay:g}, none of report_dcalc's arc sets of that "
                                     f"edge ({got}): the path did not take a timing group of the tied state's sense")
                load[(a, s.out_net, e)] = drv.cap * ff
                delay[(a, s.inst, e)] = drv.delay * ps
                slew[(a, s.inst, e)] = drv.slew * ps
            path[(a, e)] = p.arrival * ps
    return StaView(load, delay, slew, path)


def figures(chain: Chain, m: Measured, v: StaView) -> dict:
    """Every figure of one chain: its two ratios first, then the printed ones (not gated), prefixed by its name."""
    name = chain.name
    loads, paths, stages = [], [], []
    for net in chain.nets:
        # take each net edge's cases: a combinational chain has one, a clocked chain's clock rises in both
        for ne in EDGES:
            for e in EDGES:
                if chain.net_edge(net, e) != ne:
                    continue
                c = m.load_ff[(net, e)]
                lo, hi = v.load_ff[("min", net, e)], v.load_ff[("max", net, e)]
                loads.append({"net": net, "edge": ne, "case": e, "c_ff": c, "sta_min_ff": lo, "sta_max_ff": hi,
                              "ratio": load_err_ratio(c, lo, hi), "top_above_pct": pct(hi, c)})
    for e in EDGES:
        t, lo, hi = m.path_ps[e], v.path_ps[("min", e)], v.path_ps[("max", e)]
        paths.append({"edge": chain.input_edge(e), "case": e, "ngspice_ps": t, "sta_min_ps": lo, "sta_max_ps": hi,
                      "ratio": path_err_ratio(t, lo, hi), "min_err_pct": pct(lo, t), "max_err_pct": pct(hi, t)})
    for e in EDGES:
        for s in chain.stages:
            row = {"inst": s.inst, "cell": s.cell, "input_edge": chain.input_edge(e), "case": e,
                   "pin_edge": chain.net_edge(s.in_net, e),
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
    ratios = {"chain_load_err_ratio": worst_load["ratio"], "chain_path_err_ratio": worst_path["ratio"]}
    printed = {}
    for p in paths:
        printed[f"chain_{name}_path_min_err_pct_{chain.case_name(p['case'])}"] = p["min_err_pct"]
        printed[f"chain_{name}_path_max_err_pct_{chain.case_name(p['case'])}"] = p["max_err_pct"]
    for r in stages:
        for a in ANALYSES:
            case = chain.case_name(r["case"])
            printed[f"chain_{name}_delay_err_pct_{a}_{r['inst']}_{case}"] = r[f"{a}_delay_err_pct"]
            printed[f"chain_{name}_slew_err_pct_{a}_{r['inst']}_{case}"] = r[f"{a}_slew_err_pct"]
    last = chain.stages[-1].inst
    for r in stages:
        if r["inst"] == last:
            for a in ANALYSES:
                printed[f"chain_{name}_last_slew_err_pct_{a}_{chain.output}_{r['out_edge']}"] = r[f"{a}_slew_err_pct"]
    for r in loads:
        label = f"{r['net']}_{r['edge']}" + (f"_{chain.case_name(r['case'])}" if chain.clocked else "")
        printed[f"chain_{name}_load_top_above_pct_{label}"] = r["top_above_pct"]
    return {"chain": name, "description": chain.describe(), "verilog": chain.source, "ratios": ratios,
            "printed": printed, "loads": loads, "paths": paths, "stages": stages,
            "worst_load": worst_load, "worst_path": worst_path}


def worst_over_chains(per_chain: dict[str, dict]) -> dict[str, dict]:
    """Per ratio, the chain with the largest (the first in name order on a tie) and its value."""
    out = {}
    for key in ("chain_load_err_ratio", "chain_path_err_ratio"):
        pairs = [(name, f["ratios"][key]) for name, f in sorted(per_chain.items())]
        name = first_largest(pairs, key)
        out[key] = {"chain": name, "ratio": per_chain[name]["ratios"][key]}
    return out


def printed_figures(per_chain: dict[str, dict]) -> dict[str, float]:
    """What the post script prints as `name = value`, in order: each chain's not-gated figures, each chain's two
    ratios, the worst two over chains (the spec rows)."""
    out = {}
    for name, f in sorted(per_chain.items()):
        out.update(f["printed"])
    for name, f in sorted(per_chain.items()):
        for key, value in f["ratios"].items():
            out[f"{key}_{name}"] = value
    for key, w in worst_over_chains(per_chain).items():
        out[key] = w["ratio"]
    return out


ARROW = {"rise": "^", "fall": "v"}


def _arc(chain: Chain, r: dict) -> str:
    s = next(x for x in chain.stages if x.inst == r["inst"])
    return f"{s.from_pin} {ARROW[r['pin_edge']]} -> {s.output} {ARROW[r['out_edge']]}"


def table_lines(chain: Chain, f: dict) -> list[str]:
    """One chain's tables; no line has the form `name = number`, which signoff would read as a figure."""
    out = [f"chain {chain.name}: {chain.describe()} ({chain.source})",
           "net load: receiver charge over swing (+ fixed load) against STA's [min, max] (rise/fall_capacitance_range)",
           f"  {'net':<5} {'edge':<4} {'charge/swing fF':>15} {'sta min fF':>10} {'sta max fF':>10} "
           f"{'top above %':>11} {'ratio':>6}" + ("  input edge" if chain.clocked else "")]
    case = lambda r: f"  {chain.case_text(r['case'])}" if chain.clocked else ""  # noqa: E731
    out += [f"  {r['net']:<5} {r['edge']:<4} {r['c_ff']:15.4f} {r['sta_min_ff']:10.4f} {r['sta_max_ff']:10.4f} "
            f"{r['top_above_pct']:11.2f} {r['ratio']:6.3f}{case(r)}" for r in f["loads"]]
    width = max(len(chain.case_text(e)) for e in EDGES)
    out += [f"path {chain.input} -> {chain.output}, by input edge",
            f"  {'edge':<{width}} {'ngspice ps':>10} {'sta min ps':>10} {'sta max ps':>10} {'min err %':>9} "
            f"{'max err %':>9} {'ratio':>6}"]
    out += [f"  {chain.case_text(r['case']):<{width}} {r['ngspice_ps']:10.3f} {r['sta_min_ps']:10.3f} "
            f"{r['sta_max_ps']:10.3f} {r['min_err_pct']:9.2f} {r['max_err_pct']:9.2f} {r['ratio']:6.3f}"
            for r in f["paths"]]
    out += ["stages (not gated): delay and output slew, ngspice against STA max and min analysis (path report)",
            f"  {'arc':<22} {'delay ps':>8} {'max %':>7} {'min %':>7} {'slew ps':>8} {'max %':>7} {'min %':>7}"]
    out += [f"  {_arc(chain, r):<22} {r['ngspice_delay_ps']:8.3f} {r['max_delay_err_pct']:7.2f} "
            f"{r['min_delay_err_pct']:7.2f} {r['ngspice_slew_ps']:8.3f} {r['max_slew_err_pct']:7.2f} "
            f"{r['min_slew_err_pct']:7.2f}" for r in f["stages"]]
    wl, wp = f["worst_load"], f["worst_path"]
    out.append(f"worst load: {wl['net']} {wl['edge']}: charge/swing {wl['c_ff']:.4f} fF, STA [{wl['sta_min_ff']:.4f}, "
               f"{wl['sta_max_ff']:.4f}] fF")
    out.append(f"worst path: input {chain.case_text(wp['case'])}: ngspice {wp['ngspice_ps']:.3f} ps, "
               f"STA [{wp['sta_min_ps']:.3f}, {wp['sta_max_ps']:.3f}] ps")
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


def sta_log(chain: Chain) -> str:
    return f"sta_{chain.name}.log"


def run_sta(chain: Chain, lib_dir: Path, nominal: Nominal, units: dict, log: Path) -> StaReport:
    """OpenSTA on the chain's file at the nominal point (in the Liberty's units), parsed."""
    text = sta.run_dcalc(lib_dir, chain.path, chain.top, chain.input, chain.output,
                         [(s.from_pin, s.to_pin) for s in chain.stages],
                         nominal.slew_rise_ps * 1e-12 / units["time_s"], nominal.slew_fall_ps * 1e-12 / units["time_s"],
                         nominal.load_ff * 1e-15 / units["cap_f"], log)
    rep = sta.parse(text, Path(log).name)
    sta.check_units(rep, units)
    return rep


def evaluate(chains: list[Chain], corner: str, raw: dict[str, float], lib_dir: Path, work: Path,
             vdd: float | None = None, temp: float | None = None) -> dict:
    """The deck's figures (raw) and OpenSTA on lib_dir -> every chain's figures. The STA logs go to work."""
    libs = liberty_files(chains, lib_dir)
    nominal = nominal_point(corner, chain_cells(chains))
    header = _header_of(libs)
    check_stop(raw)
    units = sta.sta_units(header)
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    per_chain = {}
    for chain in chains:
        m = measured(chain, raw, header)
        check_point(m, nominal, vdd, temp, chain.name)
        rep = run_sta(chain, lib_dir, nominal, units, work / sta_log(chain))
        read = sorted(Path(x).name for x in rep.libraries)
        if read != sorted(p.name for p in libs):
            raise YocinError(f"sta read {read}, the folder holds {[p.name for p in libs]}")
        per_chain[chain.name] = figures(chain, m, sta_view(chain, rep, units, nominal))
    return {"nominal": nominal, "libraries": [p.name for p in libs], "chains": per_chain}


def lib_digests(lib_dir: Path) -> dict[str, str]:
    return {p.name: hashlib.sha256(p.read_bytes()).hexdigest() for p in sorted(Path(lib_dir).glob("*.lib"))}


def post(env=os.environ, netlists: str = "signoff's extraction of the kit layout", folder: Path = CHAINS) -> dict:
    """The signoff post script: run.log in SIGNOFF_DIR and OpenSTA -> printed figures and chain.json. folder: the
    chains the deck holds (sta/chains/, the bench's; another only by hand, `--chains`)."""
    for key in ("dir", "corner", "vdd", "temp"):
        if not env.get(ENV[key]):
            raise YocinError(f"{ENV[key]} is not set: not a signoff run?")
    work, corner = Path(env[ENV["dir"]]), env[ENV["corner"]]
    try:
        vdd, temp = float(env[ENV["vdd"]]), float(env[ENV["temp"]])
    except ValueError:
        raise YocinError(f"{ENV['vdd']}={env[ENV['vdd']]!r} or {ENV['temp']}={env[ENV['temp']]!r} is not a number") from None
    chains = load_chains(folder)
    lib_dir = LIB / corner
    liberty_files(chains, lib_dir)
    print(f"chains: {', '.join(c.name for c in chains)} ({_show(folder)}), from lib/{corner}")
    log = work / "run.log"
    if not log.is_file():
        raise YocinError(f"the deck's log {log} is missing")
    raw = read_run_log(log.read_text(errors="replace"), deck_names(chains), str(log))
    ev = evaluate(chains, corner, raw, lib_dir, work, vdd, temp)
    nominal = ev["nominal"]
    print(f"nominal point (cap.json): slew {nominal.slew_rise_ps:g} ps rising, {nominal.slew_fall_ps:g} ps falling, "
          f"load {nominal.load_ff:g} fF; {corner} ({nominal.process}, {vdd:g} V, {temp:g} C)")
    print(f"transient: stops at {raw['chain_tstop'] * 1e9:.6g} ns, {check_stop(raw):.4f} maximum step "
          f"({raw['chain_tmax'] * 1e12:.4g} ps) after its last measured time {raw['chain_tmeas_last'] * 1e9:.6g} ns")
    per_chain = ev["chains"]
    printed = printed_figures(per_chain)
    for c in chains:                                   # each chain's tables and its figures that are not gated
        print("\n".join(table_lines(c, per_chain[c.name])))
        for name in per_chain[c.name]["printed"]:
            print(f"{name} = {printed[name]:.6g}")
    for c in chains:                                   # each chain's two ratios
        for key in per_chain[c.name]["ratios"]:
            print(f"{key}_{c.name} = {printed[f'{key}_{c.name}']:.6g}")
    worst = worst_over_chains(per_chain)
    for key in worst:                                  # the worst over chains: the spec rows
        print(f"{key} = {printed[key]:.6g}")
    print("worst over chains: " + "; ".join(f"{k} {w['chain']}" for k, w in worst.items()))
    result = {"schema": SCHEMA, "generator": "benches/chain_post.py (yocin.chain.post)",
              "corner": corner, "chains_dir": _show(folder), "lib_dir": f"lib/{corner}", "libraries": ev["libraries"],
              "lib_sha256": lib_digests(lib_dir), "netlists": netlists, "run_dir": _show(work),
              **git_state(), "date": datetime.datetime.now(datetime.timezone.utc).isoformat(timespec="seconds"),
              "nominal": asdict(nominal), "deck_figures": raw, "printed": printed, "worst": worst,
              "chains": [per_chain[c.name] for c in chains]}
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

def run_deck(deck: str, cells: list[str], corner: str, work: Path) -> Path:
    """A chain deck by hand, as signoff runs it: the title line, then models, .temp, .param vdd and the cells'
    netlists (netlists/), then the deck. Output in work/run.log; ngspice exits 0 or fails."""
    from yocin import kit
    c = kit.corner(corner)
    k, _ = _kit()
    if c.process not in k.sections:
        raise YocinError(f"process {c.process} is not a section of {k.models}")
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    title, _, body = deck.partition("\n")
    nets = [os.path.relpath(ROOT / "netlists" / f"{cell}.spice", work.resolve()) for cell in cells]
    lines = [title, f"* run by hand: `yocin chain --simulate --corner {corner}`; signoff writes its own header",
             f'.lib "{k.models}" {c.process}', f".temp {c.temp:g}", f".param vdd={c.vdd:g}"]
    lines += [f'.include "{n}"' for n in nets]
    # run.sp and run.log, the names signoff gives a deck run and its output
    session.run_ngspice("\n".join(lines) + "\n" + body, work, "run", f"chain deck at {corner}")
    return work


def simulate(corner: str, work: Path, folder: Path = CHAINS) -> Path:
    """The committed deck by hand on netlists/ (every chain cell's); for another folder of chains, a deck rendered
    for them now (written as run.sp in the run folder, not committed)."""
    chains = load_chains(folder)
    if Path(folder).resolve() != CHAINS.resolve():
        return run_deck(fresh_deck(folder=folder), chain_cells(chains), corner, work)
    if not DECK.is_file():
        raise YocinError(f"{_show(DECK)} is missing: {GENERATOR}")
    return run_deck(DECK.read_text(), chain_cells(chains), corner, work)
