"""gm/ID tables"""

import argparse
import hashlib
import json
import math
import multiprocessing
import os
import sys
import time
from concurrent.futures import FIRST_EXCEPTION, ProcessPoolExecutor, wait
from pathlib import Path

# Keep numpy's BLAS to one thread, because the ngspice workers share the cores.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402
from scipy.interpolate import CubicSpline, make_interp_spline  # noqa: E402
from scipy.optimize import brentq  # noqa: E402

from robgyra import sizing, spice  # noqa: E402

TABLES = sizing.ROOT / "build" / "gmid"
KIT = spice.COMBINED.parts[0]
MODELS = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
PROCESSES = ("tt", "ss", "ff")
TEMPS = (0.0, 27.0, 70.0)
VDD = 1.8

# Sweep grid, with the pfet voltages as magnitudes
LENGTHS = (0.15, 0.25, 0.5, 1.0, 2.0)
VGS_STEP = 0.025
VGS = np.round(np.arange(0.0, VDD + VGS_STEP / 2, VGS_STEP), 6)
VDS = np.round(np.concatenate([np.arange(0.05, 0.3, 0.05), np.arange(0.3, VDD + 0.05, 0.1)]), 6)
VSB = np.round(np.arange(0.0, 1.2 + 0.1, 0.2), 6)
CONVENTION = (
    "vgs, vds and vsb are VGS, VDS and VSB of nfet_01v8 and VSG, VSD and VBS of pfet_01v8; "
    "id_w is the drain current magnitude per um of width and every capacitance is positive"
)

# Terminal step of the sweeps that differentiate the substrate current
STEP = 0.002

# Reference finger in the middle of the models' 5 to 7 um width bin, with shared diffusions on both sides
WIDTH = 6.0
DIFFUSION = 0.145

# Stored quantities and their units
QUANTITIES = {
    "id_w": "A/um",
    "gm_id": "1/V",
    "gm_gds": "",
    "gds_id": "1/V",
    "gmb_id": "1/V",
    "ft": "Hz",
    "cgg_w": "F/um",
    "cgd_w": "F/um",
    "cdd_w": "F/um",
}

# Quantities that the look-up interpolates, from which it derives gm/gds and fT
INTERPOLATED = ("id_w", "gm_id", "gds_id", "gmb_id", "cgg_w", "cgd_w", "cdd_w")
LOGARITHMIC = ("id_w", "gds_id")
POSITIVE = ("id_w", "gds_id", "cgg_w")
PARAMETERS = (
    "id", "isub", "gm", "gds", "gmbs", "vgs", "vds",
    "cgg", "cgd", "cgs", "cgb", "cdg", "cdd", "cds", "cdb", "csg", "csd", "css", "csb",
    "cgso", "cgdo", "cgbo", "capbd", "capbs",
)

# Look-up limits
LENGTH_TOLERANCE = 1e-6
AXIS_TOLERANCE = 1e-9
CURVE_CACHE = 4096

# EKV puts IC = 1 where gm/ID has fallen to 2/(1 + sqrt(5)) of its weak-inversion value
KNEE = 2 / (1 + math.sqrt(5))
HUMP_LIMIT = 0.01
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# Direct operating-point checks between the grid points: device, L, VGS, VDS, VSB
CHECK_POINTS = (
    ("nfet", 0.5, 0.7125, 0.95, 0.3),
    ("nfet", 0.25, 0.4125, 0.45, 0.1),
    ("pfet", 0.5, 1.1125, 0.75, 0.1),
    ("pfet", 1.0, 0.8125, 0.95, 0.3),
    ("pfet", 0.25, 0.5625, 0.45, 0.1),
)
CHECK_FREQUENCY = 1e6
CHECK_TOLERANCE = {"id_w": 0.02, "gm_id": 0.01, "gm_gds": 0.05, "cgg_w": 0.02, "cgd_w": 0.02, "cdd_w": 0.02}


class GmidError(Exception):
    pass


def device_kind(device):
    """nfet or pfet from a kind, a short model name or the kit's model name."""
    for kind, model in MODELS.items():
        if device in (kind, model, model.split("__")[1]):
            return kind
    raise GmidError(f"unknown device {device!r}; the tables hold {', '.join(MODELS.values())}")


def table_path(kind, process, temp, folder=TABLES):
    return Path(folder) / f"{kind}_{process}_{float(temp):g}.npz"


def junction(width=WIDTH):
    area = DIFFUSION * width
    perimeter = width + 2 * DIFFUSION
    return f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}"


# Cache key

def kit_path(kit=KIT):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise GmidError("PDK_ROOT is not set")
    path = Path(root) / kit
    if not path.is_dir():
        raise GmidError(f"kit {kit} not found under PDK_ROOT ({root})")
    if kit != KIT:
        raise GmidError(f"kit {kit} is not {KIT}, the only kit that the ngspice runner reads")
    return path.resolve()


def kit_key(process, kit=KIT):
    """Kit path and a hash of the model header of a process and of every file it includes."""
    path = kit_path(kit)
    try:
        header = spice.model_header(spice.Corner(name=process, process=process, vdd=VDD, temp=27.0))
    except spice.SpiceError as error:
        raise GmidError(f"kit {path}: {error}") from error
    digest = hashlib.sha256(header.encode())
    for line in header.splitlines():
        if line.startswith(".include"):
            digest.update(Path(line.split(None, 1)[1]).read_bytes())
    return {"kit": str(path), "models": digest.hexdigest()}


def sweep_signature():
    grid = {
        "width": WIDTH,
        "diffusion": DIFFUSION,
        "l": list(LENGTHS),
        "vgs": VGS.tolist(),
        "vds": VDS.tolist(),
        "vsb": VSB.tolist(),
        "step": STEP,
        "quantities": list(QUANTITIES),
    }
    return hashlib.sha256(json.dumps(grid, sort_keys=True).encode()).hexdigest()


# Sweep deck and raw file

def instance(kind, index):
    return f"x{kind[0]}{index}"


def vector(kind, name, parameter):
    return f"@m.{name}.m{MODELS[kind]}[{parameter}]"


def sweep_body():
    """Deck body that sweeps both devices over the grid, and again with each terminal raised by STEP."""
    lines = [
        "vg g 0 0",
        "vd d 0 0",
        "vb b 0 0",
        "egp gp 0 g 0 -1",
        "edp dp 0 d 0 -1",
        "ebp bp 0 b 0 -1",
    ]
    saves = []
    substrate = []
    for index, length in enumerate(LENGTHS):
        for kind, nodes in (("nfet", "d g 0 b"), ("pfet", "dp gp 0 bp")):
            name = instance(kind, index)
            lines.append(f"{name} {nodes} {MODELS[kind]} w={WIDTH:g} l={length:g} {junction()}")
            saves += [vector(kind, name, parameter) for parameter in PARAMETERS]
            substrate.append(vector(kind, name, "isub"))

    lines += [".control", "set filetype=binary", "set appendwrite"]
    lines += ["save " + " ".join(saves[k:k + 6]) for k in range(0, len(saves), 6)]
    sweep = f"dc vg {VGS[0]:g} {VGS[-1]:g} {VGS_STEP:g}"
    raised = f"dc vg {VGS[0] + STEP:g} {VGS[-1] + STEP:g} {VGS_STEP:g}"
    written = " ".join(substrate)
    for vsb in VSB:
        for vds in VDS:
            lines += [
                f"alter vb dc={-vsb:g}",
                f"alter vd dc={vds:g}",
                sweep,
                "write sweep.raw",
                "destroy all",
                raised,
                f"write gate.raw {written}",
                "destroy all",
                f"alter vd dc={vds + STEP:g}",
                sweep,
                f"write drain.raw {written}",
                "destroy all",
                f"alter vd dc={vds:g}",
                f"alter vb dc={-vsb + STEP:g}",
                sweep,
                f"write bulk.raw {written}",
                "destroy all",
            ]
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def read_raw(path):
    """Plots of an ngspice binary raw file, each a dict of real vectors by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise GmidError(f"raw file {path} not found")
    data = path.read_bytes()
    plots = []
    position = 0
    while position < len(data):
        marker = data.find(b"Binary:\n", position)
        if marker < 0:
            raise GmidError(f"raw file {path}: no binary section after byte {position}")
        header = data[position:marker].decode("latin-1").splitlines()
        names, points, count = [], None, None
        try:
            for k, line in enumerate(header):
                if line.startswith("Flags:") and "real" not in line:
                    raise GmidError(f"raw file {path}: a plot is not real ({line.strip()})")
                if line.startswith("No. Variables:"):
                    count = int(line.split(":")[1])
                elif line.startswith("No. Points:"):
                    points = int(line.split(":")[1])
                elif line.startswith("Variables:"):
                    names = [entry.split()[1].lower() for entry in header[k + 1:k + 1 + count]]
        except (ValueError, IndexError, TypeError):
            raise GmidError(f"raw file {path}: garbled header near byte {position}") from None
        if count is None or points is None or len(names) != count:
            raise GmidError(f"raw file {path}: garbled header near byte {position}")

        start = marker + len(b"Binary:\n")
        end = start + 8 * count * points
        if end > len(data):
            raise GmidError(
                f"raw file {path} is truncated: a plot needs {end - start} bytes and {len(data) - start} are left"
            )
        values = np.frombuffer(data[start:end], dtype="<f8").reshape(points, count)
        plots.append({name: values[:, k].copy() for k, name in enumerate(names)})
        position = end
    if not plots:
        raise GmidError(f"raw file {path} holds no plot")
    return plots


# Terminal quantities

def instance_vectors(plots, kind, name):
    """Every saved parameter of one instance, as (plot, VGS) arrays."""
    found = {}
    for parameter in PARAMETERS:
        # Take the vector under the current or voltage wrapper that ngspice may put around it
        plain = vector(kind, name, parameter).lower()
        label = next((label for label in (plain, f"i({plain})", f"v({plain})") if label in plots[0]), None)
        if label is None or any(label not in plot for plot in plots):
            raise GmidError(f"sweep plots lack {plain}")
        found[parameter] = np.stack([plot[label] for plot in plots])
    return found


def series_resistances(found, vgs, vds, label):
    """Source and drain resistances outside the intrinsic device, from the drops at the largest current."""
    top = np.unravel_index(np.argmax(found["id"]), found["id"].shape)
    current = found["id"][top]
    source = (vgs[top] - found["vgs"][top]) / current
    drain = (vds[top] - found["vds"][top]) / current - source
    for name, value in (("source", source), ("drain", drain)):
        if not 0 <= value < 1e4:
            raise GmidError(f"{label}: the {name} resistance of {value:g} Ohm from the sweep is not plausible")
    return source, drain


def terminal(found, source, drain, frequency=1.0):
    """Terminal gm, gds, gmbs, Cgg, Cgd and Cdd of the intrinsic device between its series resistors.

    The model reports conductances and capacitances of its inner nodes and leaves out the overlaps and
    junctions, so the small-signal network is solved here at a frequency low enough to be quasi-static.
    """
    omega = 2 * math.pi * frequency
    f = found
    gm, gds, gmbs = f["gm"], f["gds"], f["gmbs"]

    # Charge derivatives of gate, drain and source by gate, drain, source and bulk
    gate = [
        f["cgg"] + f["cgso"] + f["cgdo"] + f["cgbo"],
        f["cgd"] - f["cgdo"],
        f["cgs"] - f["cgso"],
        f["cgb"] - f["cgbo"],
    ]
    drains = [f["cdg"] - f["cgdo"], f["cdd"] + f["cgdo"] + f["capbd"], f["cds"], f["cdb"] - f["capbd"]]
    sources = [f["csg"] - f["cgso"], f["csd"], f["css"] + f["cgso"] + f["capbs"], f["csb"] - f["capbs"]]

    # Currents into the inner drain and source per volt on the inner drain and source
    into_drain = (gds + 1j * omega * drains[1], -(gm + gds + gmbs) + 1j * omega * drains[2])
    into_source = (-gds + 1j * omega * sources[1], gm + gds + gmbs + 1j * omega * sources[2])
    determinant = (
        (1 + drain * into_drain[0]) * (1 + source * into_source[1])
        - drain * into_drain[1] * source * into_source[0]
    )

    currents = {}
    for excited in ("g", "d", "b"):
        vg, vd, vb = (float(excited == node) for node in "gdb")
        fixed_drain = (gm + 1j * omega * drains[0]) * vg + (gmbs + 1j * omega * drains[3]) * vb
        fixed_source = (-gm + 1j * omega * sources[0]) * vg + (-gmbs + 1j * omega * sources[3]) * vb

        # Solve the inner drain and source voltages by Cramer's rule
        right_drain = vd - drain * fixed_drain
        right_source = -source * fixed_source
        inner_drain = (right_drain * (1 + source * into_source[1]) - drain * into_drain[1] * right_source)
        inner_drain = inner_drain / determinant
        inner_source = ((1 + drain * into_drain[0]) * right_source - source * into_source[0] * right_drain)
        inner_source = inner_source / determinant

        drain_current = fixed_drain + into_drain[0] * inner_drain + into_drain[1] * inner_source
        gate_current = 1j * omega * (gate[0] * vg + gate[1] * inner_drain + gate[2] * inner_source + gate[3] * vb)
        currents[excited] = (drain_current, gate_current)

    return {
        "gm": currents["g"][0].real,
        "gds": currents["d"][0].real,
        "gmbs": currents["b"][0].real,
        "cgg": currents["g"][1].imag / omega,
        "cgd": -currents["d"][1].imag / omega,
        "cdd": currents["d"][0].imag / omega,
    }


def per_width(current, small):
    with np.errstate(divide="ignore", invalid="ignore"):
        return {
            "id_w": current / WIDTH,
            "gm_id": small["gm"] / current,
            "gm_gds": small["gm"] / small["gds"],
            "gds_id": small["gds"] / current,
            "gmb_id": small["gmbs"] / current,
            "ft": small["gm"] / (2 * math.pi * small["cgg"]),
            "cgg_w": small["cgg"] / WIDTH,
            "cgd_w": small["cgd"] / WIDTH,
            "cdd_w": small["cdd"] / WIDTH,
        }


def check_arrays(arrays, label):
    for q, values in arrays.items():
        if not np.all(np.isfinite(values)):
            raise GmidError(f"{label}: {q} is not finite everywhere on the grid")
    for q in POSITIVE:
        if np.any(arrays[q] <= 0):
            worst = np.unravel_index(np.argmin(arrays[q]), arrays[q].shape)
            index = tuple(map(int, worst))
            raise GmidError(f"{label}: {q} = {arrays[q][worst]:.3e} is not positive at grid index {index}")


# Sweep

RAISED = {"sweep": None, "gate": "g", "drain": "d", "bulk": "b"}


def read_sweeps(run_folder, label):
    """Plots of the sweep and of the three raised sweeps, checked against the loops of the deck."""
    expected = len(VSB) * len(VDS)
    found = {}
    for name, terminal_raised in RAISED.items():
        plots = read_raw(run_folder / f"{name}.raw")
        if len(plots) != expected:
            raise GmidError(
                f"{label}: {name}.raw holds {len(plots)} plots, not {expected} (see {run_folder / 'run.log'})"
            )
        grid = VGS + (STEP if terminal_raised == "g" else 0)
        for plot in plots:
            scale = plot.get("v(v-sweep)")
            if scale is None or len(scale) != len(grid) or np.abs(scale - grid).max() > 1e-6:
                raise GmidError(f"{label}: {name}.raw does not step VGS over the grid (see {run_folder / 'run.log'})")
        found[name] = plots
    return found


def substrate_conductances(sweeps, kind, name):
    """Derivatives of the substrate current by gate, drain and bulk voltage, from the raised sweeps."""
    label = f"i({vector(kind, name, 'isub').lower()})"
    try:
        base, gate, drain, bulk = (np.stack([plot[label] for plot in sweeps[key]]) for key in RAISED)
    except KeyError:
        raise GmidError(f"sweep plots lack {label}") from None
    return {"g": (gate - base) / STEP, "d": (drain - base) / STEP, "b": (bulk - base) / STEP}


def sweep_corner(process, temp, folder, kit=KIT):
    """Sweep both devices at one process and temperature and write their tables."""
    started = time.monotonic()
    folder = Path(folder)
    label = f"sweep at {process} {temp:g} C"
    key = kit_key(process, kit)
    corner = spice.Corner(name=f"{process}_{temp:g}", process=process, vdd=VDD, temp=temp)
    run_folder = folder / "runs" / corner.name
    for name in RAISED:
        (run_folder / f"{name}.raw").unlink(missing_ok=True)
    try:
        spice.run(sweep_body(), corner, run_folder)
    except spice.SpiceError as error:
        raise GmidError(f"{label}: {error}") from error
    sweeps = read_sweeps(run_folder, label)

    # Terminal voltages of every point, with the plots in the order of the VSB and VDS loops
    plots = sweeps["sweep"]
    vgs = np.stack([plot["v(v-sweep)"] for plot in plots])
    vds = np.repeat(np.tile(VDS, len(VSB))[:, None], len(VGS), axis=1)

    written = []
    for kind in MODELS:
        arrays = {q: np.empty((len(LENGTHS), len(VGS), len(VDS), len(VSB))) for q in QUANTITIES}
        for index, length in enumerate(LENGTHS):
            name = instance(kind, index)
            found = instance_vectors(plots, kind, name)
            source, drain = series_resistances(found, vgs, vds, f"{kind} L={length:g} at {process} {temp:g} C")
            small = terminal(found, source, drain)

            # Add the substrate current, which leaves the drain for the bulk
            substrate = substrate_conductances(sweeps, kind, name)
            small["gm"] = small["gm"] + substrate["g"]
            small["gds"] = small["gds"] + substrate["d"]
            small["gmbs"] = small["gmbs"] + substrate["b"]
            current = found["id"] + found["isub"]

            for q, values in per_width(current, small).items():
                arrays[q][index] = values.reshape(len(VSB), len(VDS), len(VGS)).transpose(2, 1, 0)
        check_arrays(arrays, f"{kind} at {process} {temp:g} C")
        axes = {"l": np.array(LENGTHS), "vgs": VGS, "vds": VDS, "vsb": VSB}
        path = table_path(kind, process, temp, folder)
        write_table(path, kind, process, temp, key, axes, arrays)
        written.append(path)
    for name in RAISED:
        (run_folder / f"{name}.raw").unlink()
    return {"process": process, "temp": temp, "seconds": time.monotonic() - started, "tables": written}


def write_table(path, kind, process, temp, key, axes, arrays, signature=None):
    """Write a table in one step, so that a stopped sweep never leaves one half written."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    arrays = {q: np.asarray(values, dtype=np.float32) for q, values in arrays.items()}
    with open(partial, "wb") as handle:
        np.savez(
            handle,
            device=np.array(MODELS[kind]),
            process=np.array(process),
            temp=np.array(float(temp)),
            kit=np.array(key["kit"]),
            models=np.array(key["models"]),
            sweep=np.array(signature or sweep_signature()),
            convention=np.array(CONVENTION),
            width=np.array(WIDTH),
            **axes,
            **arrays,
        )
    os.replace(partial, path)


# Look-up

class Table:
    """Look-up of one device at one process and temperature."""

    def __init__(self, path, kit=KIT):
        self.path = Path(path)
        if not self.path.is_file():
            raise GmidError(f"gm/ID table {self.path} not found; sweep it with python -m robgyra.gmid")
        try:
            with np.load(self.path, allow_pickle=False) as stored:
                data = {name: stored[name] for name in stored.files}
        except Exception:
            raise GmidError(f"gm/ID table {self.path} cannot be read as a numpy archive; sweep it again") from None
        required = ["device", "process", "temp", "kit", "models", "l", "vgs", "vds", "vsb", *QUANTITIES]
        missing = [name for name in required if name not in data]
        if missing:
            raise GmidError(f"gm/ID table {self.path} lacks {', '.join(missing)}; sweep it again")

        # Refuse a table swept from another kit or other model files
        self.kind = device_kind(str(data["device"]))
        self.process = str(data["process"])
        self.temp = float(data["temp"])
        key = kit_key(self.process, kit)
        stored_key = {"kit": str(data["kit"]), "models": str(data["models"])}
        if stored_key != key:
            raise GmidError(
                f"gm/ID table {self.path} is stale: it was swept from {stored_key['kit']} "
                f"(model hash {stored_key['models'][:12]}) and the kit is now {key['kit']} "
                f"(model hash {key['models'][:12]}); sweep it again with python -m robgyra.gmid"
            )

        # Check the axes and the shape and values of every quantity
        self.lengths = np.asarray(data["l"], dtype=float).ravel()
        if len(self.lengths) < 1 or not np.all(np.isfinite(self.lengths) & (self.lengths > 0)):
            raise GmidError(f"gm/ID table {self.path}: the lengths are not positive numbers; sweep it again")
        self.vgs = np.asarray(data["vgs"], dtype=float).ravel()
        self.vds = np.asarray(data["vds"], dtype=float).ravel()
        self.vsb = np.asarray(data["vsb"], dtype=float).ravel()
        for axis in ("vgs", "vds", "vsb"):
            values = getattr(self, axis)
            if len(values) < 4 or not np.all(np.isfinite(values)) or np.any(np.diff(values) <= 0):
                raise GmidError(f"gm/ID table {self.path}: axis {axis} does not rise over at least 4 points; sweep it again")
        shape = (len(self.lengths), len(self.vgs), len(self.vds), len(self.vsb))
        arrays = {}
        for q in QUANTITIES:
            values = np.asarray(data[q], dtype=float)
            if values.shape != shape:
                raise GmidError(f"gm/ID table {self.path}: {q} has shape {values.shape} and the axes give {shape}; sweep it again")
            arrays[q] = values
        try:
            check_arrays(arrays, f"gm/ID table {self.path}")
        except GmidError as error:
            raise GmidError(f"{error}; sweep it again") from None

        # Keep the logarithmic quantities as logarithms, arranged as (L, VDS, VSB, VGS, quantity)
        self.stacked = np.stack(
            [np.log(arrays[q]) if q in LOGARITHMIC else arrays[q] for q in INTERPOLATED], axis=-1
        ).transpose(0, 2, 3, 1, 4)
        self.curves = {}

    @classmethod
    def load(cls, device, process, temp, folder=TABLES, kit=KIT):
        kind = device_kind(device)
        path = table_path(kind, process, temp, folder)
        if not path.is_file():
            raise GmidError(
                f"no gm/ID table for {MODELS[kind]} at {process} {float(temp):g} C ({path}); sweep it with python -m robgyra.gmid"
            )
        table = cls(path, kit)
        if (table.kind, table.process, table.temp) != (kind, process, float(temp)):
            raise GmidError(f"gm/ID table {path} holds {table.kind} at {table.process} {table.temp:g} C")
        return table

    def __repr__(self):
        return f"Table({MODELS[self.kind]}, {self.process}, {self.temp:g} C)"

    # Axes and curves

    def length_index(self, l):
        matches = np.flatnonzero(np.abs(self.lengths - l) <= LENGTH_TOLERANCE)
        if len(matches) != 1:
            swept = ", ".join(f"{value:g}" for value in self.lengths)
            raise GmidError(f"L = {l:g} um is not a swept length of {self} ({swept} um), and lengths are not interpolated")
        return int(matches[0])

    def check_axis(self, name, value, axis):
        if not math.isfinite(value) or not axis[0] - AXIS_TOLERANCE <= value <= axis[-1] + AXIS_TOLERANCE:
            raise GmidError(f"{name} = {value:g} V is outside the grid of {self} ({axis[0]:g} to {axis[-1]:g} V)")
        return min(max(value, axis[0]), axis[-1])

    def curve(self, l, vds, vsb):
        """Node values over the VGS axis and their cubic spline at one length, VDS and VSB."""
        index = self.length_index(l)
        vds = self.check_axis("VDS", float(vds), self.vds)
        vsb = self.check_axis("VSB", float(vsb), self.vsb)
        key = (index, vds, vsb)
        if key not in self.curves:
            if len(self.curves) >= CURVE_CACHE:
                self.curves.clear()
            along_vds = make_interp_spline(self.vds, self.stacked[index], k=3, axis=0)(vds)
            nodes = make_interp_spline(self.vsb, along_vds, k=3, axis=0)(vsb)
            self.curves[key] = (nodes, CubicSpline(self.vgs, nodes, axis=0))
        return self.curves[key]

    def column(self, quantity):
        return INTERPOLATED.index(quantity)

    def solve(self, spline, nodes, column, target, first, label, shown=float):
        """The one VGS from a grid index on where a quantity crosses a target."""
        if not math.isfinite(target):
            raise GmidError(f"{label} is not a finite target")
        offset = nodes[first:, column] - target
        found = [float(self.vgs[first + k]) for k in np.flatnonzero(offset == 0)]
        for k in np.flatnonzero(offset[:-1] * offset[1:] < 0):
            low, high = self.vgs[first + k], self.vgs[first + k + 1]
            found.append(brentq(lambda v: spline(v)[column] - target, low, high, xtol=1e-9))
        if not found:
            covered = nodes[first:, column]
            raise GmidError(f"{label} is outside what {self} covers there ({shown(covered.min()):.4g} to {shown(covered.max()):.4g})")
        if len(found) > 1:
            places = ", ".join(f"{v:.4f}" for v in sorted(found))
            raise GmidError(f"{label} is reached at several VGS of {self} ({places} V)")
        return found[0]

    # Quantities at a bias point

    def at(self, l, vgs, vds, vsb):
        """Every quantity at L in um and VGS, VDS and VSB in V."""
        _, spline = self.curve(l, vds, vsb)
        vgs = self.check_axis("VGS", float(vgs), self.vgs)
        row = spline(vgs)
        found = {q: float(np.exp(row[k]) if q in LOGARITHMIC else row[k]) for k, q in enumerate(INTERPOLATED)}
        found["gm_gds"] = found["gm_id"] / found["gds_id"]
        found["ft"] = found["gm_id"] * found["id_w"] / (2 * math.pi * found["cgg_w"])
        return {q: found[q] for q in QUANTITIES}

    def vgs_for_gm_id(self, l, gm_id, vds, vsb):
        """VGS that gives a gm/ID, on the side above the weak-inversion peak."""
        nodes, spline = self.curve(l, vds, vsb)
        column = self.column("gm_id")
        peak = int(np.argmax(nodes[:, column]))
        label = f"gm/ID = {gm_id:g} /V at L = {l:g} um, VDS = {vds:g} V, VSB = {vsb:g} V"
        return self.solve(spline, nodes, column, gm_id, peak, label)

    def vgs_for_density(self, l, density, vds, vsb):
        """VGS that gives a drain current per um of width."""
        if not density > 0:
            raise GmidError(f"ID/W = {density:g} A/um is not positive")
        nodes, spline = self.curve(l, vds, vsb)
        label = f"ID/W = {density:g} A/um at L = {l:g} um, VDS = {vds:g} V, VSB = {vsb:g} V"
        return self.solve(spline, nodes, self.column("id_w"), math.log(density), 0, label, math.exp)

    def gm_id_for_density(self, l, density, vds, vsb):
        return self.at(l, self.vgs_for_density(l, density, vds, vsb), vds, vsb)["gm_id"]

    def density_at_gm_id(self, l, gm_id, vds, vsb):
        return self.at(l, self.vgs_for_gm_id(l, gm_id, vds, vsb), vds, vsb)["id_w"]

    # Inversion level

    def thermal_voltage(self):
        return BOLTZMANN * (self.temp + 273.15) / CHARGE

    def peak_gm_id(self, l, vds, vsb):
        nodes, _ = self.curve(l, vds, vsb)
        return float(nodes[:, self.column("gm_id")].max())

    def slope_factor(self, l, vds, vsb):
        """Slope factor n from the weak-inversion peak of gm/ID, which is 1/(n*UT)."""
        return 1 / (self.peak_gm_id(l, vds, vsb) * self.thermal_voltage())

    def specific_current(self, l, vds, vsb):
        """Specific current per square in A, the ID*L/W where gm/ID has fallen to the EKV knee."""
        if self.kind == "pfet":
            raise GmidError(
                f"{self}: the inversion coefficient of pfet_01v8 is not defined, because the model's "
                "weak-inversion hump bends gm/ID before the channel inverts"
            )
        nodes, _ = self.curve(l, vds, vsb)
        gm_id = nodes[:, self.column("gm_id")]
        peak = int(np.argmax(gm_id))

        # Refuse a curve that rises again above its peak, because the knee would then not be unique
        falling = gm_id[peak:]
        rise = (np.maximum.accumulate(falling[::-1])[::-1] - falling).max() / falling[0]
        if rise > HUMP_LIMIT:
            raise GmidError(
                f"gm/ID of {self} rises again by {100 * rise:.1f} % above its peak at L = {l:g} um, "
                f"VDS = {vds:g} V, VSB = {vsb:g} V, so the inversion coefficient is not defined there"
            )
        return self.density_at_gm_id(l, KNEE * gm_id[peak], vds, vsb) * l

    def inversion_coefficient(self, l, density, vds, vsb):
        """IC = ID/(Ispec*W/L) for a drain current per um of width."""
        self.vgs_for_density(l, density, vds, vsb)
        return density * l / self.specific_current(l, vds, vsb)


def load(device, process, temp, folder=TABLES, kit=KIT):
    return Table.load(device, process, temp, folder, kit)


# Direct operating-point check

def check_body(points, width=WIDTH):
    """Deck body that prints ID from an operating point and gm and the capacitances from two AC runs."""
    lines = []
    for k, (kind, length, vgs, vds, vsb) in enumerate(points):
        sign = 1 if kind == "nfet" else -1
        lines += [
            f"vg{k} g{k} 0 dc {sign * vgs:g} ac 1",
            f"vd{k} d{k} 0 dc {sign * vds:g} ac 0",
            f"vb{k} b{k} 0 {-sign * vsb:g}",
            f"x{k} d{k} g{k} 0 b{k} {MODELS[kind]} w={width:g} l={length:g} {junction(width)}",
        ]
    lines += [".control", "op"]
    for k, (kind, *_) in enumerate(points):
        sign = 1 if kind == "nfet" else -1
        lines += [f"let id_{k} = {-sign}*i(vd{k})", f"print id_{k}"]

    # Drive the gates, then the drains
    lines.append(f"ac lin 1 {CHECK_FREQUENCY:g} {CHECK_FREQUENCY:g}")
    for k in range(len(points)):
        lines += [
            f"let gm_{k} = -real(i(vd{k}))",
            f"let cgg_{k} = -imag(i(vg{k}))/(2*pi*{CHECK_FREQUENCY:g})",
            f"print gm_{k}",
            f"print cgg_{k}",
        ]
    for k in range(len(points)):
        lines += [f"alter vg{k} ac=0", f"alter vd{k} ac=1"]
    lines.append(f"ac lin 1 {CHECK_FREQUENCY:g} {CHECK_FREQUENCY:g}")
    for k in range(len(points)):
        lines += [
            f"let gds_{k} = -real(i(vd{k}))",
            f"let cgd_{k} = imag(i(vg{k}))/(2*pi*{CHECK_FREQUENCY:g})",
            f"let cdd_{k} = -imag(i(vd{k}))/(2*pi*{CHECK_FREQUENCY:g})",
            f"print gds_{k}",
            f"print cgd_{k}",
            f"print cdd_{k}",
        ]
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def check_corner(process, temp, folder=TABLES, points=CHECK_POINTS, kit=KIT, width=WIDTH):
    """Rows of (point, quantity, table value, direct value, relative error) at each check point of a finger width."""
    corner = spice.Corner(name=f"check_{process}_{temp:g}", process=process, vdd=VDD, temp=temp)
    try:
        result = spice.run(check_body(points, width), corner, Path(folder) / "runs" / corner.name)
        measured = []
        for k in range(len(points)):
            current = result.value(f"id_{k}")
            measured.append({
                "id_w": current / width,
                "gm_id": result.value(f"gm_{k}") / current,
                "gm_gds": result.value(f"gm_{k}") / result.value(f"gds_{k}"),
                "cgg_w": result.value(f"cgg_{k}") / width,
                "cgd_w": result.value(f"cgd_{k}") / width,
                "cdd_w": result.value(f"cdd_{k}") / width,
            })
    except spice.SpiceError as error:
        raise GmidError(f"check at {process} {temp:g} C: {error}") from error

    rows = []
    tables = {}
    for (kind, length, vgs, vds, vsb), direct in zip(points, measured):
        if kind not in tables:
            tables[kind] = Table.load(kind, process, temp, folder, kit)
        looked_up = tables[kind].at(length, vgs, vds, vsb)
        label = f"{process} {temp:g} C {kind} W={width:g} L={length:g} VGS={vgs:g} VDS={vds:g} VSB={vsb:g}"
        for q in CHECK_TOLERANCE:
            error = looked_up[q] / direct[q] - 1 if direct[q] != 0 else math.inf
            rows.append((label, q, looked_up[q], direct[q], error))
    return rows


def check_misses(rows):
    """Rows whose table value misses the direct run by more than the tolerance."""
    return [row for row in rows if not abs(row[4]) <= CHECK_TOLERANCE[row[1]]]


def worst_rows(rows):
    """Row of the largest relative error of each quantity."""
    worst = {}
    for row in rows:
        if row[1] not in worst or not abs(row[4]) <= abs(worst[row[1]][4]):
            worst[row[1]] = row
    return worst


def format_row(row):
    label, q, looked_up, direct, error = row
    return f"{label}: {q} {looked_up:.4g} against {direct:.4g} {QUANTITIES[q]} ({100 * error:+.3f} %)"


# Command line

def fresh(process, temp, folder, kit=KIT):
    """Whether both tables of a corner exist and match the kit and the sweep grid."""
    wanted = {**kit_key(process, kit), "sweep": sweep_signature()}
    for kind in MODELS:
        path = table_path(kind, process, temp, folder)
        if not path.is_file():
            return False
        try:
            with np.load(path, allow_pickle=False) as stored:
                found = {name: str(stored[name]) for name in wanted}
        except Exception:
            return False
        if found != wanted:
            return False
    return True


def run_pool(function, tasks, jobs, describe):
    """Run tasks in a pool of workers and print each as it ends."""
    results = []
    context = multiprocessing.get_context("spawn")
    with ProcessPoolExecutor(max_workers=jobs, mp_context=context) as pool:
        futures = {pool.submit(function, *task): task for task in tasks}
        pending = set(futures)
        while pending:
            done, pending = wait(pending, return_when=FIRST_EXCEPTION)
            for future in done:
                error = future.exception()
                if error is not None:
                    for other in pending:
                        other.cancel()
                    raise GmidError(f"{describe(futures[future])}: {error}") from error
                results.append(future.result())
                print(f"gmid: {describe(futures[future])} done ({len(results)}/{len(tasks)})", flush=True)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="robgyra gmid", description="Sweep the gm/ID tables of nfet_01v8 and pfet_01v8")
    parser.add_argument("--process", nargs="+", choices=PROCESSES, default=list(PROCESSES))
    parser.add_argument("--temp", nargs="+", type=float, default=list(TEMPS))
    parser.add_argument("--jobs", type=int, default=2, help="parallel ngspice runs, at most the core count")
    parser.add_argument("--out", type=Path, default=TABLES)
    parser.add_argument("--kit", default=KIT)
    parser.add_argument("--force", action="store_true", help="sweep even where the tables are current")
    arguments = parser.parse_args(argv)

    started = time.monotonic()
    try:
        cores = os.cpu_count() or 1
        if not 1 <= arguments.jobs <= cores:
            raise GmidError(f"--jobs {arguments.jobs} is not between 1 and the {cores} cores")
        corners = list(dict.fromkeys((process, temp) for process in arguments.process for temp in arguments.temp))
        print(f"gmid: kit {kit_path(arguments.kit)}, tables in {arguments.out}", flush=True)

        # Sweep the corners whose tables are missing or stale
        stale = [c for c in corners if arguments.force or not fresh(*c, arguments.out, arguments.kit)]
        for process, temp in corners:
            if (process, temp) not in stale:
                print(f"gmid: {process} {temp:g} C is current", flush=True)
        if stale:
            print(f"gmid: sweeping {len(stale)} corners on {arguments.jobs} workers", flush=True)
            sweep_started = time.monotonic()
            run_pool(
                sweep_corner,
                [(process, temp, arguments.out, arguments.kit) for process, temp in stale],
                arguments.jobs,
                lambda task: f"sweep {task[0]} {task[1]:g} C",
            )
            print(f"gmid: sweep took {time.monotonic() - sweep_started:.1f} s on {arguments.jobs} workers", flush=True)

        # Check every corner against a direct run
        checks = run_pool(
            check_corner,
            [(process, temp, arguments.out, CHECK_POINTS, arguments.kit) for process, temp in corners],
            arguments.jobs,
            lambda task: f"check {task[0]} {task[1]:g} C",
        )
        rows = [row for found in checks for row in found]
        for q, row in worst_rows(rows).items():
            print(f"gmid: worst {format_row(row)}, tolerance {100 * CHECK_TOLERANCE[q]:g} %")
        size = sum(table_path(kind, *c, arguments.out).stat().st_size for c in corners for kind in MODELS)
        print(f"gmid: {len(MODELS) * len(corners)} tables of {size / 1e6:.1f} MB, {time.monotonic() - started:.1f} s in all")
        misses = check_misses(rows)
        if misses:
            for row in misses:
                print(f"gmid: check missed {format_row(row)}, tolerance {100 * CHECK_TOLERANCE[row[1]]:g} %", file=sys.stderr)
            raise GmidError(f"{len(misses)} of {len(rows)} checked values miss the direct operating point")
    except (GmidError, spice.SpiceError) as error:
        print(f"gmid: error: {error}", file=sys.stderr)
        return 1
    print(f"gmid: tables agree with the direct operating point at {len(corners) * len(CHECK_POINTS)} points")
    return 0


if __name__ == "__main__":
    sys.exit(main())
