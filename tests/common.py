"""Helpers shared by the tests: a comparison with no absolute floor, the committed session fixtures, a
step looked up by what it measures, a table read between its grid lines as OpenSTA reads it, the head and
clock pin of a made-up Liberty of constraint tables, and a run by hand with signoff's variables unset."""

from pathlib import Path

import numpy as np
import pytest

DATA = Path(__file__).parent / "data"
LOG = DATA / "session_inv_1_2x2.txt"          # a real session of the current deck, nldm_points=2, cap_points=2
NOMINAL_LOG = DATA / "nominal_tt_025C_1v80.txt"   # the nominal job that session was rendered with
FANOUT_LOG = DATA / "fanout_tt_025C_1v80.txt"     # that job's FO-h chains
INV = "sky130_fd_sc_hd__inv_1"


def near(x, rel=1e-6):
    """pytest.approx with no absolute floor (its 1e-12 default passes any two femtofarads); tables as arrays."""
    return pytest.approx(np.asarray(x, dtype=float) if isinstance(x, list) and x and isinstance(x[0], list) else x,
                         rel=rel, abs=0)


def step(steps, **attrs):
    """The one step whose attributes have these values."""
    found = [s for s in steps if all(getattr(s, k) == v for k, v in attrs.items())]
    assert len(found) == 1, (attrs, len(found))
    return found[0]


def nominal_result():
    """The nominal job the fixture session was rendered with, as nominal.obtain returns it."""
    from yocin import nominal
    nom = nominal.parse(NOMINAL_LOG.read_text(), "fixture")
    chains = nominal.parse_fanout(FANOUT_LOG.read_text(), "fixture")
    slews = nominal.build_effort_slews(nom, chains)
    return dict(nom, effort_slew=slews, corner="tt_025C_1v80", fingerprint="f" * 64)


def bilinear(i1, i2, rows, x, y) -> float:
    """Linear in each axis between the grid lines around (x, y), as OpenSTA reads a table inside its grid."""
    assert i1[0] <= x <= i1[-1] and i2[0] <= y <= i2[-1]
    a = max(k for k in range(len(i1) - 1) if i1[k] <= x)
    b = max(k for k in range(len(i2) - 1) if i2[k] <= y)
    u, v = (x - i1[a]) / (i1[a + 1] - i1[a]), (y - i2[b]) / (i2[b + 1] - i2[b])
    return ((1 - u) * (1 - v) * rows[a][b] + u * (1 - v) * rows[a + 1][b] + (1 - u) * v * rows[a][b + 1]
            + u * v * rows[a + 1][b + 1])


def constraint_library_head(related: int, constrained: int, constrained_first: bool = True) -> str:
    """The head of a made-up Liberty of constraint tables, up to its cell: ns and pF, and the templates
    related_first, constrained_first (unless left out) and pulse, of related x constrained placeholder points."""
    def index(n: int) -> str:
        return ", ".join(str(k) for k in range(1, n + 1))
    swapped = f"""    lu_table_template ("constrained_first") {{
        variable_1 : "constrained_pin_transition";
        variable_2 : "related_pin_transition";
        index_1 ("{index(constrained)}");
        index_2 ("{index(related)}");
    }}
""" if constrained_first else ""
    return f"""library ("made_up") {{
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    lu_table_template ("related_first") {{
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("{index(related)}");
        index_2 ("{index(constrained)}");
    }}
{swapped}    lu_table_template ("pulse") {{
        variable_1 : "related_pin_transition";
        index_1 ("{index(related)}");
    }}
"""


def constraint_clock_pin(index_ns: list[str], values_ns: list[str]) -> str:
    """A made-up CLK pin with its high pulse's min_pulse_width in the head's pulse template."""
    return f"""        pin ("CLK") {{
            direction : "input";
            clock : "true";
            timing () {{
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse") {{
                    index_1 ("{', '.join(index_ns)}");
                    values ("{', '.join(values_ns)}");
                }}
            }}
        }}
"""


@pytest.fixture
def no_signoff(monkeypatch):
    """A run by hand: signoff's work folder, corner and netlist unset."""
    for name in ("SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    return monkeypatch
