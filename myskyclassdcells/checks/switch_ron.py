import re
from pathlib import Path

from ..limits import LimitsError
from ..tech import COLUMN_END, CUT_ARRAYS, cut_count, magic_techfile

# Magic extraction names: contacts in mohm a cut, sheets in mohm a square
CONTACTS = {"n": "mvndc", "p": "mvpdc", "mcon": "mcon", "via1": "m2c", "via2": "m3c", "via3": "via3"}
SHEETS = {"n": "*mvndiff", "p": "*mvpdiff", "li1": "allli", "met1": "allm1", "met2": "allm2", "met3": "allm3",
          "met4": "allm4"}
STRAPS = ["met1", "met2", "met3", "met4"]
BUS = ["met3", "met4"]
VARIANTS = {"nominal": "(),(orig),(si)", "high": "(hrhc),(hrlc)", "low": "(lrhc),(lrlc)"}


def read_resistances(style="nominal", techfile=None):
    """Contact (ohm a cut) and sheet (ohm a square) resistances of one of Magic's extraction variants.

    The kit's technology file gives them in three blocks: nominal, high (hrhc, hrlc) and low (lrhc, lrlc).
    """
    path = Path(techfile or magic_techfile())
    try:
        text = path.read_text()
    except OSError as error:
        raise LimitsError(f"cannot read the Magic technology file {path}: {error}") from error
    if style not in VARIANTS:
        raise LimitsError(f"unknown resistance style {style!r}")
    blocks = re.split(r"^variants\s+(\S+)\s*$", text, flags=re.M)
    block = next((body for header, body in zip(blocks[1::2], blocks[2::2])
                  if header == VARIANTS[style] and re.search(r"^\s*resist\s", body, re.M)), None)
    if block is None:
        raise LimitsError(f"{path} has no resistance block for variants {VARIANTS[style]}")
    contacts, sheets = {}, {}
    for types, value in re.findall(r"^\s*contact\s+(\S+)\s+(\d+)\s*$", block, re.M):
        for key, name in CONTACTS.items():
            if name in types.split(",") and key not in contacts:
                contacts[key] = int(value) / 1000
    for types, value in re.findall(r"^\s*resist\s+\(?([^)\s]+)\)?/\S+\s+(\d+)(?:\s+\S+)?\s*$", block, re.M):
        for key, name in SHEETS.items():
            if name in types.split(",") and key not in sheets:
                sheets[key] = int(value) / 1000
    missing = [key for key in CONTACTS if key not in contacts] + [key for key in SHEETS if key not in sheets]
    if missing:
        raise LimitsError(f"{path} gives no {style} resistance for {', '.join(missing)}")
    return contacts, sheets


def ladder(columns, shunt, step):
    """Resistance into a row of contact columns from its first one, a diffusion step apart.

    A half column is the middle column of a stripe that two fingers share, so each finger has half of it.
    """
    whole = int(columns)
    resistance = 2 * shunt if columns - whole else None
    for _ in range(whole):
        resistance = shunt if resistance is None else 1 / (1 / shunt + 1 / (step + resistance))
    return resistance


def stripe_currents(groups):
    """Share of the switch current that each stripe carries, and its terminal, source first in every group."""
    fingers = sum(groups)
    stripes = []
    for count in groups:
        shares = [1 / fingers] + [2 / fingers] * (count - 1) + [1 / fingers]
        stripes += [(share, "S" if index % 2 == 0 else "D") for index, share in enumerate(shares)]
    return stripes


def switch_wiring(sizing, contacts, sheets):
    """Wiring resistance of a bridge switch in ohm, by part, from its sizing record.

    Each finger's current enters the diffusion along the whole gate edge and meets the licon columns of its
    stripe in turn; a stripe that two fingers share gives each half of its columns. The stacked strap takes the
    current evenly along the finger and passes it to the met3 and met4 run at one end; each bus collects it
    evenly and passes it to its pin in the middle.
    """
    kind = "p" if sizing["device"].startswith("pfet") else "n"
    plan, groups = sizing["fingers"], sizing["finger_groups"]
    width = sizing["w_um"]
    columns = plan["columns"]
    per_column = cut_count("licon", round(width * 1000) - 2 * COLUMN_END)
    shunt = contacts[kind] / per_column
    step = sheets[kind] * sum(CUT_ARRAYS["licon"][1:]) / 1000 / width
    gap = sheets[kind] * (plan["sd_width_nm"] - columns["licon"]["width_nm"]) / 2000 / width

    # one finger side in an inner stripe has half the stripe's columns, at a row end all of them
    inner = gap + ladder(columns["licon"]["columns"] / 2, shunt, step)
    outer = gap + ladder(columns["licon"]["columns"], shunt, step)
    conductance = 0.0
    for count in groups:
        for finger in range(count):
            sides = [outer if finger == 0 else inner, outer if finger == count - 1 else inner]
            conductance += 1 / sum(sides)
    parts = {"contacts and diffusion": 1 / conductance}

    # cuts above licon, the stripe's strap and its run to the bus, weighted by the square of each stripe's share
    strap = plan["strap_width_nm"] / 1000
    stack = width / (plan["li_width_nm"] / 1000 / sheets["li1"] + sum(strap / sheets[layer] for layer in STRAPS))
    outer_box = sizing["ring_outer_nm"]
    runs = {"S": -outer_box[1] / 1000, "D": (outer_box[3] - round(width * 1000)) / 1000}
    run_sheet = 1 / sum(1 / sheets[layer] for layer in BUS)
    cuts = sum(contacts[via] / columns[via]["drawn"] for via in ("mcon", "via1", "via2", "via3"))
    stripes = stripe_currents(groups)
    weight = sum(share ** 2 for share, _ in stripes)
    parts["cuts above licon"] = cuts * weight
    parts["straps over the diffusion"] = stack / 3 * weight
    parts["runs to the buses"] = sum(run_sheet * runs[terminal] / strap * share ** 2 for share, terminal in stripes)

    # each bus: two halves that collect evenly and meet at the pin
    length = (outer_box[2] - outer_box[0]) / 1000
    height = sizing["bus"]["height_nm"] / 1000
    parts["buses"] = 2 * run_sheet * (length / 2) / height / 6
    parts["total"] = sum(parts.values())
    return parts
