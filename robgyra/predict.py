"""Frequency prediction"""

import math

import numpy as np

from robgyra import characterize, loop, sizing, target


class PredictError(Exception):
    pass


def characterization(data, corner):
    try:
        return data["characterization"][corner]
    except KeyError:
        known = ", ".join(data.get("characterization", {})) or "none"
        raise PredictError(f"sizing file has no characterisation of corner {corner!r} (it has {known})") from None


def ota_model(table, iy_ua, frequency):
    """Small-signal model of an OTA at an IY inside a characterisation sweep."""
    iy = np.array(table["iy_ua"])
    if not iy[0] <= iy_ua <= iy[-1]:
        raise PredictError(f"IY of {iy_ua:.2f} uA lies outside the characterised {iy[0]:.2f} to {iy[-1]:.2f} uA")

    def at(key):
        return float(np.interp(iy_ua, iy, np.array(table[key])))

    lags = {f: float(np.interp(iy_ua, iy, np.array(table[f"lag_{int(f / 1e6)}mhz_deg"]))) for f in characterize.PHASE_POINTS}
    known = sorted(lags)
    lag = float(np.interp(frequency, known, [lags[f] for f in known]))
    return loop.Ota(
        gm=at("gm_us") * 1e-6,
        lag_deg=lag,
        at_hz=frequency,
        go=at("go_us") * 1e-6,
        ci=at("ci_ff") * 1e-15,
        co=at("co_ff") * 1e-15,
    )


def models(data, vco, corner, itune, code, guess):
    table = characterization(data, corner)
    iy_ua = itune * 1e6 * target.trim_gain(vco, code)
    gyrator = ota_model(table, iy_ua, guess)
    amplifier = ota_model(table, data["amplifier"]["iy1_ua"], guess)
    tank = data["tank"]
    scale = table["capacitance_scale"] * (1 + tank["wiring_fraction"])
    resistance = data["amplifier"]["r_kohm"] * 1e3 * table["resistance_scale"]
    passive = loop.Tank(
        c=tank["c_pf"] * 1e-12 * scale,
        c1=tank["c1_pf"] * 1e-12 * scale,
        c2=tank["c2_pf"] * 1e-12 * scale,
        r=resistance,
        cload=vco["target"]["load_ff"] * 1e-15,
    )
    return gyrator, amplifier, passive


def frequency(corner, itune, code, sizing_path=sizing.SIZING, target_path=target.TARGET):
    """Predicted oscillation frequency for a corner, a tuning current in amperes and a trim code."""
    vco = target.load(target_path)
    data = sizing.load(sizing_path)
    if not itune > 0 or not math.isfinite(itune):
        raise PredictError(f"itune = {itune} A must be a positive current")

    # Iterate once so that the excess phase is taken near the frequency found
    guess = vco["target"]["f_center_mhz"] * 1e6
    for _ in range(3):
        gyrator, amplifier, passive = models(data, vco, corner, itune, code, guess)
        found = loop.oscillation(loop.Loop.matched(passive, gyrator, amplifier))
        guess = found.frequency
    return found
