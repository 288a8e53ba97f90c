"""Helpers shared by the tests: a comparison with no absolute floor, the committed session fixtures, a
step looked up by what it measures, and a table read between its grid lines as OpenSTA reads it."""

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
