"""Width of a cell from its column sequence alone, for the sizing loop's area estimate."""

from __future__ import annotations

from hatch_sizer import template as T
from hatch_sizer.layout.plan import Break, Contact, Gate, Plan

# a diffusion that starts or ends at a gate trades Cnt.f, a cut and Cnt.c for Act.c
GATE_END = round(T.RULES.cnt_activ_to_gate + T.RULES.cnt_size + T.RULES.cnt_activ_enc - T.RULES.act_extension, 4)
# one contact column with Cnt.c on both sides
FIRST_CONTACT = round(T.RULES.cnt_size + 2 * T.RULES.cnt_activ_enc, 4)


def estimate_width(plan: Plan) -> float:
    """Contacted and shared poly pitches, diffusion breaks and side margins, counted from the columns."""
    columns = plan.columns
    if not columns:
        return round(2 * T.ACTIV_MARGIN, 4)
    width = 2 * T.ACTIV_MARGIN + FIRST_CONTACT
    for index, column in enumerate(columns):
        before = columns[index - 1] if index else None
        after = columns[index + 1] if index + 1 < len(columns) else None
        if isinstance(column, Break):
            width += T.DIFFUSION_BREAK
        elif isinstance(column, Gate):
            width += (T.SHARED_PITCH if isinstance(after, Gate) else T.CONTACTED_PITCH) + column.length - T.RULES.gat_width
            width -= GATE_END * sum(1 for side in (before, after) if side is None or isinstance(side, Break))
    return round(width, 4)


def estimate_sites(plan: Plan) -> int:
    return T.sites_for(estimate_width(plan))


def sites_over_estimate(plan: Plan) -> int:
    """How many sites the drawn cell is wider than the column model says."""
    return plan.width_sites() - estimate_sites(plan)
