"""Closed tap rings: P+ substrate taps on VSS around NMOS, N+ well taps on VIN around PMOS."""

from dataclasses import dataclass

from . import tech
from .magic import Layout, Rect
from .tech import RuleError

WIDTH = 0.53
CONTACT_MARGIN = 0.18
CLEARANCE = 0.4
WELL_ENCLOSURE = tech.rule("difftap.10")

KINDS = {"psub": ("psd", "psc", False), "nwell": ("nsd", "nsc", True)}


@dataclass
class Ring:
    kind: str
    inner: Rect
    net: str
    name: str = "ring"

    def __post_init__(self):
        if self.kind not in KINDS:
            raise RuleError(f"{self.name}.kind", self.kind, "ring kind", "psub (P+ on VSS around NMOS) or nwell (N+ on VIN around PMOS)")
        for value, what in ((self.inner.x0, "x0"), (self.inner.y0, "y0"), (self.inner.x1, "x1"), (self.inner.y1, "y1")):
            tech.on_grid(value, f"{self.name}.inner.{what}")
        self.layout = Layout(self.name)
        self._draw()

    @property
    def outer(self):
        return self.inner.grown(WIDTH)

    def sides(self, inset=0.0):
        """The four sides of the ring as rectangles, each shrunk by inset on every edge."""
        o, i, d = self.outer, self.inner, inset
        return [
            Rect(o.x0 + d, o.y0 + d, o.x1 - d, i.y0 - d),
            Rect(o.x0 + d, i.y1 + d, o.x1 - d, o.y1 - d),
            Rect(o.x0 + d, o.y0 + d, i.x0 - d, o.y1 - d),
            Rect(i.x1 + d, o.y0 + d, o.x1 - d, o.y1 - d),
        ]

    def _draw(self):
        tap, contact, well = KINDS[self.kind]
        lay = self.layout
        if well:
            lay.paint("nwell", self.outer.grown(WELL_ENCLOSURE))
        for side in self.sides():
            lay.paint(tap, side)
        for side in self.sides(CONTACT_MARGIN - 0.08):
            lay.paint("li", side)
        for side in self.metal():
            lay.paint("m1", side)
        for side in self.sides(CONTACT_MARGIN):
            lay.paint(contact, side)
            lay.paint("mcon", side)

    def metal(self):
        """The ring's metal 1 sides, where a track of the ring's net may land with a via."""
        return self.sides(CONTACT_MARGIN - 0.06)
