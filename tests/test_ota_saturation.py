"""OTA devices in saturation"""

import pytest

from robgyra import headroom, spice

SWING = 0.15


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


@pytest.mark.parametrize("corner, end, offset_inp, offset_inn", cases())
def test_devices_saturated(corner, end, offset_inp, offset_inn, ota_netlist, ota_bias, tmp_path, report):
    iy = ota_bias["iy_ua"][0] if end == "iymin" else ota_bias["iy_ua"][-1]
    vcm = ota_bias["vcm"]
    condition = f"{corner}, IY = {iy:g} uA, inp at {vcm + offset_inp:g} V, inn at {vcm + offset_inn:g} V"
    report(f"operating point at {condition}")
    devices = headroom.operating_point(
        ota_netlist, corner, ota_bias["ix_ua"], iy, vcm + offset_inp, vcm + offset_inn, vcm, tmp_path / f"{corner}_{end}",
        ota_bias["cascode_bias"],
    )

    # Compare every device's vds with what saturation needs
    report(f"{'device':8} {'vds':>8} {'vdsat':>8} {'vgs-vth':>8} {'needs':>8} {'margin':>8}  region (mV)")
    failures = []
    for device in devices:
        state = "" if device.margin >= 0 else "  OUT OF SATURATION"
        report(
            f"{device.name:8} {device.vds * 1e3:8.1f} {device.vdsat * 1e3:8.1f} {device.overdrive * 1e3:8.1f} "
            f"{device.need * 1e3:8.1f} {device.margin * 1e3:8.1f}  {device.region}{state}"
        )
        if device.margin < 0:
            failures.append(f"{device.name} (vds {device.vds * 1e3:.0f} mV, needs {device.need * 1e3:.0f} mV)")
    assert not failures, f"out of saturation at {condition}: " + ", ".join(failures)
