"""Liberty writer (architecture 5.10): lib/<corner>/<cell>.lib from the session's results.

Header units and thresholds come from the kit's source header; SI values are converted to the header's
units in `to_unit`, the one place where that happens.
"""

from __future__ import annotations

from pathlib import Path

import jinja2

from yocin import ROOT, YocinError
from yocin.waveform import Edge, Thresholds, driver_waveform

TEMPLATE = ROOT / "liberty" / "cell.lib.j2"
PG_TYPE = {"power": "primary_power", "ground": "primary_ground", "nwell": "nwell", "pwell": "pwell"}


def to_unit(value: float, scale: float) -> float:
    """An SI value (s, F) in the header's unit, whose size in SI is `scale` (1e-9 for 1ns, 1e-12 for 1pf)."""
    return value / scale


def fmt(x: float) -> str:
    return f"{x:.7g}"


def row(values) -> str:
    return ", ".join(fmt(v) for v in values)


def table(values) -> str:
    return ", \\\n                        ".join(f'"{row(r)}"' for r in values)


def render(cell, corner, header, area: float, supplies: dict[str, str], caps: dict, groups: list[dict],
           cmax: float, generated: str) -> str:
    """The Liberty text of one cell; caps from pincap.build, groups from timing.build (SI units)."""
    ts, cs = header.time_scale, header.cap_scale
    t = lambda x: to_unit(x, ts)  # noqa: E731
    c = lambda x: to_unit(x, cs)  # noqa: E731
    def pin_of(role: str) -> str:
        pins = [p for p, r in supplies.items() if r == role]
        if len(pins) != 1:
            raise YocinError(f"{cell.name}: the kit's supplies name {len(pins)} pins of role {role}, not one")
        return pins[0]

    power, ground, nwell, pwell = (pin_of(r) for r in ("power", "ground", "nwell", "pwell"))
    bias = {power: nwell, ground: pwell}
    pg_pins = []
    for name in sorted(supplies):
        role = supplies[name]
        pg_pins.append(dict(name=name, type=PG_TYPE[role], related_bias_pin=bias.get(name),
                            physical_connection="device_layer" if role in ("nwell", "pwell") else None))
    volts = {"power": corner.vdd, "nwell": corner.vdd, "ground": 0.0, "pwell": 0.0}
    voltage_map = sorted((name, volts[role]) for name, role in supplies.items())

    inputs = []
    for pin in cell.inputs:
        r, f = caps[pin]["rise"]["liberty"], caps[pin]["fall"]["liberty"]
        inputs.append(dict(name=pin, rise_capacitance=fmt(c(r["mean"])), fall_capacitance=fmt(c(f["mean"])),
                           capacitance=fmt(c((r["mean"] + f["mean"]) / 2)),
                           rise_capacitance_range=f"{fmt(c(r['range'][0]))}, {fmt(c(r['range'][1]))}",
                           fall_capacitance_range=f"{fmt(c(f['range'][0]))}, {fmt(c(f['range'][1]))}"))

    slews = loads = None
    outputs = []
    for o, out in cell.outputs.items():
        timing = []
        for g in groups:
            if g["output"] != o:
                continue
            tabs = []
            for out_edge in ("rise", "fall"):
                tb = g["tables"][out_edge]
                if slews is None:
                    slews, loads = tb["slews"], tb["loads"]
                elif tb["slews"] != slews or tb["loads"] != loads:
                    raise YocinError(f"{cell.name}: timing tables on different grids")
                i1, i2 = row(t(x) for x in tb["slews"]), row(c(x) for x in tb["loads"])
                tabs.append(dict(name=f"cell_{out_edge}", index_1=i1, index_2=i2,
                                 vals=table([[t(x) for x in r] for r in tb["delay"]])))
                tabs.append(dict(name=f"{out_edge}_transition", index_1=i1, index_2=i2,
                                 vals=table([[t(x) for x in r] for r in tb["transition"]])))
            tabs.sort(key=lambda x: x["name"])
            timing.append(dict(related_pin=g["related_pin"], timing_sense=g["timing_sense"],
                               timing_type=g["timing_type"], tables=tabs))
        outputs.append(dict(name=o, function=out.function, max_capacitance=fmt(c(cmax)), timing=timing))
    if slews is None:
        raise YocinError(f"{cell.name}: no timing table")
    th = Thresholds.from_header(header)
    fracs = {Edge(e, th, corner.vdd).frac for e in ("rise", "fall")}
    if len(fracs) != 1:
        raise YocinError("rise and fall slew thresholds differ: one ramp waveform cannot serve both")
    frac = fracs.pop()
    wf = driver_waveform(slews, frac)
    waveform = dict(index_1=row(t(x) for x in slews), index_2=row([0.0, 0.5, 1.0]),
                    vals=table([[t(x) for x in r] for r in wf]))
    env = jinja2.Environment(undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
                             loader=jinja2.FileSystemLoader(str(TEMPLATE.parent)))
    from yocin.timing import per_point_notes
    return env.get_template(TEMPLATE.name).render(
        generated=generated, notes=per_point_notes(groups), library=f"yocin_{corner.name}_{cell.name}", h=header, corner=corner,
        cap_unit=(fmt(header.capacitive_load_unit[0]), header.capacitive_load_unit[1]),
        voltage_map=voltage_map, template=f"yocin_{len(slews)}x{len(loads)}",
        template_index_1=row(t(x) for x in slews), template_index_2=row(c(x) for x in loads),
        waveform=waveform, cell=cell.name, area=fmt(area), pg_pins=pg_pins, inputs=inputs, outputs=outputs,
        power=power, ground=ground)


def write(path: Path, text: str) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(path.suffix + ".tmp")
    tmp.write_text(text)
    tmp.replace(path)
