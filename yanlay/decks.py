"""Bench decks made to run on their own, outside signoff, with a chosen model section and cell netlist."""

import os
import re
from pathlib import Path

KIT_LINE = re.compile(r"^\.lib \S+/sky130\.lib\.spice tt$", re.M)
# a cell's own netlist, or the library of every lvt cell
CELL_INCLUDE = re.compile(r"^\.include \.\./build/(?:(\w+)/\1|lvt/lvt_cells)\.spice$", re.M)


class DeckError(ValueError):
    """A deck that lacks the line a rewrite replaces."""


def kit_library():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")


def _one(pattern, text, what):
    found = len(pattern.findall(text))
    if not found:
        raise DeckError(f"the deck has no {what}")
    if found > 1:
        raise DeckError(f"the deck has {found} lines that read as its {what}, where the rewrite needs one")


def rewrite(text, section, extra_lines, netlist, library=None):
    """The deck with its kit line loading section, extra_lines after it, and its cell include reading netlist.

    The kit line is `.lib .../sky130.lib.spice tt` and the include is `.include ../build/CELL/CELL.spice`
    or `.include ../build/lvt/lvt_cells.spice`, as signoff's benches carry them.
    """
    _one(KIT_LINE, text, "kit line `.lib .../sky130.lib.spice tt`")
    _one(CELL_INCLUDE, text, "cell include `.include ../build/CELL/CELL.spice`")
    kit = "\n".join([f".lib {library or kit_library()} {section}", *extra_lines])
    text = KIT_LINE.sub(lambda _: kit, text)
    return CELL_INCLUDE.sub(lambda _: f".include {netlist}", text)
