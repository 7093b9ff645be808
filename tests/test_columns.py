from pathlib import Path

import pytest

from hatch_sizer.build import Cell
from hatch_sizer.layout.columns import estimate_width, sites_over_estimate
from hatch_sizer.layout.plan import Plan

ROOT = Path(__file__).resolve().parent.parent
DRAWN = sorted(p.parent.name for p in (ROOT / "cells").glob("*/layout.py") if p.parent.name != "tap_1")


def sequence(*kinds, length=0.13):
    plan = Plan("columns")
    for kind in kinds:
        if kind == "contact":
            plan.contact(n="X")
        elif kind == "gate":
            plan.gate("A", wn=0.40, length=length)
        else:
            plan.diffusion_break()
    return plan


@pytest.mark.parametrize("kinds, width", [
    (("contact", "gate", "contact"), 1.03),
    (("contact", "gate", "gate", "contact"), 1.34),
    (("contact", "gate", "contact", "break", "contact", "gate", "contact"), 2.05),
    (("gate", "contact"), 0.92),
    (("gate", "gate"), 1.12),
])
def test_pitches_add_up(kinds, width):
    # pitches: margins 0.22, first contact 0.30, contacted 0.51, shared 0.31, break 0.51, gate end -0.11
    plan = sequence(*kinds)
    assert estimate_width(plan) == width
    assert estimate_width(plan) == round(plan.place() + 0.11, 4)


def test_long_gate_adds_its_length():
    plan = sequence("contact", "gate", "contact", length=0.26)
    assert estimate_width(plan) == 1.16


# listed miss plan:columns:acff_1 in signoff/pending: the model only prunes, and the loop's vector of
# acff_1 places two sites wider than it estimates
MISSES = {"acff_1": "plan:columns:acff_1"}


@pytest.mark.parametrize("cell", [pytest.param(cell, marks=pytest.mark.xfail(strict=True, reason=MISSES[cell]))
                                  if cell in MISSES else cell for cell in DRAWN])
def test_drawn_cells_within_one_site(cell):
    flop = Cell(cell, ROOT)
    assert sites_over_estimate(flop.plan(flop.sizes())) <= 1


def test_padding_past_one_site_is_reported():
    plan = sequence("contact", "gate", "contact")
    plan.sites = 4
    assert sites_over_estimate(plan) == 1
    plan.sites = 5
    assert sites_over_estimate(plan) == 2
