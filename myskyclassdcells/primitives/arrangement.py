import math
from dataclasses import dataclass
from fractions import Fraction

from .base import PrimitiveError

DUMMY = "dummy"
MAX_MULTIPLE = 8
NAMES = "ABCDEFGH"


@dataclass(frozen=True)
class Role:
    """One device of a matched row: its nets and its design current."""
    name: str
    gate: str
    drain: str
    source: str
    current_ma: float


def spread(counts):
    """Units of each device spread as evenly as possible along one sequence.

    Each device's units are wanted at (j + 1/2) n / count; ties keep the order of counts.
    """
    total = sum(counts.values())
    wanted = []
    for order, (name, count) in enumerate(counts.items()):
        wanted += [((j + 0.5) * total / count, order, name) for j in range(count)]
    return [name for _, _, name in sorted(wanted)]


def centred(counts, rows):
    """A row-major sequence of units that is a palindrome, so every device's centroid is the array's centre.

    A palindrome in row-major order is point-symmetric about the centre of rows of equal length. Every device
    needs an even count, except one that takes the middle place of an odd total.
    """
    total = sum(counts.values())
    odd = [name for name, count in counts.items() if count % 2]
    if len(odd) > (total % 2):
        raise PrimitiveError("ratio", f"{' and '.join(odd)} have an odd number of units, so they cannot all sit "
                                      f"symmetrically about one centre")
    half = spread({name: count // 2 for name, count in counts.items() if count // 2})
    return half + odd + half[::-1]


def split_rows(sequence, rows):
    if len(sequence) % rows:
        raise PrimitiveError("rows", f"{len(sequence)} units cannot be split into {rows} equal rows")
    length = len(sequence) // rows
    return [sequence[index * length:(index + 1) * length] for index in range(rows)]


def row_counts(counts, rows):
    """Units of each device in each of rows rows of equal length, every device in every row."""
    short = [name for name, count in counts.items() if count < rows]
    if short:
        raise PrimitiveError("ratio", f"{' and '.join(short)} {'have' if len(short) > 1 else 'has'} fewer units "
                                      f"than the {rows} rows, so {'they' if len(short) > 1 else 'it'} cannot be "
                                      f"spread through every row")
    result = [{name: count // rows for name, count in counts.items()} for _ in range(rows)]
    for name, count in counts.items():
        for _ in range(count % rows):
            open_rows = [index for index in range(rows) if result[index][name] == count // rows]
            least = min(open_rows, key=lambda index: sum(result[index].values()))
            result[least][name] += 1
    if len({sum(row.values()) for row in result}) > 1:
        raise PrimitiveError("rows", f"{sum(counts.values())} units cannot be split into {rows} equal rows")
    return result


def interleave_errors(rows):
    """Units of rows of units that break interdigitation, bottom row first.

    In every row the gaps between a device's consecutive units, counted around the row as a ring, differ by
    at most one unit. A device with one unit in a row sits in the middle unit, which needs an odd number of
    units, or in a two-row cell in the place mirrored from its one unit in the other row. Every device has a
    unit in every row.
    """
    names = list(dict.fromkeys(name for row in rows for name in row))
    errors = sum(name not in row for name in names for row in rows)
    for index, row in enumerate(rows):
        count = len(row)
        for name in dict.fromkeys(row):
            places = [place for place, unit in enumerate(row) if unit == name]
            if len(places) == 1:
                place = places[0]
                other = rows[1 - index] if len(rows) == 2 else None
                mirrored = (other is not None and len(other) == count and
                            [spot for spot, unit in enumerate(other) if unit == name] == [count - 1 - place])
                errors += 2 * place != count - 1 and not mirrored
                continue
            gaps = [b - a for a, b in zip(places, places[1:])] + [count - places[-1] + places[0]]
            if max(gaps) - min(gaps) > 1:
                errors += len(places)
    return errors


def centroid_spread(rows):
    """Largest distance between device centroids of rows of units, in units."""
    points = {}
    for y, row in enumerate(rows):
        for x, name in enumerate(row):
            points.setdefault(name, []).append((x, y))
    centres = [(sum(x for x, _ in spots) / len(spots), sum(y for _, y in spots) / len(spots))
               for spots in points.values()]
    return max((math.dist(a, b) for a in centres for b in centres), default=0.0)


def weighted_round_robin(counts):
    """A sequence in which each device is taken when its credit, raised by its count at every place, leads."""
    total = sum(counts.values())
    credit = dict.fromkeys(counts, 0)
    sequence = []
    for _ in range(total):
        for name in credit:
            credit[name] += counts[name]
        chosen = max(credit, key=lambda name: credit[name])
        credit[chosen] -= total
        sequence.append(chosen)
    return sequence


def balanced_cover(counts, steps=20000):
    """Places of each device's units as turned copies of one even spread, which together fill the row.

    A depth-first search over the turns, in order of falling count, for at most steps tries; None if none
    was found.
    """
    total = sum(counts.values())
    names = sorted(counts, key=lambda name: -counts[name])
    bases = {name: [j * total // counts[name] for j in range(counts[name])] for name in names}
    tries = 0

    def place(index, used, chosen):
        nonlocal tries
        if index == len(names):
            return chosen
        name = names[index]
        for turn in range(total if index else 1):
            tries += 1
            if tries > steps:
                return None
            spots = {(spot + turn) % total for spot in bases[name]}
            if spots & used:
                continue
            found = place(index + 1, used | spots, {**chosen, name: spots})
            if found:
                return found
        return None

    found = place(0, set(), {})
    if not found:
        return None
    sequence = [None] * total
    for name, spots in found.items():
        for spot in spots:
            sequence[spot] = name
    return sequence


def row_candidates(counts):
    """Rotations and reversals of even spreads of one row, in a fixed order."""
    seen, result = set(), []
    for base in (spread(counts), weighted_round_robin(counts), balanced_cover(counts)):
        if base is None:
            continue
        for turn in range(len(base)):
            for sequence in (base[turn:] + base[:turn], (base[turn:] + base[:turn])[::-1]):
                if tuple(sequence) not in seen:
                    seen.add(tuple(sequence))
                    result.append(sequence)
    return result


def units_text(counts):
    return ", ".join(f"{count} unit{'s' * (count != 1)} of {name}" for name, count in counts.items())


def interleaved(counts, rows):
    """Rows of units in which every device is spread through every row, with the least centroid spread.

    A row with the same units as the row below it is that row reversed, which puts every device's centroid at
    the centre of the two rows.
    """
    compositions = row_counts(counts, rows)
    chosen = []
    for index, composition in enumerate(compositions):
        if index and composition == compositions[index - 1]:
            chosen.append(chosen[-1][::-1])
            continue
        fitting = [row for row in row_candidates(composition) if not interleave_errors([row])
                   or (rows == 2 and index == 0 and composition == compositions[1]
                       and not interleave_errors([row, row[::-1]]))]
        if not fitting:
            raise PrimitiveError("ratio", f"{units_text(composition)} cannot be interdigitated in one row")
        chosen.append(min(fitting, key=lambda row: centroid_spread(chosen + [row])))
    if interleave_errors(chosen):
        raise PrimitiveError("ratio", f"{units_text(counts)} cannot be interdigitated in {rows} rows")
    return chosen


def arrange(pattern, counts, rows):
    """Rows of units, bottom row first, for a pattern and the unit count of each device."""
    if pattern == "interdigitated":
        return interleaved(counts, rows)
    if pattern == "common_centroid":
        return split_rows(centred(counts, rows), rows)
    if pattern in ("abba", "cross_quad"):
        first, second = counts
        if counts[first] != counts[second] or counts[first] % 2:
            raise PrimitiveError("units", f"{pattern} needs the same even number of units for both devices")
        half = counts[first] // 2
        if pattern == "abba":
            return [[first] * half + [second] * 2 * half + [first] * half]
        return [[first] * half + [second] * half, [second] * half + [first] * half]
    if pattern == "single":
        (name, count), = counts.items()
        if count < rows:
            raise PrimitiveError("rows", f"{count} fingers cannot fill {rows} rows")
        return [[name] * (count // rows + (index < count % rows)) for index in range(rows)]
    raise PrimitiveError("pattern", f"unknown pattern {pattern!r}")


def stripe_nets(row, roles):
    """Net of every source and drain stripe of a row of fingers.

    Fingers of different devices meet at a shared source, so a run of one device between two others must have
    an even number of fingers. A run at a row end starts from its source side and may end on its drain. A dummy
    inside the row ends the runs on either side, as a row end does, and must have one net on both sides.
    """
    if DUMMY in row:
        cut = row.index(DUMMY)
        rest = cut
        while row[rest] == DUMMY:
            rest += 1
        left, right = stripe_nets(row[:cut], roles), stripe_nets(row[rest:], roles)
        if left[-1] != right[0]:
            raise PrimitiveError("fingers", f"a dummy inside the row would lie between {left[-1]} and {right[0]}")
        return left + [left[-1]] * (rest - cut - 1) + right
    count = len(row)
    nets = [None] * (count + 1)
    start = 0
    while start < count:
        end = start
        while end + 1 < count and row[end + 1] == row[start]:
            end += 1
        role = roles[row[start]]
        length = end - start + 1
        inner_left, inner_right = start > 0, end < count - 1
        if inner_left and inner_right and length % 2:
            raise PrimitiveError("fingers", f"a run of {length} {role.name} fingers between other devices cannot "
                                            f"have a source on both sides; use an even number of fingers per unit")
        source_first = inner_left or not inner_right or length % 2 == 0
        for step in range(length + 1):
            net = role.source if (step % 2 == 0) == source_first else role.drain
            index = start + step
            if nets[index] is not None and nets[index] != net:
                raise PrimitiveError("device", f"{roles[row[start - 1]].name} and {role.name} share a row "
                                               f"but not a source")
            nets[index] = net
        start = end + 1
    return nets


def with_dummies(row, nets, dummies):
    """Fingers and stripes of a row with dummies at both ends, each dummy shorted to the stripe beside it."""
    fingers = [DUMMY] * dummies + list(row) + [DUMMY] * dummies
    stripes = [nets[0]] * dummies + list(nets) + [nets[-1]] * dummies
    return fingers, stripes


def expand(units, fingers):
    return [name for name in units for _ in range(fingers)]


def drain_shares(rows, roles, dummies):
    """Drain stripes of each device per finger, the dummies' stripes included, over rows of several devices."""
    stripes, fingers = {}, {}
    for row in rows:
        if len(set(row) - {DUMMY}) < 2:
            continue
        _, drawn = with_dummies(row, stripe_nets(row, roles), dummies)
        for name in dict.fromkeys(name for name in row if name != DUMMY):
            fingers[name] = fingers.get(name, 0) + row.count(name)
            stripes[name] = stripes.get(name, 0) + drawn.count(roles[name].drain)
    return {name: Fraction(stripes[name], fingers[name]) for name in fingers}


def balanced(rows, roles, dummies):
    """True if every device of the matched rows has the same drain diffusion per finger."""
    return len(set(drain_shares(rows, roles, dummies).values())) <= 1
