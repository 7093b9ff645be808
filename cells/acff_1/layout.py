"""acff_1: the master in two diffusions around the input buffer, the slave at the right, in 19 sites."""

from hatch_sizer.layout.acwiring import (
    N_STRIP, P_STRIP, PAD, BELOW, ABOVE, TOP, CLOCK_LANE, VSS_LANE, VDD_LANE, N_STRETCH,
    M1_CLEAR, M2_CLEAR, STRAP_PITCH, PAD_PITCH, D_LANDING, metal2_strap, sizes_by_group,
)
from hatch_sizer.layout.plan import Plan
from hatch_sizer.template import m1_track, m2_track


def plan(sizes: dict) -> Plan:
    groups = sizes_by_group(sizes)
    master, coupling, clocked = groups["master"], groups["coupling"], groups["clocked"]
    buffer, keeper = groups["buffer"], groups["keeper"]

    p = Plan("acff_1", sites=19)

    # master, half A
    rail_a = p.contact(n="VSS", p="VDD")
    inverter_a = p.gate("m", **master)
    node_ma = p.contact(n="ma", p="ma")
    coupling_a = p.gate("d2", **coupling)
    node_mb = p.contact(n="mb", p="mb")
    pass_a = p.gate("CLK", **clocked)
    end_a = p.contact(n="sb", p="d1")
    # The gap after half A holds the CLK pin, the one before half B the turns of sb and d1
    # and two gate contacts.
    p.diffusion_break(0.395)

    # input buffer
    node_d1 = p.contact(n="d1", p="d1")
    buffer_d = p.gate("D", **buffer)
    p.contact(n="VSS", p="VDD")
    buffer_d1 = p.gate("d1", **buffer)
    node_d2 = p.contact(n="d2", p="d2")
    p.diffusion_break(0.81)

    # master, half B, and the keeper of s
    end_b = p.contact(n="s", p="d2")
    pass_b = p.gate("CLK", **clocked)
    node_m = p.contact(n="m", p="m")
    coupling_b = p.gate("d1", **coupling)
    node_mba = p.contact(n="mba", p="mba")
    inverter_b = p.gate("mb", **master)
    p.contact(n="VSS", p="VDD")
    keeper_s = p.gate("sb", **keeper)
    node_s = p.contact(n="s", p="s")
    p.diffusion_break()

    # keeper of sb and output
    node_sb = p.contact(n="sb", p="sb")
    keeper_sb = p.gate("s", **keeper)
    p.contact(n="VSS", p="VDD")
    output = p.gate("sb", wn=sizes["wn_out"], wp=sizes["wp_out"])
    node_q = p.contact(n="Q", p="Q")
    p.place()

    # pins on Metal2 tracks 4, 6 and 18, and where nets change layer
    clock_pin = m2_track(4)
    data_pin = m2_track(6)
    output_pin = m2_track(18)
    sb_turn = node_d2.centre + M1_CLEAR
    d1_turn = sb_turn + M1_CLEAR
    clock_turn = node_m.centre - M2_CLEAR
    d2_turn = node_mb.centre + M2_CLEAR
    mb_turn = node_mba.centre + M2_CLEAR

    # Gate contacts moved off their gates: each leaves the strap beside it free or makes room for a via.
    # The second buffer inverter and the pass gate of half B take theirs into the gap before half B,
    # and the inverter of half B goes as far right as Gat.b to the keeper allows.
    inverter_a.contact = rail_a.centre
    pass_a.contact = clock_pin
    buffer_d.contact = node_d1.centre + STRAP_PITCH
    buffer_d1.contact = d1_turn
    pass_b.contact = d1_turn + PAD_PITCH
    inverter_b.contact = inverter_b.centre + 0.115
    keeper_s.contact = inverter_b.contact + PAD_PITCH
    output.contact = node_q.centre - STRAP_PITCH

    # n to p joins
    for net, x in (("ma", node_ma.centre), ("mb", node_mb.centre), ("m", node_m.centre),
                   ("mba", node_mba.centre), ("s", node_s.centre), ("sb", node_sb.centre)):
        metal2_strap(p, net, x)
    for net, x in (("d1", node_d1.centre), ("d2", node_d2.centre), ("Q", node_q.centre)):
        p.wire("metal1", net, [(x, N_STRIP), (x, P_STRIP)])

    # m
    x = rail_a.centre
    p.wire("metal1", "m", [(x, PAD), (inverter_a.centre, PAD)])
    p.via("m", x, PAD, m1="v")
    p.wire("metal2", "m", [(x, PAD), (x, VSS_LANE), (node_m.centre, VSS_LANE), (node_m.centre, N_STRIP)])

    # mb
    x = node_mb.centre
    p.wire("metal2", "mb", [(x, P_STRIP), (x, VDD_LANE), (mb_turn, VDD_LANE), (mb_turn, PAD)])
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

    # CLK, with its via above the pin so that the router's landing stays clear
    p.wire("metal1", "CLK", [(clock_pin, PAD), (clock_pin, m1_track(4))], width=0.29)
    p.wire("metal1", "CLK", [(clock_pin, PAD), (clock_pin, TOP)])
    p.via("CLK", clock_pin, TOP)
    p.wire("metal2", "CLK", [(clock_pin, TOP), (clock_pin, CLOCK_LANE), (clock_turn, CLOCK_LANE),
                             (clock_turn, PAD)])
    p.via("CLK", clock_turn, PAD, m1="v")
    p.wire("metal1", "CLK", [(clock_turn, PAD), (pass_b.centre + 0.15, PAD)])  # over the gate, for M1.d

    # D, flush with the left edge of the gate contact's Metal1, with its own Metal2 landing across the
    # pin, as long as M2.d asks: the router's Via1 merges with it, where the cell's Metal2 above and
    # below leaves less than a landing on the pin's track
    p.wire("metal1", "D", [(buffer_d.contact + 0.05, PAD), (data_pin, PAD)], width=0.26)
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
    p.wire("metal1", "sb", [(keeper_s.contact, TOP), (keeper_s.contact, PAD)])
    p.via("sb", node_sb.centre, TOP)

    # s
    p.wire("metal1", "s", [(end_b.centre, N_STRIP), (end_b.centre, BELOW), (keeper_sb.centre, BELOW),
                           (keeper_sb.centre, PAD)])
    p.via("s", node_s.centre, BELOW)

    # Q
    p.wire("metal1", "Q", [(node_q.centre, m1_track(2)), (output_pin, m1_track(2))], width=0.21)

    # pins
    p.pin("D", m2=6, m1=4)
    p.pin("CLK", m2=4, m1=4)
    p.pin("Q", m2=18, m1=2, direction="output")
    return p
