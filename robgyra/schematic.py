"""Schematic netlists"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from robgyra.sizing import OTA_MOS, OTA_PASSIVE, OTA_PORTS, ROOT, SIZING, SizingError, load, mos_size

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

    passives = entry(data, "ota")
    for name, kind, _first, _second in OTA_PASSIVE:
        tables = [table for table in ("resistor", "capacitor") if isinstance(passives.get(table), dict) and kind in passives[table]]
        if len(tables) != 1:
            raise SizingError(f"sizing file needs {kind} in exactly one of ota.resistor and ota.capacitor")
        table = tables[0]
        model = entry(data, "ota", table, kind, "model")
        length = number(entry(data, "ota", table, kind, "l"), f"ota.{table}.{kind}.l")
        if table == "capacitor":
            width = number(entry(data, "ota", table, kind, "w"), f"ota.{table}.{kind}.w")
            sizes[name] = {"model": model, "W": width, "L": length}
        else:
            sizes[name] = {"model": model, "L": length}
    return sizes


# Cells whose instance sizes come from the sizing file
CELLS = {"ota": ota_sizes}
PORTS = {"ota": OTA_PORTS}


def number_text(value):
    return format(value, ".10g") if isinstance(value, float) else str(value)


def tcl_sizes(data):
    """Tcl that sets one array per cell, indexed by instance and parameter."""
    lines = ["# Sizes from the sizing file"]
    for cell, sizes_of in CELLS.items():
        for name, parameters in sizes_of(data).items():
            for key, value in parameters.items():
                if key != "model":
                    lines.append(f"set {cell}({name},{key}) {number_text(value)}")
    return "\n".join(lines) + "\n"


def parse_netlist(path):
    """Ports and instances of the first subcircuit of an xschem netlist."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        elif raw.strip() and not raw.startswith("*"):
            lines.append(raw.strip())

    ports = None
    ends = False
    instances = {}
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if ends:
            break
        if keyword == ".subckt":
            ports = words[2:]
        elif keyword == ".ends":
            ends = True
        elif keyword[0] == "x":
            nodes = [word for word in words[1:] if "=" not in word]
            parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            instances[words[0]] = {"nets": nodes[:-1], "model": nodes[-1], "parameters": parameters}
        elif not keyword.startswith("."):
            raise SchematicError(f"{path}: unexpected line {line!r}")
    if ports is None or not ends:
        raise SchematicError(f"{path} holds no .subckt ... .ends")
    return ports, instances


def check_netlist(cell, path, data):
    """Compare the instances of a netlist with the sizing file."""
    source = Path(path).read_text()
    for line in source.splitlines():
        if "IS MISSING" in line:
            raise SchematicError(f"{path}: xschem found no symbol for {line.strip()!r}")
        if UNRESOLVED.search(line):
            raise SchematicError(f"{path}: xschem left a value unresolved in {line.strip()!r}")
    ports, instances = parse_netlist(path)
    if cell in PORTS and ports != PORTS[cell]:
        raise SchematicError(f"{path}: ports are {' '.join(ports)}, expected {' '.join(PORTS[cell])}")
    if cell not in CELLS:
        return instances

    expected = CELLS[cell](data)
    missing = sorted(set(expected) - set(instances))
    extra = sorted(set(instances) - set(expected))
    if missing or extra:
        raise SchematicError(f"{path}: instances missing {missing or 'none'}, not in the sizing file {extra or 'none'}")
    for name, want in expected.items():
        found = instances[name]
        if found["model"] != want["model"]:
            raise SchematicError(f"{path}: {name} is {found['model']}, the sizing file gives {want['model']}")
        for key, value in want.items():
            if key == "model":
                continue
            got = found["parameters"].get(key)
            try:
                matches = got is not None and abs(float(got) - value) <= 1e-9 * max(1.0, abs(value))
            except ValueError:
                matches = False
            if not matches:
                raise SchematicError(f"{path}: {name} has {key}={got}, the sizing file gives {number_text(value)}")
    return instances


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
    tcl = tcl_sizes(data)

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
    print(f"schematic: running xschem on {schematic.relative_to(ROOT)}", flush=True)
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
