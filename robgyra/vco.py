"""VCO top cell"""

from robgyra import passives, sizing

PORTS = ["en", "itune", "trim4", "trim3", "trim2", "trim1", "trim0", "out", "vdd", "vss"]
USES = ("ota", "gyrator", "trim_dac", "bias", "limiter")

# Node b of the tank is the block's output
CELL_INSTANCES = [
    ("XB", "bias", ["en", "agc", "ixg", "ixa", "iya", "ilim", "vcp", "vcn", "vcm", "vkick", "vamp", "vdd", "vss"]),
    ("XD", "trim_dac", ["itune", "trim4", "trim3", "trim2", "trim1", "trim0", "en", "iyg", "vdd", "vss"]),
    ("XG", "gyrator", ["a", "out", "vcm", "ixg", "iyg", "vcp", "vcn", "vdd", "vss"]),
    ("XA1", "ota", ["vcm", "out", "a", "ixa", "iya", "vcp", "vcn", "vdd", "vss"]),
    ("XL", "limiter", ["en", "out", "vamp", "vkick", "vcp", "ilim", "agc", "vdd", "vss"]),
]


def entry(data, *keys, whole=False):
    """A positive number of the sizing file, or a whole count of at least 1."""
    found = data
    for key in keys:
        if not isinstance(found, dict) or key not in found:
            raise sizing.SizingError(f"sizing file lacks {'.'.join(keys)}")
        found = found[key]
    kinds = (int,) if whole else (int, float)
    if isinstance(found, bool) or not isinstance(found, kinds) or not found > 0:
        raise sizing.SizingError(f"{'.'.join(keys)} = {found!r} is not a positive {'whole number' if whole else 'number'}")
    return found


def devices(data):
    """Name, model, nets and netlist parameters of every instance of the top."""
    rows = [(name, model, nets, {}) for name, model, nets in CELL_INSTANCES]

    # Load R split on node a
    top = entry(data, "amplifier", "r_top_length_um")
    bottom = entry(data, "amplifier", "r_bottom_length_um")
    rows.append(("XRt", passives.RESISTOR, ["vdd", "a", "vss"], {"L": top}))
    rows.append(("XRb", passives.RESISTOR, ["a", "vss", "vss"], {"L": bottom}))

    # C1 on out and C2 on a, each in units of the gyrator's MIM, with C2 equal to C1
    side = entry(data, "gyrator", "c_unit_side_um")
    units = entry(data, "tank", "c1_units", whole=True)
    if entry(data, "tank", "c2_pf") != entry(data, "tank", "c1_pf"):
        raise sizing.SizingError("the top draws C2 from the units of C1, so tank.c2_pf must equal tank.c1_pf")
    for name, node in (("XC1", "out"), ("XC2", "a")):
        rows += [(f"{name}u{unit}", passives.MIM, [node, "vss"], {"W": side, "L": side}) for unit in range(1, units + 1)]
    return rows


def instances(data):
    return {name: {"model": model, "nets": nets, "parameters": parameters} for name, model, nets, parameters in devices(data)}


def tcl(data):
    return [(name, key, value) for name, _model, _nets, parameters in devices(data) for key, value in parameters.items()]


def netlist(data):
    return sizing.subcircuit("vco", PORTS, instances(data))
