"""yocin: input-pin capacitance, logical effort and Liberty for extracted sky130_fd_sc_hd cells."""

from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]  # the project's root (src/yocin/..)


class YocinError(Exception):
    """A failure that names what is wrong; the command stops and writes nothing for that item."""


def first_largest(candidates: list[tuple], where: str):
    """The item of the (item, value) pair with the largest value; ties keep the first in list order.

    Used for the largest-C state (pincap) and the slowest state (timing)."""
    if not candidates:
        raise YocinError(f"{where}: nothing to choose from")
    best = candidates[0]
    for c in candidates[1:]:
        if c[1] > best[1]:
            best = c
    return best[0]
