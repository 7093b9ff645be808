"""Layout plans: device columns, contacts, wires and pins on the HatchSite row."""

from __future__ import annotations

import math
from dataclasses import dataclass, field

from hatch_sizer import template as T
from hatch_sizer.template import RULES as R, snap

# Magic layer names of the ihp-sg13g2 technology that a plan may paint
LAYERS = {
    "ndiff", "pdiff", "nfet", "pfet", "poly", "ndc", "pdc", "pc",
    "metal1", "via1", "metal2", "nwell", "psd", "psc", "nsd", "nsc",
}
# paint order: wells, diffusion, poly, metal, then cuts, so that Magic composes
# transistors and keeps every cut
PAINT_ORDER = [
    "nwell", "ndiff", "pdiff", "psd", "nsd", "poly", "nfet", "pfet",
    "metal1", "metal2", "ndc", "pdc", "psc", "nsc", "pc", "via1",
]
RAILS = {"n": "VSS", "p": "VDD"}


class PlanError(ValueError):
    """A plan that the generator can't place on the row."""


def finger_count(width: float | None, row: str) -> int:
    """Fingers of a width in its row: one up to the band's largest finger (0.71 um NMOS, 1.07 um PMOS),
    then one more past each multiple of it."""
    if not width:
        return 0
    return max(1, math.ceil(width / T.MAX_FINGER[row] - 1e-9))


def split_width(width: float | None, count: int) -> list[float | None]:
    """A width in `count` fingers on the 5 nm grid, the wider ones first."""
    if not width:
        return [None] * count
    units = round(width / T.GRID)
    base, rest = divmod(units, count)
    return [snap((base + (1 if i < rest else 0)) * T.GRID) for i in range(count)]


def fingers(wn: float | None, wp: float | None) -> list[tuple[float | None, float | None]]:
    """(NMOS, PMOS) width of each finger of a device pair: as many fingers as the wider need asks,
    each row split over the fingers that it needs itself, and None in a row past them."""
    need_n, need_p = finger_count(wn, "n"), finger_count(wp, "p")
    count = max(need_n, need_p)
    n = split_width(wn, need_n) + [None] * (count - need_n)
    p = split_width(wp, need_p) + [None] * (count - need_p)
    return list(zip(n, p))


@dataclass(frozen=True)
class Box:
    layer: str
    x0: float
    y0: float
    x1: float
    y1: float

    def __post_init__(self):
        if self.layer not in LAYERS:
            raise PlanError(f"unknown layer '{self.layer}'")
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise PlanError(f"empty {self.layer} box ({self.x0}, {self.y0}) to ({self.x1}, {self.y1})")

    @property
    def width(self) -> float:
        return round(self.x1 - self.x0, 4)

    @property
    def height(self) -> float:
        return round(self.y1 - self.y0, 4)

    @property
    def rect(self) -> tuple[float, float, float, float]:
        return (self.x0, self.y0, self.x1, self.y1)


@dataclass(frozen=True)
class Label:
    text: str
    layer: str
    x0: float
    y0: float
    x1: float
    y1: float
    port: int
    use: str  # signal, power or ground
    direction: str  # input, output or inout


def box(layer: str, x0: float, y0: float, x1: float, y1: float) -> Box:
    return Box(layer, snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))


# columns

@dataclass
class Contact:
    """Contacted diffusion: one column of cuts in each row that names a net."""

    n: str | None = None
    p: str | None = None
    x: float = 0.0  # left edge of the cut, set by placement

    @property
    def rows(self) -> dict[str, str]:
        return {row: net for row, net in (("n", self.n), ("p", self.p)) if net}

    @property
    def centre(self) -> float:
        return snap(self.x + R.cnt_size / 2)


@dataclass
class Gate:
    """A poly gate crossing the NMOS row, the PMOS row or both."""

    net: str
    wn: float | None = None
    wp: float | None = None
    length: float = R.gat_width
    contact: float | None = None  # x of the gate contact's centre; None puts it on the gate
    net_p: str | None = None  # a PMOS half on another net splits the poly in the channel
    contact_p: float | None = None
    x: float = 0.0

    @property
    def split(self) -> bool:
        return self.net_p is not None and self.net_p != self.net

    @property
    def rows(self) -> dict[str, float]:
        return {row: w for row, w in (("n", self.wn), ("p", self.wp)) if w}

    @property
    def centre(self) -> float:
        return snap(self.x + self.length / 2)


@dataclass
class Break:
    """End of the diffusion runs, with Act.b or more to the next run."""

    space: float = R.act_space
    x: float = 0.0


Column = Contact | Gate | Break

# A contact needs Activ of its cut and Cnt.c on both sides; beside a narrower gate that Activ is a pad
# wider than the gate's, which keeps Gat.d from the gate, so the cut stands Gat.d + Cnt.c from it.
SHORTEST_CONTACTED = round(R.cnt_size + 2 * R.cnt_activ_enc, 4)
NARROW_CONTACT_TO_GATE = round(R.gat_to_activ + R.cnt_activ_enc, 4)


def contact_to_gate(contact: Contact, gate: Gate) -> float:
    """Space from a contact's cut to a gate beside it: Cnt.f, or more beside a gate too narrow for a cut."""
    narrow = any(row in contact.rows and width < SHORTEST_CONTACTED - 1e-9 for row, width in gate.rows.items())
    return max(R.cnt_activ_to_gate, NARROW_CONTACT_TO_GATE) if narrow else R.cnt_activ_to_gate


@dataclass
class Wire:
    layer: str
    net: str
    points: list[tuple[float, float]]
    width: float


@dataclass
class Via:
    net: str
    x: float
    y: float
    m1: str
    m2: str


@dataclass
class Pin:
    net: str
    m2: int
    m1: int
    direction: str = "input"


@dataclass
class Plan:
    name: str
    sites: int | None = None
    left: float = T.ACTIV_MARGIN
    columns: list[Column] = field(default_factory=list)
    wires: list[Wire] = field(default_factory=list)
    pins: list[Pin] = field(default_factory=list)
    vias: list[Via] = field(default_factory=list)
    ties: bool = False

    # building

    def contact(self, n: str | None = None, p: str | None = None) -> Contact:
        column = Contact(n, p)
        self.columns.append(column)
        return column

    def gate(self, net: str, wn: float | None = None, wp: float | None = None,
             length: float = R.gat_width, contact: float | None = None,
             net_p: str | None = None, contact_p: float | None = None) -> Gate:
        column = Gate(net, wn, wp, length, contact, net_p, contact_p)
        self.columns.append(column)
        return column

    def diffusion_break(self, space: float = R.act_space) -> Break:
        column = Break(space)
        self.columns.append(column)
        return column

    def wire(self, layer: str, net: str, points: list[tuple[float, float]], width: float | None = None) -> Wire:
        if layer not in ("metal1", "metal2", "poly"):
            raise PlanError(f"{self.name}: wires run on metal1, metal2 or poly, not '{layer}'")
        default = {"metal1": R.m1_width, "metal2": R.m2_width, "poly": R.gat_width}[layer]
        wire = Wire(layer, net, [(snap(x), snap(y)) for x, y in points], width or default)
        self.wires.append(wire)
        return wire

    def via(self, net: str, x: float, y: float, m1: str = "h", m2: str = "v") -> Via:
        """A Via1 with its Metal1 and Metal2 pads; m1 and m2 say which way each pad takes its end cap."""
        if m1 not in ("h", "v") or m2 not in ("h", "v"):
            raise PlanError(f"{self.name}: via end caps run 'h' or 'v'")
        via = Via(net, snap(x), snap(y), m1, m2)
        self.vias.append(via)
        return via

    def pin(self, net: str, m2: int, m1: int, direction: str = "input") -> Pin:
        pin = Pin(net, m2, m1, direction)
        self.pins.append(pin)
        return pin

    # placement

    def place(self) -> float:
        """Set every column's x from the column model; return the right edge of the last Activ."""
        x = self.left
        previous: Column | None = None
        for column in self.columns:
            if isinstance(column, Contact):
                if isinstance(previous, Contact):
                    raise PlanError(f"{self.name}: two contact columns in a row need a gate or a break between them")
                if previous is None or isinstance(previous, Break):
                    x += R.cnt_activ_enc
                else:
                    x += contact_to_gate(column, previous)
                column.x = snap(x)
                x += R.cnt_size
            elif isinstance(column, Gate):
                if not column.rows:
                    raise PlanError(f"{self.name}: gate {column.net} crosses no row")
                for row, width in column.rows.items():
                    if width < R.act_width - 1e-9:
                        raise PlanError(f"{self.name}: {row}-row finger of {width} um under gate {column.net} "
                                        f"is under Act.a ({R.act_width} um)")
                if column.length < R.gat_width:
                    raise PlanError(f"{self.name}: gate {column.net} is {column.length} um long, under Gat.a ({R.gat_width})")
                if previous is None or isinstance(previous, Break):
                    x += R.act_extension
                elif isinstance(previous, Contact):
                    x += contact_to_gate(previous, column)
                else:
                    x += R.gat_space
                column.x = snap(x)
                x += column.length
            else:
                if previous is None or isinstance(previous, Break):
                    raise PlanError(f"{self.name}: a break must follow a device column")
                if column.space < R.act_space:
                    raise PlanError(f"{self.name}: break of {column.space} um is under Act.b ({R.act_space})")
                x += self._run_end(previous)
                column.x = snap(x)
                x += column.space
            previous = column
        if previous is None:
            return 0.0
        if isinstance(previous, Break):
            raise PlanError(f"{self.name}: the last column is a break")
        return snap(x + self._run_end(previous))

    @staticmethod
    def _run_end(column: Column) -> float:
        return R.cnt_activ_enc if isinstance(column, Contact) else R.act_extension

    def width_sites(self) -> int:
        right = self.place()
        needed = T.sites_for(right + T.ACTIV_MARGIN) if self.columns else 1
        sites = self.sites or needed
        if sites < needed:
            raise PlanError(f"{self.name}: columns need {needed} sites, the plan gives {sites}")
        return sites

    def width(self) -> float:
        return T.cell_width(self.width_sites())
