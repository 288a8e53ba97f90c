"""Run folders and result paths."""

from __future__ import annotations

from pathlib import Path

from yocin import ROOT

# The benchmark and the tests point BUILD elsewhere for a run. Every function below reads it when called,
# so never bind a copy of it at import.
BUILD = ROOT / "build"

# name the jobs
JOB = "characterize"        # a cell's jobs, unless a study or the benchmark names its own
NOMINAL = "nominal"
EFFORT = "effort"           # the second simulations of yocin effort


def result_path(corner: str, cell: str, job: str = JOB, part: str = "") -> Path:
    """A cell's result (part ""), or one part's of a cell in pin groups."""
    if part:
        return BUILD / "results" / job / corner / cell / f"{part}.json"
    return BUILD / "results" / job / corner / f"{cell}.json"


def run_dir(corner: str, cell: str, job: str = JOB, part: str = "") -> Path:
    """A cell's run folder (part ""), or one part's."""
    folder = BUILD / "runs" / job / corner / cell
    return folder / part if part else folder


def nominal_result_path(corner: str) -> Path:
    return BUILD / "results" / NOMINAL / f"{corner}.json"


def nominal_run_dir(corner: str) -> Path:
    return BUILD / "runs" / NOMINAL / corner


def fo4_run_dir(corner: str) -> Path:
    """The FO4 inv_1 chain of yocin effort."""
    return BUILD / "runs" / EFFORT / corner / "fo4chain"


def selfload_run_dir(corner: str, cell: str, pin: str) -> Path:
    """One input of a cell driving copies of its own pin."""
    return BUILD / "runs" / EFFORT / corner / f"selfload_{cell}_{pin}"
