"""Frequency prediction"""

import math
from dataclasses import dataclass

import numpy as np

from robgyra import characterize, loop, sizing, target

# Passes of the fixed point between the amplifier's IY1 and the Gm1 that the loop needs
PASSES = 4


class PredictError(Exception):
    pass


def characterization(data, corner):
    try:
        return data["characterization"][corner]
    except KeyError:
        known = ", ".join(data.get("characterization", {})) or "none"
        raise PredictError(f"sizing file has no characterisation of corner {corner!r} (it has {known})") from None


def amplifier(data):
    try:
        return data["amplifier"]
    except KeyError:
        raise PredictError("sizing file has no [amplifier] table") from None


def column(table, key):
    try:
        return np.array(table[key], dtype=float)
    except KeyError:
        raise PredictError(f"characterisation lacks {key}; run make sizing") from None


def ota_model(table, iy_ua, frequency):
    """Small-signal model of an OTA at an IY inside a characterisation sweep."""
    iy = column(table, "iy_ua")
    if not iy[0] <= iy_ua <= iy[-1]:
        raise PredictError(f"IY of {iy_ua:.2f} uA lies outside the characterised {iy[0]:.2f} to {iy[-1]:.2f} uA")

    def at(key):
        return float(np.interp(iy_ua, iy, column(table, key)))

    # Interpolate the phase and the magnitude of Gm in frequency, from 1 MHz up
    known = sorted(characterize.PHASE_POINTS)
    lag = float(np.interp(frequency, known, [at(f"lag_{int(f / 1e6)}mhz_deg") for f in known]))
    magnitude = float(np.interp(frequency, [1e6] + known, [at("gm_us")] + [at(f"gm_{int(f / 1e6)}mhz_us") for f in known]))

    # The loop takes Gm as gm*(1 - s*tau), whose magnitude is gm/cos(lag), so scale gm to give |Gm| there
    return loop.Ota(
        gm=magnitude * math.cos(math.radians(lag)) * 1e-6,
        lag_deg=lag,
        at_hz=frequency,
        go=at("go_us") * 1e-6,
        ci=at("ci_ff") * 1e-15,
        co=at("co_ff") * 1e-15,
    )


def model_gm(table, frequency):
    """Table of the model's gm against IY at one frequency, for iy_for_gm."""
    gm = [ota_model(table, iy_ua, frequency).gm * 1e6 for iy_ua in table["iy_ua"]]
    return {"iy_ua": table["iy_ua"], "gm_us": gm}


def iy_for_gm(table, gm_us):
    """IY at which a characterisation sweep gives a Gm, by interpolation."""
    iy = np.array(table["iy_ua"])
    gm = np.array(table["gm_us"])
    if np.any(np.diff(gm) <= 0):
        raise PredictError(f"Gm does not rise with IY: {gm}")
    if not gm[0] <= gm_us <= gm[-1]:
        raise PredictError(f"Gm of {gm_us:.1f} uS lies outside the swept {gm[0]:.1f} to {gm[-1]:.1f} uS")
    return float(np.interp(gm_us, gm, iy))


def largest_iy1(data, corner):
    """a1's largest IY1 at a corner, a fixed multiple of the corner's IX."""
    table = characterization(data, corner)
    return amplifier(data)["iy1_per_ix"] * table["ix_ua"][0]


def tank(data, vco, corner):
    """Passive tank of a corner: kit capacitor and resistor corners and the wiring estimates."""
    table = characterization(data, corner)
    caps = data["tank"]
    try:
        scale = table["capacitance_scale"] * (1 + caps["wiring_fraction"])
        scale_x = table["capacitance_scale"] * (1 + caps["x_wiring_fraction"])
    except KeyError as error:
        raise PredictError(f"sizing file lacks {error} in its tank or characterisation") from None
    return loop.Tank(
        c=caps["c_pf"] * 1e-12 * scale_x,
        c1=caps["c1_pf"] * 1e-12 * scale,
        c2=caps["c2_pf"] * 1e-12 * scale,
        r=amplifier(data)["r_kohm"] * 1e3 * table["resistance_scale"],
        cload=vco["target"]["load_ff"] * 1e-15,
    )


def circuit(data, vco, corner, iy_ua, iy1_ua, frequency):
    """Loop model with the gyrator at IY and a1 at IY1, with the excess phases taken at a frequency."""
    table = characterization(data, corner)
    gyrator = ota_model(table, iy_ua, frequency)
    return loop.Loop.matched(tank(data, vco, corner), gyrator, ota_model(table, iy1_ua, frequency))


@dataclass(frozen=True)
class Prediction:
    frequency: float
    gm1_r: float
    iy_ua: float
    iy1_ua: float


def at_iy(data, vco, corner, iy_ua):
    """Frequency and Gm1*R needed with the gyrator at IY and a1 at the IY1 where the loop gain is one.

    The amplitude loop holds a1 there in steady state, so its conductances and capacitances are taken at
    that IY1. The fixed point starts from the largest IY1 and runs a fixed number of passes.
    """
    table = characterization(data, corner)
    iy1 = largest_iy1(data, corner)
    guess = vco["target"]["f_center_mhz"] * 1e6
    for _ in range(PASSES):
        model = circuit(data, vco, corner, iy_ua, iy1, guess)
        found = loop.oscillation(model)
        guess = found.frequency
        needed_us = found.gm1_r / model.tank.r * 1e6
        gm = model_gm(table, found.frequency)
        iy1 = iy_for_gm(gm, min(max(needed_us, gm["gm_us"][0]), gm["gm_us"][-1]))
    return Prediction(frequency=found.frequency, gm1_r=found.gm1_r, iy_ua=iy_ua, iy1_ua=iy1)


def solve(data, vco, corner, itune, code):
    """Prediction for a corner, a tuning current in amperes and a trim code, from tables in memory."""
    if not itune > 0 or not math.isfinite(itune):
        raise PredictError(f"itune = {itune} A must be a positive current")
    return at_iy(data, vco, corner, itune * 1e6 * target.trim_gain(vco, code))


def frequency(corner, itune, code, sizing_path=sizing.SIZING, target_path=target.TARGET):
    """Predicted oscillation frequency for a corner, a tuning current in amperes and a trim code."""
    return solve(sizing.load(sizing_path), target.load(target_path), corner, itune, code)
