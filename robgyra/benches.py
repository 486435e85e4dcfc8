"""Testbench decks"""

import math
import sys
from pathlib import Path

import jinja2

from robgyra import sizing

TEMPLATES = sizing.ROOT / "benches"
DECKS = sizing.ROOT / "build" / "benches"


class BenchError(Exception):
    pass


def number(table, key, minimum=0.0, maximum=math.inf):
    try:
        value = table[key]
    except KeyError:
        raise BenchError(f"sizing file lacks ota.{key}") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BenchError(f"ota.{key} = {value!r} is not a number")
    if not minimum < value < maximum:
        raise BenchError(f"ota.{key} = {value} is outside {minimum} to {maximum}")
    return float(value)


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
    }


def render(templates=TEMPLATES, decks=DECKS, sizing_path=sizing.SIZING):
    """Render every deck template with the sizing file's values."""
    context = bias(sizing.load(sizing_path))
    sources = sorted(Path(templates).glob("*.sp.j2"))
    if not sources:
        raise BenchError(f"no deck templates in {templates}")

    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(templates)),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
        trim_blocks=True,
        lstrip_blocks=True,
    )
    Path(decks).mkdir(parents=True, exist_ok=True)
    written = []
    for source in sources:
        target = Path(decks) / source.name.removesuffix(".j2")
        try:
            text = environment.get_template(source.name).render(context)
        except jinja2.TemplateError as error:
            raise BenchError(f"{source}: {error}") from error
        target.write_text(text)
        written.append(target)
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
