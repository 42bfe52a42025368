import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from yanlay import build
from yanlay.guardring import WIDTH, Ring
from yanlay.magic import Layout, Rect

ROOT = Path(__file__).resolve().parent.parent
CHECK = ROOT / "yanlay/ringcheck.py"
# The check needs the klayout module, which the test environment may not have.
CHECK_PYTHON = os.environ.get("RING_PYTHON") or os.environ.get("PYTHON_EXE") or "python3"
CUT = 0.17
PITCH = 0.34
DIFF_LENGTH = 1.2
DIFF_WIDTH = 0.84
GATE_LENGTH = 0.5


# case drawing
def device(layout, kind, x, y):
    """One bare finger, without contacts: enough for the check to find a gate and its type."""
    diff, gate = ("ndiff", "nfetlvt") if kind == "n" else ("pdiff", "pfetlvt")
    layout.paint(diff, Rect(x, y, x + DIFF_LENGTH, y + DIFF_WIDTH))
    left = round(x + (DIFF_LENGTH - GATE_LENGTH) / 2, 3)
    layout.paint(gate, Rect(left, y, left + GATE_LENGTH, y + DIFF_WIDTH))
    layout.paint("poly", Rect(left, y - 0.13, left + GATE_LENGTH, y))
    layout.paint("poly", Rect(left, y + DIFF_WIDTH, left + GATE_LENGTH, y + DIFF_WIDTH + 0.13))
    return Rect(x, y, x + DIFF_LENGTH, y + DIFF_WIDTH)


def ring(layout, kind, inner, net, name="ring"):
    drawn = Ring(kind, inner, net, name)
    layout.add(drawn.layout)
    if net:
        left = drawn.metal()[2]
        middle = round((left.y0 + left.y1) / 2, 3)
        layout.label(net, "m1", Rect(left.x0, middle - 0.1, left.x1, middle + 0.1))
    return drawn


def cut(layout, slot, layers=None):
    """Take slot out of every shape on layers (all layers when None)."""
    kept = []
    for layer, rect in layout.shapes:
        apart = rect.x1 <= slot.x0 or rect.x0 >= slot.x1 or rect.y1 <= slot.y0 or rect.y0 >= slot.y1
        if apart or (layers and layer not in layers):
            kept.append((layer, rect))
            continue
        pieces = [(rect.x0, rect.y0, slot.x0, rect.y1), (slot.x1, rect.y0, rect.x1, rect.y1),
                  (max(rect.x0, slot.x0), rect.y0, min(rect.x1, slot.x1), slot.y0),
                  (max(rect.x0, slot.x0), slot.y1, min(rect.x1, slot.x1), rect.y1)]
        kept += [(layer, Rect(*piece)) for piece in pieces if piece[2] > piece[0] and piece[3] > piece[1]]
    layout.shapes[:] = kept


def single(kind="n", ring_kind="psub", net="VSS", clearance=0.6):
    layout = Layout("case")
    box = device(layout, kind, 0, 0)
    drawn = ring(layout, ring_kind, box.grown(clearance), net)
    return layout, drawn


def closed_ptap():
    return single()[0]


def closed_ntap():
    return single("p", "nwell", "VIN")[0]


def contact_gap_slot():
    layout, drawn = single()
    x = round((drawn.outer.x0 + drawn.outer.x1) / 2, 3)
    cut(layout, Rect(x, drawn.outer.y0 - 0.01, x + CUT, drawn.inner.y0))
    return layout


def missing_side():
    layout, drawn = single()
    cut(layout, Rect(drawn.outer.x0 - 0.01, drawn.inner.y1, drawn.outer.x1 + 0.01, drawn.outer.y1 + 0.01))
    return layout


def metal_slot():
    """A slot in metal 1 and its cuts, since Magic draws metal 1 over every mcon."""
    layout, drawn = single()
    x = round((drawn.outer.x0 + drawn.outer.x1) / 2, 3)
    cut(layout, Rect(x, drawn.outer.y0 - 0.01, x + CUT, drawn.inner.y0), {"m1", "mcon"})
    return layout


def mcon_side_missing():
    layout, drawn = single()
    cut(layout, Rect(drawn.outer.x0 - 0.01, drawn.inner.y1, drawn.outer.x1 + 0.01, drawn.outer.y1 + 0.01), {"mcon"})
    return layout


def licon_gap(gap):
    """A ring whose licon cuts are squares on a 0.34 um pitch, with one gap of gap um on its bottom side.

    The ring's centre line is 12 by 8 pitches, so that the cuts meet evenly at the corners.
    """
    layout = Layout("case")
    across, up = 12, 8
    inner = Rect(-0.6, -0.6, round(across * PITCH - WIDTH - 0.6, 3), round(up * PITCH - WIDTH - 0.6, 3))
    drawn = Ring("psub", inner, "VSS", "ring")
    device(layout, "n", 0.5, 0)
    layout.add(drawn.layout)
    layout.shapes[:] = [(layer, rect) for layer, rect in layout.shapes if layer != "psc"]
    x0, y0 = drawn.outer.x0 + WIDTH / 2, drawn.outer.y0 + WIDTH / 2
    centres = [(x0 + i * PITCH, y0) for i in range(across)] \
        + [(x0 + across * PITCH, y0 + i * PITCH) for i in range(up)] \
        + [(x0 + (across - i) * PITCH, y0 + up * PITCH) for i in range(across)] \
        + [(x0, y0 + (up - i) * PITCH) for i in range(up)]
    # drop the fourth cut and move the fifth so that the gap after the third is gap um
    centres.pop(3)
    centres[3] = (centres[2][0] + CUT + gap, y0)
    for x, y in centres:
        x, y = round(x, 3), round(y, 3)
        layout.paint("psc", Rect(x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2))
    left = drawn.metal()[2]
    layout.label("VSS", "m1", Rect(left.x0, 0.2, left.x1, 0.4))
    return layout


def pmos_out_of_well():
    layout, drawn = single("p", "nwell", "VIN")
    cut(layout, Rect(-0.3, -0.3, DIFF_LENGTH + 0.3, DIFF_WIDTH + 0.3), {"nwell"})
    return layout


def two_nets():
    layout, drawn = single()
    right = drawn.metal()[3]
    layout.label("VIN", "m1", Rect(right.x0, 0.2, right.x1, 0.4))
    return layout


def no_cuts():
    layout = closed_ptap()
    layout.shapes[:] = [(layer, rect) for layer, rect in layout.shapes if layer != "psc"]
    return layout


def two_groups(ringed):
    layout = Layout("case")
    boxes = {"left": device(layout, "n", 0, 0), "right": device(layout, "n", 6, 0)}
    ring(layout, "psub", boxes[ringed].grown(0.6), "VSS")
    return layout


def two_close(left, right):
    """Two devices in one ring, left um and right um from its sides."""
    layout = Layout("case")
    first, second = device(layout, "n", 0, 0), device(layout, "n", 3, 0)
    ring(layout, "psub", Rect(first.x0 - left, -0.6, second.x1 + right, DIFF_WIDTH + 0.6), "VSS")
    return layout


def shared_ring():
    layout = Layout("case")
    first, second = device(layout, "n", 0, 0), device(layout, "n", 6, 0)
    ring(layout, "psub", first.union(second).grown(0.6), "VSS")
    return layout


def stray_device():
    layout = closed_ptap()
    device(layout, "n", 6, 0)
    return layout


def ring_only():
    layout = Layout("case")
    ring(layout, "psub", Rect(0, 0, 2, 2), "VSS")
    return layout


CASES = {
    "closed_ptap": closed_ptap,
    "closed_ntap": closed_ntap,
    "contact_gap_slot": contact_gap_slot,
    "missing_side": missing_side,
    "metal_slot": metal_slot,
    "mcon_side_missing": mcon_side_missing,
    "licon_gap_limit": lambda: licon_gap(0.5),
    "licon_gap_past": lambda: licon_gap(0.505),
    "no_cuts": no_cuts,
    "pmos_out_of_well": pmos_out_of_well,
    "touching": lambda: single(clearance=0.0)[0],
    "wrong_type": lambda: single("n", "nwell", "VSS")[0],
    "pmos_in_ptap": lambda: single("p", "psub", "VSS")[0],
    "spacing_limit": lambda: single(clearance=0.27)[0],
    "spacing_past": lambda: single(clearance=0.265)[0],
    "left_unringed": lambda: two_groups("right"),
    "right_unringed": lambda: two_groups("left"),
    "closer_on_left": lambda: two_close(0.25, 0.26),
    "closer_on_right": lambda: two_close(0.26, 0.25),
    "shared_ring": shared_ring,
    "wrong_net": lambda: single(net="VIN")[0],
    "no_label": lambda: single(net="")[0],
    "two_nets": two_nets,
    "stray_device": stray_device,
    "ring_only": ring_only,
}


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    """Draws every case with the library and writes its GDS with Magic, in one Magic run."""
    folder = tmp_path_factory.mktemp("ring_cases")
    script = ["drc off"]
    for name, draw in CASES.items():
        layout = draw()
        layout.name = name
        script += [layout.tcl(), f"gds write {name}.gds"]
    script.append("quit -noprompt")
    (folder / "cases.tcl").write_text("\n".join(script) + "\n")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(build.magicrc()), "cases.tcl"],
                            cwd=folder, capture_output=True, text=True, timeout=300, stdin=subprocess.DEVNULL)
    for name in CASES:
        assert (folder / f"{name}.gds").is_file(), result.stdout[-2000:] + result.stderr[-2000:]
    return folder


def rules(folder, cell, gds, groups):
    lines = [f'[[cell]]\nname = "{cell}"\ngds = "{gds}"\n']
    for name, ring_layer, net, window in groups:
        lines.append(f'[[cell.group]]\nname = "{name}"\nring = "{ring_layer}"\nnet = "{net}"\nwindow = {list(window)}\n')
    path = folder / f"{cell}_{len(list(folder.glob('*.toml')))}.toml"
    path.write_text("\n".join(lines))
    return path


def run_check(rule_file, cwd=None):
    result = subprocess.run([CHECK_PYTHON, str(CHECK), str(rule_file)], capture_output=True, text=True, timeout=120,
                            cwd=cwd or rule_file.parent)
    assert not result.stderr, result.stderr
    return result.returncode, result.stdout.splitlines()


WHOLE = (-5.0, -5.0, 12.0, 5.0)
LEFT, RIGHT = (-5.0, -5.0, 4.0, 5.0), (4.0, -5.0, 12.0, 5.0)


PLACE = r"\((\S+), (\S+)\) to \((\S+), (\S+)\) um"


def failed_at(lines, pattern):
    """The place in the first line, which must match pattern with PLACE in it."""
    found = re.fullmatch(pattern, lines[0])
    assert found, lines
    return tuple(map(float, found.groups()))


def check_case(cases, case, ring_layer="ptap", net="VSS", groups=None):
    groups = groups or [("devices", ring_layer, net, WHOLE)]
    return run_check(rules(cases, case, cases / f"{case}.gds", groups))


# one group in the whole case
PASSES = [
    ("closed_ptap", "ptap", "VSS"),
    ("closed_ntap", "ntap", "VIN"),
    ("licon_gap_limit", "ptap", "VSS"),
    ("spacing_limit", "ptap", "VSS"),
]

FAILS = [
    ("pmos_out_of_well", "ntap", "VIN", r"the devices at .* are not in the n-well of the ntap ring at .*"),
    ("touching", "ptap", "VSS", r"the device at .* touches the ptap ring"),
    ("metal_slot", "ptap", "VSS", r"the metal 1 of the ptap ring at .* is open at .*"),
    ("mcon_side_missing", "ptap", "VSS", r"the mcon of the ptap ring at .* is open at .*"),
    # the third cut ends at x = -0.100 and the moved one starts 0.505 um later
    ("licon_gap_past", "ptap", "VSS",
     r"the licon of the ptap ring at .* is open at \(-0\.100, -1\.130\) to \(0\.405, -0\.600\) um"),
    ("no_cuts", "ptap", "VSS", r"the ptap ring at .* has no licon"),
    ("wrong_type", "ptap", "VSS", r"the ring around the 1 devices at .* is ntap, the rule asks for ptap"),
    ("pmos_in_ptap", "ptap", "VSS", r"device at .* is not NMOS, which a ptap ring guards"),
    ("spacing_past", "ptap", "VSS", r"the ptap ring is 0\.265 um from the device at .*, under 0\.270 um"),
    ("wrong_net", "ptap", "VSS", r"the ptap ring at .* is on VIN, the rule asks for VSS"),
    ("no_label", "ptap", "VSS", r"the ptap ring at .* reaches no label, the rule asks for VSS"),
    ("two_nets", "ptap", "VSS", r"the ptap ring at .* is on VIN and VSS, the rule asks for VSS"),
]


@pytest.mark.parametrize("case, ring_layer, net", PASSES)
def test_good_ring_passes(cases, case, ring_layer, net):
    code, lines = check_case(cases, case, ring_layer, net)
    assert code == 0, lines
    assert len(lines) == 1 and re.fullmatch(rf"{case} devices: PASS {ring_layer} ring on {net} at .* around 1 devices",
                                            lines[0]), lines


@pytest.mark.parametrize("case, ring_layer, net, reason", FAILS)
def test_bad_ring_fails_with_its_reason(cases, case, ring_layer, net, reason):
    code, lines = check_case(cases, case, ring_layer, net)
    assert code == 1
    assert len(lines) == 1 and re.fullmatch(rf"{case} devices: FAIL {reason}", lines[0]), lines


# gaps
@pytest.mark.parametrize("case, expected", [
    # the slot itself, halfway along the bottom side
    ("contact_gap_slot", (0.6, -0.6 - WIDTH, 0.6 + CUT, -0.6)),
    # the mouth of what is left, across the ring just below the missing side
    ("missing_side", (-0.6, DIFF_WIDTH + 0.6 - WIDTH, DIFF_LENGTH + 0.6, DIFF_WIDTH + 0.6)),
])
def test_open_ring_fails_at_its_gap(cases, case, expected):
    code, lines = check_case(cases, case)
    assert code == 1
    place = failed_at(lines, rf"{case} devices: FAIL ptap ring around the 1 devices at .* is open at {PLACE}")
    assert place == pytest.approx(expected, abs=0.001)


@pytest.mark.parametrize("case, x", [("closer_on_left", 0.0), ("closer_on_right", 3 + DIFF_LENGTH)])
def test_spacing_names_the_closest_device(cases, case, x):
    code, lines = check_case(cases, case)
    assert code == 1
    # the place is the device's edge that faces the ring
    place = failed_at(lines, rf"{case} devices: FAIL the ptap ring is 0\.250 um from the device at {PLACE}, "
                             r"under 0\.270 um")
    assert place == pytest.approx((x, 0.0, x, DIFF_WIDTH), abs=0.001)


# groups
@pytest.mark.parametrize("case, first, second", [
    ("right_unringed", ("left", LEFT), ("right", RIGHT)),
    ("left_unringed", ("right", RIGHT), ("left", LEFT)),
])
def test_only_the_unringed_group_fails(cases, case, first, second):
    code, lines = check_case(cases, case, groups=[(first[0], "ptap", "VSS", first[1]),
                                                  (second[0], "ptap", "VSS", second[1])])
    assert code == 1
    assert len(lines) == 2, lines
    assert lines[0].startswith(f"{case} {first[0]}: PASS ptap ring on VSS")
    assert re.fullmatch(rf"{case} {second[0]}: FAIL no ptap ring around the 1 devices at .*", lines[1]), lines


def test_ring_shared_by_two_groups_fails(cases):
    code, lines = check_case(cases, "shared_ring", groups=[("left", "ptap", "VSS", LEFT),
                                                           ("right", "ptap", "VSS", RIGHT)])
    assert code == 1
    assert all(" FAIL the ptap ring at " in line and " also holds the device at " in line for line in lines), lines


def test_device_outside_every_window_fails(cases):
    code, lines = check_case(cases, "stray_device", groups=[("devices", "ptap", "VSS", LEFT)])
    assert code == 1
    assert re.fullmatch(r"stray_device: FAIL device at \(6\.350, 0\.000\) to \(6\.850, 0\.840\) um "
                        r"is in no listed group", lines[0]), lines
    assert lines[1].startswith("stray_device devices: PASS")


def test_overlapping_windows_fail(cases):
    code, lines = check_case(cases, "closed_ptap", groups=[("one", "ptap", "VSS", WHOLE), ("two", "ptap", "VSS", LEFT)])
    assert code == 1
    assert re.fullmatch(r"closed_ptap: FAIL device at .* lies in the windows of one and two", lines[0]), lines


def test_window_without_devices_fails(cases):
    code, lines = check_case(cases, "closed_ptap", groups=[("devices", "ptap", "VSS", WHOLE),
                                                           ("empty", "ptap", "VSS", (20, 20, 30, 30))])
    assert code == 1
    assert lines[1].startswith("closed_ptap empty: FAIL no device in the window")


def test_cell_without_devices_fails(cases):
    code, lines = check_case(cases, "ring_only")
    assert code == 1
    assert lines == [f"ring_only: FAIL no device in {cases / 'ring_only.gds'}"]


# inputs
def test_missing_gds_fails(tmp_path):
    code, lines = run_check(rules(tmp_path, "gone", tmp_path / "gone.gds", [("devices", "ptap", "VSS", WHOLE)]))
    assert code == 1
    assert lines == [f"gone: FAIL GDS {tmp_path / 'gone.gds'} is missing"]


@pytest.mark.parametrize("content, reason", [
    (b"", "is empty"),
    (bytes(range(256)) * 4, "cannot be read"),
    ("truncated", "cannot be read"),
])
def test_empty_or_garbled_gds_fails(cases, tmp_path, content, reason):
    if content == "truncated":
        content = (cases / "closed_ptap.gds").read_bytes()[:600]
    (tmp_path / "bad.gds").write_bytes(content)
    code, lines = run_check(rules(tmp_path, "closed_ptap", tmp_path / "bad.gds", [("devices", "ptap", "VSS", WHOLE)]))
    assert code == 1
    assert len(lines) == 1 and lines[0].startswith(f"closed_ptap: FAIL GDS {tmp_path / 'bad.gds'} {reason}"), lines


def test_cell_not_in_gds_fails(cases):
    code, lines = run_check(rules(cases, "other", cases / "closed_ptap.gds", [("devices", "ptap", "VSS", WHOLE)]))
    assert code == 1
    assert lines == [f"other: FAIL cell other is not in {cases / 'closed_ptap.gds'}"]


def test_unknown_ring_layer_fails(cases):
    code, lines = check_case(cases, "closed_ptap", ring_layer="ptapp")
    assert code == 1
    assert lines == ["closed_ptap devices: FAIL unknown ring layer ptapp (ptap or ntap)"]


@pytest.mark.parametrize("text, reason", [
    (None, "is missing"),
    ('[[cell]\nname = "x"\n', "cannot be read"),
    ('[[cell]]\nname = "x"\ngds = "x.gds"\n', "needs group as a list"),
    ('[[cell]]\nname = "x"\ngds = "x.gds"\n[[cell.group]]\nname = "g"\nring = "ptap"\nnet = "VSS"\n',
     "needs window as a list"),
    ('[[cell]]\nname = "x"\ngds = "x.gds"\n[[cell.group]]\nname = "g"\nring = "ptap"\nnet = "VSS"\n'
     'window = [1, 0, 0, 1]\n', "needs window = [x0, y0, x1, y1]"),
    ('[[cell]]\nname = "x"\ngds = "x.gds"\nlayers = 3\n[[cell.group]]\nname = "g"\nring = "ptap"\nnet = "VSS"\n'
     'window = [0, 0, 1, 1]\n', "unknown key layers"),
    ("", "lists no [[cell]]"),
])
def test_unreadable_rule_file_fails(tmp_path, text, reason):
    path = tmp_path / "rings.toml"
    if text is not None:
        path.write_text(text)
    code, lines = run_check(path)
    assert code == 2
    assert len(lines) == 1 and lines[0].startswith("rings: FAIL ") and reason in lines[0], lines


# the built comparator
def cell_rules(folder, cell, gds):
    """The committed rule file cut down to one cell, read from a GDS built elsewhere."""
    text = (ROOT / "checks/rings.toml").read_text()
    head, *cells = text.split("\n[[cell]]\n")
    built = f'gds = "build/{cell}/{cell}.gds"'
    [block] = [one for one in cells if built in one]
    path = folder / "rings.toml"
    path.write_text(head + "\n[[cell]]\n" + block.replace(built, f'gds = "{gds}"'))
    return path


def comparator_rules(folder, gds):
    return cell_rules(folder, "comparator", gds)


GROUPS = ("logic_p", "logic_n", "core_p", "core_n", "pair")


def test_comparator_rings_pass(tmp_path):
    made = build.write("comparator", tmp_path / "comparator")
    build.run_magic(made.name, tmp_path / "comparator")
    code, lines = run_check(comparator_rules(tmp_path, tmp_path / "comparator/comparator.gds"))
    assert code == 0, lines
    assert [line.split(":")[0] for line in lines] == [f"comparator {name}" for name in GROUPS]


def test_switch_array_ring_passes(tmp_path):
    made = build.write("switch_array", tmp_path / "switch_array")
    build.run_magic(made.name, tmp_path / "switch_array")
    code, lines = run_check(cell_rules(tmp_path, "switch_array", tmp_path / "switch_array/switch_array.gds"))
    assert code == 0, lines
    assert len(lines) == 1 and lines[0].startswith("switch_array array: PASS ntap ring on VIN")
    assert lines[0].endswith(f"around {len(made.devices)} devices")


def test_missing_guard_ring_fault_is_caught(tmp_path, patched_copy):
    copy = patched_copy("missing_guard_ring")
    subprocess.run([sys.executable, "-m", "yanlay.build", "comparator", "build/comparator"],
                   cwd=copy, check=True, capture_output=True, env=dict(os.environ, PYTHONPATH=str(copy)))
    code, lines = run_check(comparator_rules(tmp_path, copy / "build/comparator/comparator.gds"))
    assert code == 1
    verdicts = dict(line.split(": ", 1) for line in lines)
    assert verdicts["comparator pair"].startswith("FAIL no ptap ring around the 10 devices")
    assert all(verdicts[f"comparator {name}"].startswith("PASS") for name in GROUPS if name != "pair")
