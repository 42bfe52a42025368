import re

import pytest

from yanlay import logic, tapcheck
from yanlay.build import run_magic
from yanlay.magic import Layout, Rect
from yanlay.tech import RuleError

from conftest import ROOT

LOGIC = [name for name in logic.NAMES if name != logic.TAP]
RAILS = ("VGND", "VPWR")


# one set of parameters
@pytest.mark.parametrize("name", logic.NAMES)
def test_cells_sit_on_the_hd_site(name):
    cell = logic.build(name)
    steps = cell.width / logic.SITE
    assert abs(steps - round(steps)) < 1e-9
    box = cell.layout.bbox(["m1"])
    assert (box.y0, box.y1) == (-logic.RAIL_HALF, logic.HEIGHT + logic.RAIL_HALF)
    assert (box.x0, box.x1) == (0, cell.width)


@pytest.mark.parametrize("name", LOGIC)
def test_schematic_and_layout_share_the_pmos_length(name):
    cell = logic.build(name, {"lp": 0.7})
    lengths = {device.l for device in cell.devices if device.model == "pfet_01v8_lvt"}
    drawn = {round(rect.x1 - rect.x0, 3) for layer, rect in cell.layout.shapes if layer == "pfetlvt"}
    if name == "lvt_footer":
        assert not lengths and not drawn
    else:
        assert lengths == {0.7} and drawn == {0.7}


@pytest.mark.parametrize("name", LOGIC)
def test_every_device_is_drawn_once(name):
    cell = logic.build(name)
    gates = [layer for layer, _ in cell.layout.shapes if layer in ("nfetlvt", "pfetlvt")]
    assert len(gates) == len(cell.devices)


def test_flop_devices_tie_to_the_rows_bodies():
    cell = logic.build("lvt_flop")
    bodies = {(device.model, device.body) for device in cell.devices}
    assert bodies == {("nfet_01v8_lvt", "VNB"), ("pfet_01v8_lvt", "VPB")}
    assert len(cell.devices) == 26


def test_short_pmos_is_refused():
    with pytest.raises(RuleError, match="pfet_01v8_lvt needs L of 0.35 um"):
        logic.build("lvt_inverter_1", {"lp": 0.3})


def test_narrow_nmos_is_refused():
    with pytest.raises(RuleError, match="difftap.2"):
        logic.build("lvt_nand2", {"wn": 0.4})


def test_footer_needs_a_whole_number_of_fingers():
    with pytest.raises(RuleError, match="finger count"):
        logic.build("lvt_footer", {"fingers": 0})


def test_unknown_cell_names_the_set():
    with pytest.raises(KeyError, match="lvt_inverter_1"):
        logic.build("lvt_nand3")


def test_rows_of_unequal_length_are_refused():
    with pytest.raises(ValueError, match="same odd number of tokens"):
        logic.LogicCell("bad", ("VGND A Y", "VPWR A"), ("A",), ("Y",), {"Y": "!A"})


def test_gate_without_diffusion_is_refused():
    with pytest.raises(ValueError, match="no diffusion beside it"):
        logic.LogicCell("bad", ("VGND A . B Y", "VPWR A Y B VPWR"), ("A", "B"), ("Y",), {"Y": "!(A&B)"})


def test_port_that_reaches_nothing_is_refused():
    with pytest.raises(ValueError, match="port B reaches no device"):
        logic.LogicCell("bad", ("VGND A Y", "VPWR A Y"), ("A", "B"), ("Y",), {"Y": "!A"})


def test_too_many_crossing_nets_find_no_way(monkeypatch):
    # Four nets that each span the row cross one another, and local interconnect alone has three tracks.
    rows = tuple(" ".join([rail] + [token for gate in "ABCDABCD" for token in (gate, rail)]) for rail in RAILS)
    monkeypatch.setattr(logic, "ATTEMPTS", 3)
    monkeypatch.setattr(logic.Grid, "LAYERS", ("li",))
    with pytest.raises(logic.RoutingError, match="finds no way after 3 orders"):
        logic.LogicCell("crowded", rows, ("A", "B", "C", "D"), (), {})


# routing
def _conductors(cell, layer):
    return [(net, rect) for net, shapes in cell.net_shapes.items() for layer_, rect in shapes if layer_ == layer]


@pytest.mark.parametrize("name", LOGIC)
def test_nets_keep_apart_on_every_layer(name):
    cell = logic.build(name)
    space = {"li": logic.LI_SPACE, "m1": logic.M1_SPACE, "m2": logic.M1_SPACE}
    for layer, gap in space.items():
        shapes = _conductors(cell, layer)
        for index, (net, a) in enumerate(shapes):
            for other, b in shapes[index + 1:]:
                if net == other:
                    continue
                dx = max(b.x0 - a.x1, a.x0 - b.x1)
                dy = max(b.y0 - a.y1, a.y0 - b.y1)
                distance = (dx * dx + dy * dy) ** 0.5 if dx > 0 and dy > 0 else max(dx, dy)
                assert distance >= gap - 1e-9, f"{name}: {net} and {other} on {layer}: {a} {b}"


@pytest.mark.parametrize("name", LOGIC)
def test_ports_are_labelled_on_their_own_conductors(name):
    cell = logic.build(name)
    labels = {label.text: label for label in cell.layout.labels}
    for port in cell.inputs + cell.outputs + cell.extra_ports:
        label = labels[port]
        owned = [rect for layer, rect in cell.net_shapes[port] if layer == label.layer]
        assert label.rect in owned


def test_inner_wires_stay_off_the_cell_sides():
    for name in LOGIC:
        cell = logic.build(name)
        for net, shapes in cell.net_shapes.items():
            if net in logic.RAILS:
                continue
            for layer, rect in shapes:
                assert rect.x0 > 0 and rect.x1 < cell.width, f"{name}: {net} on {layer} reaches a side"


# abstract
def test_abstract_lists_every_port_on_the_site():
    cell = logic.build("lvt_nand2")
    text = logic.abstract(cell)
    assert text.startswith("# lvt_nand2: generated by yanlay.logic")
    assert f"SIZE {cell.width:.3f} BY 2.720 ;" in text and "SITE unithd ;" in text
    assert re.findall(r"PIN (\S+)", text) == cell.ports
    assert "LAYER pwell" in text.split("PIN VNB")[1].split("END VNB")[0]


def test_abstract_refuses_a_port_with_no_shape():
    cell = logic.build("lvt_inverter_1")
    cell.net_shapes.pop("A")
    with pytest.raises(ValueError, match="port A has no shape"):
        logic.abstract(cell)


# mask hints
def test_mask_hints_are_written_in_lambda():
    layout = Layout("hinted")
    layout.hint("LVTN", Rect(0, -0.19, 2.3, 1.015))
    assert 'property MASKHINTS_LVTN "0 -19 230 101.5"' in layout.tcl()


def test_mask_hints_off_the_grid_are_refused():
    layout = Layout("hinted")
    layout.hint("NSDM", Rect(0, 0, 1.0, 1.0021))
    with pytest.raises(ValueError, match="off the"):
        layout.tcl()


# tap
CASE = ROOT / "tests/cases/tap/lvt_tap.ext"


def test_tap_extraction_passes():
    assert tapcheck.ties(CASE.read_text()) == {"VGND", "VPWR"}


def test_tap_with_its_substrate_elsewhere_fails():
    text = CASE.read_text().replace('substrate "VSS"', 'substrate "VSUBS"')
    with pytest.raises(tapcheck.TapError, match="substrate is VSUBS"):
        tapcheck.ties(text)


def test_tap_with_an_untied_well_fails():
    text = CASE.read_text() + 'node "w_n38_261#" 0 0 -38 261 nw 0 0\n'
    with pytest.raises(tapcheck.TapError, match="a well is untied"):
        tapcheck.ties(text)


def test_tap_with_rails_shorted_fails():
    text = "\n".join(line for line in CASE.read_text().splitlines() if not line.startswith('node "VGND"'))
    text = text.replace('port "VGND"', 'port "VSS"', 1)
    with pytest.raises(tapcheck.TapError, match="the ports are VPWR, VSS, not"):
        tapcheck.ties(text)


def test_garbled_extraction_fails():
    with pytest.raises(tapcheck.TapError, match="names no net in quotes"):
        tapcheck.ties('port VGND 2 29 -17 63 17 m1\n')
    with pytest.raises(tapcheck.TapError, match="lists no port"):
        tapcheck.ties("")


def test_missing_gds_fails(tmp_path):
    with pytest.raises(tapcheck.TapError, match="is missing"):
        tapcheck.extract(tmp_path / "lvt_tap.gds", tmp_path / "run")


def test_tap_without_its_well_contact_fails_in_magic(tmp_path):
    cell = logic.TapCell()
    cell.layout.shapes = [(layer, rect) for layer, rect in cell.layout.shapes if layer not in ("nsd", "nsc")]
    (tmp_path / "lvt_tap.tcl").write_text(cell.layout.tcl())
    run_magic("lvt_tap", tmp_path)
    with pytest.raises(tapcheck.TapError, match="a well is untied"):
        tapcheck.ties(tapcheck.extract(tmp_path / "lvt_tap.gds", tmp_path / "run"))


def test_drawn_tap_passes_in_magic(tmp_path):
    cell = logic.TapCell()
    (tmp_path / "lvt_tap.tcl").write_text(cell.layout.tcl())
    run_magic("lvt_tap", tmp_path)
    assert tapcheck.ties(tapcheck.extract(tmp_path / "lvt_tap.gds", tmp_path / "run")) == {"VGND", "VPWR"}
