"""acff_1: input buffer, the master halves with their clock gates facing each other, then the slave."""

from hatch_sizer.layout.acwiring import (
    N_STRIP, P_STRIP, P_STRETCH, PAD, BELOW, ABOVE, TOP, VSS_LANE, VDD_LANE, N_STRETCH, PAD_PITCH,
    D_LANDING, metal2_strap, rails, row_nets, track_from,
)
from hatch_sizer.layout.plan import Plan, fingers
from hatch_sizer.template import m1_track

PIN_ROW = 3
PIN_Y = m1_track(PIN_ROW)
Q_ROW = 2

# Offsets from a column's centre, each the sum of the two shapes' half widths and the space between
# them: 0.08 for a 0.16 um Metal1 strip, 0.145 for a pin pad or a Via1 pad, 0.1 for a Metal2 wire.
STRIP_TO_CONTACT = 0.34  # a gate contact's Metal1 beside a Metal1 strip
STRIP_TO_PIN = 0.405  # a pin pad beside a Metal1 strip
PIN_TO_CONTACT = 0.405  # a gate contact's Metal1 beside a pin pad
VIA_TO_PIN = 0.47  # a pin pad beside a Via1 pad on the next wiring row
STRAP_TO_PIN = 0.42  # a pin's track, with the router's Via2 pad, beside a 0.20 um Metal2 strap
STRAP_TO_LANE = 0.455  # a Metal2 wire beside a strap's Via1 pad
LANE_TO_CONTACT = 0.365  # a gate contact's Metal1 beside the Via1 pad at the foot of a Metal2 wire
Q_STEP = 0.065  # a pin pad right of Q's strip, clear of a gate contact STRIP_TO_CONTACT left of it

CONTACT_HALF = 0.08  # half a gate contact's Metal1
CONTACT_HEIGHT = 0.26  # a gate contact's Metal1
PAD_HALF = 0.145  # half a pin pad, or the long half of a Via1's Metal1 pad
VIA_NARROW = 0.105  # the short half of a Via1's Metal1 pad
BAR_HEIGHT = 0.29  # a Via1's Metal1 pad with its end caps
BAR_LENGTH = 0.32  # a bar of BAR_HEIGHT over M1.d


def plan(sizes: dict) -> Plan:
    buffer = fingers(sizes["wn_in"], sizes["wp_in"])
    master = fingers(sizes["wn_master"], sizes["wp_master"])
    output = fingers(sizes["wn_out"], sizes["wp_out"])
    coupling = dict(wn=sizes["wn_ac"], wp=sizes["wp_ac"], length=sizes["l_ac"])
    clocked = dict(wn=sizes["wn_transfer"], wp=sizes["wp_write"])
    keeper = dict(wn=sizes["wn_slave"], wp=sizes["wp_slave"], length=sizes["l_slave"])
    wide_buffer, wide_master, wide_output = len(buffer) > 1, len(master) > 1, len(output) > 1

    p = Plan("acff_1")

    # input buffer
    # Two fingers share their rails and end on one, which the master's inverter takes over while it
    # has a single finger.
    if not wide_buffer:
        node_d1 = p.contact("d1", "d1")
        data = [p.gate("D", *buffer[0])]
        p.contact(*rails(buffer[0]))
        inverted = [p.gate("d1", *buffer[0])]
        node_d2 = p.contact("d2", "d2")
    else:
        p.contact(*rails(buffer[0]))
        data = [p.gate("D", *buffer[0])]
        node_d1 = p.contact("d1", "d1")
        data.append(p.gate("D", *buffer[1]))
        p.contact(*rails(*buffer))
        inverted = [p.gate("d1", *buffer[0])]
        node_d2 = p.contact("d2", "d2")
        inverted.append(p.gate("d1", *buffer[1]))
    shared_rail = wide_buffer and not wide_master

    # master, half A
    extra_ma = None
    if shared_rail:
        rail_a = p.contact(*rails(buffer[1], master[0]))
        inverter_a = [p.gate("m", *master[0])]
    elif not wide_master:
        p.diffusion_break()
        rail_a = p.contact(*rails(master[0]))
        inverter_a = [p.gate("m", *master[0])]
    else:
        if wide_buffer:
            p.contact(*rails(buffer[1]))
        p.diffusion_break()
        extra_ma = p.contact(*row_nets("ma", master[1]))
        inverter_a = [p.gate("m", *master[1])]
        rail_a = p.contact(*rails(*master))
        inverter_a.append(p.gate("m", *master[0]))
    node_ma = p.contact("ma", "ma")
    coupling_a = p.gate("d2", **coupling)
    node_mb = p.contact("mb", "mb")
    pass_a = p.gate("CLK", **clocked)
    end_a = p.contact("sb", "d1")
    # The break between the clock gates holds the CLK pin, widened below until the pin has a track.
    centre = p.diffusion_break()

    # master, half B
    end_b = p.contact("s", "d2")
    pass_b = p.gate("CLK", **clocked)
    node_m = p.contact("m", "m")
    coupling_b = p.gate("d1", **coupling)
    node_mba = p.contact("mba", "mba")
    extra_mba = None
    inverter_b = [p.gate("mb", *master[0])]
    rail_b = p.contact(*rails(*master))

    # slave: the keeper of s shares the rail of half B while its inverter has one finger
    if not wide_master:
        keeper_s = p.gate("sb", **keeper)
        node_s = p.contact("s", "s")
        p.diffusion_break()
        node_sb = p.contact("sb", "sb")
        keeper_sb = p.gate("s", **keeper)
    else:
        inverter_b.append(p.gate("mb", *master[1]))
        extra_mba = p.contact(*row_nets("mba", master[1]))
        p.diffusion_break()
        node_s = p.contact("s", "s")
        keeper_s = p.gate("sb", **keeper)
        p.contact("VSS", "VDD")
        keeper_sb = p.gate("s", **keeper)
        node_sb = p.contact("sb", "sb")
        p.diffusion_break()

    # output
    p.contact(*rails(output[0]))
    stage = [p.gate("sb", *output[0])]
    node_q = p.contact("Q", "Q")
    if wide_output:
        stage.append(p.gate("sb", *output[1]))
        p.contact(*rails(output[1]))

    # CLK pin between the clock gates, Mn.b and a Via2 pad clear of d2's and sb's Metal2 beside it
    p.place()
    clock_track, clock_pin = track_from(end_a.centre + VIA_TO_PIN)
    centre.space = round(centre.space + max(0.0, clock_pin + STRAP_TO_PIN - end_b.centre), 4)
    p.place()

    # n to p joins
    for net, column in (("ma", node_ma), ("mb", node_mb), ("m", node_m), ("mba", node_mba),
                        ("s", node_s), ("sb", node_sb), ("d2", node_d2)):
        metal2_strap(p, net, column.centre)
    for net, column in (("d1", node_d1), ("Q", node_q)):
        p.wire("metal1", net, [(column.centre, N_STRIP), (column.centre, P_STRIP)])
    # The second fingers of the master inverters join their first on Metal2 away from the gate's own
    # Metal2, ma on the PMOS strip and mba on the NMOS strip.
    if extra_ma is not None:
        partial_strap(p, "ma", extra_ma, P_STRIP)
        p.wire("metal2", "ma", [(extra_ma.centre, P_STRIP), (node_ma.centre, P_STRIP)])
    if extra_mba is not None:
        partial_strap(p, "mba", extra_mba, N_STRIP)
        p.wire("metal2", "mba", [(node_mba.centre, N_STRIP), (extra_mba.centre, N_STRIP)])

    # D
    if not wide_buffer:
        data_contact = node_d1.centre + STRIP_TO_CONTACT
        data_track, data_pin = track_from(node_d1.centre + STRIP_TO_PIN)
    else:
        data_contact = node_d1.centre - STRIP_TO_CONTACT
        data_track, data_pin = track_from(node_d1.centre - STRIP_TO_PIN, before=True)
    for gate in data:
        gate.contact = data_contact
    left, right = sorted((data_contact, data_pin))
    left -= CONTACT_HALF if left == data_contact else PAD_HALF
    right += CONTACT_HALF if right == data_contact else PAD_HALF
    half = CONTACT_HEIGHT / 2
    p.wire("metal1", "D", [(left + half, PAD), (right - half, PAD)], width=CONTACT_HEIGHT)
    p.wire("metal1", "D", [(data_pin, PIN_Y), (data_pin, PAD + half - PAD_HALF)], width=2 * PAD_HALF)
    p.via("D", data_pin, PIN_Y, m1="v")
    p.wire("metal2", "D", [(data_pin, PIN_Y - D_LANDING), (data_pin, PIN_Y + D_LANDING)])

    # d1, above the gate channel from the buffer to the AC gate of half B
    x = node_d1.centre
    if not wide_buffer:
        inverted[0].contact = max(inverted[0].centre, data_pin + PIN_TO_CONTACT)
    else:
        for gate in inverted:
            gate.contact = node_d2.centre
    coupling_b.contact = coupling_b.centre
    p.wire("metal1", "d1", [(x, ABOVE), (coupling_b.contact, ABOVE), (coupling_b.contact, PAD)])
    p.wire("metal1", "d1", [(inverted[0].contact, PAD), (inverted[0].contact, ABOVE)])
    p.wire("metal1", "d1", [(end_a.centre, ABOVE), (end_a.centre, P_STRIP)])

    # d2, below the channel to the end of half A, then over the CLK pin on Metal2
    x = end_a.centre
    coupling_a.contact = coupling_a.centre
    p.wire("metal1", "d2", [(node_d2.centre, N_STRIP), (node_d2.centre, BELOW), (x, BELOW)])
    p.wire("metal1", "d2", [(coupling_a.contact, BELOW), (coupling_a.contact, PAD)])
    p.via("d2", x, BELOW, m1="h", m2="h")
    p.wire("metal2", "d2", [(x, BELOW), (x, P_STRIP), (end_b.centre, P_STRIP)])
    p.via("d2", end_b.centre, P_STRIP, m1="h", m2="h")
    p.wire("metal1", "d2", [(end_b.centre, P_STRIP), (end_b.centre, P_STRETCH)])

    # CLK: both clock gates join the pin's gate contact in poly
    pass_a.contact = pass_b.contact = clock_pin
    p.wire("metal1", "CLK", [(clock_pin, PIN_Y), (clock_pin, PAD)])

    # m, under the cell on the rail lane
    x = rail_a.centre
    if len(inverter_a) == 1:
        inverter_a[0].contact = inverter_a[0].centre
    else:
        for gate in inverter_a:
            gate.contact = x
    channel_bar(p, "m", inverter_a[0].contact, x)
    p.via("m", x, PAD, m1="v")
    p.wire("metal2", "m", [(x, PAD), (x, VSS_LANE), (node_m.centre, VSS_LANE), (node_m.centre, N_STRIP)])

    # mb, over the cell on the rail lane, down beside the mba strap
    x = node_mba.centre + STRAP_TO_LANE
    if len(inverter_b) == 1:
        inverter_b[0].contact = inverter_b[0].centre
    else:
        for gate in inverter_b:
            gate.contact = x
    p.wire("metal2", "mb", [(node_mb.centre, P_STRIP), (node_mb.centre, VDD_LANE), (x, VDD_LANE), (x, PAD)])
    p.via("mb", x, PAD, m1="v")
    channel_bar(p, "mb", inverter_b[0].contact, x)
    lane_mb = x

    # sb, under the CLK pin on Metal2, then on the top row to the slave
    output_contact = node_q.centre - STRIP_TO_CONTACT
    for gate in stage:
        gate.contact = output_contact
    keeper_s.contact = keeper_s.centre if wide_master else max(keeper_s.centre, lane_mb + LANE_TO_CONTACT)
    x = end_a.centre
    p.wire("metal1", "sb", [(x, N_STRETCH), (x, N_STRIP)])
    p.via("sb", x, N_STRIP, m1="h", m2="h")
    p.wire("metal2", "sb", [(x, N_STRIP), (end_b.centre, N_STRIP), (end_b.centre, TOP)])
    p.via("sb", end_b.centre, TOP, m1="h", m2="h")
    p.wire("metal1", "sb", [(end_b.centre, TOP), (output_contact, TOP), (output_contact, PAD)])
    p.wire("metal1", "sb", [(keeper_s.contact, TOP), (keeper_s.contact, PAD)])
    p.via("sb", node_sb.centre, TOP)

    # s, below the channel from the end of half B to the keeper of sb
    keeper_sb.contact = min(keeper_sb.centre, output_contact - PAD_PITCH)
    x = end_b.centre
    p.wire("metal1", "s", [(x, N_STRIP), (x, BELOW), (keeper_sb.contact, BELOW), (keeper_sb.contact, PAD)])
    p.via("s", node_s.centre, BELOW)

    # Q
    # A second output finger puts a rail contact right of Q, so the pin moves up into the gate channel,
    # clear of the output's gate contact.
    x = node_q.centre
    if not wide_output:
        q_track, q_pin = track_from(x)
        q_row = Q_ROW
        p.wire("metal1", "Q", [(x, m1_track(q_row)), (q_pin, m1_track(q_row))], width=0.21)
    else:
        q_track, q_pin = track_from(x + Q_STEP)
        q_row = PIN_ROW
        p.wire("metal1", "Q", [(x, m1_track(q_row)), (q_pin, m1_track(q_row))])

    # pins
    p.pin("D", m2=data_track, m1=PIN_ROW)
    p.pin("CLK", m2=clock_track, m1=PIN_ROW)
    p.pin("Q", m2=q_track, m1=q_row, direction="output")
    return p


def partial_strap(p: Plan, net: str, column, join: float) -> None:
    """A contact column whose rows may be one, joined on Metal2 to the strip at height join."""
    ends = [y for row, y in (("n", N_STRIP), ("p", P_STRIP)) if row in column.rows]
    x = column.centre
    for y in ends:
        p.via(net, x, y, m2="h")
    low, high = min(ends + [join]), max(ends + [join])
    if high > low:
        p.wire("metal2", net, [(x, low), (x, high)])
    if "n" in column.rows:
        p.wire("metal1", net, [(x, N_STRETCH), (x, N_STRIP)])
    if "p" in column.rows:
        p.wire("metal1", net, [(x, P_STRIP), (x, P_STRETCH)])


def channel_bar(p: Plan, net: str, contact: float, via: float) -> None:
    """One Metal1 bar in the gate channel over a gate contact and a Via1 beside it, so that their pads
    leave no notch, and long enough for M1.d where the two coincide."""
    left = min(contact - CONTACT_HALF, via - VIA_NARROW)
    right = max(contact + CONTACT_HALF, via + VIA_NARROW)
    grow = max(0.0, BAR_LENGTH - (right - left)) / 2
    left, right = left - grow, right + grow
    p.wire("metal1", net, [(left + BAR_HEIGHT / 2, PAD), (right - BAR_HEIGHT / 2, PAD)], width=BAR_HEIGHT)
