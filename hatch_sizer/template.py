"""Row template of the HatchSite library: every number that fixes the row lives here."""

from dataclasses import dataclass

# Coordinates are in micrometres, with the cell's lower left corner at (0, 0).
GRID = 0.005

SITE_NAME = "HatchSite"
SITE_WIDTH = 0.48
ROW_HEIGHT = 3.36

# Metal1 runs horizontally, Metal2 vertically
M1_PITCH = 0.42
M1_OFFSET = 0.0
M1_TRACKS = 9
RAIL_TRACKS = (0, 8)
GATE_CONTACT_TRACKS = (3, 4)
M2_PITCH = 0.48
M2_OFFSET = 0.24

RAIL_HALF_WIDTH = 0.15
VSS_RAIL = (-0.15, 0.15)
VDD_RAIL = (3.21, 3.51)

NWELL_Y = (1.50, 3.75)
NWELL_SIDE_OVERHANG = 0.31
PSD_BAND_Y = (1.50, 3.18)

NMOS_BAND = (0.48, 1.19)
PMOS_BAND = (1.81, 2.88)
GATE_CHANNEL = (1.19, 1.81)
NMOS_MAX_FINGER = 0.71
PMOS_MAX_FINGER = 1.07

# half of Act.b, Gat.b, M1.b and Mn.b, so that any two cells abut
ACTIV_MARGIN = 0.11
POLY_MARGIN = 0.09
M1_MARGIN = 0.09
M2_MARGIN = 0.11

# tap_1: ties that straddle the rail lines
TAP_SITES = 2
TIE_ACTIV_X = (0.11, 0.85)
NTIE_ACTIV_Y = (3.21, 3.51)
PTIE_ACTIV_Y = (-0.15, 0.15)
# the p-tie's pSD spans the whole cell, so that two abutted taps never leave a pSD.b gap
PTIE_PSD_Y = (-0.18, 0.18)
TAP_PITCH_LIMIT = 20.0

# horizontal column model (contacted poly pitch, shared uncontacted pitch, diffusion break)
CONTACTED_PITCH = 0.51
SHARED_PITCH = 0.31
DIFFUSION_BREAK = 1.02


@dataclass(frozen=True)
class Rules:
    """SG13G2 layout rules that the template and the generator rely on, in um and um2."""

    act_width: float = 0.15       # Act.a
    act_space: float = 0.21       # Act.b
    act_extension: float = 0.23   # Act.c
    act_area: float = 0.122       # Act.d
    gat_width: float = 0.13       # Gat.a
    gat_space: float = 0.18       # Gat.b
    gat_endcap: float = 0.18      # Gat.c
    gat_to_activ: float = 0.07    # Gat.d
    gat_area: float = 0.09        # Gat.e
    cnt_size: float = 0.16        # Cnt.a
    cnt_space: float = 0.18       # Cnt.b
    cnt_activ_enc: float = 0.07   # Cnt.c
    cnt_poly_enc: float = 0.07    # Cnt.d
    cnt_poly_to_activ: float = 0.14  # Cnt.e
    cnt_activ_to_gate: float = 0.11  # Cnt.f
    m1_width: float = 0.16        # M1.a
    m1_space: float = 0.18        # M1.b
    m1_cnt_endcap: float = 0.05   # M1.c1
    m1_area: float = 0.09         # M1.d
    v1_size: float = 0.19         # V1.a
    v1_space: float = 0.22        # V1.b
    m1_v1_enc: float = 0.01       # V1.c
    m1_v1_endcap: float = 0.05    # V1.c1
    m2_width: float = 0.20        # Mn.a
    m2_space: float = 0.21        # Mn.b
    m2_v1_enc: float = 0.005      # M2.c
    m2_v1_endcap: float = 0.05    # M2.c1
    m2_area: float = 0.144        # M2.d
    nw_enc_pactiv: float = 0.31   # NW.c
    nw_space_nactiv: float = 0.31  # NW.d
    nw_enc_ntie: float = 0.24     # NW.e
    psd_enc_pgate: float = 0.30   # pSD.i
    psd_space_ngate: float = 0.30  # pSD.j
    psd_enc_pactiv: float = 0.18  # pSD.c
    psd_space_ntie: float = 0.03  # pSD.d1
    psd_area: float = 0.25        # pSD.k


RULES = Rules()


def snap(value: float) -> float:
    """Round a coordinate to the manufacturing grid."""
    return round(round(value / GRID) * GRID, 4)


def m1_track(index: int) -> float:
    return snap(M1_OFFSET + index * M1_PITCH)


def m2_track(index: int) -> float:
    return snap(M2_OFFSET + index * M2_PITCH)


def usable_m1_tracks() -> list[int]:
    return [t for t in range(M1_TRACKS) if t not in RAIL_TRACKS and t not in GATE_CONTACT_TRACKS]


def cell_width(sites: int) -> float:
    if sites < 1:
        raise ValueError(f"a cell is at least one site wide, not {sites}")
    return snap(sites * SITE_WIDTH)


def sites_for(width: float) -> int:
    """Smallest number of sites whose width holds `width` um."""
    sites = -(-round(width / GRID) // round(SITE_WIDTH / GRID))
    return max(1, int(sites))
