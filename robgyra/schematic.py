"""Schematic netlists"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from robgyra import bias, trim_dac, vco
from robgyra.sizing import (
    GYRATOR_CAP,
    GYRATOR_OTA,
    GYRATOR_PORTS,
    OTA_MOS,
    OTA_PASSIVE,
    OTA_PORTS,
    ROOT,
    SIZING,
    SizingError,
    load,
    mos_size,
)

SCHEMATICS = ROOT / "xschem"
NETLISTS = ROOT / "netlist"
WORK = ROOT / "build" / "schematic"
XSCHEMRC = Path("sky130A") / "libs.tech" / "xschem" / "xschemrc"

UNRESOLVED = re.compile(r"=\?|(^|\s)\?(\s|$)")


class SchematicError(Exception):
    pass


def entry(data, *keys):
    found = data
    for key in keys:
        if not isinstance(found, dict) or key not in found:
            raise SizingError(f"sizing file lacks {'.'.join(keys)}")
        found = found[key]
    return found


def number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
        raise SizingError(f"{what} must be a positive number, not {value!r}")
    return value


def whole(value, what):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise SizingError(f"{what} must be a whole number of at least 1, not {value!r}")
    return value


def ota_sizes(data):
    """Netlist parameters of every OTA instance, by instance name."""
    sizes = {}
    for name, group, _drain, _gate, _source, _bulk, units in OTA_MOS:
        where = ("ota", "device", group)
        entry(data, *where, "model")
        number(entry(data, *where, "w"), f"ota.device.{group}.w")
        number(entry(data, *where, "l"), f"ota.device.{group}.l")
        whole(entry(data, *where, "fingers"), f"ota.device.{group}.fingers")
        model, width, length, fingers = mos_size(data, group, units)
        sizes[name] = {"model": model, "W": width, "L": length, "nf": fingers}

    for name, kind, _first, _second in OTA_PASSIVE:
        model = entry(data, "ota", "resistor", kind, "model")
        length = number(entry(data, "ota", "resistor", kind, "l"), f"ota.resistor.{kind}.l")
        sizes[name] = {"model": model, "L": length}
    return sizes


def ota_instances(data):
    """Model, nets and parameters of every OTA instance."""
    sizes = ota_sizes(data)
    nets = {name: [drain, gate, source, bulk] for name, _group, drain, gate, source, bulk, _units in OTA_MOS}

    # Add the body terminal of the resistors, which the schematic ties to vss
    for name, _kind, first, second in OTA_PASSIVE:
        nets[name] = [first, second, "vss"]
    return {name: expected(found["model"], nets[name], found) for name, found in sizes.items()}


def ota_tcl(data):
    return [(name, key, value) for name, sizes in ota_sizes(data).items() for key, value in sizes.items() if key != "model"]


def gyrator_units(data):
    """Side and count of the unit capacitors of C."""
    if not isinstance(data.get("gyrator"), dict):
        raise SizingError("sizing file has no [gyrator] table")
    side = number(entry(data, "gyrator", "c_unit_side_um"), "gyrator.c_unit_side_um")
    count = whole(entry(data, "gyrator", "c_units"), "gyrator.c_units")
    return side, count


def capacitor_names(count):
    prefix = GYRATOR_CAP[0]
    return [f"{prefix}{index}" for index in range(1, count + 1)]


def gyrator_instances(data):
    """Model, nets and parameters of every gyrator instance."""
    side, count = gyrator_units(data)
    found = {name: expected("ota", [inp, inn, out, "ix", "iy", "vcp", "vcn", "vdd", "vss"], {}) for name, inp, inn, out in GYRATOR_OTA}
    _prefix, model, top, bottom = GYRATOR_CAP
    for name in capacitor_names(count):
        found[name] = expected(model, [top, bottom], {"W": side, "L": side})
    return found


def gyrator_tcl(data):
    side, count = gyrator_units(data)
    group = GYRATOR_CAP[0]

    # Name the units without their X, which xschem adds as the kit symbol's spiceprefix
    names = ",".join(name.removeprefix("X") for name in capacitor_names(count))
    return [(group, "W", side), (group, "L", side), (group, "names", names)]


def expected(model, nets, sizes):
    return {"model": model, "nets": nets, "parameters": {key: value for key, value in sizes.items() if key != "model"}}


@dataclass(frozen=True)
class Cell:
    ports: list
    instances: Callable
    tcl: Callable
    uses: tuple = ()


# Cells whose instances come from the sizing file
CELLS = {
    "ota": Cell(OTA_PORTS, ota_instances, ota_tcl),
    "gyrator": Cell(GYRATOR_PORTS, gyrator_instances, gyrator_tcl, uses=("ota",)),
    "trim_dac": Cell(trim_dac.PORTS, trim_dac.instances, trim_dac.tcl),
    "bias": Cell(bias.PORTS, bias.instances, bias.tcl),
    "vco": Cell(vco.PORTS, vco.instances, vco.tcl, uses=vco.USES),
}


def number_text(value):
    return format(value, ".10g") if isinstance(value, float) else str(value)


def tcl_sizes(data, cell="ota"):
    """Tcl that sets one array for a cell and one for each cell it uses, indexed by instance and parameter."""
    lines = ["# Sizes from the sizing file"]
    names = [cell, *CELLS[cell].uses] if cell in CELLS else []
    for name in names:
        for instance, key, value in CELLS[name].tcl(data):
            lines.append(f"set {name}({instance},{key}) {number_text(value)}")
    return "\n".join(lines) + "\n"


def parse_netlist(path):
    """Ports and instances of every subcircuit of an xschem netlist, in the order written."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        elif raw.strip() and not raw.startswith("*"):
            lines.append(raw.strip())

    subcircuits = {}
    current = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise SchematicError(f"{path}: .subckt {words[1] if len(words) > 1 else ''} inside {current}")
            if len(words) < 2:
                raise SchematicError(f"{path}: unnamed subcircuit in {line!r}")
            current = words[1]
            if current in subcircuits:
                raise SchematicError(f"{path}: subcircuit {current} is written twice")
            subcircuits[current] = (words[2:], {})
        elif keyword == ".ends":
            if current is None:
                raise SchematicError(f"{path}: .ends outside a subcircuit")
            current = None
        elif current is None:
            raise SchematicError(f"{path}: unexpected line {line!r} outside a subcircuit")
        elif keyword[0] == "x":
            nodes = [word for word in words[1:] if "=" not in word]
            if not nodes:
                raise SchematicError(f"{path}: cannot read instance line {line!r}")
            parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            instances = subcircuits[current][1]
            if words[0] in instances:
                raise SchematicError(f"{path}: {words[0]} appears twice in {current}")
            instances[words[0]] = {"nets": nodes[:-1], "model": nodes[-1], "parameters": parameters}
        elif not keyword.startswith("."):
            raise SchematicError(f"{path}: unexpected line {line!r}")
    if current is not None:
        raise SchematicError(f"{path}: subcircuit {current} has no .ends")
    if not subcircuits:
        raise SchematicError(f"{path} holds no .subckt ... .ends")
    return subcircuits


def matches(got, value):
    try:
        return got is not None and abs(float(got) - value) <= 1e-9 * max(1.0, abs(value))
    except ValueError:
        return False


def check_subcircuit(cell, path, ports, instances, data):
    """Compare one subcircuit of a netlist with the sizing file."""
    description = CELLS[cell]
    if ports != description.ports:
        raise SchematicError(f"{path}: ports of {cell} are {' '.join(ports)}, expected {' '.join(description.ports)}")

    if not instances:
        raise SchematicError(f"{path}: subcircuit {cell} holds no instances, so xschem found no schematic for it")
    want = description.instances(data)
    missing = sorted(set(want) - set(instances))
    extra = sorted(set(instances) - set(want))
    if missing or extra:
        raise SchematicError(f"{path}: {cell} instances missing {missing or 'none'}, not in the sizing file {extra or 'none'}")
    for name, wanted in want.items():
        found = instances[name]
        if found["model"] != wanted["model"]:
            raise SchematicError(f"{path}: {name} is {found['model']}, the sizing file gives {wanted['model']}")
        if found["nets"] != wanted["nets"]:
            raise SchematicError(f"{path}: {name} of {cell} is on {' '.join(found['nets'])}, expected {' '.join(wanted['nets'])}")
        for key, value in wanted["parameters"].items():
            got = found["parameters"].get(key)
            if not matches(got, value):
                raise SchematicError(f"{path}: {name} has {key}={got}, the sizing file gives {number_text(value)}")

        # Reject multipliers, because every unit is its own instance
        if wanted["model"] in CELLS and found["parameters"]:
            raise SchematicError(f"{path}: {name} of {cell} carries {' '.join(found['parameters'])}; repeat the instance instead")
        multiplier = found["parameters"].get("m")
        if multiplier is not None and not matches(multiplier, 1):
            raise SchematicError(f"{path}: {name} of {cell} has m={multiplier}; repeat the instance instead")


def check_netlist(cell, path, data):
    """Compare the subcircuits of a netlist with the sizing file."""
    source = Path(path).read_text()
    for line in source.splitlines():
        if "IS MISSING" in line:
            raise SchematicError(f"{path}: xschem found no symbol for {line.strip()!r}")
        if UNRESOLVED.search(line):
            raise SchematicError(f"{path}: xschem left a value unresolved in {line.strip()!r}")
    subcircuits = parse_netlist(path)
    first = next(iter(subcircuits))
    if first != cell:
        raise SchematicError(f"{path}: first subcircuit is {first}, expected {cell}")

    # Every subcircuit called must be written in the same netlist
    for name, (_ports, instances) in subcircuits.items():
        for instance, found in instances.items():
            model = found["model"]
            if not model.startswith("sky130_fd_pr__") and model not in subcircuits:
                raise SchematicError(f"{path}: {instance} of {name} calls {model}, which the netlist does not hold")

    for name, (ports, instances) in subcircuits.items():
        if name in CELLS:
            check_subcircuit(name, path, ports, instances, data)
    return subcircuits[cell][1]


def xschem_rc():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SchematicError("PDK_ROOT is not set")
    rc = Path(root) / XSCHEMRC
    if not rc.is_file():
        raise SchematicError(f"xschem setup {rc} not found")
    return rc


def build(cell, sizing=SIZING, out=None, work=None):
    """Netlist one cell with xschem and check it against the sizing file."""
    schematic = SCHEMATICS / f"{cell}.sch"
    if not schematic.is_file():
        raise SchematicError(f"schematic {schematic} not found")
    out = Path(out) if out else NETLISTS / f"{cell}.spice"
    work = Path(work).resolve() if work else WORK / cell

    # Read the sizes
    print(f"schematic: reading {sizing}", flush=True)
    data = load(sizing)
    tcl = tcl_sizes(data, cell)

    xschem = shutil.which("xschem")
    if not xschem:
        raise SchematicError("xschem not found on PATH")
    rc = xschem_rc()

    # Prepare the work folder
    home = work / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    sizes = work / "sizes.tcl"
    log_file = work / "xschem.log"
    written = work / f"{cell}.spice"
    for stale in (sizes, log_file, written):
        stale.unlink(missing_ok=True)
    sizes.write_text(tcl)
    print(f"schematic: wrote {sizes}", flush=True)

    # Run xschem
    # Every setting goes into one --tcl option, because xschem keeps only the last one given.
    # HOME is a private folder with .xschem in it, since xschem can exit without a netlist when that folder is missing.
    setup = f"set undo_type memory; source {{{sizes}}}; set lvs_netlist 1"
    command = [xschem, "-n", "-s", "-q", "-x", "-l", str(log_file), "--rcfile", str(rc), "--tcl", setup, "-o", str(work), str(schematic)]
    environment = dict(os.environ, HOME=str(home), XSCHEM_USER_LIBRARY_PATH=str(SCHEMATICS))
    print(f"schematic: running xschem on {schematic}", flush=True)
    run = subprocess.run(command, env=environment, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log = run.stdout + run.stderr
    if log_file.is_file():
        log += log_file.read_text()
    problems = "\n".join(line for line in log.splitlines() if re.search(r"error|warning|not found", line, re.IGNORECASE))
    if run.returncode != 0:
        raise SchematicError(f"xschem exited with {run.returncode} (see {log_file})\n{problems}".rstrip())
    if not written.is_file() or written.stat().st_size == 0:
        raise SchematicError(f"xschem wrote no netlist for {cell} (see {log_file})\n{problems}".rstrip())
    if problems:
        raise SchematicError(f"xschem reported problems (see {log_file})\n{problems}")

    # Check and install the netlist
    instances = check_netlist(cell, written, data)
    out.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(written, out)
    print(f"schematic: wrote {out} with {len(instances)} instances", flush=True)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="robgyra.schematic", description="Netlist a cell's xschem schematic")
    parser.add_argument("cell")
    parser.add_argument("--sizing", default=SIZING, help="sizing file (default design/sizing.toml)")
    parser.add_argument("--out", help="netlist to write (default netlist/CELL.spice)")
    parser.add_argument("--work", help="work folder (default build/schematic/CELL)")
    arguments = parser.parse_args(argv)
    try:
        build(arguments.cell, arguments.sizing, arguments.out, arguments.work)
    except (SizingError, SchematicError) as error:
        print(f"schematic: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
