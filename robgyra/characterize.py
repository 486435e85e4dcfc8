"""OTA small-signal characterisation"""

import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from robgyra import spice

# AC points: 1 MHz, then 10, 20 and 30 MHz at indices 9, 19 and 29
AC_SWEEP = "ac lin 30 1meg 30meg"
PHASE_POINTS = {10e6: 9, 20e6: 19, 30e6: 29}

# Drive inp alone with inn at vcm, as the gyrator drives each OTA. A differential drive would miss
# the common-mode current of the CE capacitors, which sit from the sources to vdd.
DECK = """* OTA characterisation
vdd vdd 0 {{vdd}}
vss vss 0 0
vref vref 0 dc {vref}
xrx vref rxs vss {re_model} L={re_length} mult=1
vrx rxs 0 dc 0
fix vdd ix vrx 0.25
iiy vdd iy dc {iy_reference}u
{cascode}
vinp inp 0 dc {vcm} ac 1
vinn inn 0 dc {vcm} ac 0
vout out 0 dc {vcm} ac 0
xdut inp inn out ix iy vcp vcn vdd vss ota
.control
op
let supply = -i(vdd) - i(vbiasn) - i(vdropp)
let ix_a = i(vrx)
print supply ix_a
{sweep}
let y = i(vout)
let gm = mag(y)
let lag = -180/pi*cph(y)
print gm[0] gm[9] gm[19] gm[29] lag[9] lag[19] lag[29]
{sweep}
let yin = -i(vinp)
let ci = imag(yin)/(2*pi*real(frequency))
print ci[0]
alter @vinp[acmag] = 0
alter @vout[acmag] = 1
{sweep}
let yout = -i(vout)
let go = real(yout)
let co = imag(yout)/(2*pi*real(frequency))
print go[0] co[0]
.endc
.end
"""


class CharacterizeError(Exception):
    pass


def point(netlist, corner, iy_ua, bias, folder):
    """Gm, excess phase, conductance, capacitances and supply current at one IY."""
    body = DECK.format(
        vref=bias["vref_v"],
        re_model=bias["re_model"],
        re_length=bias["re_length"],
        iy_reference=iy_ua / 4,
        cascode=bias["cascode"],
        vcm=bias["vcm"],
        sweep=AC_SWEEP,
    )
    result = spice.run(body, corner, folder, includes=[netlist])
    values = {
        "iy_ua": iy_ua,
        "gm_us": result.value("gm[0]") * 1e6,
        "gm_10mhz_us": result.value("gm[9]") * 1e6,
        "gm_20mhz_us": result.value("gm[19]") * 1e6,
        "gm_30mhz_us": result.value("gm[29]") * 1e6,
        "lag_10mhz_deg": result.value("lag[9]"),
        "lag_20mhz_deg": result.value("lag[19]"),
        "lag_30mhz_deg": result.value("lag[29]"),
        "go_us": result.value("go[0]") * 1e6,
        "ci_ff": result.value("ci[0]") * 1e15,
        "co_ff": result.value("co[0]") * 1e15,
        "supply_ua": result.value("supply") * 1e6,
        "ix_ua": result.value("ix_a") * 1e6,
    }

    # Refuse a result that no OTA can give
    if values["gm_us"] <= 0 or values["go_us"] < 0 or values["ci_ff"] <= 0 or values["co_ff"] <= 0:
        raise CharacterizeError(f"{corner}: OTA at IY = {iy_ua} uA gave {values}")
    for key, value in values.items():
        if not math.isfinite(value):
            raise CharacterizeError(f"{corner}: {key} = {value} at IY = {iy_ua} uA")
    return values


def sweep(netlist, corner, iy_list, bias, folder, workers=2):
    """Characterise the OTA at every IY of a list, in parallel ngspice runs."""
    folder = Path(folder)
    name = corner if isinstance(corner, str) else corner.name

    def one(index_iy):
        index, iy = index_iy
        return point(netlist, corner, iy, bias, folder / f"{name}_iy{index}")

    with ThreadPoolExecutor(max_workers=workers) as pool:
        points = list(pool.map(one, enumerate(iy_list)))
    return {key: [entry[key] for entry in points] for key in points[0]}


def lag_at(table, index, frequency):
    """Excess phase of one IY point of a sweep, interpolated in frequency."""
    known = sorted(PHASE_POINTS)
    values = [table[f"lag_{int(f / 1e6)}mhz_deg"][index] for f in known]
    if frequency <= known[0]:
        return values[0]
    if frequency >= known[-1]:
        return values[-1]
    for (f0, v0), (f1, v1) in zip(zip(known, values), zip(known[1:], values[1:])):
        if f0 <= frequency <= f1:
            return v0 + (v1 - v0) * (frequency - f0) / (f1 - f0)
    raise CharacterizeError(f"no phase at {frequency} Hz")
