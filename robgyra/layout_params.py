"""Unit device parameters for the layout"""

import sys

from robgyra import bias, trim_dac
from robgyra.sizing import GYRATOR_CAP, OTA_MOS, OTA_PASSIVE, SizingError, load, mos_size

# Every MOS unit is one finger with its gate contact on top, so that units can share diffusion
MOS_LAYOUT = {"nf": 1, "guard": 0, "topc": 1, "botc": 0}

GYRATOR_UNIT = "gyrator_c"


def unit_name(group):
    return f"ota_{group}"


def passive_name(kind):
    return f"ota_{kind}"


def gyrator_unit(data):
    """Model and side of the unit MIM capacitor of C, and the number of units."""
    gyrator = data.get("gyrator")
    if not isinstance(gyrator, dict) or "c_unit_side_um" not in gyrator or "c_units" not in gyrator:
        raise SizingError("sizing file lacks [gyrator] c_unit_side_um and c_units")
    side, count = gyrator["c_unit_side_um"], gyrator["c_units"]
    if isinstance(side, bool) or not isinstance(side, (int, float)) or side <= 0:
        raise SizingError(f"gyrator c_unit_side_um must be a positive number, not {side!r}")
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise SizingError(f"gyrator c_units must be a positive whole number, not {count!r}")
    return GYRATOR_CAP[1], float(side), count


def units(data):
    """Generator name and parameters of every unit cell, in drawing order."""
    cells = []
    for group in dict.fromkeys(row[1] for row in OTA_MOS):
        model, width, length, fingers = mos_size(data, group)
        params = {"w": round(width / fingers, 4), "l": length} | MOS_LAYOUT
        cells.append((unit_name(group), model, params))
    resistors = data["ota"].get("resistor", {})
    for _, kind, _, _ in OTA_PASSIVE:
        if kind not in resistors:
            raise SizingError(f"sizing file lacks the OTA resistor {kind}")
        resistor = resistors[kind]
        cells.append((passive_name(kind), resistor["model"], {"w": resistor["w"], "l": resistor["l"], "guard": 0}))
    model, side, _ = gyrator_unit(data)
    cells.append((GYRATOR_UNIT, model, {"w": side, "l": side}))
    cells += trim_dac.layout_units(data)
    cells += bias.layout_units(data)
    return cells


def tcl(cells):
    lines = ["# Unit devices, written by robgyra.layout_params", "set units {"]
    for name, model, params in cells:
        pairs = " ".join(f"{key} {value}" for key, value in params.items())
        lines.append(f"    {{{name} {model} {{{pairs}}}}}")
    lines.append("}")
    return "\n".join(lines) + "\n"


def main():
    try:
        data = load()
        cells = units(data)
    except (SizingError, KeyError) as error:
        print(f"layout_params: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(tcl(cells))
    return 0


if __name__ == "__main__":
    sys.exit(main())
