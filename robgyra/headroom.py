"""OTA device headroom"""

from dataclasses import dataclass

from robgyra import spice

MARGIN = 0.05
WEAK_INVERSION_VT = 4
BOLTZMANN_OVER_Q = 8.617333e-5
PARAMETERS = ("vds", "vgs", "vth", "vdsat", "id", "gm")

BENCH = """
vdd vdd 0 {{vdd}}
vss vss 0 0
iix vdd ix dc {ix_reference}u
iiy vdd iy dc {iy_reference}u
{cascode}
vinp inp 0 dc {vinp}
vinn inn 0 dc {vinn}
vout out 0 dc {vout}
xdut inp inn out ix iy vcp vcn vdd vss ota

.control
op
print {vectors}
.endc
.end
"""


@dataclass(frozen=True)
class Headroom:
    name: str
    vds: float
    vdsat: float
    overdrive: float
    need: float
    current: float
    gm: float

    @property
    def margin(self):
        return self.vds - self.need

    @property
    def region(self):
        return "weak" if self.overdrive < 0 else "strong"


def required(vdsat, overdrive, temperature):
    """Least vds that keeps a device in saturation."""
    need = vdsat + MARGIN
    if overdrive < 0:
        need = max(need, WEAK_INVERSION_VT * BOLTZMANN_OVER_Q * (temperature + 273.15))
    return need


def operating_point(netlist, corner, ix_ua, iy_ua, vinp, vinn, vout, folder, cascode):
    """Drain-source voltage against what saturation needs, for every MOS device of the OTA at its IX and IY."""
    # Leave out MOS capacitors, whose drain and source are one net
    devices = [i for i in spice.instances(netlist, "ota") if "fet" in i.model and i.nets[0] != i.nets[2]]
    if not devices:
        raise spice.SpiceError(f"{netlist} holds no MOS instance in the ota subcircuit")
    vectors = {(m.name, p): spice.mos_vector("xdut", m, p) for m in devices for p in PARAMETERS}
    body = BENCH.format(ix_reference=ix_ua / 4, iy_reference=iy_ua / 4, cascode=cascode, vinp=vinp, vinn=vinn, vout=vout, vectors=" ".join(vectors.values()))
    result = spice.run(body, corner, folder, includes=[netlist])
    temperature = spice.corner_by_name(corner).temp if isinstance(corner, str) else corner.temp

    found = []
    for m in devices:
        vds, vgs, vth, vdsat, current, gm = (result.value(vectors[m.name, p]) for p in PARAMETERS)
        overdrive = vgs - vth
        found.append(Headroom(m.name, vds, vdsat, overdrive, required(vdsat, overdrive, temperature), abs(current), gm))
    return found
