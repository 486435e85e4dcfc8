"""Sizing file access"""

import math
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "design" / "sizing.toml"

# OTA instances: group, drain, gate, source, bulk, units of the group's device
# The references take a fraction of the device they mirror, so the bias block supplies a quarter of IX and IY.
OTA_MOS = [
    ("XMin1", "input", "d1", "inp", "s1", "vss", 1),
    ("XMin2", "input", "d2", "inn", "s2", "vss", 1),
    ("XMt1", "tail", "s1", "ix", "vss", "vss", 1),
    ("XMt2", "tail", "s2", "ix", "vss", "vss", 1),
    ("XMxr", "tail", "ix", "ix", "vss", "vss", 0.5),
    ("XMpn", "tail", "pb", "ix", "vss", "vss", 0.5),
    ("XMc1", "correction", "s1", "iy", "vss", "vss", 1),
    ("XMc2", "correction", "s2", "iy", "vss", "vss", 1),
    ("XMpr", "fold", "pb", "pb", "vdd", "vdd", 0.25),
    ("XMp1", "fold", "d1", "pb", "vdd", "vdd", 1),
    ("XMp2", "fold", "d2", "pb", "vdd", "vdd", 1),
    ("XMd1", "diode", "d1", "d1", "cs", "vss", 1),
    ("XMd2", "diode", "d2", "d2", "cs", "vss", 1),
    ("XMq1", "gain", "o1", "d1", "ct", "vss", 1),
    ("XMq2", "gain", "o2", "d2", "ct", "vss", 1),
    ("XMy", "ytail", "ct", "iy", "vss", "vss", 1),
    ("XMyr", "ytail", "iy", "iy", "vss", "vss", 0.25),
    ("XMo1", "mirror_p", "p1", "o1", "vdd", "vdd", 1),
    ("XMo1m", "mirror_p", "p1m", "o1", "vdd", "vdd", 1),
    ("XMo2", "mirror_p", "p2", "o2", "vdd", "vdd", 1),
    ("XMo2m", "mirror_p", "p2m", "o2", "vdd", "vdd", 1),
    ("XMk1", "cascode_p", "o1", "vcp", "p1", "vdd", 1),
    ("XMk1m", "cascode_p", "nm", "vcp", "p1m", "vdd", 1),
    ("XMk2", "cascode_p", "o2", "vcp", "p2", "vdd", 1),
    ("XMk2m", "cascode_p", "out", "vcp", "p2m", "vdd", 1),
    ("XMn", "mirror_n", "n1", "nm", "vss", "vss", 1),
    ("XMnm", "mirror_n", "n2", "nm", "vss", "vss", 1),
    ("XMkn", "cascode_n", "nm", "vcn", "n1", "vss", 1),
    ("XMknm", "cascode_n", "out", "vcn", "n2", "vss", 1),
    ("XCe1", "ce", "s1", "vdd", "s1", "vss", 1),
    ("XCe2", "ce", "s2", "vdd", "s2", "vss", 1),
]

# OTA passives: name, kind, first terminal, second terminal
OTA_PASSIVE = [
    ("XRe", "re", "s1", "s2"),
    ("XRd", "rd", "cs", "vss"),
]

OTA_PORTS = ["inp", "inn", "out", "ix", "iy", "vcp", "vcn", "vdd", "vss"]

# Gyrator OTAs: name, inp, inn, out
GYRATOR_OTA = [
    ("XG1", "a", "vcm", "x"),
    ("XG2", "vcm", "b", "x"),
    ("XG3", "x", "vcm", "b"),
    ("XG4", "vcm", "x", "a"),
]

# Unit capacitors of C: name prefix, model, top plate, bottom plate
GYRATOR_CAP = ("XC", "sky130_fd_pr__cap_mim_m3_1", "x", "vss")

GYRATOR_PORTS = ["a", "b", "vcm", "ix", "iy", "vcp", "vcn", "vdd", "vss"]


class SizingError(Exception):
    pass


def load(path=SIZING):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"sizing file {path} not found")
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"sizing file {path} is not TOML: {error}") from error
    if "ota" not in data:
        raise SizingError(f"sizing file {path} has no [ota] table")
    return data


def mos_size(data, group, units=1):
    """Total width, length and finger count of one instance of a group."""
    try:
        device = data["ota"]["device"][group]
        fingers = int(device["fingers"]) * units
    except KeyError as error:
        raise SizingError(f"sizing file lacks {error} for OTA device {group}") from error
    if fingers != int(fingers) or fingers < 1:
        raise SizingError(f"{units} of the {device['fingers']} fingers of OTA device {group} is not a whole number of fingers")
    fingers = int(fingers)
    return device["model"], device["w"] * fingers, device["l"], fingers


def positive(value, what, error=SizingError):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise error(f"{what} must be a positive number, not {value!r}")
    return value


def count(value, what, error=SizingError):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise error(f"{what} must be a whole number of at least 1, not {value!r}")
    return value


def subcircuit(cell, ports, instances):
    """A cell as SPICE text from its instances by name, with mult=1 on the poly resistors as the kit's symbols write it."""
    lines = [f".subckt {cell} {' '.join(ports)}"]
    for name, found in instances.items():
        words = [name, *found["nets"], found["model"]] + [f"{key}={value}" for key, value in found["parameters"].items()]
        if found["model"].startswith("sky130_fd_pr__res_"):
            words.append("mult=1")
        lines.append(" ".join(words))
    lines.append(".ends")
    return "\n".join(lines) + "\n"
