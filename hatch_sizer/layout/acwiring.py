"""Wiring rows and steps shared by the floorplans of the AC flops."""

import math

from hatch_sizer import template
from hatch_sizer.layout.plan import Plan, PlanError

# wiring rows
N_STRIP = 0.63
P_STRIP = 2.73
PAD = 1.50
BELOW = 1.05
ABOVE = 1.915
TOP = 2.28
CLOCK_LANE = 2.69

# The rail lanes keep 0.105 um from the cell edge, so that Metal2 of a flipped row stays Mn.b away.
VSS_LANE = 0.205
VDD_LANE = 3.155

# strips lengthened to M1.b from the rails
N_STRETCH = 0.41
P_STRETCH = 2.95

# steps from a strap or a contact
M1_CLEAR = 0.365  # a Via1's Metal1 pad beside a 0.16 um strap
M2_CLEAR = 0.455  # a Via1's Metal2 pad beside a 0.20 um Metal2 strap
STRAP_PITCH = 0.34  # a gate contact's Metal1 beside a strap
PAD_PITCH = 0.48  # two gate contacts, Gat.b apart
PIN_CLEAR = 0.405  # a 0.16 um strap beside a pin's Metal1
M2_PITCH = 0.41  # two 0.20 um Metal2 shapes, such as a strap and the router's landing pad on a pin
VIA2_PITCH = 0.415  # a 0.20 um Metal2 strap beside a pin's track, where the router's Via2 pad is 0.21 um wide
D_LANDING = 0.27  # half the centre line of D's Metal2 landing: 0.74 by 0.20 um, over M2.d (0.144 um2)


def sizes_by_group(sizes: dict) -> dict[str, dict]:
    """Gate arguments of each device group of an AC flop's size vector."""
    return {
        "master": dict(wn=sizes["wn_master"], wp=sizes["wp_master"]),
        "coupling": dict(wn=sizes["wn_ac"], wp=sizes["wp_ac"], length=sizes["l_ac"]),
        "clocked": dict(wn=sizes["wn_transfer"], wp=sizes["wp_write"]),
        "buffer": dict(wn=sizes["wn_in"], wp=sizes["wp_in"]),
        "keeper": dict(wn=sizes["wn_slave"], wp=sizes["wp_slave"], length=sizes["l_slave"]),
    }


def metal2_strap(p: Plan, net: str, x: float, top: str = "h") -> None:
    """Join the NMOS and PMOS strips of a column on Metal2.

    Each strip is lengthened towards its rail, because a one-cut strip with only a via on it is under M1.d."""
    p.via(net, x, N_STRIP, m2="h")
    p.via(net, x, P_STRIP, m2=top)
    p.wire("metal2", net, [(x, N_STRIP), (x, P_STRIP)])
    p.wire("metal1", net, [(x, N_STRETCH), (x, N_STRIP)])
    p.wire("metal1", net, [(x, P_STRIP), (x, P_STRETCH)])


def rails(*pairs) -> tuple[str | None, str | None]:
    """Rail nets of a contact beside fingers of (NMOS, PMOS) widths, None in a row that none crosses."""
    return ("VSS" if any(n for n, _ in pairs) else None, "VDD" if any(w for _, w in pairs) else None)


def row_nets(net: str, finger: tuple) -> tuple[str | None, str | None]:
    """The net in each row that a finger of (NMOS, PMOS) widths crosses, None in the other."""
    return (net if finger[0] else None, net if finger[1] else None)


def track_from(x: float, before: bool = False) -> tuple[int, float]:
    """Index and x of the first Metal2 track at or right of x, or with before, at or left of x."""
    steps = (x - template.M2_OFFSET) / template.M2_PITCH
    index = math.floor(steps + 1e-9) if before else math.ceil(steps - 1e-9)
    if index < 0:
        raise PlanError(f"no Metal2 track at or left of x {x}")
    return index, template.m2_track(index)
