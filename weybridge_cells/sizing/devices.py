# ------------------------------------------------------------------------------
# devices.py        Transistor tables of the core cells
# ------------------------------------------------------------------------------

from dataclasses import dataclass

# ---- drawing limits ----------------------------------------------------------
MIN_FINGER_W = 0.5
MIN_L        = {"nmos": 0.45, "pmos": 0.4}
MODEL        = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}


@dataclass(frozen=True)
class Mos:
    """`units` parallel units, each a stack of `series` devices of w/l."""
    name: str
    kind: str
    w: float
    l: float
    d: str
    g: str
    s: str
    b: str
    units: int = 1
    series: int = 1

    def __post_init__(self):
        if self.kind not in MODEL:
            raise ValueError(f"{self.name}: unknown device kind {self.kind!r}")
        if self.w < MIN_FINGER_W or self.l < MIN_L[self.kind]:
            raise ValueError(f"{self.name}: {self.w}/{self.l} is below the drawing limits")
        if self.units < 1 or self.series < 1:
            raise ValueError(f"{self.name}: units and series must be at least 1")

    @property
    def ratio(self):
        return self.units * self.w / (self.series * self.l)

    @property
    def area(self):
        return self.units * self.series * self.w * self.l

    def describe(self):
        stack = f" in series x{self.series}" if self.series > 1 else ""
        return f"{self.units} x {self.w:g}/{self.l:g}{stack}"

    def instances(self):
        """(instance name, d, g, s, b) of every kit device, one unit at a time."""
        rows = []
        for unit in range(self.units):
            tag = f"{self.name}_{unit + 1}" if self.units > 1 else self.name
            nodes = [self.d] + [f"{tag}_s{k}" for k in range(1, self.series)] + [self.s]
            for k in range(self.series):
                name = f"{tag}_{k + 1}" if self.series > 1 else tag
                rows.append((name, nodes[k], self.g, nodes[k + 1], self.b))
        return rows

    def spice(self):
        return [f"X{name} {d} {g} {s} {b} {MODEL[self.kind]} w={self.w:g}u l={self.l:g}u ng=1 m=1"
                for name, d, g, s, b in self.instances()]


@dataclass(frozen=True)
class Mim:
    name: str
    w: float
    l: float
    top: str
    bottom: str

    # kit area and fringe figures of cap_cmim
    AREA_F_PER_UM2 = 1.5e-15
    FRINGE_F_PER_UM = 40e-18

    @property
    def farads(self):
        return self.w * self.l * self.AREA_F_PER_UM2 + 2 * (self.w + self.l) * self.FRINGE_F_PER_UM

    def spice(self):
        return [f"X{self.name} {self.top} {self.bottom} cap_cmim w={self.w:g}e-6 l={self.l:g}e-6 m=1"]
