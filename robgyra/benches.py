"""Testbench decks"""

import math
import sys
from pathlib import Path

import jinja2
import numpy as np

from robgyra import passives, sizing, target
from robgyra import bias as bias_block
from robgyra import top, trim_dac

TEMPLATES = sizing.ROOT / "benches"
DECKS = sizing.ROOT / "build" / "benches"
GYRATOR_POINTS = 12
GYRATOR_MARGIN = 0.1


class BenchError(Exception):
    pass


def number(table, key, minimum=0.0, maximum=math.inf, section="ota"):
    try:
        value = table[key]
    except KeyError:
        raise BenchError(f"sizing file lacks {section}.{key}") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BenchError(f"{section}.{key} = {value!r} is not a number")
    if not minimum < value < maximum:
        raise BenchError(f"{section}.{key} = {value} is outside {minimum} to {maximum}")
    return float(value)


CASCODE_BIAS = """* Cascode bias: one finger of each cascode as a diode on its drop from the rail
vdropn dropn 0 dc {drop}
vbiasn vdd biasn dc 0
ibiasn biasn vcn dc {finger_n}u
xbiasn vcn vcn dropn vss {model_n} L={l_n} W={w_n} nf=1
vdropp vdd dropp dc {drop}
ibiasp vcp 0 dc {finger_p}u
xbiasp vcp vcp dropp vdd {model_p} L={l_p} W={w_p} nf=1"""


def cascode_lines(data):
    """Testbench lines that set vcp and vcn as the bias block will, from a replica of one cascode finger."""
    ota = data["ota"]
    try:
        cascode = ota["cascode"]
        devices = {kind: ota["device"][f"cascode_{kind}"] for kind in ("p", "n")}
        values = {"drop": number(cascode, "drop_v", maximum=0.9, section="ota.cascode")}
        for kind, device in devices.items():
            values[f"finger_{kind}"] = number(cascode, f"finger_{kind}_ua", section="ota.cascode")
            values[f"model_{kind}"] = device["model"]
            values[f"l_{kind}"] = number(device, "l", section=f"ota.device.cascode_{kind}")
            values[f"w_{kind}"] = number(device, "w", section=f"ota.device.cascode_{kind}")
    except (KeyError, TypeError):
        raise BenchError("sizing file lacks ota.cascode or the cascode devices") from None
    return CASCODE_BIAS.format(**values)


def bias(data):
    """Bias currents, common mode and the AC points of the OTA benches."""
    ota = data["ota"]
    ix = number(ota, "ix_ua")
    nominal = number(ota, "iy_nominal_ua")
    vcm = number(ota, "vcm", maximum=1.8)
    vref = number(ota, "vref_v", maximum=1.8)
    try:
        resistor = ota["resistor"]["re"]
        re_model, re_length = resistor["model"], number(resistor, "l")
    except (KeyError, TypeError):
        raise BenchError("sizing file lacks ota.resistor.re with model and l") from None

    # Check the IY list
    iy = ota.get("iy_ua")
    if not isinstance(iy, list) or len(iy) < 2:
        raise BenchError("ota.iy_ua must list at least two currents")
    iy = [number({"iy_ua": value}, "iy_ua") for value in iy]
    if any(b <= a for a, b in zip(iy, iy[1:])):
        raise BenchError(f"ota.iy_ua {iy} does not rise")
    if not iy[0] <= nominal <= iy[-1]:
        raise BenchError(f"ota.iy_nominal_ua = {nominal} lies outside ota.iy_ua")

    ac_points = [
        {"label": "iymin", "iy_ua": iy[0]},
        {"label": "iynom", "iy_ua": nominal},
        {"label": "iymax", "iy_ua": iy[-1]},
    ]
    return {
        "ix_ua": ix,
        "iy_ua": iy,
        "iy_nominal_ua": nominal,
        "vcm": vcm,
        "vref_v": vref,
        "re_model": re_model,
        "re_length": re_length,
        "ac_points": ac_points,
        "cascode_bias": cascode_lines(data),
    }


def gyrator(data, target_path=target.TARGET):
    """IY grid over the characterised range, MIM sizes and the load of the gyrator bench."""
    # Span every corner's characterised IY range
    tables = data.get("characterization")
    if not isinstance(tables, dict) or not tables:
        raise BenchError("sizing file has no [characterization] tables")
    lows, highs = [], []
    for corner, table in tables.items():
        iy = table.get("iy_ua") if isinstance(table, dict) else None
        if not isinstance(iy, list) or len(iy) < 2:
            raise BenchError(f"characterization.{corner}.iy_ua must list at least two currents")
        iy = [number({"iy_ua": value}, "iy_ua", section=f"characterization.{corner}") for value in iy]
        if any(b <= a for a, b in zip(iy, iy[1:])):
            raise BenchError(f"characterization.{corner}.iy_ua does not rise")
        lows.append(iy[0])
        highs.append(iy[-1])
    low, high = min(lows), max(highs)
    if not high > low:
        raise BenchError(f"the characterised IY range {low} to {high} uA is empty")

    # Span the IY that the tuning sweep can set at any trim code, inside the characterised range.
    # Below it the OTAs' offsets can pull the gyrator's DC loop off vcm, which no oscillator sees.
    try:
        vco = target.load(target_path)
        trim = data["trim"]
        least = number(trim, "itune_low_ua", section="trim") * target.trim_gain(vco, 0) / (1 + GYRATOR_MARGIN)
        most = number(trim, "itune_high_ua", section="trim") * target.trim_gain(vco, vco["trim"]["codes"] - 1) * (1 + GYRATOR_MARGIN)
    except (KeyError, TypeError):
        raise BenchError("sizing file lacks [trim] itune_low_ua and itune_high_ua") from None
    except target.TargetError as error:
        raise BenchError(str(error)) from None
    low, high = max(low, least), min(high, most)
    if not high > low:
        raise BenchError(f"the tuning range of IY lies outside the characterised {min(lows)} to {max(highs)} uA")
    grid = np.geomspace(low, high, GYRATOR_POINTS)
    points = [
        {"label": f"iy{k}", "iy_ua": round(float(iy), 4), "gyrator_ua": round(float(iy), 4)}
        for k, iy in enumerate(grid, start=1)
    ]

    # Read the capacitors
    unit, tank = data.get("gyrator"), data.get("tank")
    if not isinstance(unit, dict) or not isinstance(tank, dict):
        raise BenchError("sizing file lacks the table [gyrator] or [tank]")
    units = unit.get("c_units")
    if isinstance(units, bool) or not isinstance(units, int) or units < 1:
        raise BenchError(f"gyrator.c_units = {units!r} is not a positive whole number")
    c1 = number(tank, "c1_pf", section="tank")
    c2 = number(tank, "c2_pf", section="tank")
    if c1 != c2:
        raise BenchError(f"the bench builds C2 like C1 from tank.c1_side_um, but c1_pf = {c1} and c2_pf = {c2}")

    try:
        load = target.load(target_path)["target"]["load_ff"]
    except target.TargetError as error:
        raise BenchError(str(error)) from None
    return {
        "gyrator_points": points,
        "c_units": units,
        "c_unit_side_um": number(unit, "c_unit_side_um", section="gyrator"),
        "tank_side_um": number(tank, "c1_side_um", section="tank"),
        "mim_model": passives.MIM,
        "load_ff": float(load),
    }


def environment(templates=TEMPLATES):
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(templates)),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
        trim_blocks=True,
        lstrip_blocks=True,
    )


def context(data):
    return bias(data) | gyrator(data) | trim_dac.bench(data) | bias_block.bench(data) | top.bench(data)


def deck_text(name, data, templates=TEMPLATES):
    """One deck rendered with the sizing file's values, for example gyrator_ac."""
    source = f"{name}.sp.j2"
    try:
        return environment(templates).get_template(source).render(context(data))
    except jinja2.TemplateError as error:
        raise BenchError(f"{Path(templates) / source}: {error}") from error


def render(templates=TEMPLATES, decks=DECKS, sizing_path=sizing.SIZING):
    """Render every deck template with the sizing file's values."""
    values = context(sizing.load(sizing_path))
    sources = sorted(path for path in Path(templates).glob("*.sp.j2") if not path.name.startswith("_"))
    if not sources:
        raise BenchError(f"no deck templates in {templates}")

    loaded = environment(templates)
    Path(decks).mkdir(parents=True, exist_ok=True)
    written = []
    for source in sources:
        target_deck = Path(decks) / source.name.removesuffix(".j2")
        try:
            text = loaded.get_template(source.name).render(values)
        except jinja2.TemplateError as error:
            raise BenchError(f"{source}: {error}") from error
        target_deck.write_text(text)
        written.append(target_deck)
    return written


def main():
    try:
        for deck in render():
            print(f"benches: wrote {deck.relative_to(sizing.ROOT)}")
    except (BenchError, sizing.SizingError) as error:
        print(f"benches: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
