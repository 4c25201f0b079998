from decimal import Decimal
from pathlib import Path

import pytest

from hulq import magic, model
from hulq.checks import wiring

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIXTURES = ROOT / "tests" / "fixtures"
ALLOWANCE = CASES / "wiring_allowance.toml"


def nodes(case, spec=ALLOWANCE):
    return {node.name: node for node in wiring.compare(CASES / case, spec)}


def last_line(capsys):
    return capsys.readouterr().out.splitlines()[-1]


# allowances

def test_margin_both_sides():
    found = nodes("wiring_margin.spice")
    assert found["f1"].extracted == pytest.approx(15.001, abs=1e-9)
    assert found["f1"].above
    assert found["f2"].extracted == pytest.approx(14.999, abs=1e-9)
    assert not found["f2"].above
    assert [name for name, node in found.items() if node.above] == ["f1"]


def test_margin_report(capsys):
    assert wiring.main([str(CASES / "wiring_margin.spice"), "--spec", str(ALLOWANCE)]) == 0
    assert last_line(capsys) == "above their allowance: f1"


@pytest.mark.parametrize("case", ["wiring_over_first.spice", "wiring_over_second.spice"])
def test_two_nodes_above_in_either_order(capsys, case):
    # the coupling capacitor between v2 and v3 counts in full on both
    found = nodes(case)
    assert found["v2"].extracted == pytest.approx(31)
    assert found["v3"].extracted == pytest.approx(16)
    assert wiring.main([str(CASES / case), "--spec", str(ALLOWANCE)]) == 0
    assert last_line(capsys) == "above their allowance: v2, out"


def test_none_above(capsys, tmp_path):
    spec = tmp_path / "loose.toml"
    spec.write_text(ALLOWANCE.read_text().replace("f1 = 15", "f1 = 16"))
    assert wiring.main([str(CASES / "wiring_margin.spice"), "--spec", str(spec)]) == 0
    assert last_line(capsys) == "no node is above its allowance"


def test_the_sizer_table_reads():
    limits = wiring.allowances(ROOT / "specs" / "clqc.toml")
    assert set(limits) == set(model.WIRED)


# pieces of a node

def test_pieces_are_summed():
    found = nodes("wiring_pieces.spice")
    # 4 + 6 + 8 to vss and 7 to a piece of out; the two 100 fF between pieces of v2 and the
    # 100 fF on v2_1 are left out
    assert found["v2"].extracted == pytest.approx(25)
    assert found["out"].extracted == pytest.approx(9)


def test_rc_pieces_add_up_to_the_c_extraction():
    # both fixtures are signoff extract of clqc_n0p7x2_1, with parasitics "rc" and "c"
    pieces = wiring.read(FIXTURES / "wiring_rc_clqc_n0p7x2_1.spice")
    whole = wiring.read(FIXTURES / "wiring_c_clqc_n0p7x2_1.spice")
    assert any(net.startswith("v2__") for net in pieces.nets)
    assert not any(net.startswith("v2__") for net in whole.nets)
    for node in ("a", "out", "v2", "vss"):
        assert float(wiring.node_capacitance(pieces, node)) == pytest.approx(
            float(wiring.node_capacitance(whole, node)), rel=1e-4)
    # out: 0.06776 to a, 11.5986 to v2, 11.3751 to vss
    assert float(wiring.node_capacitance(whole, "out")) == pytest.approx(23.04146, abs=1e-9)


# values

@pytest.mark.parametrize("text, farads", [
    ("1.2e-15", "1.2e-15"), ("1.2f", "1.2e-15"), ("1.2fF", "1.2e-15"), ("1.2F", "1.2e-15"),
    ("0.5p", "0.5e-12"), ("0.5pF", "0.5e-12"), ("3N", "3e-9"), ("2u", "2e-6"), ("1m", "1e-3"),
    ("1meg", "1e6"), ("1.5MEG", "1.5e6"), ("2k", "2e3"), ("1g", "1e9"), ("1t", "1e12"),
    (".5f", "0.5e-15"), ("1e-3p", "1e-15"), ("7", "7"), ("2.5E-16", "2.5e-16"),
])
def test_values_with_suffixes(text, farads):
    assert wiring.number(text) == Decimal(farads)


@pytest.mark.parametrize("text", ["1.2.3f", "f", "nan", "1,2f", "", "1.2f5"])
def test_garbled_value(text):
    with pytest.raises(wiring.WiringError, match="is not a number"):
        wiring.number(text)


def test_multiplier(tmp_path):
    path = tmp_path / "m.spice"
    path.write_text("C1 v2 vss 5f m=3\n")
    assert wiring.node_capacitance(wiring.read(path), "v2") == Decimal(15)


# what must fail

@pytest.mark.parametrize("case, message", [
    ("wiring_garbled.spice", r"wiring_garbled.spice:3: capacitor c2: '1.2.3f' is not a number"),
    ("wiring_short.spice", r"wiring_short.spice:3: capacitor c2 needs two nets and a value"),
    ("wiring_no_node.spice", "node b does not appear in the netlist"),
])
def test_bad_netlist_fails(capsys, case, message):
    with pytest.raises(wiring.WiringError, match=message):
        wiring.compare(CASES / case, ALLOWANCE)
    assert wiring.main([str(CASES / case), "--spec", str(ALLOWANCE)]) == 1
    output = capsys.readouterr().out
    assert output.startswith("FAIL") and output.count("\n") == 1


def test_missing_netlist_fails(capsys, tmp_path):
    assert wiring.main([str(tmp_path / "clqc.spice"), "--spec", str(ALLOWANCE)]) == 1
    assert "no such netlist" in capsys.readouterr().out


@pytest.mark.parametrize("case, message", [
    ("wiring_no_table.toml", r"no \[size.wiring\] table"),
    ("wiring_garbled_value.toml", "v2: 'thirty' is not a number"),
    ("no_such_spec.toml", "no such parameter file"),
])
def test_bad_spec_fails(case, message):
    with pytest.raises(wiring.WiringError, match=message):
        wiring.compare(CASES / "wiring_margin.spice", CASES / case)


def test_node_without_capacitors_fails(tmp_path):
    path = tmp_path / "bare.spice"
    path.write_text((CASES / "wiring_margin.spice").read_text().replace("C5 v3 vss 12f\n", ""))
    with pytest.raises(wiring.WiringError, match="node v3 appears in the netlist, but no capacitor"):
        wiring.compare(path, ALLOWANCE)


def test_netlist_without_capacitors_fails(tmp_path):
    path = tmp_path / "bare.spice"
    path.write_text(".subckt clqc v2 vss\nR1 v2 vss 1k\n.ends clqc\n")
    with pytest.raises(wiring.WiringError, match="no capacitors"):
        wiring.compare(path, ALLOWANCE)


# hand figure against Magic

def test_outline_of_overlapping_rectangles():
    # an L of 1 um wide arms, 50 um up and 30 um across, and a copy of one arm
    area, perimeter = wiring.outline([(60, 0, 61, 50), (60, 49, 90, 50), (60, 0, 61, 50)])
    assert area == pytest.approx(79)
    assert perimeter == pytest.approx(160)


def test_hand_figure_by_hand():
    # 0.6 um by 100 um of Metal3: 60 um2 at 11.994 aF/um2 and 201.2 um at 31.352 aF/um
    assert wiring.substrate_capacitance([(0, 0, 0.6, 100)], "metal3") == pytest.approx(7.0276624)


def test_hand_figure_needs_a_known_layer():
    with pytest.raises(wiring.WiringError, match="no substrate capacitance for 'metal1'"):
        wiring.substrate_capacitance([(0, 0, 1, 1)], "metal1")


# wires 30 um apart, beyond Magic's side halo of 8 um, so that none shields another's fringe
WIRES = {
    "long3": ("metal3", [(0, 0, 0.6, 100)]),
    "long2": ("metal2", [(30, 0, 30.6, 100)]),
    "bent3": ("metal3", [(60, 0, 61, 50), (60, 49, 90, 50)]),
}


def test_hand_figure_agrees_with_magic(tmp_path):
    body = []
    for net, (layer, rectangles) in WIRES.items():
        for rectangle in rectangles:
            body += [magic.box(*rectangle), f"paint {layer}"]
        x, y = rectangles[0][:2]
        body += [magic.box(x, y, x + 0.5, y + 0.5), f"label {net} c {layer}"]
    body += ["select clear", "extract all", "ext2spice cthresh 0", "ext2spice -o wires.spice"]
    (tmp_path / "wires.tcl").write_text(magic.script("wires", "\n".join(body)))
    magic.run(tmp_path / "wires.tcl", tmp_path, timeout=60)

    extracted = wiring.read(tmp_path / "wires.spice")
    for net, (layer, rectangles) in WIRES.items():
        assert float(wiring.node_capacitance(extracted, net)) == pytest.approx(
            wiring.substrate_capacitance(rectangles, layer), rel=1e-5), net
