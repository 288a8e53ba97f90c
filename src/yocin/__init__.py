"""yocin: input-pin capacitance, logical effort and Liberty for extracted sky130_fd_sc_hd cells."""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]  # the project's root (src/yocin/..)


class YocinError(Exception):
    """A failure that names what is wrong; the command stops and writes nothing for that item."""


PENDING = ROOT / "signoff" / "pending"   # the one list of unmet figures and unbuilt items


def pending_keys(path: Path = PENDING) -> set[str]:
    """The keys (first words) of signoff/pending's rows."""
    if not path.is_file():
        raise YocinError(f"{path} is missing")
    return {ln.split()[0] for ln in path.read_text().splitlines() if ln.strip() and not ln.startswith("#")}


# States whose delays lie within 1 % of the largest are all slowest there. Tied states trade places from one grid
# point to the next by a few tenths of a percent, while their transitions may differ by more than 10 %.
SLOWEST_TIE = 0.01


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


def git_state() -> dict:
    """The commit a run or report is made at, and whether tracked files differ from it (untracked files, such
    as the report being written, do not count); None where git can't tell."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = bool(subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                    capture_output=True, text=True, check=True).stdout.strip())
    except (OSError, subprocess.CalledProcessError):
        return {"commit": None, "dirty": None}
    return {"commit": head, "dirty": dirty}
