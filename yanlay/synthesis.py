"""Yosys runs of the LDO's control RTL. The own lvt logic maps to the generic gates that the later lvt cell
set will provide, and the controller maps to sky130_fd_sc_hd cells.
"""

import json
import os
import re
import shutil
import subprocess
from pathlib import Path

LVT_CELLS = frozenset({"$_NOT_", "$_NAND_", "$_NOR_", "$_MUX_", "$_DFF_PN0_", "$scopeinfo"})
HD_PREFIX = "sky130_fd_sc_hd__"
TIE_CELL = "sky130_fd_sc_hd__conb_1"
SCRIPT = "synth.ys"
LOG = "yosys.log"
STAT = "stat.json"
NETLIST = "netlist.v"

ERROR_LINE = re.compile(r"^(ABC: )?ERROR\b.*$", re.IGNORECASE | re.MULTILINE)
CONSTANT = re.compile(r"\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+")


class SynthesisError(RuntimeError):
    pass


# script parts
def quoted(path):
    return f'"{Path(path).resolve()}"'


def reads(sources, include_dirs, black_boxes=()):
    missing = [str(path) for path in [*sources, *black_boxes] if not Path(path).is_file()]
    missing += [str(path) for path in include_dirs if not Path(path).is_dir()]
    if missing:
        raise SynthesisError(f"missing input: {', '.join(missing)}")
    if not sources:
        raise SynthesisError("no source files given")
    includes = "".join(f" -I {quoted(directory)}" for directory in include_dirs)
    lines = [f"read_verilog{includes} {quoted(source)}" for source in sources]
    lines += [f"read_verilog -lib {quoted(box)}" for box in black_boxes]
    return lines


def closing(liberty=None):
    area = f" -liberty {quoted(liberty)}" if liberty else ""
    return [f"tee -q -o {STAT} stat -json{area}", f"write_verilog -noattr {NETLIST}"]


# run
def run_yosys(lines, folder):
    yosys = shutil.which("yosys")
    if yosys is None:
        raise SynthesisError("yosys is not on PATH")
    folder = Path(folder)
    if folder.exists() and any(folder.iterdir()):
        raise SynthesisError(f"{folder} is not empty; every run needs a fresh folder")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / SCRIPT).write_text("\n".join(lines) + "\n")

    result = subprocess.run([yosys, "-q", "-l", LOG, "-s", SCRIPT], cwd=folder, capture_output=True, text=True)
    log = folder / LOG
    text = log.read_text(errors="replace") if log.exists() else ""
    if result.returncode != 0:
        tail = "\n".join((text or result.stderr or result.stdout).splitlines()[-10:])
        raise SynthesisError(f"yosys exited with {result.returncode}, see {log}:\n{tail}")
    if not text:
        raise SynthesisError(f"yosys exited with 0 and wrote no log at {log}")
    errors = [match.group(0) for match in ERROR_LINE.finditer(text)]
    if errors:
        raise SynthesisError(f"{log} reports {len(errors)} error lines, the first: {errors[0]}")


# stat report
def unique_keys(pairs):
    keys = [key for key, _ in pairs]
    repeated = sorted({key for key in keys if keys.count(key) > 1})
    if repeated:
        raise SynthesisError(f"the stat report repeats the key {repeated[0]}")
    return dict(pairs)


def cell_counts(path, top):
    """Cell type to count of top from a `stat -json` report, or an error for anything it cannot read."""
    path = Path(path)
    try:
        report = json.loads(path.read_text(), object_pairs_hook=unique_keys)
    except FileNotFoundError:
        raise SynthesisError(f"{path} is missing, so yosys wrote no stat report")
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise SynthesisError(f"{path} does not parse: {error}")
    except SynthesisError as error:
        raise SynthesisError(f"{path}: {error}")

    modules = report.get("modules") if isinstance(report, dict) else None
    if not isinstance(modules, dict):
        raise SynthesisError(f"{path} has no modules section")
    # Yosys writes public module names with a leading backslash.
    module = modules.get("\\" + top)
    if not isinstance(module, dict):
        raise SynthesisError(f"{path} has no module {top}; it lists {', '.join(sorted(modules)) or 'none'}")
    cells = module.get("num_cells_by_type")
    total = module.get("num_cells")
    if not isinstance(cells, dict) or not whole(total):
        raise SynthesisError(f"{path}: module {top} lacks num_cells_by_type or a whole num_cells")
    for name, count in cells.items():
        if not whole(count) or count < 1:
            raise SynthesisError(f"{path}: module {top} gives {name} the count {count!r}, "
                                 "not a whole number from 1")
    if not cells:
        raise SynthesisError(f"{path}: module {top} has no cells")
    if sum(cells.values()) != total:
        raise SynthesisError(f"{path}: module {top} has num_cells {total}, and its types add up to "
                             f"{sum(cells.values())}")
    return dict(sorted(cells.items()))


def whole(value):
    return type(value) is int and value >= 0


# flows
def lvt_cells(sources, top, include_dirs, black_boxes, folder):
    """Map top to inverters, NAND2, NOR2, 2:1 muxes and flip-flops with asynchronous reset, and return the
    cell counts of top. Modules in black_boxes stay cells of their own."""
    lines = reads(sources, include_dirs, black_boxes)
    # Latches pass dfflegalize so that stat lists them for disallowed(), where the run would otherwise stop
    # at a legalization error that names no cell type.
    lines += [f"hierarchy -check -top {top}", f"synth -top {top} -flatten",
              "dfflegalize -cell $_DFF_PN0_ 0 -cell $_DLATCH_P_ x", "abc -g NAND,NOR,MUX", "opt_clean"]
    run_yosys(lines + closing(), folder)
    return cell_counts(Path(folder) / STAT, top)


def disallowed(counts, allowed):
    return sorted(set(counts) - set(allowed))


def hd_netlist(sources, top, include_dirs, liberty, folder, dont_use=()):
    """Map top to sky130_fd_sc_hd cells of liberty, leaving out cells that match a dont_use pattern, and
    return the path of the Verilog netlist with the cell counts of top."""
    if not Path(liberty).is_file():
        raise SynthesisError(f"missing input: {liberty}")
    lines = reads(sources, include_dirs)
    avoided = "".join(f" -dont_use {pattern}" for pattern in dont_use)
    lines += [f"hierarchy -check -top {top}", f"synth -top {top} -flatten",
              f"dfflibmap -liberty {quoted(liberty)}{avoided}", f"abc -liberty {quoted(liberty)}{avoided}",
              "opt_clean", f"hilomap -hicell {TIE_CELL} HI -locell {TIE_CELL} LO",
              # The purge drops the $scopeinfo cells and the x-assigned leftovers of Verilog functions.
              "opt_clean -purge"]
    run_yosys(lines + closing(liberty), folder)
    counts = cell_counts(Path(folder) / STAT, top)

    foreign = [name for name in counts if not name.startswith(HD_PREFIX)]
    if foreign:
        raise SynthesisError(f"{top} keeps cells that are not {HD_PREFIX} cells: {', '.join(foreign)}")
    netlist = Path(folder) / NETLIST
    if not netlist.is_file():
        raise SynthesisError(f"yosys wrote no netlist at {netlist}")
    constants = sorted({match.group(0) for match in CONSTANT.finditer(netlist.read_text())})
    if constants:
        raise SynthesisError(f"{netlist} still drives nets from the constants {', '.join(constants)}")
    return netlist, counts


# the controller on the kit's hd cells
def kit():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A")


def hd_cells():
    return kit() / "libs.ref/sky130_fd_sc_hd"


def hd_liberty():
    return hd_cells() / "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"


def hd_models():
    return [hd_cells() / "verilog/primitives.v", hd_cells() / "verilog/sky130_fd_sc_hd.v"]


def excluded_hd_cells():
    """OpenLane's list of hd cells kept out of synthesis: the lpflow power-gating cells, which abc would
    otherwise pick for plain logic, and cells with layout DRC problems."""
    return (kit() / "libs.tech/openlane/sky130_fd_sc_hd/drc_exclude.cells").read_text().split()


def controller_netlist(rtl, folder):
    rtl = Path(rtl)
    return hd_netlist([rtl / "controller.v"], "controller", [rtl], hd_liberty(), folder, excluded_hd_cells())
