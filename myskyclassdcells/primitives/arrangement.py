from dataclasses import dataclass

from .base import PrimitiveError

DUMMY = "dummy"
MAX_MULTIPLE = 8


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


def arrange(pattern, counts, rows):
    """Rows of units, bottom row first, for a pattern and the unit count of each device."""
    if pattern == "interdigitated":
        return split_rows(spread(counts), rows)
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
    """Net of every source and drain stripe of a row of active fingers.

    Fingers of different devices meet at a shared source, so a run of one device between two others must have
    an even number of fingers. A run at a row end starts from its source side and may end on its drain.
    """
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
