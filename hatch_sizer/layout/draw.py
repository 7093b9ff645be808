"""Turn a placed plan into Magic boxes and port labels."""

from __future__ import annotations

from dataclasses import dataclass

from hatch_sizer import template as T
from hatch_sizer.template import RULES as R, snap
from hatch_sizer.layout.plan import Box, Break, Contact, Gate, Label, Plan, PlanError, RAILS, SHORTEST_CONTACTED, box

PIN_PAD = (0.29, 0.21)
CHANNEL_CENTRE = snap((T.GATE_CHANNEL[0] + T.GATE_CHANNEL[1]) / 2)
BAND = {"n": T.NMOS_BAND, "p": T.PMOS_BAND}
DIFF = {"n": "ndiff", "p": "pdiff"}
FET = {"n": "nfet", "p": "pfet"}
CUT = {"n": "ndc", "p": "pdc"}


@dataclass
class Drawing:
    name: str
    width: float
    boxes: list[Box]
    labels: list[Label]


def band_y(row: str, width: float) -> tuple[float, float]:
    """Activ of a finger, anchored at the outer edge of its band."""
    low, high = BAND[row]
    if row == "n":
        return low, snap(low + width)
    return snap(high - width), high


@dataclass
class Run:
    """One continuous diffusion of a row. Gates may differ in width where a contact column lies
    between them; Activ then steps down Gat.d before the narrower gate, and the cuts stay within
    the narrower width."""

    row: str
    columns: list

    def width_of(self, gate: Gate) -> float:
        return gate.rows[self.row]

    @property
    def x0(self) -> float:
        first = self.columns[0]
        return snap(first.x - (R.cnt_activ_enc if isinstance(first, Contact) else R.act_extension))

    @property
    def x1(self) -> float:
        last = self.columns[-1]
        right = last.x + (R.cnt_size if isinstance(last, Contact) else last.length)
        return snap(right + (R.cnt_activ_enc if isinstance(last, Contact) else R.act_extension))

    def neighbours(self, index: int) -> list[Gate]:
        return [self.columns[i] for i in (index - 1, index + 1)
                if 0 <= i < len(self.columns) and isinstance(self.columns[i], Gate)]

    def contact_width(self, index: int) -> float:
        """The narrower gate's width beside the contact, and at least what a cut needs (a pad then)."""
        return max(min(self.width_of(g) for g in self.neighbours(index)), SHORTEST_CONTACTED)

    def pads(self) -> list[tuple[float, float, float]]:
        """(x0, x1, width) of the Activ that a contact needs where every gate beside it is narrower."""
        out = []
        for index, column in enumerate(self.columns):
            if isinstance(column, Contact):
                width = self.contact_width(index)
                if all(self.width_of(g) < width - 1e-9 for g in self.neighbours(index)):
                    out.append((snap(column.x - R.cnt_activ_enc), snap(column.x + R.cnt_size + R.cnt_activ_enc),
                                width))
        return out

    def activ(self) -> list[tuple[float, float, float]]:
        """(x0, x1, width) of each gate's Activ rectangle."""
        out = []
        for index, gate in enumerate(self.columns):
            if not isinstance(gate, Gate):
                continue
            width = self.width_of(gate)
            edges = []
            for step in (-1, 1):
                near = index + step
                if not 0 <= near < len(self.columns):
                    edges.append(gate.x - R.act_extension if step < 0 else gate.x + gate.length + R.act_extension)
                    continue
                column = self.columns[near]
                if isinstance(column, Gate):
                    # shared uncontacted diffusion (a series node) reaches the neighbour's poly
                    edges.append(column.x + column.length if step < 0 else column.x)
                    continue
                edge = column.x - R.cnt_activ_enc if step < 0 else column.x + R.cnt_size + R.cnt_activ_enc
                beyond = index + 2 * step
                if 0 <= beyond < len(self.columns) and self.width_of(self.columns[beyond]) < width:
                    other = self.columns[beyond]
                    edge = (other.x + other.length + R.gat_to_activ) if step < 0 else (other.x - R.gat_to_activ)
                edges.append(edge)
            out.append((snap(edges[0]), snap(edges[1]), width))
        return out


def present(column, row: str) -> bool:
    if isinstance(column, Contact):
        return row in column.rows
    if isinstance(column, Gate):
        return row in column.rows
    return False


def runs(plan: Plan, row: str) -> list[Run]:
    groups: list[list] = []
    current: list = []
    for column in plan.columns:
        if present(column, row):
            current.append(column)
        elif current:
            groups.append(current)
            current = []
    if current:
        groups.append(current)

    result = []
    for group in groups:
        run = Run(row, group)
        gates = [g for g in group if isinstance(g, Gate)]
        if not gates:
            raise PlanError(f"{plan.name}: a {row}-row diffusion has no gate")
        for gate in gates:
            width = run.width_of(gate)
            if width > T.MAX_FINGER[row] + 1e-9:
                raise PlanError(f"{plan.name}: {row}-row finger of {width} um is wider than the band ({T.MAX_FINGER[row]} um)")
            if width < R.act_width - 1e-9:
                raise PlanError(f"{plan.name}: {row}-row finger of {width} um is under Act.a ({R.act_width} um)")
        for left, right in zip(group, group[1:]):
            if isinstance(left, Gate) and isinstance(right, Gate) and run.width_of(left) != run.width_of(right):
                raise PlanError(f"{plan.name}: gates {left.net} and {right.net} share an uncontacted {row}-row "
                                f"diffusion but differ in width")
        for index, column in enumerate(group):
            if isinstance(column, Contact) and run.contact_width(index) < SHORTEST_CONTACTED - 1e-9:
                raise PlanError(f"{plan.name}: {row}-row finger of {run.contact_width(index)} um can't hold "
                                f"a contact ({SHORTEST_CONTACTED} um)")
        result.append(run)

    for left, right in zip(result, result[1:]):
        if right.x0 - left.x1 < R.act_space - 1e-9:
            raise PlanError(f"{plan.name}: {row}-row diffusions {left.x1} and {right.x0} are closer than Act.b")
    return result


def cuts_across(y0: float, y1: float, anchor: str = "low") -> list[float]:
    """Lower edges of the cuts that fit between y0 and y1 with Cnt.c on both ends.

    Finger cuts are packed against the rail side ("low" for NMOS, "high" for PMOS), so that the
    Metal1 over them leaves the inner part of the band free for wiring."""
    span = y1 - y0 - 2 * R.cnt_activ_enc
    count = int((span + R.cnt_space + 1e-9) // (R.cnt_size + R.cnt_space))
    if count < 1:
        return []
    pitch = R.cnt_size + R.cnt_space
    slack = span - (count * pitch - R.cnt_space)
    start = y0 + R.cnt_activ_enc + {"low": 0.0, "centre": slack / 2, "high": slack}[anchor]
    return [snap(start + i * pitch) for i in range(count)]


def draw(plan: Plan) -> Drawing:
    width = plan.width()
    boxes: list[Box] = []
    labels: list[Label] = []

    boxes.append(box("nwell", -T.NWELL_SIDE_OVERHANG, T.NWELL_Y[0], width + T.NWELL_SIDE_OVERHANG, T.NWELL_Y[1]))
    boxes.append(box("metal1", 0, T.VSS_RAIL[0], width, T.VSS_RAIL[1]))
    boxes.append(box("metal1", 0, T.VDD_RAIL[0], width, T.VDD_RAIL[1]))

    if plan.ties:
        boxes += tie_boxes()

    all_runs = {row: runs(plan, row) for row in ("n", "p")}
    # Metal1 of every net other than the contacts', which a contact's Metal1 must keep M1.b from
    metal1: list[tuple[str, Box]] = [("VSS", boxes[1]), ("VDD", boxes[2])]
    shapes: list[Box] = []
    for column in plan.columns:
        if isinstance(column, Gate):
            drawn = gate_boxes(plan, column, all_runs)
            shapes += drawn
            metal1 += gate_metal1(column, drawn)
    for wire in plan.wires:
        drawn = wire_boxes(wire)
        shapes += drawn
        metal1 += [(wire.net, b) for b in drawn if b.layer == "metal1"]
    check_via_spacing(plan)
    for via in plan.vias:
        drawn = via_boxes(via)
        shapes += drawn
        metal1 += [(via.net, b) for b in drawn if b.layer == "metal1"]
    pads = [pin_pad(plan, pin, width) for pin in plan.pins]
    metal1 += [(pin.net, pad) for pin, pad in zip(plan.pins, pads)]

    for row, row_runs in all_runs.items():
        for run in row_runs:
            for x0, x1, finger in run.activ() + run.pads():
                y0, y1 = band_y(row, finger)
                boxes.append(box(DIFF[row], x0, y0, x1, y1))
            for index, column in enumerate(run.columns):
                if isinstance(column, Contact):
                    y0, y1 = band_y(row, run.contact_width(index))
                    boxes += contact_boxes(column, row, y0, y1, metal1, plan.name)
    boxes += shapes
    check_track_room(plan, width)

    port = 1
    for pin, pad in zip(plan.pins, pads):
        boxes.append(pad)
        labels.append(Label(pin.net, "metal1", pad.x0, pad.y0, pad.x1, pad.y1, port, "signal", pin.direction))
        port += 1
    labels.append(Label("VDD", "metal1", 0, T.VDD_RAIL[0], width, T.VDD_RAIL[1], port, "power", "inout"))
    labels.append(Label("VSS", "metal1", 0, T.VSS_RAIL[0], width, T.VSS_RAIL[1], port + 1, "ground", "inout"))

    check_margins(plan.name, width, boxes)
    return Drawing(plan.name, width, boxes, labels)


def pin_pad(plan: Plan, pin, width: float) -> Box:
    x, y = T.m2_track(pin.m2), T.m1_track(pin.m1)
    if pin.m1 in T.RAIL_TRACKS:
        raise PlanError(f"{plan.name}: pin {pin.net} sits on rail track {pin.m1}")
    if abs(y - T.VSS_RAIL[1]) < PIN_PAD[1] / 2 + R.m1_space - 1e-9 or \
            abs(T.VDD_RAIL[0] - y) < PIN_PAD[1] / 2 + R.m1_space - 1e-9:
        raise PlanError(f"{plan.name}: pin {pin.net} on track {pin.m1} leaves a Via1 landing closer than "
                        f"M1.b to a rail")
    if not 0 < x < width:
        raise PlanError(f"{plan.name}: pin {pin.net} on Metal2 track {pin.m2} lies outside the cell")
    return box("metal1", x - PIN_PAD[0] / 2, y - PIN_PAD[1] / 2, x + PIN_PAD[0] / 2, y + PIN_PAD[1] / 2)


def contact_boxes(column: Contact, row: str, y0: float, y1: float,
                  metal1: list[tuple[str, Box]] = (), name: str = "") -> list[Box]:
    """Cuts and Metal1 of a contacted diffusion. The cuts fill the finger from the rail side; where the
    Metal1 of the full stack would come closer than M1.b to another net's Metal1 (a wire, a via, a gate
    contact or a pin), the cuts farthest from the rail are left out, so that a growing finger never
    reaches wiring. A contact that can't keep even one cut clear is a plan error."""
    cuts = cuts_across(y0, y1, "low" if row == "n" else "high")
    if row == "p":
        cuts = cuts[::-1]  # from the rail side
    net = column.rows[row]
    x0, x1 = column.x, snap(column.x + R.cnt_size)
    for count in range(len(cuts), 0, -1):
        kept = sorted(cuts[:count])
        low, high = snap(kept[0] - R.m1_cnt_endcap), snap(kept[-1] + R.cnt_size + R.m1_cnt_endcap)
        pad = [box("metal1", x0, low, x1, high)]
        if net == RAILS[row]:
            if row == "n":
                pad.append(box("metal1", x0, T.VSS_RAIL[1] - 0.01, x1, low))
            else:
                pad.append(box("metal1", x0, high, x1, T.VDD_RAIL[0] + 0.01))
        blocked = [(other, shape) for other, shape in metal1 if other != net
                   and any(T.closer_than(p.rect, shape.rect, R.m1_space) for p in pad)]
        if not blocked:
            return [box(CUT[row], x0, c, x1, c + R.cnt_size) for c in kept] + pad
    other, shape = blocked[0]
    raise PlanError(f"{name}: the {row}-row contact of {net} at x {x0} comes closer than M1.b to Metal1 of "
                    f"{other} at ({shape.x0}, {shape.y0}) to ({shape.x1}, {shape.y1}) even with one cut")


def gate_metal1(gate: Gate, drawn: list[Box]) -> list[tuple[str, Box]]:
    """Metal1 of a gate's contacts with their nets: a split gate's lower contact is the NMOS half's."""
    pads = [b for b in drawn if b.layer == "metal1"]
    if gate.split:
        pads.sort(key=lambda b: b.y0)
        return [(gate.net, pads[0]), (gate.net_p, pads[1])]
    return [(gate.net, b) for b in pads]


# The router lands on an input pin with a Metal2 wire of M2.d (0.72 um of a 0.20 um wire) on the pin's
# Metal2 track, Mn.b from the cell's other Metal2 above and below (issue 5's block stalled on pins with less).
TRACK_ROOM = round(R.m2_area / R.m2_width + 2 * R.m2_space, 4)


def track_room(plan: Plan, pin) -> float:
    """Length of the pin's Metal2 track, through the pin's crossing, that no other net's Metal2 comes
    within Mn.b of (a 0.20 um wire on the track), bounded by the cell's top and bottom edges."""
    x, y = T.m2_track(pin.m2), T.m1_track(pin.m1)
    half = R.m2_width / 2
    others = [b for wire in plan.wires if wire.layer == "metal2" and wire.net != pin.net
              for b in wire_boxes(wire)]
    others += [b for via in plan.vias if via.net != pin.net for b in via_boxes(via) if b.layer == "metal2"]
    low, high = 0.0, T.ROW_HEIGHT
    for b in others:
        if b.x0 >= x + half + R.m2_space - 1e-9 or b.x1 <= x - half - R.m2_space + 1e-9:
            continue
        if b.y1 <= y:
            low = max(low, b.y1)
        elif b.y0 >= y:
            high = min(high, b.y0)
        else:
            return 0.0
    return round(high - low, 4)


def check_track_room(plan: Plan, width: float) -> None:
    for pin in plan.pins:
        if pin.direction != "input":
            continue
        room = track_room(plan, pin)
        if room < TRACK_ROOM - 1e-9:
            raise PlanError(f"{plan.name}: input pin {pin.net} has {room:.3f} um of its Metal2 track "
                            f"(track {pin.m2}) free of other nets' Metal2, under {TRACK_ROOM} um")


def gate_boxes(plan: Plan, gate: Gate, all_runs: dict) -> list[Box]:
    heights = {row: band_y(row, width) for row, width in gate.rows.items()}
    x0, x1 = gate.x, snap(gate.x + gate.length)
    out = [box(FET[row], x0, y0, x1, y1) for row, (y0, y1) in heights.items()]
    if gate.split:
        if set(heights) != {"n", "p"}:
            raise PlanError(f"{plan.name}: split gate {gate.net}/{gate.net_p} must cross both rows")
        return out + split_gate_boxes(plan, gate, heights)

    bottom = heights["n"][0] - R.gat_endcap if "n" in heights else CHANNEL_CENTRE - 0.15
    top = heights["p"][1] + R.gat_endcap if "p" in heights else CHANNEL_CENTRE + 0.15
    out.append(box("poly", x0, bottom, x1, top))
    centre = gate.centre if gate.contact is None else snap(gate.contact)
    return out + gate_contact(x0, x1, centre, CHANNEL_CENTRE, CHANNEL_CENTRE - 0.15, CHANNEL_CENTRE + 0.15)


# A split gate stops its NMOS half at 1.39 and starts its PMOS half at 1.57 (Gat.b apart, both end
# caps past Gat.c). Each half takes its contact sideways, the NMOS one low and the PMOS one high, so
# each cut stays Cnt.e from its own band.
SPLIT_N_TOP = 1.39
SPLIT_P_BOTTOM = 1.57
SPLIT_N_CUT = 1.41
SPLIT_P_CUT = 1.59


def split_gate_boxes(plan: Plan, gate: Gate, heights: dict) -> list[Box]:
    x0, x1 = gate.x, snap(gate.x + gate.length)
    if gate.contact is None or gate.contact_p is None:
        raise PlanError(f"{plan.name}: split gate {gate.net}/{gate.net_p} needs both contact positions")
    half_pad = R.cnt_size / 2 + R.cnt_poly_enc
    for side, centre in (("NMOS", gate.contact), ("PMOS", gate.contact_p)):
        if x0 - half_pad - R.gat_space + 1e-9 < centre < x1 + half_pad + R.gat_space - 1e-9:
            raise PlanError(f"{plan.name}: the {side} contact of split gate {gate.net}/{gate.net_p} "
                            f"at x {centre} is within Gat.b of its gate")
    if (gate.contact - gate.centre) * (gate.contact_p - gate.centre) > 0:
        raise PlanError(f"{plan.name}: split gate {gate.net}/{gate.net_p} needs its contacts on opposite sides")
    out = [box("poly", x0, heights["n"][0] - R.gat_endcap, x1, SPLIT_N_TOP),
           box("poly", x0, SPLIT_P_BOTTOM, x1, heights["p"][1] + R.gat_endcap)]
    n_strip = (SPLIT_N_TOP - R.gat_width, SPLIT_N_TOP)
    p_strip = (SPLIT_P_BOTTOM, SPLIT_P_BOTTOM + R.gat_width)
    out += gate_contact(x0, x1, snap(gate.contact), SPLIT_N_CUT, *n_strip)
    out += gate_contact(x0, x1, snap(gate.contact_p), SPLIT_P_CUT, *p_strip)
    return out


def gate_contact(x0: float, x1: float, centre: float, cut_centre: float, strip_y0: float, strip_y1: float) -> list[Box]:
    """Poly pad, cut and Metal1 of a gate contact at (centre, cut_centre), joined to the gate by a poly strip."""
    half_pad = R.cnt_size / 2 + R.cnt_poly_enc
    half_cut = R.cnt_size / 2
    out = [box("poly", centre - half_pad, cut_centre - half_pad, centre + half_pad, cut_centre + half_pad)]
    if centre - half_pad > x1 or centre + half_pad < x0:
        out.append(box("poly", min(centre, x0), strip_y0, max(centre, x1), strip_y1))
    out.append(box("metal1", centre - half_cut, cut_centre - half_cut - R.m1_cnt_endcap,
                   centre + half_cut, cut_centre + half_cut + R.m1_cnt_endcap))
    out.append(box("pc", centre - half_cut, cut_centre - half_cut, centre + half_cut, cut_centre + half_cut))
    return out


# Magic merges Via1 cuts that stand exactly V1.b apart when it reads the GDS back, which shorts
# two nets in lvs although drc passes, so cuts of different nets keep one grid step more.
VIA_SPACE_OTHER_NET = round(R.v1_space + 0.005, 4)


def check_via_spacing(plan: Plan) -> None:
    for index, first in enumerate(plan.vias):
        for second in plan.vias[index + 1:]:
            if first.net == second.net:
                continue
            dx = max(abs(first.x - second.x) - R.v1_size, 0.0)
            dy = max(abs(first.y - second.y) - R.v1_size, 0.0)
            if (dx * dx + dy * dy) ** 0.5 < VIA_SPACE_OTHER_NET - 1e-9:
                raise PlanError(f"{plan.name}: Via1 of {first.net} at ({first.x}, {first.y}) and of {second.net} "
                                f"at ({second.x}, {second.y}) are closer than {VIA_SPACE_OTHER_NET} um")


def via_boxes(via) -> list[Box]:
    half_cut = R.v1_size / 2
    # Magic's via1 area carries a 5 nm border around the 0.19 um cut
    area = half_cut + 0.005
    wide = half_cut + R.m1_v1_endcap
    narrow = half_cut + R.m1_v1_enc
    m1 = (wide, narrow) if via.m1 == "h" else (narrow, wide)
    wide2 = half_cut + R.m2_v1_endcap
    narrow2 = max(half_cut + R.m2_v1_enc, R.m2_width / 2)
    m2 = (wide2, narrow2) if via.m2 == "h" else (narrow2, wide2)
    return [
        box("metal1", via.x - m1[0], via.y - m1[1], via.x + m1[0], via.y + m1[1]),
        box("metal2", via.x - m2[0], via.y - m2[1], via.x + m2[0], via.y + m2[1]),
        box("via1", via.x - area, via.y - area, via.x + area, via.y + area),
    ]


def wire_boxes(wire) -> list[Box]:
    half = wire.width / 2
    if len(wire.points) < 2:
        x, y = wire.points[0]
        return [box(wire.layer, x - half, y - half, x + half, y + half)]
    out = []
    for (xa, ya), (xb, yb) in zip(wire.points, wire.points[1:]):
        if xa != xb and ya != yb:
            raise PlanError(f"wire {wire.net} on {wire.layer} bends off the grid from ({xa}, {ya}) to ({xb}, {yb})")
        out.append(box(wire.layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half))
    return out


def tie_boxes() -> list[Box]:
    """Substrate tie on the VSS line and well tie on the VDD line of tap_1."""
    x0, x1 = T.TIE_ACTIV_X
    out = []
    for diff, cut, (y0, y1) in (("psd", "psc", T.PTIE_ACTIV_Y), ("nsd", "nsc", T.NTIE_ACTIV_Y)):
        out.append(box(diff, x0, y0, x1, y1))
        # One cut at the cell's centre. Taps in the flipped rows share these tie lines, and a cut on
        # the 0.48 um site grid keeps Cnt.b to a neighbour's cut at any offset of whole sites.
        cx = snap((T.TAP_SITES * T.SITE_WIDTH - R.cnt_size) / 2)
        out.append(box(cut, cx, y0 + R.cnt_activ_enc, cx + R.cnt_size, y0 + R.cnt_activ_enc + R.cnt_size))
    return out


def check_margins(name: str, width: float, boxes: list[Box]) -> None:
    margins = {"ndiff": T.ACTIV_MARGIN, "pdiff": T.ACTIV_MARGIN, "psd": T.ACTIV_MARGIN, "nsd": T.ACTIV_MARGIN,
               "poly": T.POLY_MARGIN, "metal2": T.M2_MARGIN}
    for shape in boxes:
        margin = margins.get(shape.layer)
        if shape.layer == "metal1" and not (shape.x0 == 0 and shape.x1 == width):
            margin = T.M1_MARGIN
        if margin is None:
            continue
        if shape.x0 < margin - 1e-9 or shape.x1 > width - margin + 1e-9:
            raise PlanError(f"{name}: {shape.layer} from x {shape.x0} to {shape.x1} is within {margin} um of a side")
