import os
from dataclasses import dataclass
from pathlib import Path

KIT = "sky130A"
DEVICE_PREFIX = "sky130_fd_pr__"
GRID_NM = 5


@dataclass(frozen=True)
class Rule:
    value: int
    kit_rule: str


# drawn values in nm; contacts are Magic contact areas (cut plus border)
RULES = {
    "mv_gate_length": Rule(500, "poly.13"),
    "poly_endcap": Rule(130, "poly.8"),
    "poly_tap_space": Rule(55, "poly.5"),
    "mv_diff_tap_space": Rule(370, "diff/tap.15b"),
    "nwell_tap_enclosure": Rule(330, "diff/tap.19"),
    "nwell_width": Rule(840, "nwell.1"),
    "mv_nwell_space": Rule(2000, "nwell.8"),
    "licon": Rule(170, "licon.1"),
    "licon_gate_space": Rule(55, "licon.11"),
    "diff_licon_enclosure": Rule(60, "licon.5c"),
    "tap_licon_enclosure": Rule(120, "licon.7"),
    "poly_licon_enclosure": Rule(50, "licon.8"),
    "poly_licon_end": Rule(80, "licon.8a"),
    "pc_pdiff_space": Rule(235, "licon.9 + psdm.5a"),
    "li_width": Rule(170, "li.1"),
    "li_space": Rule(170, "li.3"),
    "li_licon_end": Rule(80, "li.5"),
    "mcon": Rule(170, "mcon.1"),
    "met1_mcon_end": Rule(60, "met1.5"),
    "met1_space": Rule(140, "met1.2"),
    "met1_wide_space": Rule(280, "met1.3b"),
    "wide_metal": Rule(3000, "met1.3b"),
    "via1": Rule(260, "via.1a + 2 * via.4a"),
    "met1_via1_end": Rule(30, "via.5a - via.4a"),
    "via2": Rule(280, "via2.1a + 2 * via2.4"),
    "met2_via2_end": Rule(45, "via2.4a - via2.4"),
    "via3": Rule(320, "via3.1 + 2 * via3.4"),
    "met3_via3_end": Rule(30, "via3.5 - via3.4"),
    "met3_wide_space": Rule(400, "met3.3d"),
    "latchup_tap_distance": Rule(15000, "LU.2, LU.3"),
    "hvi_space": Rule(700, "hvi.2a"),
}

# body and ring current, as a share of the design current
BODY_CURRENT_SHARE = 0.01

# the library's own rules, in nm: latch-up reach from a tap, LU.2 less a margin
LATCHUP_MARGIN = 1000
LATCHUP_REACH = RULES["latchup_tap_distance"].value - LATCHUP_MARGIN

# tap rings and tap columns
MIN_TAP_WIDTH = RULES["licon"].value + 2 * RULES["tap_licon_enclosure"].value
CORNER_GAP = 200

# rows of fingers; contact columns stop COLUMN_END inside the diffusion
COLUMN_END = 100
LI_END = COLUMN_END - RULES["li_licon_end"].value
STRAP_END = COLUMN_END - RULES["met1_mcon_end"].value
ROW_END_CLEARANCE = 500
MAX_FINGERS = 400

# metal beyond a via contact area on each side
VIA_ENDS = {"mcon": RULES["met1_mcon_end"].value, "via1": RULES["met1_via1_end"].value,
            "via2": RULES["met2_via2_end"].value, "via3": RULES["met3_via3_end"].value}

# met2 tracks, met3 risers and pins
MIN_TRACK = RULES["via1"].value + 2 * RULES["met1_via1_end"].value
TRACK_SPACE = 300
RISER_SPACE = 400
RISER_ENCLOSURE = 60
PIN_HALF = 100

# space from a cell's outermost wires to the edge of its ring's hole
MATCHED_HOLE_MARGIN = 400
RESISTOR_HOLE_MARGIN = 1200
MIM_HOLE_MARGIN = 1000

# Magic cif output: border, cut size and cut spacing of each contact type
CUT_ARRAYS = {
    "licon": (0, 170, 170),
    "mcon": (0, 170, 190),
    "via1": (55, 150, 170),
    "via2": (40, 200, 200),
    "via3": (60, 200, 200),
}

# bins of the kit's models, in nm
MODEL_LIMITS = {
    "nfet_g5v0d10v5": {"w": (420, 100000), "l": (500, 20000)},
    "pfet_g5v0d10v5": {"w": (420, 100000), "l": (500, 20000)},
    "nfet_05v0_nvt": {"w": (420, 100000), "l": (900, 20000)},
}

# Magic layer names by role
MAGIC = {
    "nfet_g5v0d10v5": {"diff": "mvndiff", "diffc": "mvndiffc", "tap": "mvpsubdiff",
                       "tapc": "mvpsubdiffcont", "well": None},
    "pfet_g5v0d10v5": {"diff": "mvpdiff", "diffc": "mvpdiffc", "tap": "mvnsubdiff",
                       "tapc": "mvnsubdiffcont", "well": "nwell"},
    "nfet_05v0_nvt": {"diff": "mvndiff", "diffc": "mvndiffc", "tap": "mvpsubdiff",
                      "tapc": "mvpsubdiffcont", "well": None, "channel": "mvnnfet"},
}


def cut_count(contact, length):
    border, size, space = CUT_ARRAYS[contact]
    usable = length - 2 * border
    if usable < size:
        return 0
    return (usable + space) // (size + space)


def contact_width(contact, columns):
    """Width of a Magic contact area that holds the given number of cut columns."""
    border, size, space = CUT_ARRAYS[contact]
    return 2 * border + columns * size + (columns - 1) * space


def columns_in(contact, width):
    """Most cut columns of a contact area that fits in the given width."""
    border, size, space = CUT_ARRAYS[contact]
    return max(0, (width - 2 * border + space) // (size + space))


def cuts_in(contact, rect):
    return cut_count(contact, rect.width) * cut_count(contact, rect.height)


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise EnvironmentError("PDK_ROOT is not set")
    return Path(root)


def magic_techfile():
    return pdk_root() / KIT / "libs.tech" / "magic" / f"{KIT}.tech"


def magic_rcfile():
    return pdk_root() / KIT / "libs.tech" / "magic" / f"{KIT}.magicrc"
