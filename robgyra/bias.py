"""Bias block"""

import math
from pathlib import Path

import numpy as np

from robgyra import measure, sizing, target

NFET = "sky130_fd_pr__nfet_01v8"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8"
PNP = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
RESISTOR = "sky130_fd_pr__res_xhigh_po_0p69"
PORTS = ["en", "agc", "ix", "ix1", "iy1", "ilim", "vcp", "vcn", "vcm", "vkick", "vamp", "vdd", "vss"]

TARGET_COUNTS = ["ix_fingers", "core_fingers", "pnp_ratio", "r2_units", "ilim_fingers", "vcn_fingers",
                 "drop_units_n", "drop_units_p", "divider_copies", "tail_fingers"]
TARGET_NUMBERS = ["finger_w_um", "finger_l_um", "r1_length_um", "kick_mv", "amplitude_mv"]

# pfet_01v8 at L = 2 um has no usable model for a total width of 4 to 7 um (negative Pclm and Vsat),
# so a mirror that wide is drawn as two devices.
PFET_GAP_UM = (4.0, 8.0)
MIN_WIDTH_UM = 0.42

# Bench table
TABLE = "bias_tran.txt"
COLUMNS = ["time", "i_ix", "i_ix1", "i_iy1", "i_ilim", "v_vcm", "v_aref", "v_kick", "v_amp", "drop_n", "drop_p", "i_dd", "i_re",
           "v_dd", "i_ix_low"]

# Bench times in us: en rises, vdd steps 5 % up and down from the nominal reading, and agc falls last
TIMES = {"off": 0.09, "en": 0.1, "nominal": 1.0, "high": 1.6, "low": 2.2, "agc": 2.5, "stop": 3.0}
RAMP_US = 0.1
EDGE_US = 0.001
SUPPLY_STEP = 0.05
SETTLE_BAND = 0.01


# Sizing section

positive, count = sizing.positive, sizing.count


def section(data, result):
    """The [bias] section of the sizing file, from the target's [bias] and the sized core."""
    table = data.get("bias")
    if not isinstance(table, dict):
        raise target.TargetError("target file has no [bias] table")
    for key in TARGET_NUMBERS + TARGET_COUNTS:
        if key not in table:
            raise target.TargetError(f"target file lacks bias.{key}")
        check = count if key in TARGET_COUNTS else positive
        check(table[key], f"bias.{key}", target.TargetError)

    # Whole output fingers: a1's ix takes IX1/4 with IX1 = IX, and IY1 rounds up to a whole finger
    ota = result["ota"]
    amplifier = result["amplifier"]
    if table["ix_fingers"] % 4:
        raise target.TargetError(f"bias.ix_fingers = {table['ix_fingers']} is not a multiple of 4")
    ix1_fingers = table["ix_fingers"] // 4
    iy1_fingers = math.ceil(amplifier["iy1_per_ix"] * ix1_fingers - 1e-9)
    unit_ua = ota["ix_ua"] / table["ix_fingers"]

    # Replicas at the current density of one cascode finger of the OTA
    cascode = ota["cascode"]
    device = ota["device"]
    vcn_w = device["cascode_n"]["w"] * table["vcn_fingers"] * unit_ua / cascode["finger_n_ua"]
    vcp_w = device["cascode_p"]["w"] * table["tail_fingers"] * unit_ua / cascode["finger_p_ua"]
    steer_w = device["cascode_p"]["w"] * iy1_fingers * unit_ua / cascode["finger_p_ua"]

    # Taps of the vcm divider above vcm, in top copies
    vdd = data["target"]["vdd"]
    copy_mv = (vdd - ota["vcm"]) / table["divider_copies"] * 1e3
    kick = table["kick_mv"] / copy_mv
    amplitude = table["amplitude_mv"] / copy_mv - 1
    if not (0 < kick < 1 and 0 < amplitude < 1):
        raise target.TargetError(f"kick and amplitude taps must each fall inside one top copy of {copy_mv:.1f} mV")
    top = amplifier["r_top_length_um"]
    return {
        "unit_ua": round(unit_ua, 5),
        "finger_w_um": float(table["finger_w_um"]),
        "finger_l_um": float(table["finger_l_um"]),
        "core_fingers": table["core_fingers"],
        "ix_fingers": table["ix_fingers"],
        "ix1_fingers": ix1_fingers,
        "iy1_fingers": iy1_fingers,
        "iy1_per_ix1": round(iy1_fingers / ix1_fingers, 4),
        "ilim_fingers": table["ilim_fingers"],
        "vcn_fingers": table["vcn_fingers"],
        "tail_fingers": table["tail_fingers"],
        "pnp_ratio": table["pnp_ratio"],
        "r2_units": table["r2_units"],
        "r1_length_um": float(table["r1_length_um"]),
        "re_length_um": ota["resistor"]["re"]["l"],
        "drop_units_n": table["drop_units_n"],
        "drop_units_p": table["drop_units_p"],
        "vcn_w_um": round(vcn_w, 2),
        "vcp_w_um": round(vcp_w, 2),
        "steer_w_um": round(steer_w, 2),
        "divider_copies": table["divider_copies"],
        "top_length_um": top,
        "bottom_length_um": amplifier["r_bottom_length_um"],
        "kick_lengths_um": [round(top * kick, 2), round(top * (1 - kick), 2)],
        "amplitude_lengths_um": [round(top * amplitude, 2), round(top * (1 - amplitude), 2)],
        "kick_mv": float(table["kick_mv"]),
        "amplitude_mv": float(table["amplitude_mv"]),
    }


def read(data):
    """The checked [bias] section of a sizing file."""
    found = data.get("bias")
    if not isinstance(found, dict):
        raise sizing.SizingError("sizing file has no [bias] table")
    counts = ["core_fingers", "ix_fingers", "ix1_fingers", "iy1_fingers", "ilim_fingers", "vcn_fingers", "tail_fingers",
              "pnp_ratio", "r2_units", "drop_units_n", "drop_units_p", "divider_copies"]
    numbers = ["unit_ua", "finger_w_um", "finger_l_um", "r1_length_um", "re_length_um", "vcn_w_um", "vcp_w_um", "steer_w_um",
               "top_length_um", "bottom_length_um", "iy1_per_ix1", "kick_mv", "amplitude_mv"]
    for key in counts + numbers + ["kick_lengths_um", "amplitude_lengths_um"]:
        if key not in found:
            raise sizing.SizingError(f"sizing file lacks bias.{key}")
    for key in counts:
        count(found[key], f"bias.{key}", sizing.SizingError)
    for key in numbers:
        positive(found[key], f"bias.{key}", sizing.SizingError)
    for key in ("kick_lengths_um", "amplitude_lengths_um"):
        pair = found[key]
        if not isinstance(pair, list) or len(pair) != 2:
            raise sizing.SizingError(f"bias.{key} must hold two lengths, not {pair!r}")
        for value in pair:
            positive(value, f"bias.{key}", sizing.SizingError)
    if found["divider_copies"] < 3:
        raise sizing.SizingError(f"bias.divider_copies = {found['divider_copies']} leaves no whole top copy above the two tap copies")
    for key in ("vcn_w_um", "vcp_w_um"):
        if found[key] < MIN_WIDTH_UM:
            raise sizing.SizingError(f"bias.{key} = {found[key]} um is below the {MIN_WIDTH_UM} um device minimum")
    if found["ix1_fingers"] * 4 != found["ix_fingers"]:
        raise sizing.SizingError(f"bias.ix1_fingers = {found['ix1_fingers']} is not a quarter of bias.ix_fingers = {found['ix_fingers']}")
    return found


def mos(name, model, nets, w, l, fingers):
    return (name, model, list(nets), {"W": round(w * fingers, 4), "L": l, "nf": fingers})


def mirror(name, drain, found, fingers, gate="pg"):
    """pfet mirror fingers from the core's gate line, split into devices below the width that the kit has no model for."""
    w, l = found["finger_w_um"], found["finger_l_um"]
    if not (l == 2.0 and PFET_GAP_UM[0] <= w * fingers < PFET_GAP_UM[1]):
        return [mos(name, PFET, (drain, gate, "vdd", "vdd"), w, l, fingers)]
    largest = max(1, math.floor(PFET_GAP_UM[0] / w - 1e-9))
    pieces = math.ceil(fingers / largest)
    sizes = [fingers // pieces + (index < fingers % pieces) for index in range(pieces)]
    suffixes = [""] + [chr(ord("b") + index) for index in range(pieces - 1)]
    return [mos(f"{name}{suffix}", PFET, (drain, gate, "vdd", "vdd"), w, l, size) for suffix, size in zip(suffixes, sizes)]


def chain(prefix, first, last, units, length, net):
    """Series resistor units from first to last, with inner nets net1, net2 and so on."""
    nets = [first] + [f"{net}{index}" for index in range(1, units)] + [last]
    return [(f"{prefix}{index}", RESISTOR, [nets[index], nets[index + 1], "vss"], {"L": length}) for index in range(units)]


def devices(data):
    """Name, model, nets and netlist parameters of every instance."""
    found = read(data)
    w, l = found["finger_w_um"], found["finger_l_um"]
    rows = []

    # Enable inverter and the gate line's pull-up
    rows.append(mos("XMinvp", PFET, ("enb", "en", "vdd", "vdd"), 0.84, 0.15, 1))
    rows.append(mos("XMinvn", NFET, ("enb", "en", "vss", "vss"), 0.42, 0.15, 1))
    rows.append(mos("XMoff", PFET, ("pg", "en", "vdd", "vdd"), 1.0, 0.5, 1))

    # Core: two branches, one pnp against pnp_ratio pnp behind R1, each with R2 to vss
    rows += mirror("XMa", "qa", found, found["core_fingers"])
    rows += mirror("XMb", "qb", found, found["core_fingers"])
    rows.append(("XQa", PNP, ["vss", "vss", "qa"], {}))
    rows += [(f"XQb{index}", PNP, ["vss", "vss", "eb"], {}) for index in range(1, found["pnp_ratio"] + 1)]
    rows.append(("XR1", RESISTOR, ["qb", "eb", "vss"], {"L": found["r1_length_um"]}))
    rows += chain("XR2a", "qa", "vss", found["r2_units"], found["re_length_um"], "ra")
    rows += chain("XR2b", "qb", "vss", found["r2_units"], found["re_length_um"], "rb")

    # Op-amp: qb on the noninverting input, qa on the inverting one, output on pg
    rows += mirror("XMtb", "nt", found, found["tail_fingers"])
    rows.append(mos("XMnt", NFET, ("nt", "nt", "vss", "vss"), 1.0, 2.0, 2))
    rows.append(mos("XMtail", NFET, ("tail", "nt", "vss", "vss"), 1.0, 2.0, 4))
    rows.append(mos("XMi1", NFET_LVT, ("o1", "qb", "tail", "vss"), 6.0, 2.0, 2))
    rows.append(mos("XMi2", NFET_LVT, ("pg", "qa", "tail", "vss"), 6.0, 2.0, 2))
    rows.append(mos("XMl1", PFET, ("o1", "o1", "vdd", "vdd"), 1.0, 2.0, 2))
    rows.append(mos("XMl2", PFET, ("pg", "o1", "vdd", "vdd"), 1.0, 2.0, 2))

    # Start-up: s is high until qa carries current, and pulls pg down meanwhile
    pull = ["s", "u1", "u2", "u3", "vdd"]
    rows += [mos(f"XMsu{index + 1}", PFET, (pull[index], "enb", pull[index + 1], "vdd"), 0.42, 4.0, 1) for index in range(4)]
    rows.append(mos("XMsd", NFET, ("s", "qa", "vss", "vss"), 2.0, 0.5, 2))
    rows.append(mos("XMsoff", NFET, ("s", "enb", "vss", "vss"), 0.5, 0.5, 1))
    rows.append(mos("XMst", NFET, ("pg", "s", "vss", "vss"), 0.5, 1.0, 1))

    # Outputs
    rows += mirror("XMix", "ix", found, found["ix_fingers"])
    rows += mirror("XMix1", "ix1", found, found["ix1_fingers"])
    rows += mirror("XMiy1", "sy", found, found["iy1_fingers"])
    rows += mirror("XMilim", "ilim", found, found["ilim_fingers"])

    # IY1 goes to iy1 through a cascode on vcp, and to vss as agc falls below vcp
    steer = found["steer_w_um"] / 2
    rows.append(mos("XMsy", PFET, ("iy1", "vcp", "sy", "vdd"), steer, 0.5, 2))
    rows.append(mos("XMagc", PFET, ("vss", "agc", "sy", "vdd"), steer, 0.5, 2))

    # Cascode replicas, each with its drop across RE units
    rows += mirror("XMcn", "vcn", found, found["vcn_fingers"])
    rows.append(mos("XMrn", NFET, ("vcn", "vcn", "dn", "vss"), found["vcn_w_um"], 0.5, 1))
    rows += chain("XRdn", "dn", "vss", found["drop_units_n"], found["re_length_um"], "rn")
    rows.append(mos("XMcp", NFET, ("vcp", "nt", "vss", "vss"), 1.0, 2.0, found["tail_fingers"]))
    rows.append(mos("XMrp", PFET, ("vcp", "vcp", "dp", "vdd"), found["vcp_w_um"], 0.5, 1))
    rows += chain("XRdp", "vdd", "dp", found["drop_units_p"], found["re_length_um"], "rp")

    # vcm divider, with the kick and amplitude taps in its two lowest top copies
    kick, amplitude = found["kick_lengths_um"], found["amplitude_lengths_um"]
    rows.append(("XRk1", RESISTOR, ["vcm", "vkick", "vss"], {"L": kick[0]}))
    rows.append(("XRk2", RESISTOR, ["vkick", "t1", "vss"], {"L": kick[1]}))
    rows.append(("XRm1", RESISTOR, ["t1", "vamp", "vss"], {"L": amplitude[0]}))
    rows.append(("XRm2", RESISTOR, ["vamp", "t2", "vss"], {"L": amplitude[1]}))
    rows += chain("XRt", "t2", "vdd", found["divider_copies"] - 2, found["top_length_um"], "tt")
    rows += chain("XRc", "vcm", "vss", found["divider_copies"], found["bottom_length_um"], "cb")
    rows.append(mos("XMcm", NFET, ("vss", "vcm", "vss", "vss"), 10.0, 6.0, 4))
    return rows


def instances(data):
    """Model, nets and parameters of every instance, as the schematic check reads them."""
    return {name: {"model": model, "nets": nets, "parameters": parameters} for name, model, nets, parameters in devices(data)}


def tcl(data):
    return [(name, key, value) for name, _model, _nets, parameters in devices(data) for key, value in parameters.items()]


def netlist(data):
    return sizing.subcircuit("bias", PORTS, instances(data))


# Layout units

MOS_LAYOUT = {"nf": 1, "guard": 0, "topc": 1, "botc": 0}


def layout_units(data):
    """Generator name, model and parameters of the unit cells the layout places.

    Each MOS unit is one finger of the device named with it, each resistor unit one piece of that length,
    and the pnp is the kit's fixed cell.
    """
    read(data)
    table = {name: (model, parameters) for name, model, _nets, parameters in devices(data)}
    mos = [("bias_mirror", "XMa"), ("bias_nfet", "XMnt"), ("bias_input", "XMi1"), ("bias_inverter_p", "XMinvp"),
           ("bias_inverter_n", "XMinvn"), ("bias_off", "XMoff"), ("bias_pull", "XMsu1"), ("bias_sense", "XMsd"),
           ("bias_sense_off", "XMsoff"), ("bias_start", "XMst"), ("bias_steer", "XMsy"), ("bias_replica_n", "XMrn"),
           ("bias_replica_p", "XMrp"), ("bias_decap", "XMcm")]
    resistors = [("bias_re", "XR2a0"), ("bias_r1", "XR1"), ("bias_top", "XRt0"), ("bias_bottom", "XRc0"),
                 ("bias_kick_low", "XRk1"), ("bias_kick_high", "XRk2"), ("bias_amplitude_low", "XRm1"),
                 ("bias_amplitude_high", "XRm2")]
    units = []
    for unit, name in mos:
        model, parameters = table[name]
        finger = round(parameters["W"] / parameters["nf"], 4)
        units.append((unit, model, {"w": finger, "l": parameters["L"]} | MOS_LAYOUT))
    units.append(("bias_pnp", PNP, {}))
    for unit, name in resistors:
        units.append((unit, RESISTOR, {"w": 0.69, "l": table[name][1]["L"], "guard": 0}))
    return units


# Bench values

def bench(data):
    """Values of the bias_tran deck: design currents, the R split and the OTA's reference devices."""
    found = read(data)
    ota, amplifier = data.get("ota"), data.get("amplifier")
    if not isinstance(ota, dict) or not isinstance(amplifier, dict):
        raise sizing.SizingError("sizing file lacks [ota] or [amplifier]")
    try:
        device = ota["device"]
        load = {
            "tail": {"model": device["tail"]["model"], "w": device["tail"]["w"], "l": device["tail"]["l"]},
            "ytail": {"model": device["ytail"]["model"], "w": device["ytail"]["w"], "l": device["ytail"]["l"]},
            "cascode_n": {"w": device["cascode_n"]["w"], "l": device["cascode_n"]["l"], "ua": ota["cascode"]["finger_n_ua"]},
            "cascode_p": {"w": device["cascode_p"]["w"], "l": device["cascode_p"]["l"], "ua": ota["cascode"]["finger_p_ua"]},
        }
        values = {
            "bias_ix_ua": ota["ix_ua"],
            "bias_vref_v": ota["vref_v"],
            "bias_re_length_um": ota["resistor"]["re"]["l"],
            "bias_top_length_um": amplifier["r_top_length_um"],
            "bias_bottom_length_um": amplifier["r_bottom_length_um"],
            "bias_drop_v": ota["cascode"]["drop_v"],
        }
    except (KeyError, TypeError):
        raise sizing.SizingError("sizing file lacks the OTA's devices, cascode or resistor entries") from None
    times = TIMES | {
        "nominal_ramp": TIMES["nominal"] + RAMP_US, "high_ramp": TIMES["high"] + RAMP_US, "low_ramp": TIMES["low"] + RAMP_US,
        "en_edge": TIMES["en"] + EDGE_US, "agc_edge": TIMES["agc"] + EDGE_US,
    }
    return values | {
        "t": {key: round(value, 6) for key, value in times.items()},
        "table": TABLE,
        "bias_load": load,
        "bias_gyrator_otas": len(sizing.GYRATOR_OTA),
        "bias_iy1_per_ix1": found["iy1_per_ix1"],
        "bias_kick_mv": found["kick_mv"],
        "bias_amplitude_mv": found["amplitude_mv"],
    }


# Figures

def at(table, column, time_us):
    """One column of the bench table at a time, by linear interpolation."""
    time = table[:, 0]
    if not time[0] <= time_us * 1e-6 <= time[-1]:
        raise measure.MeasureError(f"the table ends at {time[-1] * 1e6:g} us, before {time_us:g} us")
    return float(np.interp(time_us * 1e-6, time, table[:, COLUMNS.index(column)]))


def settle_us(time, current, start_us, end_us, band=SETTLE_BAND):
    """Time from start to the last sample outside band of the value at end, in us."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    window = (time >= start_us * 1e-6) & (time <= end_us * 1e-6)
    if np.count_nonzero(window) < 2:
        raise measure.MeasureError(f"the table holds no samples between {start_us:g} and {end_us:g} us")
    final = float(np.interp(end_us * 1e-6, time, current))
    if not final > 0:
        raise measure.MeasureError(f"the current at {end_us:g} us is {final:g} A, so the block did not start")
    outside = np.flatnonzero(np.abs(current[window] / final - 1) > band)
    if outside.size == 0:
        return 0.0

    # Refuse a current that still moves in the last fifth of the window, where the final value is read
    settled = float(time[window][min(outside[-1] + 1, np.count_nonzero(window) - 1)] * 1e6)
    if settled > end_us - (end_us - start_us) / 5:
        raise measure.MeasureError(f"the current is still outside {band * 100:g} % at {settled:g} us, too near {end_us:g} us")
    return settled - start_us


def figures(table, values):
    """Currents, references, settling and pushing of one run, in the order the rows read them."""
    times = values["t"]
    if table.shape[1] != len(COLUMNS):
        raise measure.MeasureError(f"the table holds {table.shape[1]} columns, expected {len(COLUMNS)}")
    nominal = times["nominal"]
    read = {column: at(table, column, nominal) for column in COLUMNS[1:]}
    ix, ix1, iy1 = read["i_ix"], read["i_ix1"], read["i_iy1"]
    if not min(ix, ix1, iy1, read["i_re"]) > 0:
        raise measure.MeasureError(f"IX {ix:g}, IX1 {ix1:g}, IY1 {iy1:g} and the RE current {read['i_re']:g} A must be positive")

    # Supply pushing of IX between the 5 % steps, per volt of the nominal supply
    high, low = at(table, "i_ix", times["high"]), at(table, "i_ix", times["low"])
    span = read["v_dd"] * 2 * SUPPLY_STEP
    pushing = abs(high - low) / ix / span * 100

    # Settling from en at the corner's vdd and at 95 % of it
    time = table[:, 0]
    settle = max(settle_us(time, table[:, COLUMNS.index(column)], times["en"], nominal) for column in ("i_ix", "i_ix_low"))

    # Own current with agc low, where the iy1 leg dumps its current to vss
    late = times["stop"] - 0.05
    delivered = sum(at(table, column, late) for column in ("i_ix", "i_ix1", "i_iy1"))
    own = at(table, "i_dd", late) - delivered
    ratio = values["bias_iy1_per_ix1"]
    return [
        ("re_ix_error_pct", abs(ix / read["i_re"] - 1) * 100),
        ("ix_error_pct", abs(ix / (values["bias_ix_ua"] * 1e-6) - 1) * 100),
        ("ix1_error_pct", abs(4 * ix1 / ix - 1) * 100),
        ("iy1_error_pct", abs(4 * iy1 / (ratio * ix) - 1) * 100),
        ("vcm_error_mv", abs(read["v_vcm"] - read["v_aref"]) * 1e3),
        ("kick_mv", (read["v_kick"] - read["v_vcm"]) * 1e3),
        ("amplitude_ref_mv", (read["v_amp"] - read["v_vcm"]) * 1e3),
        ("drop_min_v", min(read["drop_n"], read["drop_p"])),
        ("drop_max_v", max(read["drop_n"], read["drop_p"])),
        ("settle_us", settle),
        ("pushing_pct_per_v", pushing),
        ("own_ua", own * 1e6),
        ("off_ua", at(table, "i_dd", times["off"]) * 1e6),
        ("agc_pct", at(table, "i_iy1", late) / iy1 * 100),
        ("ix_ua", ix * 1e6),
        ("idd_ua", read["i_dd"] * 1e6),
    ]


def tran_figures(folder, values):
    table = measure.read_table(Path(folder) / TABLE, COLUMNS)
    return figures(table, values)


# Supply current for the sizing report
# The current is read before the last time step, where the integration leaves it several percent off.

SUPPLY_DECK = """* bias block supply current
{netlist}
vsup supply 0 {{vdd}}
rsup supply vdd 10
vss vss 0 0
ven en 0 pwl(0 0 {en}u 0 {edge}u {{vdd}})
vagc agc 0 0
xdut en agc ix ix1 iy1 ilim vcp vcn vcm vkick vamp vdd vss bias
rsix ix lix 1k
{ix_loads}
rsix1 ix1 lix1 1k
xlixa lix1 lix1 vss vss {tail}
rsiy1 iy1 liy1 1k
xliy1 liy1 liy1 vss vss {ytail}
.control
set num_threads=1
tran 2n {stop}u 0 2n
let own = (v(supply,vdd)/10 - (v(ix,lix) + v(ix1,lix1) + v(iy1,liy1))/1k)*1e6
meas tran own_ua find own at={read}u
.endc
.end
"""


def supply_body(data):
    """Deck body whose own_ua is the block's own supply current with agc low, after a start from en."""
    values = bench(data)
    load = values["bias_load"]
    tail = f"{load['tail']['model']} L={load['tail']['l']} W={load['tail']['w']} nf=1"
    ytail = f"{load['ytail']['model']} L={load['ytail']['l']} W={load['ytail']['w']} nf=1"
    loads = "\n".join(f"xlix{index} lix lix vss vss {tail}" for index in range(1, values["bias_gyrator_otas"] + 1))
    return SUPPLY_DECK.format(netlist=netlist(data).rstrip("\n"), en=TIMES["en"], edge=TIMES["en"] + EDGE_US,
                              read=TIMES["nominal"], stop=TIMES["nominal"] + RAMP_US, ix_loads=loads, tail=tail, ytail=ytail)
