"""Jinja2 rendering of schematics and decks."""

from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).parent / "templates"

_environment = jinja2.Environment(
    loader=jinja2.FileSystemLoader(str(TEMPLATES)),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
    trim_blocks=True,
    lstrip_blocks=True,
)


def number(value):
    """A SPICE number in um or um2 without float noise."""
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return text or "0"


_environment.filters["number"] = number


def render(template, **values):
    return _environment.get_template(template).render(**values)


def subcircuit(name, ports, devices, generator):
    """The schematic of one cell, one instance per finger."""
    return render("subcircuit.spice.j2", name=name, ports=ports, devices=devices, generator=generator)
