"""ngspice runner"""

import math
import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

from robgyra.sizing import ROOT

LIMITS = ROOT / "signoff" / "vco.limits.toml"
COMBINED = Path("sky130A") / "libs.tech" / "combined"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVE_CORNERS = ("high", "low")

# The kit's own init settings, which signoff runs with too, and one thread
SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

FIGURE = re.compile(r"^\s*(\S+)\s+=\s+(\S+)\s*$")
FAILURE = re.compile(
    r"^\s*(error|fatal)\b|\berror:|aborted|interrupted|timestep too small|singular matrix|"
    r"iteration limit reached|no convergence|is not available",
    re.IGNORECASE,
)


class SpiceError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str | None = None
    cap: str | None = None


@dataclass
class Result:
    folder: Path
    log: str
    values: dict

    def value(self, name):
        """The one finite value printed under a name."""
        found = self.values.get(name.lower())
        if not found:
            raise SpiceError(f"ngspice printed no {name} (see {self.folder / 'run.log'})")
        if len(found) != 1:
            raise SpiceError(f"ngspice printed {name} {len(found)} times (see {self.folder / 'run.log'})")
        if not math.isfinite(found[0]):
            raise SpiceError(f"ngspice printed {name} = {found[0]} (see {self.folder / 'run.log'})")
        return found[0]


def corners(path=LIMITS):
    """Corners of the limits file, by name."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"limits file {path} not found")
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise SpiceError(f"limits file {path} is not TOML: {error}") from error

    found = {}
    for entry in data.get("corner", []):
        try:
            corner = Corner(
                name=entry["name"],
                process=entry["process"],
                vdd=float(entry["vdd"]),
                temp=float(entry["temp"]),
                res=entry.get("res"),
                cap=entry.get("cap"),
            )
        except KeyError as error:
            raise SpiceError(f"a corner in {path} lacks {error}") from error
        check_corner(corner)
        found[corner.name] = corner
    if not found:
        raise SpiceError(f"limits file {path} names no corner")
    return found


def corner_by_name(name, path=LIMITS):
    known = corners(path)
    if name not in known:
        raise SpiceError(f"unknown corner {name!r}; {Path(path).name} names {', '.join(known)}")
    return known[name]


def check_corner(corner):
    if corner.process not in PROCESSES:
        raise SpiceError(f"corner {corner.name}: process {corner.process!r} is not one of {', '.join(PROCESSES)}")
    if (corner.res is None) != (corner.cap is None):
        raise SpiceError(f"corner {corner.name}: res and cap must be given together")
    for kind, level in (("res", corner.res), ("cap", corner.cap)):
        if level is not None and level not in PASSIVE_CORNERS:
            raise SpiceError(f"corner {corner.name}: {kind} {level!r} is not high or low")


def kit_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    library = Path(root) / COMBINED / "sky130.lib.spice"
    if not library.is_file():
        raise SpiceError(f"model library {library} not found")
    return library


def model_header(corner):
    """Model lines of a corner, taken from the kit's section for its process."""
    check_corner(corner)
    library = kit_library()
    lines = library.read_text().splitlines()

    # Cut the process section out of the library
    start = f".lib {corner.process}"
    end = f".endl {corner.process}"
    try:
        first = next(i for i, line in enumerate(lines) if line.strip() == start)
        last = next(i for i in range(first, len(lines)) if lines[i].strip() == end)
    except StopIteration:
        raise SpiceError(f"{library} has no section {corner.process}") from None
    section = [line.strip() for line in lines[first + 1:last]]
    section = [line for line in section if line and not line.startswith("*")]

    # Swap the nominal resistor and capacitor files for the corner's own
    if corner.res is not None:
        swaps = {
            "continuous/parameters_res_nom.spice": f"continuous/parameters_res_{corner.res}.spice",
            "continuous/parameters_cap_nom.spice": f"continuous/parameters_cap_{corner.cap}.spice",
            "rescap/res_typical__cap_typical.spice": f"rescap/res_{corner.res}__cap_{corner.cap}.spice",
            "rescap/res_typical__cap_typical__lin.spice": f"rescap/res_{corner.res}__cap_{corner.cap}__lin.spice",
        }
        for nominal, chosen in swaps.items():
            line = f".include {nominal}"
            if section.count(line) != 1:
                raise SpiceError(f"section {corner.process} of {library} does not include {nominal} once")
            section[section.index(line)] = f".include {chosen}"

    # Make the includes absolute
    header = []
    for line in section:
        if line.startswith(".include"):
            target = library.parent / line.split(None, 1)[1].strip("\"'")
            if not target.is_file():
                raise SpiceError(f"model file {target} not found")
            line = f".include {target}"
        header.append(line)
    return "\n".join(header) + "\n"


def deck(body, corner, includes=()):
    parts = [
        f"* robgyra run at {corner.name}",
        model_header(corner).rstrip("\n"),
        ".option seed=1",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
    ]
    for include in includes:
        include = Path(include)
        if not include.is_file():
            raise SpiceError(f"netlist {include} not found")
        parts.append(f".include {include.resolve()}")
    parts.append(body.rstrip("\n"))
    if not body.rstrip().lower().endswith(".end"):
        parts.append(".end")
    return "\n".join(parts) + "\n"


def parse(log):
    values = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            number = float(match.group(2))
        except ValueError:
            continue
        values.setdefault(match.group(1).lower(), []).append(number)
    return values


def run(body, corner, folder, includes=()):
    """Run a deck body at a corner in its own folder and read its name = value lines."""
    if isinstance(corner, str):
        corner = corner_by_name(corner)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # Write the deck and its init file
    (folder / "deck.sp").write_text(deck(body, corner, includes))
    (folder / ".spiceinit").write_text(SPICEINIT)

    # Run ngspice in the folder
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        process = subprocess.run(
            ["ngspice", "-b", "deck.sp"],
            cwd=folder,
            env=environment,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
        )
    except FileNotFoundError as error:
        raise SpiceError("ngspice is not installed") from error
    log = process.stdout
    (folder / "run.log").write_text(log)

    # Reject a failed or partial run
    if process.returncode != 0:
        raise SpiceError(f"ngspice exited with {process.returncode} at {corner.name} (see {folder / 'run.log'})")
    failures = [line.strip() for line in log.splitlines() if FAILURE.search(line)]
    if failures:
        raise SpiceError(f"ngspice reported at {corner.name}: {failures[0]} (see {folder / 'run.log'})")
    return Result(folder=folder, log=log, values=parse(log))


# Netlists

@dataclass(frozen=True)
class Instance:
    name: str
    nets: tuple
    model: str
    line: str


def instances(netlist, subckt):
    """Subcircuit instances of a cell in a netlist, with their nets and model."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise SpiceError(f"netlist {netlist} not found")

    # Join continuation lines and drop comments
    lines = []
    for raw in netlist.read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)

    # Read the X lines of the cell
    found = []
    inside = False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == subckt.lower():
            inside = True
        elif keyword == ".ends" and inside:
            return found
        elif inside and keyword.startswith("x"):
            positional = [word for word in words[1:] if "=" not in word]
            if len(positional) < 2:
                raise SpiceError(f"{netlist}: cannot read instance line {line!r}")
            found.append(Instance(words[0], tuple(positional[:-1]), positional[-1], line))
    raise SpiceError(f"{netlist} has no complete subcircuit {subckt}")


def mos_vector(parent, instance, parameter):
    """ngspice vector of a parameter of the kit transistor inside an instance, for example its vds."""
    return f"@m.{parent.lower()}.{instance.name.lower()}.m{instance.model.lower()}[{parameter}]"
