"""acssff_1: buffer, master halves with their clocked gates round one CLK contact, stacked keepers, output."""

from hatch_sizer.layout.acwiring import (
    N_STRIP, P_STRIP, PAD, BELOW, ABOVE, TOP, VSS_LANE, VDD_LANE, N_STRETCH, P_STRETCH,
    M2_CLEAR, STRAP_PITCH, D_LANDING, metal2_strap, rails, row_nets, sizes_by_group, track_from,
)
from hatch_sizer.layout.plan import Plan, fingers
from hatch_sizer.template import RULES as R, M2_OFFSET, M2_PITCH as TRACK_PITCH, m1_track, m2_track, sites_for, \
    ACTIV_MARGIN, snap

# gate contacts
POLY_PAD = R.cnt_size / 2 + R.cnt_poly_enc  # half a gate contact's poly pad
GATE_CLEAR = round(R.gat_space + POLY_PAD, 4)  # a gate contact's centre from the edge of another gate

# pins and vias
PIN_HALF = 0.145  # half the width of a pin's Metal1 pad and of its stub
VIA_PAD = round(R.v1_size + 2 * R.m1_v1_endcap, 4)  # long side of a via's Metal1 pad
VIA_CLEAR = round(PIN_HALF + R.m1_space + VIA_PAD / 2, 4)  # a pin stub beside a via's long Metal1 pad
STUB_CLEAR = round(PIN_HALF + R.m1_space + R.m1_width / 2, 4)  # a pin stub beside a 0.16 um wire

# Metal2 links of a second master finger: above the drop of m, below the drop of mb
LINK_HIGH = 2.10
LINK_LOW = 1.065


def join(p: Plan, net: str, contact, link_y: float) -> None:
    """Metal2 of a second finger's node: a strap across both rows, or from its one row to link_y."""
    x = contact.centre
    if contact.n and contact.p:
        metal2_strap(p, net, x)
        return
    strip, stretch = (N_STRIP, N_STRETCH) if contact.n else (P_STRIP, P_STRETCH)
    p.via(net, x, strip, m2="h")
    p.wire("metal2", net, [(x, strip), (x, link_y)])
    p.wire("metal1", net, [(x, stretch), (x, strip)])


def plan(sizes: dict) -> Plan:
    groups = sizes_by_group(sizes)
    coupling, clocked, keeper = groups["coupling"], groups["clocked"], groups["keeper"]
    buffer = fingers(sizes["wn_in"], sizes["wp_in"])
    master = fingers(sizes["wn_master"], sizes["wp_master"])
    output = fingers(sizes["wn_out"], sizes["wp_out"])

    p = Plan("acssff_1")

    # input buffer
    if len(buffer) == 1:
        (wn, wp), = buffer
        node_d1 = p.contact("d1", "d1")
        buffer_d = [p.gate("D", wn, wp)]
        buffer_rail = p.contact("VSS", "VDD")
        buffer_d1 = [p.gate("d1", wn, wp)]
        node_d2 = p.contact("d2", "d2")
    else:
        # the second fingers share the middle rail, so a row with one finger leaves it out
        (wn, wp), (wn2, wp2) = buffer
        p.contact("VSS", "VDD")
        buffer_d = [p.gate("D", wn, wp)]
        node_d1 = p.contact("d1", "d1")
        buffer_d.append(p.gate("D", wn2, wp2))
        buffer_rail = p.contact(*rails((wn2, wp2)))
        buffer_d1 = [p.gate("d1", wn2, wp2)]
        node_d2 = p.contact("d2", "d2")
        buffer_d1.append(p.gate("d1", wn, wp))

    # master, half A; a second inverter finger goes to the left of the rail. A buffer in two fingers
    # ends in a rail, which half A shares unless that second finger takes its place.
    (wn, wp), *second = master
    node_ma2 = inverter_a2 = None
    shared_rail = len(buffer) == 2 and not second
    if not shared_rail:
        if len(buffer) == 2:
            p.contact("VSS", "VDD")
        p.diffusion_break()
    if second:
        (wn2, wp2), = second
        node_ma2 = p.contact(*row_nets("ma", (wn2, wp2)))
        inverter_a2 = p.gate("m", wn2, wp2)
    rail_a = p.contact("VSS", "VDD")
    inverter_a = p.gate("m", wn, wp)
    node_ma = p.contact("ma", "ma")
    coupling_a = p.gate("d2", **coupling)
    node_mb = p.contact("mb", "mb")
    pass_a = p.gate("CLK", **clocked)
    end_a = p.contact(n="sb", p="d1")

    # The gap between the halves holds, from left to right, the rise of d2 to end_b, the CLK pin with
    # the one contact of both clocked gates, and the rise of sb to its top wire.
    p.place()
    d2_rise = node_mb.centre + M2_CLEAR
    clock_pin = track_from(d2_rise + VIA_CLEAR)[1]
    sb_rise = clock_pin + M2_CLEAR
    end_b_centre = max(clock_pin + STUB_CLEAR, end_a.centre + R.cnt_size + 2 * R.cnt_activ_enc
                       + R.act_space)
    p.diffusion_break(snap(end_b_centre - end_a.centre - R.cnt_size - 2 * R.cnt_activ_enc))

    # master, half B; a second inverter finger takes the rail and ends the diffusion
    end_b = p.contact(n="s", p="d2")
    pass_b = p.gate("CLK", **clocked)
    node_m = p.contact("m", "m")
    coupling_b = p.gate("d1", **coupling)
    node_mba = p.contact("mba", "mba")
    inverter_b = p.gate("mb", wn, wp)
    rail_b = p.contact("VSS", "VDD")
    inverter_b2 = node_mba2 = None
    if second:
        inverter_b2 = p.gate("mb", wn2, wp2)
        node_mba2 = p.contact(*row_nets("mba", (wn2, wp2)))
        p.diffusion_break()
        p.contact("VSS", "VDD")

    # stacked keeper of s
    keeper_s = (p.gate("sb", **keeper), p.gate("sb", **keeper))
    node_s = p.contact("s", "s")
    p.diffusion_break()

    # stacked keeper of sb, and output; a second output finger goes right of Q
    node_sb = p.contact("sb", "sb")
    keeper_sb = (p.gate("s", **keeper), p.gate("s", **keeper))
    p.contact("VSS", "VDD")
    (wn, wp), *second_out = output
    output_gates = [p.gate("sb", wn, wp)]
    node_q = p.contact("Q", "Q")
    if second_out:
        (wn2, wp2), = second_out
        output_gates.append(p.gate("sb", wn2, wp2))
        p.contact(*rails((wn2, wp2)))
    right = p.place()
    sites = sites_for(right + ACTIV_MARGIN)

    # pins and the columns of the gate contacts
    data_pin_track = round((buffer_rail.centre - M2_OFFSET) / TRACK_PITCH)
    data_pin = m2_track(data_pin_track)
    data_contact = min(data_pin, buffer_d1[0].x - GATE_CLEAR)
    clock_track = round((clock_pin - M2_OFFSET) / TRACK_PITCH)
    if second_out:
        # Q leaves its strap on track 3, between the gate contact on its left and the rail on its right.
        # The contact stands as far left as Gat.b to the keeper allows, so that the first track past it
        # keeps the pin's pad inside the cell.
        keeper_end = keeper_sb[1].x + keeper_sb[1].length
        output_contact = snap(keeper_end + GATE_CLEAR)
        output_track, _ = track_from(output_contact + R.m1_width / 2 + R.m1_space + PIN_HALF)
        output_row = 3
    else:
        output_contact = node_q.centre - STRAP_PITCH
        output_track = sites - 1
        output_row = 2
    output_pin = m2_track(output_track)

    for gate in buffer_d:
        gate.contact = data_contact
    for gate in buffer_d1:
        gate.contact = node_d2.centre
    # The contact of m stands on the rail, clear of the straps beside it, unless the buffer's last gate
    # is too close there; then it goes on its gate, and only the drop of m stays on the rail.
    for gate in (inverter_a, inverter_a2):
        if gate and not shared_rail:
            gate.contact = rail_a.centre
    pass_a.contact = pass_b.contact = clock_pin
    if inverter_b2:
        inverter_b.contact = inverter_b2.contact = rail_b.centre
        mb_turn = rail_b.centre
    else:
        inverter_b.contact = inverter_b.centre + 0.115  # Gat.b to the stack beside it
        mb_turn = node_mba.centre + M2_CLEAR
    for stack in (keeper_s, keeper_sb):
        middle = snap((stack[0].centre + stack[1].centre) / 2)
        for gate in stack:
            gate.contact = middle
    for gate in output_gates:
        gate.contact = output_contact

    # n to p joins
    metal2_strap(p, "d2", node_d2.centre)
    for net, node in (("ma", node_ma), ("mb", node_mb), ("m", node_m), ("mba", node_mba), ("s", node_s),
                      ("sb", node_sb)):
        metal2_strap(p, net, node.centre)
    if node_ma2:
        join(p, "ma", node_ma2, LINK_HIGH)
        p.wire("metal2", "ma", [(node_ma2.centre, LINK_HIGH), (node_ma.centre, LINK_HIGH)])
    if node_mba2:
        join(p, "mba", node_mba2, LINK_LOW)
        p.wire("metal2", "mba", [(node_mba.centre, LINK_LOW), (node_mba2.centre, LINK_LOW)])
    p.wire("metal1", "Q", [(node_q.centre, N_STRIP), (node_q.centre, P_STRIP)])

    # d1
    if len(buffer) == 1:
        # on Metal2, so that the D pin's track stays clear
        metal2_strap(p, "d1", node_d1.centre)
    else:
        p.wire("metal1", "d1", [(node_d1.centre, N_STRIP), (node_d1.centre, P_STRIP)])
    x = node_d1.centre
    p.wire("metal1", "d1", [(x, P_STRIP), (x, TOP), (end_a.centre, TOP), (end_a.centre, P_STRIP)])
    p.wire("metal1", "d1", [(node_d2.centre, TOP), (node_d2.centre, PAD)])
    p.wire("metal1", "d1", [(end_a.centre, TOP), (end_a.centre, ABOVE), (coupling_b.centre, ABOVE),
                            (coupling_b.centre, PAD)])

    # d2: rises on Metal2 left of the CLK pin and comes down on end_b
    x = node_d2.centre
    p.wire("metal1", "d2", [(x, N_STRIP), (x, BELOW), (d2_rise, BELOW)])
    p.wire("metal1", "d2", [(coupling_a.centre, BELOW), (coupling_a.centre, PAD)])
    p.via("d2", d2_rise, BELOW, m1="h", m2="h")
    p.wire("metal2", "d2", [(d2_rise, BELOW), (d2_rise, P_STRIP), (end_b.centre, P_STRIP)])
    p.via("d2", end_b.centre, P_STRIP, m2="h")
    p.wire("metal1", "d2", [(end_b.centre, P_STRIP), (end_b.centre, P_STRETCH)])

    # m; as wide as the via's pad where the gate contact stands apart, so that no notch is left between them
    x = rail_a.centre
    p.wire("metal1", "m", [(x, PAD), (inverter_a.centre, PAD)], width=VIA_PAD if shared_rail else None)
    if inverter_a2:
        p.wire("metal1", "m", [(inverter_a2.centre, PAD), (x, PAD)])
    p.via("m", x, PAD, m1="v")
    p.wire("metal2", "m", [(x, PAD), (x, VSS_LANE), (node_m.centre, VSS_LANE), (node_m.centre, N_STRIP)])

    # mb
    p.wire("metal2", "mb", [(node_mb.centre, P_STRIP), (node_mb.centre, VDD_LANE), (mb_turn, VDD_LANE),
                            (mb_turn, PAD)])
    if inverter_b2:
        p.wire("metal1", "mb", [(inverter_b.centre, PAD), (inverter_b2.centre, PAD)])
        p.via("mb", mb_turn, PAD, m1="v", m2="h")
    else:
        p.wire("metal1", "mb", [(inverter_b.centre, PAD), (mb_turn, PAD)])
        p.via("mb", mb_turn, PAD, m1="v")

    # sb: along the bottom to its rise, then on the top wire to the keeper of s, its own node and the output
    x = end_a.centre
    p.wire("metal1", "sb", [(x, N_STRETCH), (x, N_STRIP)])
    p.via("sb", x, N_STRIP, m1="h", m2="h")
    p.wire("metal2", "sb", [(x, N_STRIP), (sb_rise, N_STRIP), (sb_rise, TOP)])
    p.via("sb", sb_rise, TOP, m1="h", m2="h")
    out = output_gates[0].contact
    p.wire("metal1", "sb", [(sb_rise, TOP), (out, TOP), (out, PAD)])
    p.wire("metal1", "sb", [(keeper_s[0].contact, TOP), (keeper_s[0].contact, PAD)])
    p.via("sb", node_sb.centre, TOP)

    # s
    x = keeper_sb[0].contact
    p.wire("metal1", "s", [(end_b.centre, N_STRIP), (end_b.centre, BELOW), (x, BELOW), (x, PAD)])
    p.via("s", node_s.centre, BELOW)

    # CLK: one contact for both clocked gates, with the pin below it
    p.wire("metal1", "CLK", [(clock_pin, PAD), (clock_pin, m1_track(3))], width=2 * PIN_HALF)

    # D, with its own Metal2 landing along the pin's track, as long as M2.d asks: the router's Via1 merges
    # with it. The straps of d1 and d2 on either side leave no room for it across the track.
    y = m1_track(4)
    p.wire("metal1", "D", [(data_pin, PAD), (data_pin, y)], width=2 * PIN_HALF)
    p.via("D", data_pin, y, m1="v", m2="v")
    p.wire("metal2", "D", [(data_pin, y - D_LANDING), (data_pin, y + D_LANDING)])

    # Q; on track 3 the wire's end stays flush with the strap, M1.b from the gate contact
    y = m1_track(output_row)
    start = node_q.centre + (0.105 - R.m1_width / 2 if second_out else 0.0)
    p.wire("metal1", "Q", [(start, y), (output_pin, y)], width=0.21)

    p.pin("D", m2=data_pin_track, m1=4)
    p.pin("CLK", m2=clock_track, m1=3)
    p.pin("Q", m2=output_track, m1=output_row, direction="output")
    return p
