"""Tests of the LEF writer."""

import os
import re

import gdstk
import pytest

import lef
from lef import LefError

METAL1, METAL2, METAL3 = 8, 10, 30
ROUTING = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]


def tech_stub(path):
    """A tech LEF with the kit's routing layers between cuts and a via that names them."""
    lines = ["LAYER GatPoly", "  TYPE MASTERSLICE ;", "END GatPoly"]
    for index, name in enumerate(ROUTING):
        lines += [f"LAYER {name}", "  TYPE ROUTING ;", f"END {name}"]
        lines += [f"LAYER Via{index + 1}", "  TYPE CUT ;", f"END Via{index + 1}"]
    lines += ["VIA Via1_stub DEFAULT", "  LAYER Metal1 ;", "    RECT -0.1 -0.1 0.1 0.1 ;", "END Via1_stub"]
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def box(cell, layer, x0, y0, x1, y1, datatype=0):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=layer, texttype=25))


def synthetic(path):
    """A block at an offset origin: rails, an L-shaped input, an output in a subcell and an inner net."""
    device = gdstk.Cell("device")
    box(device, METAL2, 0, 0, 1, 4)
    top = gdstk.Cell("block")
    top.add(gdstk.Reference(device, (6, 2)))
    box(top, METAL1, 1, 1, 9, 2)
    box(top, METAL1, 1, 2, 2, 5)
    box(top, METAL1, 1, 8, 9, 9)
    top.add(gdstk.Polygon([(3, 3), (5, 3), (5, 4), (4, 4), (4, 6), (3, 6)], layer=METAL3))
    box(top, METAL3, 7, 7, 8, 8)
    box(top, METAL1, 1, 1, 9, 9, datatype=2)
    label(top, METAL1, "GND", 5, 1)
    label(top, METAL1, "VCC", 5, 8.5)
    label(top, METAL3, "INP", 3.5, 5)
    label(top, METAL2, "OUTP", 6.5, 3)
    label(top, METAL3, "TAIL", 7.5, 7.5)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top, device)
    library.write_gds(str(path))
    return str(path)


def refused(tmp_path, top, message):
    """Write a one-cell GDS and expect the LEF writer to refuse it."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top)
    library.write_gds(str(tmp_path / "block.gds"))
    with pytest.raises(LefError, match=message):
        lef.write_lef(str(tmp_path / "block.gds"), "block", str(tmp_path / "block.lef"),
                      tech_stub(tmp_path / "tech.lef"))


def section(text, start, end):
    return text[text.index(start):text.index(end, text.index(start))]


@pytest.fixture
def written(tmp_path):
    gds = synthetic(tmp_path / "block.gds")
    tech = tech_stub(tmp_path / "tech.lef")
    path = tmp_path / "block.lef"
    lef.write_lef(gds, "block", str(path), tech, ports=["VCC", "GND", "INP", "OUTP"])
    return path.read_text()


def test_routing_layers_follow_the_tech_lef(tmp_path):
    layers = lef.routing_layers(tech_stub(tmp_path / "tech.lef"))
    assert layers == dict(zip([8, 10, 30, 50, 67, 126, 134], ROUTING))


def test_routing_layers_of_the_kit():
    tech = os.path.join(os.environ["FLOW_HOME"], lef.TECH_LEF)
    assert list(lef.routing_layers(tech).values()) == ROUTING


def test_routing_layers_refuse_a_short_list(tmp_path):
    path = tmp_path / "tech.lef"
    path.write_text("LAYER Metal1\n  TYPE ROUTING ;\nEND Metal1\n")
    with pytest.raises(LefError, match="1 routing layers"):
        lef.routing_layers(str(path))


def test_block_origin_and_size(written):
    assert "  CLASS BLOCK ;" in written
    assert "  ORIGIN -1 -1 ;" in written
    assert "  SIZE 8 BY 8 ;" in written


def test_pins_in_port_order_with_kinds(written):
    assert re.findall(r"  PIN (\w+)", written) == ["VCC", "GND", "INP", "OUTP"]
    expected = {"VCC": ("INOUT", "POWER"), "GND": ("INOUT", "GROUND"), "INP": ("INPUT", "SIGNAL"),
                "OUTP": ("OUTPUT", "SIGNAL")}
    for pin, (direction, use) in expected.items():
        text = section(written, f"  PIN {pin}\n", f"  END {pin}\n")
        assert f"DIRECTION {direction} ;" in text
        assert f"USE {use} ;" in text


def test_pin_takes_only_the_shape_under_its_label(written):
    gnd = section(written, "  PIN GND\n", "  END GND\n")
    assert "LAYER Metal1 ;" in gnd
    assert re.findall(r"RECT [^;]*;", gnd) == ["RECT 1 1 9 2 ;"]


def test_label_on_an_edge_touches(written):
    vcc = section(written, "  PIN VCC\n", "  END VCC\n")
    assert "RECT 1 8 9 9 ;" in vcc


def test_pin_from_a_subcell_and_a_polygon(written):
    assert "RECT 6 2 7 6 ;" in section(written, "  PIN OUTP\n", "  END OUTP\n")
    inp = section(written, "  PIN INP\n", "  END INP\n")
    assert "LAYER Metal3 ;" in inp
    assert "POLYGON 3 3 5 3 5 4 4 4 4 6 3 6 ;" in inp


def test_every_other_metal_is_an_obstruction(written):
    obs = section(written, "  OBS\n", "  END\nEND block")
    assert re.findall(r"LAYER (\w+) ;", obs) == ["Metal1", "Metal3"]
    assert re.findall(r"RECT [^;]*;", obs) == ["RECT 1 2 2 5 ;", "RECT 7 7 8 8 ;"]
    assert "RECT 1 1 9 9 ;" not in written


def test_every_label_is_a_port_without_a_schematic(tmp_path):
    gds = synthetic(tmp_path / "block.gds")
    path = tmp_path / "block.lef"
    lef.write_lef(gds, "block", str(path), tech_stub(tmp_path / "tech.lef"))
    pins = re.findall(r"  PIN (\w+)", path.read_text())
    assert pins == ["GND", "INP", "OUTP", "TAIL", "VCC"]


def test_missing_port_label_is_an_error(tmp_path):
    gds = synthetic(tmp_path / "block.gds")
    with pytest.raises(LefError, match="no port label for EN"):
        lef.write_lef(gds, "block", str(tmp_path / "block.lef"), tech_stub(tmp_path / "tech.lef"),
                      ports=["VCC", "GND", "EN"])


def test_two_ports_on_one_shape_are_an_error(tmp_path):
    top = gdstk.Cell("block")
    box(top, METAL1, 0, 0, 4, 1)
    label(top, METAL1, "VCC", 1, 0.5)
    label(top, METAL1, "GND", 3, 0.5)
    refused(tmp_path, top, "share one Metal1 shape")


def test_label_over_no_metal_is_an_error(tmp_path):
    top = gdstk.Cell("block")
    box(top, METAL1, 0, 0, 2, 2)
    label(top, METAL2, "VCC", 1, 1)
    refused(tmp_path, top, "touches no Metal2")


def test_subcircuit_ports_follow_continuations(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text("* cell\n.subckt other A B\n.ends\n.subckt cell INP INN\n+ VCC GND w=1\n.ends\n")
    assert lef.subcircuit_ports(str(path), "cell") == ["INP", "INN", "VCC", "GND"]


@pytest.mark.parametrize("name, kind", [("P0", ("INOUT", "SIGNAL")), ("N6", ("INOUT", "SIGNAL")),
                                        ("P7", ("INPUT", "SIGNAL")), ("OUTN", ("OUTPUT", "SIGNAL")),
                                        ("EN", ("INPUT", "SIGNAL"))])
def test_pin_kinds(name, kind):
    assert lef.pin_kind(name) == kind
