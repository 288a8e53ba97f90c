"""Kit descriptor, corners and the Liberty header reader (architecture, section 5.1).

The kit file kits/<name>.toml names the kit's files relative to $PDK_ROOT/<pdk>. Thresholds, units and
default_max_transition come from one source header, the kit Liberty of tt_025C_1v80 (review O2); each
corner's (process, vdd, temp) comes from corners.toml.
"""

from __future__ import annotations

import os
import re
import tomllib
from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation
from functools import lru_cache
from pathlib import Path

from yocin import ROOT, YocinError

KITS = ROOT / "kits"
CORNERS = ROOT / "corners.toml"

SUPPLY_ROLES = ("power", "ground", "nwell", "pwell")

# SI prefixes of Liberty unit strings ("1ns", "1V", "1kohm", "1nW").
_PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "M": 1e6}
_BASE = {"time_unit": "s", "voltage_unit": "V", "current_unit": "A",
         "leakage_power_unit": "W", "pulling_resistance_unit": "ohm"}
# capacitive_load_unit takes "pf" or "ff" (Liberty reference).
CAP_UNITS = {"pf": Decimal("1e-12"), "ff": Decimal("1e-15")}


# ---------------------------------------------------------------------------------------------- kit

@dataclass(frozen=True)
class Kit:
    name: str
    root: Path                      # $PDK_ROOT/<pdk>
    library: str                    # cell name prefix, e.g. sky130_fd_sc_hd
    models: Path
    sections: tuple[str, ...]
    magicrc: Path
    mag_dir: Path
    spice: Path
    lef: Path
    supplies: dict[str, str]        # pin -> role
    liberty_files: dict[str, Path]  # corner -> kit Liberty
    source_corner: str

    @property
    def source_header(self) -> Path:
        return self.liberty(self.source_corner)

    def liberty(self, corner: str) -> Path:
        try:
            return self.liberty_files[corner]
        except KeyError:
            raise YocinError(f"kit {self.name} has no Liberty for corner {corner}"
                             f" (it has {', '.join(self.liberty_files)})") from None

    def header(self) -> Header:
        return read_header(self.source_header)

    def cell_area(self, cell: str) -> float:
        """Cell area in um^2: W x H of the SIZE statement of the cell's MACRO in the kit LEF."""
        sizes = _lef_sizes(self.lef)
        if cell not in sizes:
            raise YocinError(f"cell {cell} has no MACRO with a SIZE in {self.lef}")
        w, h = sizes[cell]
        return float(w * h)


def _read_kit_toml(name: str) -> tuple[Path, dict]:
    path = KITS / f"{name}.toml"
    if not path.is_file():
        raise YocinError(f"kit {name}: kit file kits/{name}.toml is missing")
    try:
        return path, tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as e:
        raise YocinError(f"kit file {path} is not TOML: {e}") from e


def _get(data: dict, keys: str, path: Path):
    d = data
    for k in keys.split("."):
        if not isinstance(d, dict) or k not in d:
            raise YocinError(f"kit file {path} lacks {keys}")
        d = d[k]
    return d


def pdk_root() -> Path:
    value = os.environ.get("PDK_ROOT")
    if not value:
        raise YocinError("PDK_ROOT is not set: the kit's files are found under $PDK_ROOT")
    return Path(value)


def load_kit(name: str = "sky130hd") -> Kit:
    path, data = _read_kit_toml(name)
    root = pdk_root() / _get(data, "pdk", path)
    if not root.is_dir():
        raise YocinError(f"kit {name}: {root} is not a directory (PDK_ROOT={pdk_root()}, pdk in {path})")

    def file(keys: str, is_dir: bool = False) -> Path:
        p = root / _get(data, keys, path)
        if not (p.is_dir() if is_dir else p.is_file()):
            raise YocinError(f"kit {name}: {keys} = {p} is missing")
        return p

    sections = tuple(_get(data, "models.sections", path))
    supplies = dict(_get(data, "supplies", path))
    for pin, role in supplies.items():
        if role not in SUPPLY_ROLES:
            raise YocinError(f"kit file {path}: supply {pin} has role {role!r}, not one of {SUPPLY_ROLES}")
    liberty_files = {c: file(f"liberty.corners.{c}") for c in _get(data, "liberty.corners", path)}
    source = _get(data, "liberty.source_header", path)
    if source not in liberty_files:
        raise YocinError(f"kit file {path}: source_header {source} is not one of liberty.corners")
    return Kit(name=name, root=root, library=_get(data, "library", path),
               models=file("models.file"), sections=sections,
               magicrc=file("magic.rc"), mag_dir=file("magic.mag_dir", is_dir=True),
               spice=file("cells.spice"), lef=file("cells.lef"),
               supplies=supplies, liberty_files=liberty_files, source_corner=source)


_MACRO = re.compile(r"^\s*MACRO\s+(\S+)\s*$")
_SIZE = re.compile(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;")


@lru_cache(maxsize=4)
def _lef_sizes(lef: Path) -> dict[str, tuple[Decimal, Decimal]]:
    sizes: dict[str, tuple[Decimal, Decimal]] = {}
    macro = None
    with open(lef) as f:
        for line in f:
            if m := _MACRO.match(line):
                macro = m.group(1)
            elif macro and (m := _SIZE.match(line)):
                sizes[macro] = (Decimal(m.group(1)), Decimal(m.group(2)))
                macro = None
    return sizes


# ------------------------------------------------------------------------------------------- header

_PCT = tuple(f"{kind}_threshold_pct_{edge}"
             for kind in ("slew_lower", "slew_upper", "input", "output") for edge in ("rise", "fall"))


@dataclass(frozen=True)
class Header:
    """The library-level conventions of a Liberty file, read before its first cell."""
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    time_unit: str                            # "1ns"
    capacitive_load_unit: tuple[float, str]   # (1.0, "pf")
    voltage_unit: str
    leakage_power_unit: str
    current_unit: str
    pulling_resistance_unit: str
    default_max_transition: float             # in time_unit
    driver_waveform_name: str                 # of normalized_driver_waveform ("ramp")
    driver_model: str | None                  # library-level driver_model, if present
    path: Path = field(compare=False)

    @property
    def time_scale(self) -> float:
        """Seconds per time unit."""
        return unit_scale(self.time_unit, "s", "time_unit", self.path)

    @property
    def cap_scale(self) -> float:
        """Farads per capacitive load unit."""
        value, unit = self.capacitive_load_unit
        return float(Decimal(repr(value)) * CAP_UNITS[unit])


def unit_scale(text: str, base: str, attribute: str = "unit", path: Path | str = "") -> float:
    """SI value of a Liberty unit string: "1ns" -> 1e-9, "1kohm" -> 1e3."""
    m = re.fullmatch(r"(1|10|100)\s*([fpnumkM]?)" + re.escape(base), text.strip())
    if not m:
        raise YocinError(f"{attribute} {text!r} in {path} is not a unit in {base}")
    return int(m.group(1)) * _PREFIX[m.group(2)]


_READ = set(_PCT) | set(_BASE) | {"capacitive_load_unit", "default_max_transition",
                                   "driver_waveform_name", "driver_model"}
_CELL = re.compile(r"^\s*cell\s*\(")
_SIMPLE = re.compile(r'(\w+)\s*:\s*("(?:[^"\\]|\\.)*"|[^;{}"]*?)\s*;')
_COMPLEX = re.compile(r"(\w+)\s*\(([^(){}]*)\)\s*;")
_GROUP = re.compile(r"(\w+)\s*\(([^(){}]*)\)\s*\{")
_COMMENT = re.compile(r"/\*.*?\*/", re.S)


def _header_text(path: Path) -> str:
    path = Path(path)
    if not path.is_file():
        raise YocinError(f"Liberty file {path} is missing")
    lines = []
    with open(path) as f:
        for line in f:
            if _CELL.match(line):
                return "".join(lines)
            lines.append(line)
    raise YocinError(f"Liberty file {path} has no cell group: header end not found")


def _header_attributes(path: Path) -> tuple[dict[str, str], dict[str, str]]:
    """Library-level simple and complex attributes, and simple attributes of the driver waveform group.

    Returns (library, waveform): attribute -> raw value text (quotes kept). Nested groups other than
    normalized_driver_waveform are skipped; an attribute that yocin reads, given twice, is an error.
    """
    text = _COMMENT.sub(" ", _header_text(path)).replace("\\\n", " ")
    library: dict[str, str] = {}
    waveform: dict[str, str] = {}
    waveforms = 0
    stack: list[str] = []   # open groups, outermost first
    start = pos = 0         # start of the current statement; scan position
    token = re.compile(r'"(?:[^"\\]|\\.)*"|[{};]')
    while m := token.search(text, pos):
        pos = m.end()
        t = m.group()
        if t.startswith('"'):
            continue
        stmt = text[start:pos].strip()
        start = pos
        if t == "{":
            g = _GROUP.fullmatch(stmt)
            if not g:
                raise YocinError(f"Liberty file {path}: unparsed group head {stmt!r}")
            stack.append(g.group(1))
            waveforms += g.group(1) == "normalized_driver_waveform"
        elif t == "}":
            if not stack:
                raise YocinError(f"Liberty file {path}: unbalanced '}}' in the header")
            stack.pop()
        elif stack == ["library"] or stack == ["library", "normalized_driver_waveform"]:
            target = library if len(stack) == 1 else waveform
            s = _SIMPLE.fullmatch(stmt) or _COMPLEX.fullmatch(stmt)
            if not s:
                raise YocinError(f"Liberty file {path}: unparsed statement {stmt!r}")
            name, value = s.group(1), s.group(2).strip()
            if name in _READ and name in target:
                raise YocinError(f"Liberty file {path}: {name} is given twice")
            target[name] = value
    if stack != ["library"]:
        raise YocinError(f"Liberty file {path}: no library group open at the first cell")
    if waveforms > 1:
        raise YocinError(f"Liberty file {path}: {waveforms} normalized_driver_waveform groups; "
                         "yocin reads one")
    return library, waveform


def _unquote(value: str) -> str:
    return value[1:-1] if len(value) >= 2 and value[0] == value[-1] == '"' else value


def _number(attrs: dict, name: str, path: Path) -> Decimal:
    if name not in attrs:
        raise YocinError(f"Liberty file {path} lacks {name}")
    try:
        v = Decimal(_unquote(attrs[name]))
    except InvalidOperation:
        raise YocinError(f"{name} in {path} is not a number: {attrs[name]!r}") from None
    if not v.is_finite():
        raise YocinError(f"{name} in {path} is not finite: {attrs[name]!r}")
    return v


def _string(attrs: dict, name: str, path: Path) -> str:
    if name not in attrs:
        raise YocinError(f"Liberty file {path} lacks {name}")
    return _unquote(attrs[name])


def _cap_unit(attrs: dict, path: Path) -> tuple[Decimal, str]:
    name = "capacitive_load_unit"
    if name not in attrs:
        raise YocinError(f"Liberty file {path} lacks {name}")
    parts = [p.strip() for p in attrs[name].split(",")]
    try:
        value = Decimal(parts[0])
        unit = _unquote(parts[1]).lower()
    except (InvalidOperation, IndexError):
        raise YocinError(f"{name} in {path} is not (value, unit): {attrs[name]!r}") from None
    if len(parts) != 2 or unit not in CAP_UNITS or not value.is_finite() or value <= 0:
        raise YocinError(f"{name} in {path} is not (value, \"pf\"|\"ff\"): {attrs[name]!r}")
    return value, unit


def read_cap_unit(path: Path) -> tuple[Decimal, str]:
    """capacitive_load_unit of a Liberty file as (value, unit), value exact as written."""
    library, _ = _header_attributes(Path(path))
    return _cap_unit(library, Path(path))


def read_header(path: Path) -> Header:
    """Read the header of a Liberty file, up to its first `cell (` line."""
    path = Path(path)
    library, waveform = _header_attributes(path)
    pct = {n: _number(library, n, path) for n in _PCT}
    for n, v in pct.items():
        if not 0 <= v <= 100:
            raise YocinError(f"{n} in {path} is {v}, outside 0..100")
    for edge in ("rise", "fall"):
        lo, hi = f"slew_lower_threshold_pct_{edge}", f"slew_upper_threshold_pct_{edge}"
        if not pct[lo] < pct[hi]:
            raise YocinError(f"{lo} {pct[lo]} is not below {hi} {pct[hi]} in {path}")
    units = {n: _string(library, n, path) for n in _BASE}
    for n, text in units.items():
        unit_scale(text, _BASE[n], n, path)
    cap_value, cap_unit = _cap_unit(library, path)
    dmt = _number(library, "default_max_transition", path)
    if dmt <= 0:
        raise YocinError(f"default_max_transition in {path} is {dmt}, not positive")
    if "driver_waveform_name" not in waveform:
        raise YocinError(f"Liberty file {path} lacks normalized_driver_waveform's driver_waveform_name")
    driver = _unquote(waveform["driver_waveform_name"])
    return Header(**{n: float(v) for n, v in pct.items()}, **units,
                  capacitive_load_unit=(float(cap_value), cap_unit),
                  default_max_transition=float(dmt), driver_waveform_name=driver,
                  driver_model=_unquote(library["driver_model"]) if "driver_model" in library else None,
                  path=path)


# ------------------------------------------------------------------------------------------ corners

@dataclass(frozen=True)
class Corner:
    name: str
    process: str      # a .lib section of the kit's models
    vdd: float        # V
    temp: float       # degrees C
    liberty: bool     # a Liberty corner (kit-named, with a kit Liberty)
    bench: bool       # a bench PVT point


def corner_name(process: str, temp: float, vdd: float) -> str:
    """<process>_<temp>C_<vdd>, as the kit names its Liberty corners: tt_025C_1v80, sf_n40C_1v80."""
    t = round(temp)
    ts = f"n{-t:02d}" if t < 0 else f"{t:03d}"
    mv = round(vdd * 100)
    return f"{process}_{ts}C_{mv // 100}v{mv % 100:02d}"


_CORNER_KEYS = {"process": str, "vdd": float, "temp": float, "liberty": bool, "bench": bool}


def load_corners(path: Path = CORNERS) -> dict[str, Corner]:
    path = Path(path)
    if not path.is_file():
        raise YocinError(f"corner file {path} is missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as e:
        raise YocinError(f"corner file {path} is not TOML: {e}") from e
    kit = data.get("kit")
    if not isinstance(kit, str):
        raise YocinError(f"corner file {path} lacks kit")
    kit_file, kit_data = _read_kit_toml(kit)
    sections = _get(kit_data, "models.sections", kit_file)
    table = data.get("corner")
    if not isinstance(table, dict) or not table:
        raise YocinError(f"corner file {path} has no [corner.NAME] table")
    corners = {}
    for name, c in table.items():
        if set(c) != set(_CORNER_KEYS):
            raise YocinError(f"corner {name} in {path}: keys {sorted(c)}, expected {sorted(_CORNER_KEYS)}")
        for k, t in _CORNER_KEYS.items():
            ok = isinstance(c[k], bool) if t is bool else (
                isinstance(c[k], (int, float)) and not isinstance(c[k], bool) if t is float
                else isinstance(c[k], t))
            if not ok:
                raise YocinError(f"corner {name} in {path}: {k} = {c[k]!r} is not a {t.__name__}")
        if c["process"] not in sections:
            raise YocinError(f"corner {name}: process {c['process']} is not a section of kit {kit} "
                             f"({', '.join(sections)})")
        expect = corner_name(c["process"], c["temp"], c["vdd"])
        if name != expect:
            raise YocinError(f"corner {name} in {path}: its fields name it {expect}")
        if not (c["liberty"] or c["bench"]):
            raise YocinError(f"corner {name} in {path} is neither a Liberty corner nor a bench point")
        corners[name] = Corner(name=name, process=c["process"], vdd=float(c["vdd"]),
                               temp=float(c["temp"]), liberty=c["liberty"], bench=c["bench"])
    return corners


def corner(name: str) -> Corner:
    corners = load_corners()
    if name not in corners:
        raise YocinError(f"unknown corner {name} (corners.toml has {', '.join(corners)})")
    return corners[name]
