import math
from dataclasses import dataclass, field

from .tech import GRID_NM


def snap_up(value_nm, grid=GRID_NM):
    """The next grid step at or above value_nm; float noise below a millionth of a nm is ignored."""
    return math.ceil(value_nm / grid - 1e-6 / grid) * grid


def snap_down(value_nm, grid=GRID_NM):
    """The grid step at or below value_nm."""
    return value_nm // grid * grid


def half_down(value_nm, grid=GRID_NM):
    """Half of value_nm, on the grid at or below it."""
    return value_nm // (2 * grid) * grid


def middle(low_nm, high_nm, grid=GRID_NM):
    """The grid point at or below the midpoint."""
    return half_down(low_nm + high_nm, grid)


def to_nm(value_um):
    nm = round(value_um * 1000.0, 6)
    if abs(nm - round(nm)) > 1e-6 or round(nm) % GRID_NM:
        raise ValueError(f"{value_um} um is off the {GRID_NM} nm grid")
    return int(round(nm))


@dataclass(frozen=True)
class Rect:
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        for value in (self.x0, self.y0, self.x1, self.y1):
            if value % GRID_NM:
                raise ValueError(f"coordinate {value} nm is off the {GRID_NM} nm grid")
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"empty rectangle {self}")

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    def moved(self, dx, dy):
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def grown(self, margin):
        return Rect(self.x0 - margin, self.y0 - margin, self.x1 + margin, self.y1 + margin)

    def union(self, other):
        return Rect(min(self.x0, other.x0), min(self.y0, other.y0),
                    max(self.x1, other.x1), max(self.y1, other.y1))


def centered(xc, yc, width, height):
    if width % (2 * GRID_NM) or height % (2 * GRID_NM):
        raise ValueError(f"{width} x {height} nm cannot be centred on the grid")
    return Rect(xc - width // 2, yc - height // 2, xc + width // 2, yc + height // 2)


@dataclass
class Label:
    text: str
    layer: str
    rect: Rect
    port: int


@dataclass
class Layout:
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)

    def paint(self, layer, rect):
        self.shapes.append((layer, rect))

    def label(self, text, layer, rect, port=True):
        """A label on a wire; a port unless port is false, as for an inner net that a check must find."""
        index = None
        if port:
            index = 1 + max([label.port for label in self.labels if label.port is not None], default=0)
        self.labels.append(Label(text, layer, rect, index))

    def add(self, other, dx=0, dy=0, labels=True):
        for layer, rect in other.shapes:
            self.paint(layer, rect.moved(dx, dy))
        if labels:
            for label in other.labels:
                self.label(label.text, label.layer, label.rect.moved(dx, dy), label.port is not None)

    def bbox(self):
        rects = [rect for _, rect in self.shapes]
        if not rects:
            raise ValueError("empty layout")
        box = rects[0]
        for rect in rects[1:]:
            box = box.union(rect)
        return box
