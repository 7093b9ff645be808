import pytest

from hatch_sizer import template as T
from hatch_sizer.template import violations

# message prefix, numbers just past the limit, numbers exactly at it
LIMITS = [
    ("NW.c", dict(NWELL_Y=(1.505, 3.75)), dict(NWELL_Y=(1.505, 3.75), PMOS_BAND=(1.815, 2.88))),
    ("NW.c", dict(NWELL_Y=(1.50, 3.185)), dict(NWELL_Y=(1.50, 3.19))),
    ("NW.d", dict(NMOS_BAND=(0.48, 1.195)), dict(NMOS_BAND=(0.48, 1.195), NWELL_Y=(1.505, 3.75))),
    ("NW.e", dict(NWELL_Y=(1.50, 3.745)), dict(NWELL_Y=(1.50, 3.745), NTIE_ACTIV_Y=(3.21, 3.505))),
    ("NW.e", dict(NWELL_SIDE_OVERHANG=0.125, TIE_ACTIV_X=(0.11, 0.71)),
     dict(NWELL_SIDE_OVERHANG=0.13, TIE_ACTIV_X=(0.11, 0.71))),
    ("NW.e", dict(NWELL_SIDE_OVERHANG=0.125, TIE_ACTIV_X=(0.25, 0.85)),
     dict(NWELL_SIDE_OVERHANG=0.13, TIE_ACTIV_X=(0.25, 0.85))),
    ("pSD.i", dict(PSD_BAND_Y=(1.515, 3.18)), dict(PSD_BAND_Y=(1.51, 3.18))),
    ("pSD.i", dict(PSD_BAND_Y=(1.50, 3.175)), dict(PSD_BAND_Y=(1.50, 3.175), PMOS_BAND=(1.81, 2.875))),
    ("pSD.j: band", dict(PSD_BAND_Y=(1.485, 3.18)), dict(PSD_BAND_Y=(1.49, 3.18))),
    ("pSD.j: p-tie", dict(NMOS_BAND=(0.475, 1.19)), dict(NMOS_BAND=(0.475, 1.19), PTIE_PSD_Y=(-0.175, 0.175))),
    # the tie of the flipped row below shows -PTIE_PSD_Y[0] as its top
    ("pSD.j: p-tie", dict(PTIE_PSD_Y=(-0.185, 0.10)), dict(PTIE_PSD_Y=(-0.18, 0.10))),
    ("pSD.j: p-tie", dict(PTIE_PSD_Y=(-0.10, 0.185)), dict(PTIE_PSD_Y=(-0.10, 0.18))),
    ("pSD.d1", dict(NTIE_ACTIV_Y=(3.205, 3.51)), dict(NTIE_ACTIV_Y=(3.205, 3.51), PSD_BAND_Y=(1.50, 3.175))),
    ("pSD.d1", dict(NTIE_ACTIV_Y=(3.21, 3.515)), dict(NTIE_ACTIV_Y=(3.21, 3.515), PSD_BAND_Y=(1.50, 3.175))),
    ("Gat.d: NMOS", dict(PTIE_ACTIV_Y=(-0.15, 0.235)), dict(PTIE_ACTIV_Y=(-0.15, 0.23))),
    ("Gat.d: NMOS", dict(PTIE_ACTIV_Y=(-0.235, 0.15)), dict(PTIE_ACTIV_Y=(-0.23, 0.15))),
    ("Gat.d: PMOS", dict(NTIE_ACTIV_Y=(3.125, 3.51)), dict(NTIE_ACTIV_Y=(3.13, 3.51))),
    ("Gat.d: PMOS", dict(NTIE_ACTIV_Y=(3.21, 3.595)), dict(NTIE_ACTIV_Y=(3.21, 3.59))),
    ("Cnt.e", dict(GATE_CHANNEL=(1.19, 1.62)), dict(GATE_CHANNEL=(1.19, 1.63))),
    ("Cnt.e", dict(GATE_CHANNEL=(1.38, 1.81)), dict(GATE_CHANNEL=(1.37, 1.81))),
    ("M1.b: VSS", dict(VSS_RAIL=(-0.15, 0.165)), dict(VSS_RAIL=(-0.15, 0.16))),
    ("M1.b: VDD", dict(VDD_RAIL=(3.195, 3.51)), dict(VDD_RAIL=(3.20, 3.51))),
    # gate contact Metal1 from centre - 0.13 to centre + 0.13, tracks 2 and 5 on either side
    ("M1.b: gate contact", dict(GATE_CHANNEL=(1.19, 2.24)), dict(GATE_CHANNEL=(1.19, 2.23))),
    ("M1.b: gate contact", dict(GATE_CHANNEL=(0.64, 1.81)), dict(GATE_CHANNEL=(0.65, 1.81))),
    # 0.605 x 0.20 = 0.121 and 0.61 x 0.20 = 0.122 um2
    ("Act.d: p-tie", dict(TIE_ACTIV_X=(0.11, 0.715), PTIE_ACTIV_Y=(-0.10, 0.10)),
     dict(TIE_ACTIV_X=(0.11, 0.72), PTIE_ACTIV_Y=(-0.10, 0.10))),
    ("Act.d: n-tie", dict(TIE_ACTIV_X=(0.11, 0.715), NTIE_ACTIV_Y=(3.21, 3.41)),
     dict(TIE_ACTIV_X=(0.11, 0.72), NTIE_ACTIV_Y=(3.21, 3.41))),
    # 0.96 x 0.26 = 0.2496 um2, and 1.00 x 0.245 against 1.00 x 0.25 um2
    ("pSD.k", dict(PTIE_PSD_Y=(-0.13, 0.13)), dict(SITE_WIDTH=0.50, PTIE_PSD_Y=(-0.125, 0.125))),
    ("pSD.k", dict(SITE_WIDTH=0.50, PTIE_PSD_Y=(-0.125, 0.12)), dict(SITE_WIDTH=0.50, PTIE_PSD_Y=(-0.125, 0.125))),
    ("finger: NMOS", dict(NMOS_MAX_FINGER=0.715), dict(NMOS_MAX_FINGER=0.715, NMOS_BAND=(0.475, 1.19))),
    ("finger: NMOS", dict(NMOS_MAX_FINGER=0.705), dict(NMOS_MAX_FINGER=0.705, NMOS_BAND=(0.485, 1.19))),
    ("finger: PMOS", dict(PMOS_MAX_FINGER=1.075), dict(PMOS_MAX_FINGER=1.075, PMOS_BAND=(1.81, 2.885))),
    ("finger: PMOS", dict(PMOS_MAX_FINGER=1.065), dict(PMOS_MAX_FINGER=1.065, PMOS_BAND=(1.81, 2.875))),
    ("row: GATE_CHANNEL", dict(GATE_CHANNEL=(1.19, 1.815)), dict(GATE_CHANNEL=(1.195, 1.81), NMOS_BAND=(0.48, 1.195))),
    ("row: VSS_RAIL", dict(VSS_RAIL=(-0.15, 0.155)), dict(VSS_RAIL=(-0.155, 0.155), RAIL_HALF_WIDTH=0.155)),
    ("row: VDD_RAIL", dict(VDD_RAIL=(3.205, 3.51)), dict(VDD_RAIL=(3.205, 3.515), RAIL_HALF_WIDTH=0.155)),
    ("row: ROW_HEIGHT", dict(ROW_HEIGHT=3.78), dict(ROW_HEIGHT=3.78, M1_PITCH=0.4725)),
]


def matching(prefix: str, **numbers) -> list[str]:
    return [message for message in violations(**numbers) if message.startswith(prefix)]


def test_committed_template_is_clean():
    assert violations() == []
    T.check()


@pytest.mark.parametrize("prefix, past, at", LIMITS)
def test_rule_limit(prefix, past, at):
    assert matching(prefix, **past), violations(**past)
    assert not matching(prefix, **at), violations(**at)


@pytest.mark.parametrize("blocked", [(3,), (4,)])
def test_both_gate_contact_tracks_are_blocked(blocked):
    assert matching("M1.b: gate contact", GATE_CONTACT_TRACKS=blocked)


def test_messages_name_the_rule_and_value():
    assert violations(NMOS_BAND=(0.475, 1.19))[0] == "pSD.j: p-tie pSD space to NMOS gate is 0.295 um, under 0.3 um"


def test_unknown_number_fails():
    with pytest.raises(TypeError, match="no row check reads NMOS_BANDS"):
        violations(NMOS_BANDS=(0.48, 1.19))


def test_check_reads_the_module(monkeypatch):
    monkeypatch.setattr(T, "NWELL_Y", (1.505, 3.75))
    with pytest.raises(T.TemplateError, match="NW.c"):
        T.check()


def test_tracks():
    assert T.m1_track(1) == 0.42
    assert T.m1_track(8) == T.ROW_HEIGHT
    assert T.m2_track(0) == 0.24
    assert T.m2_track(2) == 1.2
    assert T.usable_m1_tracks() == [1, 2, 5, 6, 7]


def test_cell_width():
    assert T.cell_width(3) == 1.44
    assert T.cell_width(T.TAP_SITES) == 0.96
    for sites in (0, -1):
        with pytest.raises(ValueError, match="at least one site"):
            T.cell_width(sites)


@pytest.mark.parametrize("width, sites", [(0.001, 1), (0.48, 1), (0.485, 2), (1.44, 3), (1.4401, 4), (1.445, 4)])
def test_sites_for(width, sites):
    assert T.sites_for(width) == sites


@pytest.mark.parametrize("width", [0.0, -0.48])
def test_sites_for_needs_a_width(width):
    with pytest.raises(ValueError, match="positive width"):
        T.sites_for(width)
