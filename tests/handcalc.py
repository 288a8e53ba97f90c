"""Hand calculation of an input pin's capacitance, shared by the tests that compare a measured C with it."""

import os
import re
from pathlib import Path


def _card(text, model, w_um, l_um):
    """The parameters of the bin of `model` that holds (w, l), as {name: text}."""
    for m in re.finditer(rf"(?m)^\.model\s+{re.escape(model)}\.\d+\s+\w+\n((?:\+.*\n)+)", text):
        p = dict(re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", m.group(1).replace("\n+", " ")))
        if float(p["lmin"]) <= l_um * 1e-6 < float(p["lmax"]) and float(p["wmin"]) <= w_um * 1e-6 < float(p["wmax"]):
            return p
    raise AssertionError(f"no bin of {model} holds w={w_um} l={l_um}")


def hand_gate_capacitance_ff(netlist: Path, pin: str) -> float:
    """Hand calculation of a pin's capacitance, tt: sum over the devices whose gate is the pin of
    Cox W L + (cgso + cgdo) W, with Cox = epsrox eps0 / toxe from the device's model bin in the combined
    models, plus the extracted wiring capacitors on the pin's net.

    The combined models scale cgso/cgdo by sw_func_tox_lv_ratio = sw_tox_lv / sw_tox_lv_nom, which at tt
    (parameters_fet_tt) is 1; the test reads both to show it. cf, cgsl/cgdl and cgbo are left out (under
    0.05 fF on inv_1); so is the channel's bias dependence: every channel counts as inverted all the time.
    """
    combined = Path(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined", "continuous")
    fets = (combined / "models_fet.spice").read_text()
    corner = re.search(r"sw_tox_lv_corner\s*=\s*\{([\d.eE+-]+)\+corner_factor\*0\.0\}",
                       (combined / "parameters_fet_tt.spice").read_text()).group(1)
    nominal = re.search(r"sw_tox_lv_nom\s*=\s*([\d.eE+-]+)", (combined / "models_global.spice").read_text()).group(1)
    assert float(corner) == float(nominal)                   # sw_func_tox_lv_ratio = 1
    eps0 = 8.8541878128e-12
    total = 0.0
    for line in netlist.read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "Xx" and len(words) > 5 and words[2] == pin:   # X d g s b model w= l=
            kv = dict(w.split("=") for w in words[6:])
            w_um, l_um = float(kv["w"]), float(kv["l"])
            inner = re.search(rf"(?m)^M{re.escape(words[5])}\s+d g s b (\w+)", fets).group(1)
            p = _card(fets, inner, w_um, l_um)
            cox = float(p["epsrox"]) * eps0 / float(p["toxe"])                      # F/m^2
            overlap = sum(float(re.match(r"\{([\d.eE+-]+)/sw_func_tox_lv_ratio\}", p[k]).group(1))
                          for k in ("cgso", "cgdo"))                                 # F/m
            total += cox * w_um * l_um * 1e-12 + overlap * w_um * 1e-6
        elif words and words[0][0] in "Cc" and pin in words[1:3]:
            total += float(words[3].rstrip("f")) * 1e-15
    return total * 1e15
