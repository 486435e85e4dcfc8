"""Sizing target"""

import math
import tomllib
from pathlib import Path

from robgyra import spice
from robgyra.sizing import ROOT

TARGET = ROOT / "design" / "vco.toml"

SECTIONS = {
    "target": ["f_min_mhz", "f_max_mhz", "f_center_mhz", "vdd", "load_ff", "amplitude_vpp", "supply_current_ma", "startup_us", "corners"],
    "tank": ["c1_pf", "c1_min_pf", "c1_max_pf", "c1_step_pf", "c1_units", "wiring_fraction", "x_wiring_fraction", "parasitic_max", "ota_ci_ff", "ota_co_ff"],
    "spread": ["gm", "parasitic", "mismatch", "margin"],
    "trim": ["n0", "nd", "codes", "bench_code", "nominal_code"],
    "ota": [
        "ix_ua", "input_range_v", "vcm", "rd_drop_v", "input_gm_re", "input_length_um", "gain_length_um",
        "gain_inversion_max", "tail_length_um", "tail_gm_id", "mirror_length_um", "mirror_gm_id",
        "fold_length_um", "fold_gm_id", "cascode_length_um", "cascode_gm_id", "cascode_drop_v",
        "correction_ratio", "ce_lag_deg", "ce_length_um",
    ],
    "amplifier": ["r_min_kohm", "r_max_kohm", "start_margin"],
    "budget": ["supply_ua", "bias_block_ua", "amplitude_loop_ua", "dac_mirror_ratio"],
}


class TargetError(Exception):
    pass


def load(path=TARGET, limits=spice.LIMITS):
    """Read and check a sizing target."""
    path = Path(path)
    if not path.is_file():
        raise TargetError(f"target file {path} not found")
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise TargetError(f"target file {path} is not TOML: {error}") from error

    # Check every key
    for section, keys in SECTIONS.items():
        table = data.get(section)
        if not isinstance(table, dict):
            raise TargetError(f"target file {path} has no [{section}] table")
        for key in keys:
            if key not in table:
                raise TargetError(f"target file {path} lacks {section}.{key}")
            value = table[key]
            if key in ("corners", "amplitude_vpp"):
                continue
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise TargetError(f"{section}.{key} = {value!r} is not a number")
            if key == "ce_lag_deg":
                continue
            if value < 0 or (value == 0 and key not in ("nominal_code", "bench_code")):
                raise TargetError(f"{section}.{key} = {value} must be positive")

    # Check the frequencies and the trim law
    target = data["target"]
    if not target["f_min_mhz"] < target["f_center_mhz"] < target["f_max_mhz"]:
        raise TargetError("the centre frequency must lie between f_min_mhz and f_max_mhz")
    tank = data["tank"]
    if not tank["c1_min_pf"] <= tank["c1_max_pf"]:
        raise TargetError(f"tank.c1_min_pf = {tank['c1_min_pf']} lies above tank.c1_max_pf = {tank['c1_max_pf']}")
    if not tank["parasitic_max"] < 1:
        raise TargetError(f"tank.parasitic_max = {tank['parasitic_max']} must be a fraction of C1 below 1")
    amplifier = data["amplifier"]
    if not amplifier["r_min_kohm"] <= amplifier["r_max_kohm"]:
        raise TargetError(f"amplifier.r_min_kohm = {amplifier['r_min_kohm']} lies above amplifier.r_max_kohm = {amplifier['r_max_kohm']}")
    trim = data["trim"]
    for key in ("bench_code", "nominal_code"):
        if not 0 <= trim[key] < trim["codes"]:
            raise TargetError(f"trim.{key} = {trim[key]} is not a code of 0 to {trim['codes'] - 1}")

    # Check the corners against the limits file
    corners = target["corners"]
    if not isinstance(corners, list) or not corners:
        raise TargetError("target.corners must list at least one corner")
    known = spice.corners(limits)
    for name in corners:
        if name not in known:
            raise TargetError(f"corner {name!r} is not named in {Path(limits).name} ({', '.join(known)})")
    if "tt" not in corners:
        raise TargetError("target.corners must hold tt, which the sizing is made at")
    return data


def trim_gain(data, code):
    trim = data["trim"]
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < trim["codes"]:
        raise TargetError(f"trim code {code} is not one of 0 to {trim['codes'] - 1}")
    return (trim["n0"] + code) / trim["nd"]
