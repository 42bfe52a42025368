"""SKY130 layout primitives written as Magic Tcl, with netlists from the same parameters."""

__version__ = "0.1.0"
