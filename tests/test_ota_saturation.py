"""OTA devices in saturation"""

import pytest

from robgyra import spice

MARGIN = 0.05
WEAK_INVERSION_VT = 4
BOLTZMANN_OVER_Q = 8.617333e-5
SWING = 0.15
PARAMETERS = ("vds", "vgs", "vth", "vdsat", "id")

BENCH = """
vdd vdd 0 {{vdd}}
vss vss 0 0
iix vdd ix dc {ix}u
iiy vdd iy dc {iy}u
vinp inp 0 dc {vinp}
vinn inn 0 dc {vinn}
vout out 0 dc {vcm}
xdut inp inn out ix iy vdd vss ota

.control
op
print {vectors}
.endc
.end
"""


def cases():
    """Corner, IY end and input offsets of every operating point."""
    found = []
    for corner in spice.corners():
        for end in ("iymin", "iymax"):
            found.append(pytest.param(corner, end, 0.0, 0.0, id=f"{corner}-{end}"))

    # Move one input at a time by the peak with the other at vcm, as in the gyrator, then both
    for end in ("iymin", "iymax"):
        for swing in (SWING, -SWING):
            millivolts = f"{swing * 1e3:+.0f}mV"
            found.append(pytest.param("ss_cold", end, swing, 0.0, id=f"ss_cold-{end}-vd{millivolts}-inp"))
            found.append(pytest.param("ss_cold", end, 0.0, -swing, id=f"ss_cold-{end}-vd{millivolts}-inn"))
            found.append(
                pytest.param("ss_cold", end, swing / 2, -swing / 2, id=f"ss_cold-{end}-vd{millivolts}-both")
            )
    return found


def required(vdsat, overdrive, temperature):
    """Least vds that keeps a device in saturation."""
    need = vdsat + MARGIN
    if overdrive < 0:
        need = max(need, WEAK_INVERSION_VT * BOLTZMANN_OVER_Q * (temperature + 273.15))
    return need


@pytest.mark.parametrize("corner, end, offset_inp, offset_inn", cases())
def test_devices_saturated(corner, end, offset_inp, offset_inn, ota_netlist, ota_mos, ota_bias, tmp_path, report):
    iy = ota_bias["iy_ua"][0] if end == "iymin" else ota_bias["iy_ua"][-1]
    vcm = ota_bias["vcm"]
    vectors = {(m.name, p): spice.mos_vector("xdut", m, p) for m in ota_mos for p in PARAMETERS}
    body = BENCH.format(
        ix=ota_bias["ix_ua"],
        iy=iy,
        vinp=vcm + offset_inp,
        vinn=vcm + offset_inn,
        vcm=vcm,
        vectors=" ".join(vectors.values()),
    )

    # Run the operating point
    condition = f"{corner}, IY = {iy:g} uA, inp at {vcm + offset_inp:g} V, inn at {vcm + offset_inn:g} V"
    report(f"operating point at {condition}")
    folder = tmp_path / f"{corner}_{end}"
    result = spice.run(body, corner, folder, includes=[ota_netlist])
    temperature = spice.corner_by_name(corner).temp

    # Compare every device's vds with what saturation needs
    report(f"{'device':8} {'vds':>8} {'vdsat':>8} {'vgs-vth':>8} {'needs':>8} {'margin':>8}  region (mV)")
    failures = []
    for m in ota_mos:
        vds, vgs, vth, vdsat = (result.value(vectors[m.name, p]) for p in ("vds", "vgs", "vth", "vdsat"))
        overdrive = vgs - vth
        need = required(vdsat, overdrive, temperature)
        margin = vds - need
        region = "weak" if overdrive < 0 else "strong"
        state = "" if margin >= 0 else "  OUT OF SATURATION"
        report(
            f"{m.name:8} {vds * 1e3:8.1f} {vdsat * 1e3:8.1f} {overdrive * 1e3:8.1f} "
            f"{need * 1e3:8.1f} {margin * 1e3:8.1f}  {region}{state}"
        )
        if margin < 0:
            failures.append(f"{m.name} (vds {vds * 1e3:.0f} mV, needs {need * 1e3:.0f} mV)")
    assert not failures, f"out of saturation at {condition}: " + ", ".join(failures)
