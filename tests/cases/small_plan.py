"""small_inv: the columns of inv_1 at other sizes, a fixed case for the Tcl renderer."""

from hatch_sizer.layout.plan import Plan
from hatch_sizer.template import m1_track, m2_track


def plan(sizes: dict) -> Plan:
    p = Plan("small_inv", sites=3, left=0.495)
    p.contact(n="VSS", p="VDD")
    p.gate("A", wn=sizes["wn"], wp=sizes["wp"], contact=m2_track(0))
    drain = p.contact(n="Y", p="Y")
    p.place()

    p.wire("metal1", "A", [(m2_track(0), m1_track(3)), (m2_track(0), 1.50)], width=0.29)
    y = drain.centre
    p.wire("metal1", "Y", [(y, 0.62), (y, 2.74)])
    p.wire("metal1", "Y", [(y, m1_track(2)), (m2_track(2), m1_track(2))], width=0.21)
    p.pin("A", m2=0, m1=3)
    p.pin("Y", m2=2, m1=2, direction="output")
    return p
