"""Mapping a design onto the corner's library."""

import re
import subprocess
from pathlib import Path

import pytest

from yocin import ROOT

from test_chain import SDF, flop_liberty

CORNER = "tt_025C_1v80"
LIBDIR = ROOT / "lib" / CORNER
DESIGN = """module registered_and (clk, a, b, q);
  input clk, a, b;
  output reg q;

  always @(posedge clk) q <= a & b;
endmodule
"""
# yosys's dfflibmap takes a flip-flop only where next_state is one pin, and sdfxtp_1's is the scan mux
# "(D&!SCE) | (SCD&SCE)". This map puts the design's flip-flop on sdfxtp_1 with the scan input and enable low.
FLOP_MAP = f"""module \\$_DFF_P_ (D, C, Q);
  input D, C;
  output Q;

  {SDF} _TECHMAP_REPLACE_ (.CLK(C), .D(D), .SCD(1'b0), .SCE(1'b0), .Q(Q));
endmodule
"""
# ABC's default mapper &nf crashes on a library without a buffer ("ABC failed with status B" in yosys), and
# this one has none: the script maps with `map` instead.
ABC_SCRIPT = "strash\ndc2\ndch -f\nmap\n"


def corner_files(folder: Path) -> list[Path]:
    """The corner's Liberty files, copied into folder; a made-up sdfxtp_1 where lib/ holds none yet."""
    folder.mkdir(parents=True, exist_ok=True)
    for p in sorted(LIBDIR.glob("*.lib")):
        (folder / p.name).write_text(p.read_text())
    if not (folder / f"{SDF}.lib").is_file():
        print(f"{SDF}: not in lib/{CORNER}, a made-up model instead")
        (folder / f"{SDF}.lib").write_text(flop_liberty())
    return sorted(folder.glob("*.lib"))


def group_end(text: str, start: int) -> int:
    """The index past the brace that closes the group opening at or after start."""
    depth = 0
    for k in range(text.index("{", start), len(text)):
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        if depth == 0:
            return k + 1
    raise AssertionError(f"unbalanced braces from {text[start:start + 40]!r}")


def one_library(files: list[Path]) -> str:
    """The files as one library for ABC, which refuses a library of fewer than three cell classes and so every
    one-cell file alone. The header is the first file's, each other file adds its templates of new names, and
    every cell follows. Each table carries its own indices, so a template's own do not matter."""
    head, cells, names = None, [], set()
    for p in files:
        text = p.read_text()
        body = text.index("{", text.index("library (")) + 1
        (cell,) = [m.start() for m in re.finditer(r"^ *cell \(", text, re.M)]
        own = text[body:cell]
        if head is None:
            head = own
            names = set(re.findall(r'lu_table_template \("(\w+)"\)', own))
        for m in re.finditer(r'^ *lu_table_template \("(\w+)"\)', own, re.M):
            if m.group(1) not in names:
                names.add(m.group(1))
                head += own[m.start():group_end(own, m.start())] + "\n"
        cells.append(text[cell:group_end(text, cell)] + "\n")
    return f'library ("yocin_{CORNER}") {{{head}' + "".join(cells) + "}\n"


def yosys(script: list[str], folder: Path) -> tuple[int, str, str]:
    """yosys -q on the commands: its exit status, what it prints (warnings and errors only) and its log."""
    log = folder / "yosys.log"
    done = subprocess.run(["yosys", "-q", "-l", str(log), "-p", "; ".join(script)], cwd=folder,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    return done.returncode, done.stdout + done.stderr, log.read_text() if log.is_file() else ""


def areas(files: list[Path]) -> dict[str, float]:
    """Each file's cell and its area."""
    out = {}
    for p in files:
        text = p.read_text()
        cell = re.search(r'^ *cell \("(\w+)"\)', text, re.M).group(1)
        out[cell] = float(re.search(r"area : ([\d.]+);", text).group(1))
    return out


@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    """Runs yosys (a second or two): the design read, synthesised, its flip-flop put on sdfxtp_1, the logic
    mapped by ABC on the corner's library, and the result written out."""
    work = tmp_path_factory.mktemp("yosys_map")
    files = corner_files(work / "lib")
    (work / "library.lib").write_text(one_library(files))
    (work / "design.v").write_text(DESIGN)
    (work / "flop_map.v").write_text(FLOP_MAP)
    (work / "map.abc").write_text(ABC_SCRIPT)
    script = [f"read_liberty -lib {p}" for p in files]
    script += ["read_verilog design.v", "synth -top registered_and", "techmap -map flop_map.v",
               "abc -liberty library.lib -script map.abc", "opt_clean", "stat -liberty library.lib",
               "write_verilog -noattr mapped.v"]
    print(f"yosys on {len(files)} Liberty files: {', '.join(p.name for p in files)}")
    status, printed, log = yosys(script, work)
    return work, files, status, printed, log


def test_design_maps_onto_the_corner_with_no_warning(mapped):
    work, files, status, printed, log = mapped
    assert status == 0 and printed == "", printed
    netlist = (work / "mapped.v").read_text()
    used = re.findall(r"^  (\w+) \w+ \(", netlist, re.M)
    print(f"cells: {', '.join(sorted(used))}")
    lib = areas(files)
    assert used.count(SDF) == 1 and set(used) <= set(lib), used
    flop = re.search(rf"{SDF} \w+ \((.*?)\);", netlist, re.S).group(1)
    assert ".CLK(clk)" in flop and ".SCD(1'h0)" in flop and ".SCE(1'h0)" in flop and ".Q(q)" in flop
    area = float(re.search(r"Chip area for module '\\registered_and': ([\d.]+)", log).group(1))
    assert area == pytest.approx(sum(lib[c] for c in used), abs=1e-5)

    # show ABC's own notes, which the log keeps and yosys does not print
    for line in log.splitlines():
        if line.startswith("ABC: Warning"):
            print(line)


def test_mapped_design_is_the_design(mapped):
    """Runs yosys: the mapped netlist with the cells built from their Liberty functions, the flip-flop from its ff
    group, matches the design in every cycle from a zero state (induction)."""
    work, files, *_ = mapped
    read = [f"read_liberty {p}" for p in files]
    script = ["read_verilog design.v", "rename registered_and gold", "design -stash gold", *read,
              "read_verilog mapped.v", "rename registered_and gate", "design -stash gate",
              "design -copy-from gold -as gold gold", "design -copy-from gate -as gate gate", *read,
              "proc", "flatten", "opt_clean", "miter -equiv -flatten -make_assert gold gate miter",
              "hierarchy -top miter", "sat -verify -tempinduct -prove-asserts -set-init-zero -seq 1 miter"]
    status, printed, log = yosys(script, work)
    assert status == 0 and printed == "", printed
    assert "Induction step proven: SUCCESS!" in log


def test_dfflibmap_cannot_map_onto_the_scan_flop(tmp_path):
    """Runs yosys: dfflibmap finds no cell for the design's flip-flop in sdfxtp_1's Liberty and stops."""
    corner_files(tmp_path / "lib")
    (tmp_path / "design.v").write_text(DESIGN)
    flop = tmp_path / "lib" / f"{SDF}.lib"
    status, printed, log = yosys([f"read_liberty -lib {flop}", "read_verilog design.v",
                                  "synth -top registered_and", f"dfflibmap -liberty {flop}"], tmp_path)
    print("\n".join(line for line in log.splitlines() if "$_DFF_P_" in line or "ERROR" in line))
    assert status != 0 and "unmapped dff/dlatch cell: $_DFF_P_" in log
    assert re.search(r"ERROR: FF .* \(type \$_DFF_P_\) cannot be legalized: D flip-flops are not supported", printed)


@pytest.mark.parametrize("cell, garble", [
    (SDF, lambda t: t.replace("next_state :", "next_state", 1)),
    ("sky130_fd_sc_hd__nand2_1", lambda t: t[:t.rindex("}")]),
])
def test_a_garbled_liberty_fails(tmp_path, cell, garble):
    """Runs yosys: a Liberty file with a statement garbled or its last brace cut stops the read at that file."""
    files = corner_files(tmp_path / "lib")
    path = tmp_path / "lib" / f"{cell}.lib"
    text = path.read_text()
    path.write_text(garble(text))
    assert path.read_text() != text
    status, printed, log = yosys([f"read_liberty -lib {p}" for p in files], tmp_path)
    print(printed.strip())
    assert status != 0 and printed.startswith("ERROR: Syntax error in liberty file")
    last = re.findall(r"Executing Liberty frontend: (\S+)", log)[-1]
    assert last == str(path) and log.rstrip().endswith(printed.rstrip().splitlines()[-1])
