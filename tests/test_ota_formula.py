"""OTA Gm against its formula"""

import pytest

from robgyra import spice

# A factor of 2 in the formula is far outside this
TOLERANCE = 0.15

BENCH = """
vdd vdd 0 {{vdd}}
vss vss 0 0
iix vdd ix dc {ix_reference}u
iiy vdd iy dc {iy_reference}u
{cascode}
vinp inp 0 dc {vcm} ac 0.5
vinn inn 0 dc {vcm} ac 0.5 180
vout out 0 dc {vcm}
xdut inp inn out ix iy vcp vcn vdd vss ota

* RE carries no current at zero input, so a copy of it with 1 mV across gives its value
{probe}
vprobe_a probe_a 0 dc 0.3
vprobe_b probe_b 0 dc 0.301

.control
op
print {vectors}
let re_probe = 1e-3 / -i(vprobe_b)
print re_probe
ac lin 1 100k 100k
let gm_real = real(i(vout))
let gm_imag = imag(i(vout))
print gm_real gm_imag
.endc
.end
"""


def instance(instances, name):
    for found in instances:
        if found.name.lower() == name.lower():
            return found
    pytest.fail(f"the OTA netlist has no instance {name}")


def probe_line(resistor):
    """Resistor instance line moved to the probe nets."""
    words = resistor.line.split()
    if words[1:3] != list(resistor.nets[:2]):
        pytest.fail(f"cannot move {resistor.name} to the probe nets: {resistor.line}")
    return " ".join(["XReprobe", "probe_a", "probe_b"] + words[3:])


@pytest.mark.parametrize("corner", list(spice.corners()))
def test_gm_matches_formula(corner, ota_netlist, ota_bias, tmp_path, report):
    instances = spice.instances(ota_netlist, "ota")
    inputs = [instance(instances, name) for name in ("XMin1", "XMin2")]
    folds = [instance(instances, name) for name in ("XMp1", "XMp2")]
    ytail = instance(instances, "XMy")
    resistor = instance(instances, "XRe")

    # Run the operating point and AC at the nominal IY
    vectors = {}
    for device in inputs + folds + [ytail]:
        for parameter in ("gm", "gmbs", "id"):
            vectors[device.name, parameter] = spice.mos_vector("xdut", device, parameter)
    body = BENCH.format(
        ix_reference=ota_bias["ix_ua"] / 4,
        iy_reference=ota_bias["iy_nominal_ua"] / 4,
        cascode=ota_bias["cascode_bias"],
        vcm=ota_bias["vcm"],
        probe=probe_line(resistor),
        vectors=" ".join(vectors.values()),
    )
    report(f"{corner}: operating point and AC at IY = {ota_bias['iy_nominal_ua']:g} uA")
    result = spice.run(body, corner, tmp_path / corner, includes=[ota_netlist])

    def value(name, parameter):
        return result.value(vectors[name, parameter])

    # Take the formula's terms from the operating point
    # IX is the current of the input pair, which includes the correction devices' share of IY.
    gm_in = sum(value(d.name, "gm") for d in inputs) / 2
    gmbs_in = sum(value(d.name, "gmbs") for d in inputs) / 2
    n = (gm_in + gmbs_in) / gm_in
    re = result.value("re_probe")
    iy = abs(value(ytail.name, "id"))
    ip = sum(abs(value(d.name, "id")) for d in folds) / 2
    ix = sum(abs(value(d.name, "id")) for d in inputs)
    formula = 2 * (iy / (2 * ip - ix)) / (n * re + 2 / gm_in)
    simulated = result.value("gm_real")
    error = simulated / formula - 1

    report(
        f"{corner}: gm_in = {gm_in * 1e6:.1f} uS, n = {n:.3f}, RE = {re / 1e3:.2f} kOhm, "
        f"gm_in*RE = {gm_in * re:.2f}, IY = {iy * 1e6:.2f} uA, IP = {ip * 1e6:.2f} uA, IX = {ix * 1e6:.2f} uA"
    )
    report(
        f"{corner}: Gm formula {formula * 1e6:.2f} uS, simulated {simulated * 1e6:.2f} uS, "
        f"error {100 * error:+.1f} % (tolerance {100 * TOLERANCE:.0f} %)"
    )
    assert abs(error) <= TOLERANCE, f"{corner}: simulated Gm is {100 * error:+.1f} % from the formula"


# Runner corners

def test_corner_headers_choose_passives(report):
    for name, resistor, capacitor in (("tt", "nom", "nom"), ("ss_cold", "high", "high"), ("ff_hot", "low", "low")):
        header = spice.model_header(spice.corner_by_name(name))
        report(f"{name}: res {resistor}, cap {capacitor}")
        assert f"continuous/parameters_res_{resistor}.spice" in header
        assert f"continuous/parameters_cap_{capacitor}.spice" in header
        rescap = "res_typical__cap_typical" if resistor == "nom" else f"res_{resistor}__cap_{capacitor}"
        assert f"rescap/{rescap}.spice" in header


def test_unknown_corner_fails():
    with pytest.raises(spice.SpiceError, match="unknown corner 'nokit'"):
        spice.corner_by_name("nokit")


def test_wrong_process_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nprocess = "nokit"\nvdd = 1.8\ntemp = 27\n')
    with pytest.raises(spice.SpiceError, match="process 'nokit'"):
        spice.corners(limits)


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(spice.SpiceError, match="model library .* not found"):
        spice.model_header(spice.corner_by_name("tt"))
