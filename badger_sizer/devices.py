from dataclasses import dataclass

from scipy import constants

from .printing import fixed, significant

COMMAND = "badger-sizer size"
ROOM = 27.0
TEMPERATURES = (0.0, 85.0)          # the rows of the specification table
PROCESS_CORNERS = ("tt", "ss", "ff")
VDD = 1.8


class SizingError(Exception):
    pass


def kelvin(celsius):
    return celsius + constants.zero_Celsius


def ptat(temperature):
    return kelvin(temperature) / kelvin(ROOM)


# DEVICES

@dataclass(frozen=True)
class Device:
    kind: str           # nfet or pfet
    length: float       # um
    fingers: int
    finger_width: float

    @property
    def width(self):
        return self.fingers * self.finger_width

    def toml(self):
        return (f'{{device = "{self.kind}", l_um = {fixed(self.length, 3)}, '
                f"w_um = {significant(self.finger_width)}, fingers = {self.fingers}}}")


@dataclass(frozen=True)
class Bias:
    vcm: float
    vcasn: float
    vcasp: float


@dataclass
class Point:
    """One device at one operating point. Voltages are magnitudes."""
    vgs: float
    vds: float
    vsb: float
    current: float
    gm: float = 0.0
    gds: float = 0.0
    gmb: float = 0.0
    vdsat: float = 0.0
    cgg: float = 0.0

    @property
    def margin(self):
        return self.vds - self.vdsat


class Lookup:
    """Table lookups of whole devices, at one process corner and temperature."""

    def __init__(self, tables, corner, temperature):
        self.tables, self.corner, self.temperature = tables, corner, temperature

    def get(self, device, quantity, vgs, vds, vsb):
        value = self.tables.lookup(device.kind, quantity, l=device.length, vgs=vgs, vds=vds, vsb=vsb,
                                   corner=self.corner, temperature=self.temperature)
        return value if quantity == "vdsat" else value * device.width

    def vgs(self, device, current, vds, vsb):
        return self.tables.vgs_for_current(device.kind, self.corner, self.temperature, device.length,
                                           vds, vsb, current / device.width)

    def point(self, device, current, vds, vsb, vgs=None):
        # the tables start at a VDS of 50 mV; a device below it keeps its own VDS, so its margin fails
        table_vds = max(float(vds), 0.05)
        vgs = self.vgs(device, current, table_vds, vsb) if vgs is None else vgs
        found = Point(vgs, float(vds), float(vsb), current)
        for name in ("gm", "gds", "gmb", "vdsat", "cgg"):
            setattr(found, name, float(self.get(device, name, vgs, table_vds, vsb)))
        return found
