"""Helpers shared by the tests: a comparison with no absolute floor, the committed session fixtures, and a
step looked up by what it measures."""

from pathlib import Path

import numpy as np
import pytest

DATA = Path(__file__).parent / "data"
LOG = DATA / "session_inv_1_2x2.txt"          # a real session of the current deck, nldm_points=2, cap_points=2
NOMINAL_LOG = DATA / "nominal_tt_025C_1v80.txt"   # the nominal job that session was rendered with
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
    return dict(nominal.parse(NOMINAL_LOG.read_text(), "fixture"), corner="tt_025C_1v80", fingerprint="f" * 64)
