import functools
import math
from pathlib import Path

from ..datafiles import read_toml
from ..tech import MODEL_LIMITS
from .base import PrimitiveError

DEFAULT_FILE = Path(__file__).parent.parent / "data" / "channel_current.toml"
DEVICES = ("nfet_g5v0d10v5", "pfet_g5v0d10v5", "nfet_05v0_nvt")


class ChannelError(ValueError):
    pass


def load_table(path=DEFAULT_FILE):
    """Tabulated L in nm and current per um in mA of every device, shortest L first."""
    data = read_toml(path, ChannelError, "the channel current file")
    table = {}
    for device in DEVICES:
        entry = data.get(device)
        if not isinstance(entry, dict) or "l_um" not in entry or "ma_per_um" not in entry:
            raise ChannelError(f"the channel current file {path} gives no l_um and ma_per_um for {device}")
        lengths, values = entry["l_um"], entry["ma_per_um"]
        if (not isinstance(lengths, list) or not isinstance(values, list) or len(lengths) != len(values)
                or not lengths or not all(isinstance(x, (int, float)) and not isinstance(x, bool) and x > 0
                                          for x in lengths + values)):
            raise ChannelError(f"the channel current file {path} garbles the table of {device}")
        lengths_nm = [round(length * 1000) for length in lengths]
        if any(b <= a for a, b in zip(lengths_nm, lengths_nm[1:])):
            raise ChannelError(f"the lengths of {device} in {path} do not rise")
        if any(b > a for a, b in zip(values, values[1:])):
            raise ChannelError(f"the current per um of {device} in {path} rises with L")
        if (lengths_nm[0], lengths_nm[-1]) != MODEL_LIMITS[device]["l"]:
            raise ChannelError(f"the table of {device} in {path} spans L = {lengths[0]} to {lengths[-1]} um, not the "
                               f"model's {MODEL_LIMITS[device]['l'][0] / 1000} to "
                               f"{MODEL_LIMITS[device]['l'][1] / 1000} um")
        table[device] = (lengths_nm, [float(value) for value in values])
    return table


@functools.cache
def default_table():
    return load_table(DEFAULT_FILE)


def channel_limit_ma(device, w_nm, l_nm, table=None):
    """Upper bound of the drain current of one finger: the current per um at the greatest tabulated L not above
    l_nm, which is the largest that the generator found at that L or above it."""
    table = table or default_table()
    if device not in table:
        raise ChannelError(f"the channel current table has no {device}")
    lengths_nm, values = table[device]
    if l_nm < lengths_nm[0]:
        raise ChannelError(f"L = {l_nm / 1000} um of {device} is below the table's least L of "
                           f"{lengths_nm[0] / 1000} um")
    index = max(i for i, length in enumerate(lengths_nm) if length <= l_nm)
    return values[index] * w_nm / 1000


def check_channel(device, w_nm, l_nm, count, current_ma, per_step=1, parameter="fingers", note="", builds=None,
                  table=None):
    """Refuse a current that count x per_step fingers of w by l cannot conduct, giving the least count that carries
    it and, where builds is given, that builds says can be drawn."""
    finger_ma = channel_limit_ma(device, w_nm, l_nm, table)
    capacity = count * per_step * finger_ma
    if current_ma <= capacity:
        return capacity
    least = max(count + 1, math.ceil(current_ma / (per_step * finger_ma)))
    while least * per_step * finger_ma < current_ma:
        least += 1

    # a unit pattern that an odd finger count cannot realise is realised by the next count up
    if builds is not None:
        least = next((more for more in (least, least + 1) if builds(more)), least)
    fingers = count * per_step
    raise PrimitiveError("current_ma", f"{current_ma} mA is more than {fingers} {device} finger"
                                       f"{'' if fingers == 1 else 's'} of {w_nm / 1000} um by {l_nm / 1000} um "
                                       f"conduct at full gate drive at the fast corner ({capacity:.4g} mA); at "
                                       f"least {parameter} = {least}{note} is needed")
