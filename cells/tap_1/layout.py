"""tap_1: substrate and well ties on the rail lines, also the row end cap."""

from hatch_sizer.layout.plan import Plan
from hatch_sizer.template import TAP_SITES


def plan(sizes: dict) -> Plan:
    return Plan("tap_1", sites=TAP_SITES, ties=True)
