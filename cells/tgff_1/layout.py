"""tgff_1: transmission-gate master-slave flip-flop, 23 sites at its committed sizes."""

from hatch_sizer.layout.draw import CHANNEL_CENTRE, PIN_PAD, SPLIT_N_CUT, SPLIT_P_CUT
from hatch_sizer.layout.plan import Plan, PlanError, fingers
from hatch_sizer.template import GRID, M2_OFFSET, M2_PITCH as TRACK_PITCH, RULES as R, m1_track, m2_track, snap

# Metal1 over the one-cut fingers, and the lanes beside the gate contacts
N_STRIP = 0.63
P_STRIP = 2.73
CN_LANE = 1.02
CP_LANE = 1.98

# Metal2 under the VSS rail and over the VDD rail, Mn.b from the mirrored rows
LOW_BUS = 0.21
HIGH_BUS = 3.15

# wide Metal1 under every Via1, for M1.d
WIDE = PIN_PAD[0]
FOOT = {N_STRIP: (0.49, 0.59), P_STRIP: (2.77, 2.87)}

# contact spacing
HALF_PAD = R.cnt_size / 2 + R.cnt_poly_enc
REACH = snap(R.gat_width / 2 + R.gat_space + HALF_PAD)
M2_PITCH = snap(R.m2_width + R.m2_space)
PIN_HALF = PIN_PAD[0] / 2

# Two contacts of one clock share the break between two split gates. Their cuts are
# Cnt.b apart, which needs a break wider than Act.b, and a poly bridge fills the gap
# between their pads.
SHARED_BREAK = 0.32

# Metal1 tracks of the Q pad: below the channel with one output finger, in the channel with
# two, where the rail contact beside the second finger leaves no room at the lower track
Q_LOW = 2
Q_CHANNEL = 3

# the break before the local clocks widens until the CLK gate contact meets a Metal2 track
ALIGN_STEPS = round(TRACK_PITCH / GRID)


def m2_index(x: float) -> int:
    return round((x - M2_OFFSET) / TRACK_PITCH)


def first_track_from(x: float) -> int:
    """Index of the first Metal2 track at or right of x."""
    index = m2_index(x)
    while m2_track(index) < x - 1e-9:
        index += 1
    while index > 0 and m2_track(index - 1) >= x - 1e-9:
        index -= 1
    return index


def rails(wn, wp) -> dict:
    return {"n": "VSS" if wn else None, "p": "VDD" if wp else None}


def plan(sizes: dict) -> Plan:
    p = Plan("tgff_1")
    wn_tg, wp_tg = sizes["wn_tg"], sizes["wp_tg"]
    wn_keep, wp_keep = sizes["wn_keep"], sizes["wp_keep"]
    wn_clock, wp_clock = sizes["wn_clock"], sizes["wp_clock"]
    inputs = fingers(sizes["wn_in"], sizes["wp_in"])
    latches = fingers(sizes["wn_latch"], sizes["wp_latch"])
    outputs = fingers(sizes["wn_out"], sizes["wp_out"])
    for group, split in (("input", inputs), ("latch", latches), ("output", outputs)):
        if len(split) > 2:
            raise PlanError(f"tgff_1: the {group} inverter needs {len(split)} fingers; the plan draws two")

    # input inverter
    input_rail = p.contact(n="VSS", p="VDD")
    d_gates = [p.gate("D", *inputs[0])]
    dn_in = p.contact(n="dn", p="dn")
    if len(inputs) > 1:
        d_gates.append(p.gate("D", *inputs[1]))
        p.contact(**rails(*inputs[1]))
    p.diffusion_break()

    # master
    dn_tg = p.contact(n="dn", p="dn")
    master_tg = p.gate("cn", wn_tg, wp_tg, net_p="cp")
    a_tg = p.contact(n="a", p="a")
    p.diffusion_break(SHARED_BREAK)
    a_keep = p.contact(n="a", p="a")
    master_keep = p.gate("cp", wn_keep, wp_keep, net_p="cn")
    xm_keep = p.contact(n="xm", p="ym")
    p.diffusion_break()
    xm_latch = p.contact(n="xm", p="ym")
    master_hold = p.gate("ab", wn_keep, wp_keep)
    p.contact(n="VSS", p="VDD")
    master_inv = [p.gate("a", *latches[0])]
    ab_latch = p.contact(n="ab", p="ab")
    if len(latches) > 1:
        master_inv.append(p.gate("a", *latches[1]))
        p.contact(**rails(*latches[1]))
    p.diffusion_break()

    # slave
    ab_tg = p.contact(n="ab", p="ab")
    slave_tg = p.gate("cp", wn_tg, wp_tg, net_p="cn")
    b_tg = p.contact(n="b", p="b")
    p.diffusion_break(SHARED_BREAK)
    b_keep = p.contact(n="b", p="b")
    slave_keep = p.gate("cn", wn_keep, wp_keep, net_p="cp")
    xs_keep = p.contact(n="xs", p="ys")
    p.diffusion_break()
    xs_latch = p.contact(n="xs", p="ys")
    slave_hold = p.gate("bb", wn_keep, wp_keep)
    p.contact(n="VSS", p="VDD")
    slave_inv = [p.gate("b", *latches[0])]
    bb_latch = p.contact(n="bb", p="bb")
    if len(latches) > 1:
        slave_inv.append(p.gate("b", *latches[1]))
        p.contact(**rails(*latches[1]))
    clock_break = p.diffusion_break()

    # local clocks
    cp_clock = p.contact(n="cp", p="cp")
    buffer = p.gate("cn", wn_clock, wp_clock)
    p.contact(n="VSS", p="VDD")
    clock = p.gate("CLK", wn_clock, wp_clock)
    cn_clock = p.contact(n="cn", p="cn")
    p.diffusion_break()

    # output inverter
    out_rail = p.contact(n="VSS", p="VDD")
    out = [p.gate("bb", *outputs[0])]
    q = p.contact(n="Q", p="Q")
    if len(outputs) > 1:
        out.append(p.gate("bb", *outputs[1]))
        p.contact(**rails(*outputs[1]))

    # The CLK gate contact sits on a Metal2 track, Gat.b clear of the cn gate and with the
    # pin M1.b clear of the cn riser; a second finger upstream can push it off every track.
    for step in range(ALIGN_STEPS):
        clock_break.space = snap(R.act_space + step * GRID)
        p.place()
        cn_jog = snap(cn_clock.centre + 0.15)
        clk_pin = first_track_from(buffer.x + buffer.length + R.gat_space + HALF_PAD)
        if m2_track(clk_pin) + PIN_HALF + R.m1_space + R.m1_width / 2 <= cn_jog + 1e-9:
            break
    else:
        raise PlanError("tgff_1: no Metal2 track fits the CLK gate contact")

    # Q pad on the first track clear of the metal on its left
    out_contact = snap((cn_jog + q.centre) / 2)
    if len(outputs) > 1:
        q_row = Q_CHANNEL
        q_pin = first_track_from(out_contact + WIDE / 2 + R.m1_space + PIN_HALF)
    else:
        q_row = Q_LOW
        q_pin = first_track_from(out_rail.x + R.cnt_size + R.m1_space + PIN_HALF)

    # D enters on the track over the rail contact
    d_pin = m2_index(input_rail.centre)
    for gate in d_gates:
        gate.contact = m2_track(d_pin)

    # split gate contacts
    for gate in (master_tg, master_keep, slave_tg, slave_keep):
        gate.contact = snap(gate.centre - REACH)
        gate.contact_p = snap(gate.centre + REACH)
    p.wire("poly", "cp", [(master_tg.contact_p, CHANNEL_CENTRE), (master_keep.contact, CHANNEL_CENTRE)],
           width=2 * HALF_PAD)
    p.wire("poly", "cn", [(slave_tg.contact_p, CHANNEL_CENTRE), (slave_keep.contact, CHANNEL_CENTRE)],
           width=2 * HALF_PAD)

    # The slave has no column beyond bb_latch, so bb rises an M2 pitch right of the b
    # contact, which sits Gat.b from the hold gate. The bb contact goes midway to the cp one.
    # Two latch fingers put ab between them in the master too, which then takes the same turns.
    for gate in slave_inv:
        gate.contact = snap(slave_hold.centre + REACH)
    slave_hold.contact = snap((slave_keep.contact_p + slave_inv[0].contact) / 2)
    bb_riser = snap(slave_inv[0].contact + M2_PITCH)
    if len(latches) > 1:
        for gate in master_inv:
            gate.contact = snap(master_hold.centre + REACH)
        master_hold.contact = snap((master_keep.contact_p + master_inv[0].contact) / 2)
        ab_riser = snap(master_inv[0].contact + M2_PITCH)
        a_landing, ab_landing = master_inv[0].contact, master_hold.contact
    else:
        a_landing, ab_landing = master_inv[0].centre, master_hold.centre

    # cn climbs right of its column, M1.b clear of the CLK pin
    buffer.contact = cp_clock.centre
    clock.contact = m2_track(clk_pin)
    for gate in out:
        gate.contact = out_contact

    def link(net, left, right):
        for y in (N_STRIP, P_STRIP):
            p.wire("metal1", net, [(left.centre, y), (right.centre, y)])

    def riser(net, x, rows=(N_STRIP, P_STRIP)):
        for y in rows:
            p.via(net, x, y)
            p.wire("metal1", net, [(x, FOOT[y][0]), (x, FOOT[y][1])], width=WIDE)

    def landing(net, x):
        p.via(net, x, CHANNEL_CENTRE)
        p.wire("metal1", net, [(x, CHANNEL_CENTRE - 0.07), (x, CHANNEL_CENTRE + 0.07)], width=WIDE)

    # shared diffusion nets
    p.wire("metal1", "dn", [(dn_in.centre, N_STRIP), (dn_in.centre, P_STRIP)])
    if len(inputs) > 1:
        # the rail contact of the second D finger parts dn_in from dn_tg, so dn passes under it
        riser("dn", dn_in.centre, rows=(N_STRIP,))
        riser("dn", dn_tg.centre)
        p.wire("metal2", "dn", [(dn_in.centre, N_STRIP), (dn_in.centre, LOW_BUS),
                                (dn_tg.centre, LOW_BUS), (dn_tg.centre, P_STRIP)])
    else:
        link("dn", dn_in, dn_tg)
    link("a", a_tg, a_keep)
    if len(latches) == 1:
        link("ab", ab_latch, ab_tg)
    link("b", b_tg, b_keep)
    p.wire("metal1", "xm", [(xm_keep.centre, N_STRIP), (xm_latch.centre, N_STRIP)])
    p.wire("metal1", "ym", [(xm_keep.centre, P_STRIP), (xm_latch.centre, P_STRIP)])
    p.wire("metal1", "xs", [(xs_keep.centre, N_STRIP), (xs_latch.centre, N_STRIP)])
    p.wire("metal1", "ys", [(xs_keep.centre, P_STRIP), (xs_latch.centre, P_STRIP)])

    # The clock lanes close the channel to Metal1, so every storage node crosses it on
    # Metal2: a and b under the cell, ab and bb over it.
    riser("a", a_keep.centre)
    landing("a", a_landing)
    p.wire("metal2", "a", [(a_keep.centre, P_STRIP), (a_keep.centre, LOW_BUS),
                           (a_landing, LOW_BUS), (a_landing, CHANNEL_CENTRE)])
    riser("ab", ab_tg.centre)
    landing("ab", ab_landing)
    p.wire("metal2", "ab", [(ab_tg.centre, N_STRIP), (ab_tg.centre, HIGH_BUS),
                            (ab_landing, HIGH_BUS), (ab_landing, CHANNEL_CENTRE)])
    if len(latches) > 1:
        riser("ab", ab_riser)
        p.wire("metal2", "ab", [(ab_riser, N_STRIP), (ab_riser, HIGH_BUS)])
    riser("b", b_keep.centre)
    landing("b", slave_inv[0].contact)
    p.wire("metal2", "b", [(b_keep.centre, P_STRIP), (b_keep.centre, LOW_BUS),
                           (slave_inv[0].contact, LOW_BUS), (slave_inv[0].contact, CHANNEL_CENTRE)])
    riser("bb", bb_riser)
    landing("bb", slave_hold.contact)
    landing("bb", out_contact)
    p.wire("metal2", "bb", [(bb_riser, N_STRIP), (bb_riser, HIGH_BUS)])
    p.wire("metal2", "bb", [(slave_hold.contact, CHANNEL_CENTRE), (slave_hold.contact, HIGH_BUS),
                            (out_contact, HIGH_BUS), (out_contact, CHANNEL_CENTRE)])

    # cn lane
    p.wire("metal1", "cn", [(master_tg.contact, SPLIT_N_CUT), (master_tg.contact, CN_LANE), (cn_jog, CN_LANE)])
    p.wire("metal1", "cn", [(cn_clock.centre, N_STRIP), (cn_jog, N_STRIP), (cn_jog, P_STRIP),
                            (cn_clock.centre, P_STRIP)])
    for x, y in ((master_keep.contact_p, SPLIT_P_CUT), (slave_tg.contact_p, SPLIT_P_CUT),
                 (slave_keep.contact, SPLIT_N_CUT), (buffer.contact, CHANNEL_CENTRE)):
        p.wire("metal1", "cn", [(x, y), (x, CN_LANE)])

    # cp lane
    p.wire("metal1", "cp", [(master_tg.contact_p, SPLIT_P_CUT), (master_tg.contact_p, CP_LANE),
                            (cp_clock.centre, CP_LANE), (cp_clock.centre, P_STRIP)])
    for x, y in ((master_keep.contact, SPLIT_N_CUT), (slave_tg.contact, SPLIT_N_CUT),
                 (slave_keep.contact_p, SPLIT_P_CUT)):
        p.wire("metal1", "cp", [(x, y), (x, CP_LANE)])
    riser("cp", cp_clock.centre, rows=(N_STRIP,))
    p.via("cp", cp_clock.centre, CP_LANE)
    p.wire("metal2", "cp", [(cp_clock.centre, N_STRIP), (cp_clock.centre, CP_LANE)])

    # pins
    p.wire("metal1", "D", [(m2_track(d_pin), m1_track(3)), (m2_track(d_pin), CHANNEL_CENTRE)], width=WIDE)
    p.wire("metal1", "CLK", [(clock.contact, m1_track(4)), (clock.contact, CHANNEL_CENTRE)])
    p.wire("metal1", "Q", [(q.centre, N_STRIP), (q.centre, P_STRIP)])
    if abs(m2_track(q_pin) - q.centre) > PIN_HALF:
        p.wire("metal1", "Q", [(q.centre, m1_track(q_row)), (m2_track(q_pin), m1_track(q_row))])
    p.pin("D", m2=d_pin, m1=3)
    p.pin("CLK", m2=clk_pin, m1=4)
    p.pin("Q", m2=q_pin, m1=q_row, direction="output")
    return p
