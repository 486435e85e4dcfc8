"""OTA schematic netlist"""

import os
import re
import subprocess
import sys
import tomllib

import pytest

from robgyra.sizing import OTA_MOS, OTA_PASSIVE, OTA_PORTS, ROOT, SIZING

CASES = ROOT / "tests" / "cases" / "schematic"
SCHEMATIC = ROOT / "xschem" / "ota.sch"
SYMBOL = ROOT / "xschem" / "ota.sym"

# Size attributes of each kit symbol
SIZED = {
    "nfet_01v8": ("W", "L", "nf"),
    "pfet_01v8": ("W", "L", "nf"),
    "res_xhigh_po_0p69": ("L",),
    "cap_mim_m3_1": ("W", "L"),
}


def build(tmp_path, sizing=SIZING, search_path=None):
    out = tmp_path / "ota.spice"
    command = [sys.executable, "-m", "robgyra.schematic", "ota", "--sizing", str(sizing),
               "--out", str(out), "--work", str(tmp_path / "work")]
    environment = dict(os.environ)
    if search_path is not None:
        environment["PATH"] = str(search_path)
    print(f"building ota from {sizing}", flush=True)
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
        if kind in ota.get("resistor", {}):
            entry = ota["resistor"][kind]
            expected[name] = (entry["model"], [first, second, "vss"], {"L": entry["l"], "m": 1})
        else:
            entry = ota["capacitor"][kind]
            expected[name] = (entry["model"], [first, second], {"W": entry["w"], "L": entry["l"], "m": 1})
    return expected


def check_against(netlist, sizing):
    cell, ports, instances = read_netlist(netlist)
    assert cell == "ota"
    assert ports == OTA_PORTS
    expected = expected_instances(sizing)
    assert sorted(instances) == sorted(expected)
    for name, (model, nets, parameters) in expected.items():
        found = instances[name]
        print(f"checking {name} {' '.join(found['nets'])} {found['model']}", flush=True)
        assert found["model"] == model, name
        assert found["nets"] == nets, name
        for key, value in parameters.items():
            assert found["parameters"].get(key) == pytest.approx(value, rel=1e-9), f"{name} {key}"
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

