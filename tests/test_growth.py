"""Plans that follow the vector: fingers, contacts that keep clear of wiring, the input pins' Metal2
track room, and the placed width against the column model and the start."""

from pathlib import Path

import pytest

from hatch_sizer import plans, space
from hatch_sizer.build import BuildError, Cell, check_no_wider, placed_sites
from hatch_sizer.layout import columns, draw
from hatch_sizer.layout.plan import Plan, PlanError, finger_count, fingers, split_width
from hatch_sizer.template import RULES as R, m1_track, m2_track, snap

ROOT = Path(__file__).resolve().parent.parent
FLOPS = ("tgff_1", "acff_1", "acssff_1")


# fingers

@pytest.mark.parametrize("width, row, count", [
    (0.71, "n", 1), (0.72, "n", 2), (1.42, "n", 2), (1.43, "n", 3),
    (1.07, "p", 1), (1.08, "p", 2), (None, "p", 0),
])
def test_finger_count_steps_past_the_band(width, row, count):
    assert finger_count(width, row) == count


def test_fingers_split_each_row_over_what_it_needs():
    assert fingers(0.93, 1.11) == [(0.465, 0.555), (0.465, 0.555)]
    assert fingers(0.72, 0.45) == [(0.36, 0.45), (0.36, None)]
    assert fingers(0.45, 1.08) == [(0.45, 0.54), (None, 0.54)]
    assert fingers(0.30, 0.45) == [(0.30, 0.45)]


def test_split_width_keeps_the_grid_and_the_sum():
    parts = split_width(0.935, 2)
    assert parts == [0.47, 0.465] and round(sum(parts), 4) == 0.935


# contacts that keep clear of wiring

def crossed(wn: float, wire_y: float | None, net: str = "B") -> Plan:
    p = Plan("grow")
    p.contact(n="VSS", p="VDD")
    p.gate("A", wn=wn, wp=0.45)
    drain = p.contact(n="Y", p="Y")
    p.place()
    if wire_y is not None:
        p.wire("metal1", net, [(drain.x, wire_y), (drain.x + 0.5, wire_y)])
    return p


def cuts_at(drawing, x0: float) -> int:
    return sum(1 for b in drawing.boxes if b.layer == "ndc" and b.x0 == x0)


def test_contact_takes_a_second_cut_at_064():
    assert cuts_at(draw.draw(crossed(0.63, None)), crossed(0.63, None).columns[2].x) == 1
    plan = crossed(0.64, None)
    assert cuts_at(draw.draw(plan), plan.columns[2].x) == 2


def test_contact_leaves_out_the_cut_that_would_reach_another_nets_wire():
    # two cuts reach y 1.10 (Metal1); a wire at 1.35 is M1.b clear at its lower edge 1.27 -> 0.17 short
    plan = crossed(0.70, 1.35)
    assert cuts_at(draw.draw(plan), plan.columns[2].x) == 1
    plan = crossed(0.70, 1.37)
    assert cuts_at(draw.draw(plan), plan.columns[2].x) == 2


def test_a_wire_of_the_contacts_own_net_takes_no_cut():
    plan = crossed(0.70, 1.05, net="Y")
    assert cuts_at(draw.draw(plan), plan.columns[2].x) == 2


def test_contact_that_cant_keep_one_cut_is_a_plan_error():
    with pytest.raises(PlanError, match="n-row contact of Y .* even with one cut"):
        draw.draw(crossed(0.70, 0.63))


# input pins' Metal2 track room

def pinned(gap_low: float, gap_high: float, same_net: bool = False) -> Plan:
    """An input pin on Metal2 track 1 at Metal1 track 3 with other nets' Metal2 ending gap_low below
    and starting gap_high above the pin's crossing."""
    p = Plan("room")
    p.contact(n="VSS", p="VDD")
    p.gate("A", wn=0.30, wp=0.45)
    p.contact(n="Y", p="Y")
    p.gate("A", wn=0.30, wp=0.45)
    p.contact(n="VSS", p="VDD")
    p.place()
    x, y = m2_track(1), m1_track(3)
    net = "A" if same_net else "Z"
    p.wire("metal2", net, [(x, 0.2), (x, snap(y - gap_low - 0.1))])
    p.wire("metal2", "W", [(x, snap(y + gap_high + 0.1)), (x, 3.2)])
    p.pin("A", m2=1, m1=3)
    return p


@pytest.mark.parametrize("low, high", [(0.56, 0.57), (0.57, 0.56)])
def test_track_room_just_under_the_limit_is_refused_either_way_round(low, high):
    plan = pinned(low, high)
    assert draw.track_room(plan, plan.pins[0]) == 1.13
    with pytest.raises(PlanError, match="input pin A has 1.130 um of its Metal2 track"):
        draw.check_track_room(plan, 10.0)


@pytest.mark.parametrize("low, high", [(0.57, 0.58), (0.58, 0.57)])
def test_track_room_just_over_the_limit_is_taken(low, high):
    plan = pinned(low, high)
    assert draw.track_room(plan, plan.pins[0]) == 1.15
    draw.check_track_room(plan, 10.0)


def test_the_pins_own_metal2_is_free_track():
    plan = pinned(0.1, 0.57, same_net=True)
    assert draw.track_room(plan, plan.pins[0]) == round(m1_track(3) + 0.57, 4)


def test_metal2_across_the_pin_leaves_no_room():
    plan = pinned(0.57, 0.58)
    plan.wire("metal2", "Z", [(m2_track(1) - 0.3, m1_track(3)), (m2_track(1) + 0.3, m1_track(3))])
    assert draw.track_room(plan, plan.pins[0]) == 0.0


def test_metal2_a_track_away_does_not_count():
    plan = pinned(0.1, 0.1)
    plan.wires[:] = [w for w in plan.wires if w.layer != "metal2"]
    x = m2_track(1) + R.m2_width + R.m2_space  # one Mn.b clear of a wire on the track
    plan.wire("metal2", "Z", [(x, 0.3), (x, 3.0)])
    assert draw.track_room(plan, plan.pins[0]) == 3.36
    plan.wires[-1].points = [(snap(x - 0.005), 0.3), (snap(x - 0.005), 3.0)]
    assert draw.track_room(plan, plan.pins[0]) == 0.0


# widths: Python against the column model and the start

def list_vectors(cell: str):
    folder = ROOT / "cells" / cell
    return space.load(folder).vectors(space.read_vector(folder / "start.toml"))


def list_plans(cell: str):
    """The plans of the list; a vector listed as a miss in signoff/pending may fail to place."""
    misses = plans.listed_misses(ROOT / "signoff" / "pending", cell)
    for label, vector in list_vectors(cell):
        try:
            yield label, Cell(cell).plan(vector)
        except PlanError:
            if label not in misses:
                raise


@pytest.mark.parametrize("cell", FLOPS)
def test_column_model_never_exceeds_the_placed_width(cell):
    """The column model only prunes: over every vector of the list it gives at most the placed sites."""
    over = []
    for label, plan in list_plans(cell):
        if plan.sites is not None:
            over.append(f"{label}: the plan fixes {plan.sites} sites")
        elif columns.estimate_sites(plan) > plan.width_sites():
            over.append(f"{label}: {columns.estimate_sites(plan)} > {plan.width_sites()}")
    assert not over


def test_the_committed_sizes_place_no_wider_than_the_start():
    for cell in FLOPS:
        sizes, start = placed_sites(Cell(cell))
        assert sizes <= start, cell


def test_sizes_one_site_wider_than_the_start_fail(tmp_path):
    """The first vector of acff_1's list that places one site wider than the start."""
    cell = Cell("acff_1")
    start = space.read_vector(cell.folder / "start.toml")
    width = cell.plan(start).width_sites()
    wider = next(p for _, p in list_vectors("acff_1") if cell.plan(p).width_sites() == width + 1)
    grown = width + 1
    path = tmp_path / "sizes.toml"
    path.write_text("".join(f"{k} = {v}\n" for k, v in wider.items()))
    with pytest.raises(BuildError, match=f"places in {grown} sites, wider than its start"):
        check_no_wider(cell, path)


def test_garbled_sizes_fail(tmp_path):
    cell = Cell("acff_1")
    path = tmp_path / "sizes.toml"
    path.write_text("wn_in = [0.3\n")
    with pytest.raises(BuildError, match="sizes.toml"):
        check_no_wider(cell, path)
    path.write_text((cell.folder / "start.toml").read_text().replace("wn_in = 0.30", "wn_in = 0.31x"))
    with pytest.raises(BuildError):
        check_no_wider(cell, path)


# fingers under a cut's width take a pad of Activ

def narrow(wn: float) -> Plan:
    p = Plan("narrow")
    p.contact(n="VSS")
    p.gate("A", wn=wn)
    p.contact(n="Y")
    p.gate("A", wn=0.60)
    p.contact(n="VSS")
    p.place()
    return p


@pytest.mark.parametrize("wn, space", [(0.29, 0.14), (0.30, 0.11)])
def test_a_gate_under_030_stands_gat_d_and_cnt_c_from_its_contacts(wn, space):
    plan = narrow(wn)
    first, gate, second = plan.columns[:3]
    assert round(gate.x - (first.x + R.cnt_size), 4) == space
    assert round(second.x - (gate.x + gate.length), 4) == space


def test_the_pad_keeps_gat_d_from_the_narrow_gate():
    plan = narrow(0.15)
    drawn = draw.draw(plan)
    gate = plan.columns[1]
    activ = [b for b in drawn.boxes if b.layer == "ndiff"]
    pad = [b for b in activ if b.height == 0.30 and b.x1 <= gate.x]
    assert len(pad) == 1 and round(gate.x - pad[0].x1, 4) == R.gat_to_activ
    # the shared contact between the 0.15 and the 0.60 um gate sits in the wide gate's Activ, cut 0.30 um tall
    cuts = [b for b in drawn.boxes if b.layer == "ndc" and b.x0 == plan.columns[2].x]
    assert len(cuts) == 1


def test_a_finger_under_act_a_is_refused():
    with pytest.raises(PlanError, match="under Act.a"):
        narrow(0.14)
