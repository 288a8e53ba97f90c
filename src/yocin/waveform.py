"""Input edges and their thresholds."""

from __future__ import annotations

from dataclasses import dataclass

# an output is at a rail when within RAIL of vdd of it (signoff's logic check reads levels so): a held run's
# pre-edge level and a step's settled end
RAIL = 0.10

# sample the FO4 stage's edge shape at these percent of the swing (the nominal job and the fo4 shape study)
SHAPE_PCTS = (10, 20, 30, 40, 50, 60, 70, 80, 90)


@dataclass(frozen=True)
class Thresholds:
    """The header's thresholds, in percent of the swing, and the smallest grid slew (s)."""
    slew_lower_rise: float
    slew_upper_rise: float
    slew_lower_fall: float
    slew_upper_fall: float
    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    min_slew: float = 10e-12

    @classmethod
    def from_header(cls, h) -> "Thresholds":
        return cls(h.slew_lower_threshold_pct_rise, h.slew_upper_threshold_pct_rise,
                   h.slew_lower_threshold_pct_fall, h.slew_upper_threshold_pct_fall,
                   h.input_threshold_pct_rise, h.input_threshold_pct_fall,
                   h.output_threshold_pct_rise, h.output_threshold_pct_fall)


# The kit header declares normalized_driver_waveform "ramp": an input goes linearly from rail to rail, its
# slew the time between the slew thresholds. yocin's Liberty declares the same ramp.
class Edge:
    """One edge of a signal: levels, thresholds in volts, and its window in crossing order."""

    def __init__(self, edge: str, th: Thresholds, vdd: float):
        if edge not in ("rise", "fall"):
            raise ValueError(f"edge {edge!r} is neither rise nor fall")
        self.edge = edge
        lo = th.slew_lower_rise if edge == "rise" else th.slew_lower_fall
        hi = th.slew_upper_rise if edge == "rise" else th.slew_upper_fall
        if not 0 <= lo < hi <= 100:
            raise ValueError(f"slew thresholds {lo} / {hi} % are not 0 <= lower < upper <= 100")
        self.frac = (hi - lo) / 100          # share of the swing between the slew thresholds
        self.v_lower, self.v_upper = lo / 100 * vdd, hi / 100 * vdd
        self.v0, self.v1 = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
        # a rising edge meets the lower threshold first, a falling edge the upper one
        self.window = (self.v_lower, self.v_upper) if edge == "rise" else (self.v_upper, self.v_lower)
        pin = th.input_rise if edge == "rise" else th.input_fall
        pout = th.output_rise if edge == "rise" else th.output_fall
        self.v_threshold_in = pin / 100 * vdd
        self.v_threshold_out = pout / 100 * vdd

    def full_swing(self, slew: float) -> float:
        """Duration of the whole ramp for a slew measured between the slew thresholds."""
        return slew / self.frac

    def output_edge(self, sense: str) -> str:
        """Edge of the output for this input edge under a timing_sense."""
        return output_edge(self.edge, sense)


def output_edge(edge: str, sense: str) -> str:
    """Edge of the output for an input edge under a timing_sense."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge {edge!r} is neither rise nor fall")
    if sense == "positive_unate":
        return edge
    if sense == "negative_unate":
        return "fall" if edge == "rise" else "rise"
    raise ValueError(f"timing_sense {sense!r} has no single output edge")


def driver_waveform(slews: list[float], frac: float) -> list[list[float]]:
    """normalized_driver_waveform values for a ramp: time at normalized voltage 0, 0.5, 1 per slew."""
    return [[0.0, 0.5 * s / frac, s / frac] for s in slews]
