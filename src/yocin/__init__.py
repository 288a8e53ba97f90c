"""yocin: input-pin capacitance, logical effort and Liberty for extracted sky130_fd_sc_hd cells."""

from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]  # the project's root (src/yocin/..)


class YocinError(Exception):
    """A failure that names what is wrong; the command stops and writes nothing for that item."""
