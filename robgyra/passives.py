"""Resistor and MIM calibration"""

import math

from robgyra import spice

RESISTOR = "sky130_fd_pr__res_xhigh_po_0p69"
MIM = "sky130_fd_pr__cap_mim_m3_1"
LENGTHS = (4.0, 8.0)
SIDES = (5.0, 10.0)

RESISTOR_DECK = """* resistor calibration
{sources}
.control
op
{prints}
.endc
.end
"""

MIM_DECK = """* MIM calibration
{sources}
.control
ac lin 1 1meg 1meg
{prints}
.endc
.end
"""


class PassiveError(Exception):
    pass


def resistances(lengths, corner, folder):
    """Resistance of the xhigh_po resistor at each length, from an operating point."""
    sources, prints = [], []
    for k, length in enumerate(lengths):
        sources.append(f"v{k} n{k} 0 0.1\nx{k} n{k} 0 0 {RESISTOR} L={length} mult=1")
        prints.append(f"let r{k} = -0.1/i(v{k})\nprint r{k}")
    result = spice.run(RESISTOR_DECK.format(sources="\n".join(sources), prints="\n".join(prints)), corner, folder)
    return [result.value(f"r{k}") for k in range(len(lengths))]


def capacitances(sides, corner, folder):
    """Capacitance of a square MIM of each side, from a 1 MHz AC run."""
    sources, prints = [], []
    for k, side in enumerate(sides):
        sources.append(f"v{k} n{k} 0 dc 0 ac 1\nx{k} n{k} 0 {MIM} W={side} L={side}")
        prints.append(f"let c{k} = real(imag(-i(v{k}))/(2*pi*1e6))\nprint c{k}")
    result = spice.run(MIM_DECK.format(sources="\n".join(sources), prints="\n".join(prints)), corner, folder)
    return [result.value(f"c{k}") for k in range(len(sides))]


def resistor_length(ohms, folder):
    """Length of the 0.69 um xhigh_po resistor for a resistance at tt, to 0.01 um."""
    if not ohms > 0:
        raise PassiveError(f"resistance {ohms} must be positive")
    r0, r1 = resistances(LENGTHS, "tt", folder)
    slope = (r1 - r0) / (LENGTHS[1] - LENGTHS[0])
    if slope <= 0:
        raise PassiveError(f"resistance does not rise with length ({r0} and {r1} Ohm)")
    length = LENGTHS[0] + (ohms - r0) / slope
    if length < 1.0:
        raise PassiveError(f"{ohms:.0f} Ohm needs a length of {length:.2f} um, under 1 um")
    return round(length, 2)


def mim_side(farads, folder):
    """Side of a square MIM for a capacitance at tt, to 0.05 um, from its area and edge terms."""
    if not farads > 0:
        raise PassiveError(f"capacitance {farads} must be positive")
    c0, c1 = capacitances(SIDES, "tt", folder)

    # Fit C = area * s^2 + edge * 4 s
    s0, s1 = SIDES
    area = (c1 / s1 - c0 / s0) / (s1 - s0)
    edge = (c0 / s0 - area * s0) / 4
    if area <= 0:
        raise PassiveError(f"MIM capacitance does not grow with area ({c0} and {c1} F)")
    side = (-4 * edge + math.sqrt(16 * edge**2 + 4 * area * farads)) / (2 * area)
    if side < 2.0:
        raise PassiveError(f"{farads * 1e15:.1f} fF needs a MIM side of {side:.2f} um, under 2 um")
    return round(side * 20) / 20


def corner_scales(corners, folder):
    """Resistance and MIM capacitance of each corner as ratios to tt."""
    base_r = resistances((LENGTHS[1],), "tt", folder / "tt_r")[0]
    base_c = capacitances((SIDES[1],), "tt", folder / "tt_c")[0]
    scales = {}
    for name in corners:
        r = resistances((LENGTHS[1],), name, folder / f"{name}_r")[0]
        c = capacitances((SIDES[1],), name, folder / f"{name}_c")[0]
        scales[name] = {"resistance": r / base_r, "capacitance": c / base_c}
    return scales
