"""Bench decks made to run on their own, outside signoff, with a chosen model section and cell netlist."""

import math
import os
import re
import subprocess
from pathlib import Path

KIT_LINE = re.compile(r"^\.lib \S+/sky130\.lib\.spice tt$", re.M)
# a cell's own netlist, or the library of every lvt cell
CELL_INCLUDE = re.compile(r"^\.include \.\./build/(?:(\w+)/\1|lvt/lvt_cells)\.spice$", re.M)

# A failed meas prints "Error: measure NAME ..." and goes on. The benches fail one on purpose when there is
# no figure to give, so that line passes here and figures() reports the missing figure instead.
ERROR = re.compile(r"^[ \t]*(?:error\b(?!:[ \t]*measure\b)|fatal\b).*$|^.*simulation\(s\) aborted.*$", re.I | re.M)
SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n"


class DeckError(ValueError):
    """A deck that lacks the line a rewrite replaces."""


class RunError(RuntimeError):
    """An ngspice run that failed or did not print the figures asked of it."""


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


def ngspice(folder, text, timeout=900):
    """Runs text as deck.sp in folder with one ngspice in batch on one thread; returns the output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(text)
    log = folder / "run.log"
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve()), OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace",
                                timeout=timeout)
    except FileNotFoundError:
        raise RunError(f"there is no ngspice on the PATH to run {folder}") from None
    except subprocess.TimeoutExpired as expired:
        # On expiry the output so far comes back as undecoded bytes.
        output = expired.output or b""
        log.write_text(output.decode(errors="replace") if isinstance(output, bytes) else output)
        raise RunError(f"ngspice ran past {timeout} s in {folder} and was stopped, see run.log there") from None
    log.write_text(result.stdout)
    if result.returncode:
        raise RunError(f"ngspice exited with {result.returncode} in {folder}, see run.log there")
    check_log(result.stdout, folder)
    return result.stdout


def check_log(log, folder):
    """Raises RunError when the output of the run in folder carries an ngspice error."""
    error = ERROR.search(log)
    if error:
        raise RunError(f"the run in {folder} printed an ngspice error: {error.group(0).strip()}")


def figures(log, names, folder):
    """The named figures that the run printed as `name = number`, as floats."""
    found = {}
    for name in names:
        printed = re.findall(rf"^{re.escape(name)}[ \t]*=[ \t]*(\S*)", log, re.M)
        if not printed:
            raise RunError(f"the run in {folder} printed no {name}")
        if len(printed) > 1:
            raise RunError(f"the run in {folder} printed {name} {len(printed)} times")
        try:
            value = float(printed[0])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise RunError(f"the run in {folder} printed {name} = {printed[0]!r}, which is not a number")
        found[name] = value
    return found
