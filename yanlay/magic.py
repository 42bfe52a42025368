"""A small writer of Magic Tcl: boxes, paint, labels, ports and subcells."""

from dataclasses import dataclass, field

from .tech import GRID


def _um(value):
    steps = round(value / GRID)
    if abs(value / GRID - steps) > 1e-6:
        raise ValueError(f"coordinate {value} um is off the {GRID} um grid")
    return f"{steps * GRID:.3f}um"


def _units(value):
    """A mask hint coordinate: Magic reads these in lambda of 10 nm, so a 5 nm step is a half."""
    steps = round(value / GRID)
    if abs(value / GRID - steps) > 1e-6:
        raise ValueError(f"coordinate {value} um is off the {GRID} um grid")
    return f"{steps / 2:g}"


@dataclass(frozen=True)
class Rect:
    x0: float
    y0: float
    x1: float
    y1: float

    def __post_init__(self):
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"empty rectangle {self}")

    def moved(self, dx, dy):
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def flipped(self):
        return Rect(self.x0, -self.y1, self.x1, -self.y0)

    def grown(self, by):
        return Rect(self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by)

    def union(self, other):
        return Rect(min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1))


@dataclass(frozen=True)
class Label:
    text: str
    layer: str
    rect: Rect
    port: int = 0


@dataclass
class Layout:
    """Shapes in um on Magic layers, kept in Python so that tests and checks can read them."""

    name: str
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    subcells: list = field(default_factory=list)
    hints: list = field(default_factory=list)

    def paint(self, layer, rect):
        self.shapes.append((layer, rect))
        return rect

    def hint(self, layer, rect):
        """A rectangle that Magic adds to a mask layer in the GDS, such as an implant, through MASKHINTS."""
        self.hints.append((layer, rect))

    def label(self, text, layer, rect, port=0):
        self.labels.append(Label(text, layer, rect, port))

    def place(self, cell, x, y, instance):
        self.subcells.append((cell, x, y, instance))

    def add(self, other, dx=0.0, dy=0.0, flip=False):
        """Copy another layout's shapes and labels into this one, mirrored in y first where flip is set."""
        for layer, rect in other.shapes:
            self.paint(layer, (rect.flipped() if flip else rect).moved(dx, dy))
        for one in other.labels:
            rect = one.rect.flipped() if flip else one.rect
            self.labels.append(Label(one.text, one.layer, rect.moved(dx, dy), one.port))

    def bbox(self, layers=None):
        rects = [rect for layer, rect in self.shapes if layers is None or layer in layers]
        if not rects:
            raise ValueError(f"{self.name} has no shapes on {layers}")
        box = rects[0]
        for rect in rects[1:]:
            box = box.union(rect)
        return box

    def tcl(self):
        """The Magic Tcl that draws this cell in a fresh edit cell and saves it."""
        lines = [f"load {self.name} -silent", "box -5000um -5000um 5000um 5000um", "erase *", "erase labels",
                 "box 0um 0um 0um 0um"]
        for cell, x, y, instance in self.subcells:
            lines += [f"box {_um(x)} {_um(y)} {_um(x)} {_um(y)}", f"getcell {cell} child 0 0", f"identify {instance}"]
        for layer, rect in self.shapes:
            lines.append(f"box {_um(rect.x0)} {_um(rect.y0)} {_um(rect.x1)} {_um(rect.y1)}")
            lines.append(f"paint {layer}")
        for one in self.labels:
            r = one.rect
            lines.append(f"box {_um(r.x0)} {_um(r.y0)} {_um(r.x1)} {_um(r.y1)}")
            lines.append(f"label {one.text} c {one.layer}")
            if one.port:
                lines.append(f"port make {one.port}")
        masks = {}
        for layer, rect in self.hints:
            masks.setdefault(layer, []).extend(_units(value) for value in (rect.x0, rect.y0, rect.x1, rect.y1))
        for layer, values in masks.items():
            lines.append(f'property MASKHINTS_{layer} "{" ".join(values)}"')
        lines += [f"save {self.name}"]
        return "\n".join(lines) + "\n"
