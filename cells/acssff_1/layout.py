"""acssff_1: acff_1's floorplan with each slave keeper a stacked inverter, in 19 sites."""

from hatch_sizer.layout.acwiring import (
    N_STRIP, P_STRIP, PAD, BELOW, ABOVE, TOP, CLOCK_LANE, VSS_LANE, VDD_LANE, N_STRETCH,
    M1_CLEAR, M2_CLEAR, STRAP_PITCH, PAD_PITCH, PIN_CLEAR, M2_PITCH, VIA2_PITCH, D_LANDING, metal2_strap,
    sizes_by_group,
)
from hatch_sizer.layout.plan import Plan
from hatch_sizer.template import m1_track, m2_track

D1_STEP = 2.085


def plan(sizes: dict) -> Plan:
    groups = sizes_by_group(sizes)
    master, coupling, clocked = groups["master"], groups["coupling"], groups["clocked"]
    buffer, keeper = groups["buffer"], groups["keeper"]

    p = Plan("acssff_1", sites=19)

    # master, half A
    rail_a = p.contact(n="VSS", p="VDD")
    inverter_a = p.gate("m", **master)
    node_ma = p.contact(n="ma", p="ma")
    coupling_a = p.gate("d2", **coupling)
    node_mb = p.contact(n="mb", p="mb")
    pass_a = p.gate("CLK", **clocked)
    end_a = p.contact(n="sb", p="d1")
    p.diffusion_break()

    # input buffer
    node_d1 = p.contact(n="d1", p="d1")
    buffer_d = p.gate("D", **buffer)
    p.contact(n="VSS", p="VDD")
    buffer_d1 = p.gate("d1", **buffer)
    node_d2 = p.contact(n="d2", p="d2")
    # the turns of sb, d1 and CLK, each at its least step from the one before
    p.diffusion_break(0.785)

    # master, half B, and the stacked keeper of s
    end_b = p.contact(n="s", p="d2")
    pass_b = p.gate("CLK", **clocked)
    node_m = p.contact(n="m", p="m")
    coupling_b = p.gate("d1", **coupling)
    node_mba = p.contact(n="mba", p="mba")
    inverter_b = p.gate("mb", **master)
    p.contact(n="VSS", p="VDD")
    keeper_s = (p.gate("sb", **keeper), p.gate("sb", **keeper))
    node_s = p.contact(n="s", p="s")
    p.diffusion_break()

    # stacked keeper of sb, and output
    node_sb = p.contact(n="sb", p="sb")
    keeper_sb = (p.gate("s", **keeper), p.gate("s", **keeper))
    p.contact(n="VSS", p="VDD")
    output = p.gate("sb", wn=sizes["wn_out"], wp=sizes["wp_out"])
    node_q = p.contact(n="Q", p="Q")
    p.place()

    # pins on Metal2 tracks 3, 5 and 18, and where nets change layer
    clock_pin = m2_track(3)
    data_pin = m2_track(5)
    output_pin = m2_track(18)
    mb_strap = clock_pin - VIA2_PITCH
    ma_strap = node_ma.centre - (VIA2_PITCH - M2_PITCH)  # Mn.b from the pad of mb's strap
    d1_jog = data_pin - PIN_CLEAR
    sb_turn = node_d2.centre + M1_CLEAR
    d1_turn = sb_turn + M1_CLEAR
    clock_turn = node_m.centre - M2_CLEAR
    clock_via = node_m.centre - M2_PITCH
    d2_turn = mb_strap + M2_CLEAR
    mb_turn = node_mba.centre + M2_CLEAR

    # Gate contacts moved off their gates clear a strap or make room for a via. Each stack takes
    # one contact for both gates.
    inverter_a.contact = rail_a.centre
    pass_a.contact = clock_pin
    buffer_d.contact = data_pin
    buffer_d1.contact = d1_turn
    pass_b.contact = d1_turn + PAD_PITCH
    inverter_b.contact = inverter_b.centre + 0.115  # Gat.b to the stack beside it
    stack_contacts = ((keeper_s, inverter_b.contact + PAD_PITCH),
                      (keeper_sb, (keeper_sb[0].centre + keeper_sb[1].centre) / 2))
    for stack, x in stack_contacts:
        for gate in stack:
            gate.contact = x
    output.contact = node_q.centre - STRAP_PITCH

    # series nodes

    # n to p joins
    # The strap of mb stands left of its column to keep clear of the CLK pin, with room for the router's
    # Via2 on the pin's track, and the one of ma moves with it. The one of d1 steps round the D pin.
    for net, x in (("ma", ma_strap), ("m", node_m.centre), ("mba", node_mba.centre),
                   ("s", node_s.centre), ("sb", node_sb.centre)):
        metal2_strap(p, net, x)
    metal2_strap(p, "mb", mb_strap, top="v")  # narrow top pad beside the drop of CLK
    for net, x in (("d2", node_d2.centre), ("Q", node_q.centre)):
        p.wire("metal1", net, [(x, N_STRIP), (x, P_STRIP)])
    x = node_d1.centre
    p.wire("metal1", "d1", [(x, N_STRIP), (x, BELOW), (d1_jog, BELOW), (d1_jog, D1_STEP), (x, D1_STEP),
                            (x, P_STRIP)])

    # m
    x = rail_a.centre
    p.wire("metal1", "m", [(x, PAD), (inverter_a.centre, PAD)])
    p.via("m", x, PAD, m1="v")
    p.wire("metal2", "m", [(x, PAD), (x, VSS_LANE), (node_m.centre, VSS_LANE), (node_m.centre, N_STRIP)])

    # mb
    p.wire("metal2", "mb", [(mb_strap, P_STRIP), (mb_strap, VDD_LANE), (mb_turn, VDD_LANE), (mb_turn, PAD)])
    p.wire("metal1", "mb", [(inverter_b.centre, PAD), (mb_turn, PAD)])
    p.via("mb", mb_turn, PAD, m1="v")

    # d2
    p.wire("metal1", "d2", [(coupling_a.centre, PAD), (coupling_a.centre, BELOW), (d2_turn, BELOW)])
    p.via("d2", d2_turn, BELOW, m2="h")
    p.wire("metal2", "d2", [(d2_turn, BELOW), (node_d2.centre, BELOW)])
    p.via("d2", node_d2.centre, BELOW, m1="v", m2="h")
    p.wire("metal1", "d2", [(node_d2.centre, P_STRIP), (end_b.centre, P_STRIP)])

    # d1
    p.wire("metal1", "d1", [(end_a.centre, P_STRIP), (node_d1.centre, P_STRIP)])
    p.via("d1", node_d1.centre, TOP, m1="v", m2="h")
    p.wire("metal2", "d1", [(node_d1.centre, TOP), (d1_turn, TOP), (d1_turn, PAD)])
    p.via("d1", d1_turn, PAD, m1="v")
    p.wire("metal1", "d1", [(d1_turn, PAD), (d1_turn, ABOVE), (coupling_b.centre, ABOVE),
                            (coupling_b.centre, PAD)])

    # CLK
    p.wire("metal1", "CLK", [(clock_pin, PAD), (clock_pin, m1_track(4))], width=0.29)
    p.wire("metal1", "CLK", [(clock_pin, PAD), (clock_pin, TOP)])
    p.via("CLK", clock_pin, TOP)
    # Below the lane the drop steps right, so that its via lies more than V1.b from the via of d1.
    # Magic merges two Via1 cuts at exactly V1.b into one contact when it reads the GDS.
    p.wire("metal2", "CLK", [(clock_pin, TOP), (clock_pin, CLOCK_LANE), (clock_turn, CLOCK_LANE),
                             (clock_turn, TOP), (clock_via, TOP), (clock_via, PAD)])
    p.via("CLK", clock_via, PAD, m1="v")
    p.wire("metal1", "CLK", [(clock_via, PAD), (pass_b.centre + 0.15, PAD)])  # over the gate for M1.d

    # D, with its own Metal2 landing across the pin, as long as M2.d asks: the router's Via1 merges
    # with it, where the cell's Metal2 above and below leaves less than a landing on the pin's track
    p.wire("metal1", "D", [(data_pin, PAD), (data_pin, m1_track(4))], width=0.29)
    p.via("D", data_pin, m1_track(4), m1="v", m2="h")
    p.wire("metal2", "D", [(data_pin - D_LANDING, m1_track(4)), (data_pin + D_LANDING, m1_track(4))])

    # sb
    x = end_a.centre
    p.wire("metal1", "sb", [(x, N_STRETCH), (x, N_STRIP)])
    p.via("sb", x, N_STRIP, m2="h")
    p.wire("metal2", "sb", [(x, N_STRIP), (sb_turn, N_STRIP)])
    p.via("sb", sb_turn, N_STRIP, m1="v", m2="h")
    p.wire("metal1", "sb", [(sb_turn, N_STRIP), (sb_turn, TOP), (output.contact, TOP), (output.contact, PAD)])
    p.wire("metal1", "sb", [(keeper_s[0].contact, TOP), (keeper_s[0].contact, PAD)])
    p.via("sb", node_sb.centre, TOP)

    # s
    x = keeper_sb[0].contact
    p.wire("metal1", "s", [(end_b.centre, N_STRIP), (end_b.centre, BELOW), (x, BELOW), (x, PAD)])
    p.via("s", node_s.centre, BELOW)

    # Q
    p.wire("metal1", "Q", [(node_q.centre, m1_track(2)), (output_pin, m1_track(2))], width=0.21)

    # pins
    p.pin("D", m2=5, m1=4)
    p.pin("CLK", m2=3, m1=4)
    p.pin("Q", m2=18, m1=2, direction="output")
    return p
