"""Schematic netlists"""

import os
import re
import subprocess
import sys
import tomllib

import pytest

from robgyra.sizing import GYRATOR_CAP, GYRATOR_OTA, GYRATOR_PORTS, OTA_MOS, OTA_PASSIVE, OTA_PORTS, ROOT, SIZING

CASES = ROOT / "tests" / "cases" / "schematic"
SCHEMATIC = ROOT / "xschem" / "ota.sch"
SYMBOL = ROOT / "xschem" / "ota.sym"
GYRATOR_SCHEMATIC = ROOT / "xschem" / "gyrator.sch"
GYRATOR_SYMBOL = ROOT / "xschem" / "gyrator.sym"

# Size attributes of each kit symbol
SIZED = {
    "nfet_01v8": ("W", "L", "nf"),
    "pfet_01v8": ("W", "L", "nf"),
    "res_xhigh_po_0p69": ("L",),
    "cap_mim_m3_1": ("W", "L"),
}


def build(tmp_path, sizing=SIZING, search_path=None, cell="ota"):
    out = tmp_path / f"{cell}.spice"
    command = [sys.executable, "-m", "robgyra.schematic", cell, "--sizing", str(sizing),
               "--out", str(out), "--work", str(tmp_path / "work")]
    environment = dict(os.environ)
    if search_path is not None:
        environment["PATH"] = str(search_path)
    print(f"building {cell} from {sizing}", flush=True)
    run = subprocess.run(command, cwd=ROOT, env=environment, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    print(run.stdout + run.stderr, flush=True)
    return run, out


def read_netlist(path):
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+"):
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.startswith("*"):
            lines.append(raw)
    header = [line.split() for line in lines if line.lower().startswith(".subckt")]
    assert len(header) == 1, "expected exactly one .subckt"
    assert lines[0].lower().startswith(".subckt")
    assert lines[-1].strip().lower() == ".ends"
    instances = {}
    for line in lines[1:-1]:
        words = line.split()
        nodes = [word for word in words if "=" not in word]
        instances[words[0]] = {
            "nets": nodes[1:-1],
            "model": nodes[-1],
            "parameters": {key: float(value) for key, value in (word.split("=", 1) for word in words if "=" in word)},
        }
    return header[0][1], header[0][2:], instances


def expected_instances(sizing):
    with open(sizing, "rb") as handle:
        ota = tomllib.load(handle)["ota"]
    expected = {}
    for name, group, drain, gate, source, bulk, units in OTA_MOS:
        device = ota["device"][group]
        fingers = device["fingers"] * units
        expected[name] = (device["model"], [drain, gate, source, bulk],
                          {"W": device["w"] * fingers, "L": device["l"], "nf": fingers, "m": 1})
    for name, kind, first, second in OTA_PASSIVE:
        entry = ota["resistor"][kind]
        expected[name] = (entry["model"], [first, second, "vss"], {"L": entry["l"], "m": 1})
    return expected


def compare_instances(instances, expected):
    """Every expected instance with its model, nets and sizes, and no other."""
    assert sorted(instances) == sorted(expected)
    for name, (model, nets, parameters) in expected.items():
        found = instances[name]
        print(f"checking {name} {' '.join(found['nets'])} {found['model']}", flush=True)
        assert found["model"] == model, name
        assert found["nets"] == nets, name
        for key, value in parameters.items():
            assert found["parameters"].get(key) == pytest.approx(value, rel=1e-9), f"{name} {key}"


def check_against(netlist, sizing):
    cell, ports, instances = read_netlist(netlist)
    assert cell == "ota"
    assert ports == OTA_PORTS
    compare_instances(instances, expected_instances(sizing))
    return instances


def test_netlist_has_every_instance_with_its_nets_and_sizes(tmp_path):
    run, out = build(tmp_path)
    assert run.returncode == 0
    instances = check_against(out, SIZING)
    for name, found in instances.items():
        assert name.startswith("X") and found["model"].startswith("sky130_fd_pr__"), name


def test_changed_width_reaches_the_netlist(tmp_path):
    sizing = tmp_path / "sizing.toml"
    text = SIZING.read_text()
    section = text.index("[ota.device.gain]")
    line = re.compile(r"^w = .*$", re.MULTILINE).search(text, section)
    sizing.write_text(text[:line.start()] + "w = 7.5" + text[line.end():])
    with open(sizing, "rb") as handle:
        assert tomllib.load(handle)["ota"]["device"]["gain"]["w"] == 7.5

    run, out = build(tmp_path, sizing)
    assert run.returncode == 0
    instances = check_against(out, sizing)
    fingers = instances["XMq1"]["parameters"]["nf"]
    assert instances["XMq1"]["parameters"]["W"] == pytest.approx(7.5 * fingers)
    assert instances["XMq2"]["parameters"]["W"] == pytest.approx(7.5 * fingers)


@pytest.mark.parametrize("case, message", [
    ("missing.toml", "not found"),
    ("garbled.toml", "is not TOML"),
    ("input_only.toml", "lacks ota.device.tail"),
    ("text_fingers.toml", "fingers"),
])
def test_bad_sizing_file_fails(tmp_path, case, message):
    run, out = build(tmp_path, CASES / case)
    assert run.returncode != 0
    assert message in run.stderr
    assert not out.exists()


def test_sizing_file_without_ce_devices_fails(tmp_path):
    sizing = tmp_path / "sizing.toml"
    text = SIZING.read_text()
    start = text.index("[ota.device.ce]")
    end = text.index("\n[", start + 1)
    sizing.write_text(text[:start] + text[end + 1:])
    with open(sizing, "rb") as handle:
        assert "ce" not in tomllib.load(handle)["ota"]["device"]

    run, out = build(tmp_path, sizing)
    assert run.returncode != 0
    assert "lacks ota.device.ce" in run.stderr
    assert not out.exists()


def test_missing_xschem_fails(tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    run, out = build(tmp_path, search_path=empty)
    assert run.returncode != 0
    assert "xschem not found" in run.stderr
    assert not out.exists()


def test_xschem_without_netlist_fails(tmp_path):
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "xschem").write_text("#!/bin/sh\nexit 0\n")
    (fake / "xschem").chmod(0o755)
    run, out = build(tmp_path, search_path=fake)
    assert run.returncode != 0
    assert "wrote no netlist" in run.stderr
    assert not out.exists()


def test_schematic_takes_every_size_from_the_sizing_file():
    blocks = re.findall(r"^C \{(\S+)\} [-\d. ]+ \{name=(\S+)\n(.*?)\}$", SCHEMATIC.read_text(), re.MULTILINE | re.DOTALL)
    devices = {f"X{name}": (symbol, body) for symbol, name, body in blocks if symbol.startswith("sky130_fd_pr/")}
    assert sorted(devices) == sorted(expected_instances(SIZING))
    for name, (symbol, body) in devices.items():
        print(f"checking {name} ({symbol})", flush=True)
        kind = symbol.split("/")[1].removesuffix(".sym")
        for key in SIZED[kind]:
            assert re.search(rf"^{key}=tcleval\(\$ota\({name},{key}\)\)$", body, re.MULTILINE), f"{name} {key}"


def test_symbol_pins_follow_the_ports():
    pins = re.findall(r"^B 5 .*\{name=(\w+) ", SYMBOL.read_text(), re.MULTILINE)
    assert pins == OTA_PORTS


# Gyrator

def read_subcircuits(path):
    """Ports and instances of every subcircuit of a netlist, by name."""
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+"):
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.startswith("*"):
            lines.append(raw)
    subcircuits = {}
    current = None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            assert current is None, f"nested .subckt {words[1]}"
            assert words[1] not in subcircuits, f"{words[1]} written twice"
            current = words[1]
            subcircuits[current] = (words[2:], {})
        elif words[0].lower() == ".ends":
            current = None
        else:
            assert current is not None, f"line outside a subcircuit: {line}"
            nodes = [word for word in words if "=" not in word]
            subcircuits[current][1][words[0]] = {
                "nets": nodes[1:-1],
                "model": nodes[-1],
                "parameters": {key: float(value) for key, value in (word.split("=", 1) for word in words if "=" in word)},
            }
    assert current is None, f"{current} has no .ends"
    return subcircuits


def expected_gyrator(sizing):
    with open(sizing, "rb") as handle:
        gyrator = tomllib.load(handle)["gyrator"]
    expected = {}
    for name, inp, inn, out in GYRATOR_OTA:
        expected[name] = ("ota", [inp, inn, out, "ix", "iy", "vcp", "vcn", "vdd", "vss"], {})
    prefix, model, top, bottom = GYRATOR_CAP
    side = gyrator["c_unit_side_um"]
    for index in range(1, gyrator["c_units"] + 1):
        expected[f"{prefix}{index}"] = (model, [top, bottom], {"W": side, "L": side, "m": 1})
    return expected


def check_gyrator(netlist, sizing):
    subcircuits = read_subcircuits(netlist)
    assert list(subcircuits) == ["gyrator", "ota"]
    ports, instances = subcircuits["gyrator"]
    assert ports == GYRATOR_PORTS
    expected = expected_gyrator(sizing)
    assert sorted(instances) == sorted(expected)
    for name, (model, nets, parameters) in expected.items():
        found = instances[name]
        print(f"checking {name} {' '.join(found['nets'])} {found['model']}", flush=True)
        assert found["model"] == model, name
        assert found["nets"] == nets, name
        assert sorted(found["parameters"]) == sorted(parameters), name
        for key, value in parameters.items():
            assert found["parameters"][key] == pytest.approx(value, rel=1e-9), f"{name} {key}"

    # Check the OTA that the gyrator's netlist carries
    ports, instances = subcircuits["ota"]
    assert ports == OTA_PORTS
    compare_instances(instances, expected_instances(sizing))
    return subcircuits["gyrator"][1]


def change_units(tmp_path, count, side):
    sizing = tmp_path / "sizing.toml"
    text = SIZING.read_text()
    section = text.index("[gyrator]")
    for key, value in (("c_units", count), ("c_unit_side_um", side)):
        line = re.compile(rf"^{key} = .*$", re.MULTILINE).search(text, section)
        text = text[:line.start()] + f"{key} = {value}" + text[line.end():]
    sizing.write_text(text)
    with open(sizing, "rb") as handle:
        gyrator = tomllib.load(handle)["gyrator"]
    assert (gyrator["c_units"], gyrator["c_unit_side_um"]) == (count, side)
    return sizing


def test_gyrator_netlist_has_every_instance_with_its_nets_and_units(tmp_path):
    run, out = build(tmp_path, cell="gyrator")
    assert run.returncode == 0
    instances = check_gyrator(out, SIZING)
    with open(SIZING, "rb") as handle:
        count = tomllib.load(handle)["gyrator"]["c_units"]
    assert sum(name.startswith(GYRATOR_CAP[0]) for name in instances) == count


def test_changed_unit_count_reaches_the_gyrator_netlist(tmp_path):
    sizing = change_units(tmp_path, 5, 9.5)
    run, out = build(tmp_path, sizing, cell="gyrator")
    assert run.returncode == 0
    instances = check_gyrator(out, sizing)
    units = sorted(name for name in instances if name.startswith(GYRATOR_CAP[0]))
    assert units == [f"{GYRATOR_CAP[0]}{index}" for index in range(1, 6)]
    assert all(instances[name]["parameters"]["W"] == pytest.approx(9.5) for name in units)


def test_ota_build_needs_no_gyrator_table(tmp_path):
    sizing = tmp_path / "sizing.toml"
    text = SIZING.read_text()
    start = text.index("[gyrator]")
    end = text.index("\n[", start + 1)
    sizing.write_text(text[:start] + text[end + 1:])
    with open(sizing, "rb") as handle:
        assert "gyrator" not in tomllib.load(handle)

    run, out = build(tmp_path, sizing)
    assert run.returncode == 0
    check_against(out, sizing)


@pytest.mark.parametrize("case, message", [
    ("missing.toml", "not found"),
    ("garbled.toml", "is not TOML"),
    ("no_gyrator.toml", "has no [gyrator] table"),
    ("gyrator_not_table.toml", "has no [gyrator] table"),
    ("gyrator_no_side.toml", "lacks gyrator.c_unit_side_um"),
    ("gyrator_negative_side.toml", "gyrator.c_unit_side_um must be a positive number"),
    ("gyrator_text_units.toml", "gyrator.c_units must be a whole number"),
    ("gyrator_fraction_units.toml", "gyrator.c_units must be a whole number"),
])
def test_bad_gyrator_sizing_fails(tmp_path, case, message):
    run, out = build(tmp_path, CASES / case, cell="gyrator")
    assert run.returncode != 0
    assert message in run.stderr
    assert not out.exists()


def test_gyrator_without_ota_schematic_fails(tmp_path, monkeypatch):
    from robgyra import schematic

    # Netlist a copy of the schematics that lacks ota.sch
    folder = tmp_path / "xschem"
    folder.mkdir()
    for name in ("gyrator.sch", "gyrator.sym", "ota.sym"):
        (folder / name).write_text((ROOT / "xschem" / name).read_text())
    monkeypatch.setattr(schematic, "SCHEMATICS", folder)
    with pytest.raises(schematic.SchematicError, match="subcircuit ota holds no instances") as error:
        schematic.build("gyrator", out=tmp_path / "gyrator.spice", work=tmp_path / "work")
    print(f"build stopped with: {error.value}", flush=True)
    assert not (tmp_path / "gyrator.spice").exists()


def test_gyrator_schematic_takes_its_units_from_the_sizing_file():
    text = GYRATOR_SCHEMATIC.read_text()
    blocks = re.findall(r"^C \{(\S+)\} [-\d. ]+ \{name=([^\s}]+)(.*?)\}$", text, re.MULTILINE | re.DOTALL)
    otas = sorted(name for symbol, name, _body in blocks if symbol == "ota.sym")
    assert otas == [name for name, _inp, _inn, _out in GYRATOR_OTA]
    capacitors = [(name, body) for symbol, name, body in blocks if symbol == "sky130_fd_pr/cap_mim_m3_1.sym"]
    assert len(capacitors) == 1
    name, body = capacitors[0]
    group = GYRATOR_CAP[0]
    assert name == f"tcleval($gyrator({group},names))"
    for key in SIZED["cap_mim_m3_1"]:
        assert re.search(rf"^{key}=tcleval\(\$gyrator\({group},{key}\)\)$", body, re.MULTILINE), key
    assert re.search(r"^MF=1$", body, re.MULTILINE)
    assert "lab=x}" in text


def test_gyrator_symbol_pins_follow_the_ports():
    pins = re.findall(r"^B 5 .*\{name=(\w+) ", GYRATOR_SYMBOL.read_text(), re.MULTILINE)
    assert pins == GYRATOR_PORTS


@pytest.mark.parametrize("old, new, message", [
    ("XG3 x vcm b", "XG3 a vcm b", "XG3 of gyrator is on a vcm b"),
    ("XG1 a vcm x ix iy vcp vcn vdd vss ota", "XG1 a vcm x ix iy vcp vcn vdd vss ota m=2", "repeat the instance"),
    ("XC1 x vss sky130_fd_pr__cap_mim_m3_1", "XC1 x vss sky130_fd_pr__cap_mim_m4_2", "XC1 is sky130_fd_pr__cap_mim_m4_2"),
    ("XC2 x vss", "XC2 vss x", "XC2 of gyrator is on vss x"),
    ("XC1 x vss sky130_fd_pr__cap_mim_m3_1 W=", "XC1 x vss sky130_fd_pr__cap_mim_m3_1 W=1", "XC1 has W="),
    ("m=1\n.ends\n\n* expanding", "m=2\n.ends\n\n* expanding", "m=2"),
    (".subckt ota", ".subckt ota_copy", "calls ota, which the netlist does not hold"),
    ("\nXC1 ", "\n*XC1 ", "instances missing ['XC1']"),
])
def test_gyrator_check_rejects_a_changed_netlist(tmp_path, old, new, message):
    from robgyra import schematic, sizing

    run, out = build(tmp_path, cell="gyrator")
    assert run.returncode == 0
    text = out.read_text()
    assert old in text, old
    changed = tmp_path / "changed.spice"
    changed.write_text(text.replace(old, new, 1))
    print(f"checking a netlist with {new.splitlines()[0]!r}", flush=True)
    with pytest.raises(schematic.SchematicError) as error:
        schematic.check_netlist("gyrator", changed, sizing.load(SIZING))
    print(f"check stopped with: {error.value}", flush=True)
    assert message in str(error.value)
