import math
from pathlib import Path

import pytest

from hulq.layout import current
from hulq.layout.current import CurrentError, Densities, Route

CASES = Path(__file__).resolve().parent / "cases"

SLEW = {"vdd": 3.0, "out": 3.0, "vss": 1.2}
TABLE = Densities({"Metal1": 1.0, "Metal2": 2.0, "Metal4": 2.0, "TopMetal1": 15.0},
                  {"Via1": 0.4, "Via3": 0.4, "TopVia1": 1.4})


def one(route, currents=SLEW, table=TABLE):
    [row] = current.check([route], currents, table)
    return row


# widths

def test_exact_width_holds():
    row = one(Route("vdd", "vdd strap", "Metal4", 1.5, "Via3", 8))
    assert row.width_needed_um == 1.5
    assert row.wide_enough and row.holds


def test_width_5nm_short_fails():
    row = one(Route("vdd", "vdd strap", "Metal4", 1.495, "Via3", 8))
    assert not row.wide_enough and row.vias_enough
    assert not row.holds


def test_width_1nm_short_fails():
    assert not one(Route("vdd", "vdd strap", "Metal4", 1.499, "Via3", 8)).holds


def test_width_from_float_arithmetic_holds():
    # 24.6 / 15 is 1.6400000000000001 and 2.05 - 0.05 is 1.9999999999999998 in floating point
    row = one(Route("out", "out strap", "TopMetal1", 1.64, "TopVia1", 18), {"out": 24.6})
    assert row.wide_enough and row.holds
    row = one(Route("out", "out strap", "TopMetal1", 2.05 - 0.05, "TopVia1", 22), {"out": 30.0})
    assert row.width_needed_um == 2.0 and row.holds


# vias

def test_one_via_short_fails():
    row = one(Route("out", "mpl finger 3 drain", "Metal2", 2.0, "Via1", 7))
    assert row.vias_needed == 8
    assert row.wide_enough and not row.vias_enough
    assert not row.holds
    assert one(Route("out", "mpl finger 3 drain", "Metal2", 2.0, "Via1", 8)).holds


def test_cut_count_is_exact():
    # 4.2 / 1.4 is 3.0000000000000004 in floating point
    row = one(Route("vdd", "vdd stack", "TopMetal1", 2.0, "TopVia1", 3), {"vdd": 4.2})
    assert row.vias_needed == 3 and row.holds
    assert one(Route("vss", "vss strap", "Metal2", 0.6, "Via1", 3)).vias_needed == 3


def test_idle_route_needs_one_cut():
    row = one(Route("vdd", "vdd tap", "Metal1", 0.16, "Via1", 0), {"vdd": 0.0})
    assert row.vias_needed == 1 and not row.holds


def test_route_current_overrides_net():
    row = one(Route("out", "mpl finger 3 drain", "Metal2", 0.2, "Via1", 1, current_ma=0.375))
    assert row.current_ma == 0.375 and row.holds
    assert one(Route("bias", "bias tap", "Metal1", 0.2, "Via1", 1, current_ma=0.1)).holds


# naming

@pytest.mark.parametrize("flip", [False, True])
def test_holding_and_failing_routes_are_named(flip):
    good = Route("vdd", "vdd strap", "Metal4", 1.5, "Via3", 8)
    bad = Route("out", "mpl finger 3 drain", "Metal2", 1.495, "Via1", 8)
    routes = [bad, good] if flip else [good, bad]
    rows = current.check(routes, SLEW, TABLE)
    assert [row.name for row in rows] == [route.name for route in routes]
    assert [row.name for row in current.failures(rows)] == ["mpl finger 3 drain"]

    lines = current.describe(rows)
    assert len(lines) == 3
    line = {row.name: text for row, text in zip(rows, lines)}
    assert line["vdd strap"].endswith("holds")
    assert line["mpl finger 3 drain"].endswith("fails")
    assert "1.495 um, needs 1.5 um" in line["mpl finger 3 drain"]
    assert lines[-1] == "routes that do not hold: mpl finger 3 drain (out)"


def test_all_hold_line():
    rows = current.check([Route("vdd", "vdd strap", "Metal4", 1.5, "Via3", 8),
                          Route("vss", "vss strap", "Metal2", 0.6, "Via1", 3)], SLEW, TABLE)
    assert current.failures(rows) == []
    assert current.describe(rows)[-1] == "all 2 routes hold"


# refusals

def test_unknown_net_fails():
    with pytest.raises(CurrentError, match="'bias tap' of net 'bias'"):
        one(Route("bias", "bias tap", "Metal1", 0.2, "Via1", 1))


def test_layer_not_in_table_fails():
    with pytest.raises(CurrentError, match="no routing layer 'Metal3'"):
        one(Route("vdd", "vdd strap", "Metal3", 1.5, "Via3", 8))
    with pytest.raises(CurrentError, match="no cut layer 'Via2'"):
        one(Route("vdd", "vdd strap", "Metal4", 1.5, "Via2", 8))
    with pytest.raises(CurrentError, match="no routing layer 'Via1'"):
        one(Route("vdd", "vdd strap", "Via1", 1.5, "Via3", 8))


@pytest.mark.parametrize("change, message", [
    ({"width_um": -0.2}, "width"),
    ({"width_um": math.nan}, "width"),
    ({"width_um": math.inf}, "width"),
    ({"width_um": "1.5"}, "width"),
    ({"current_ma": -1.0}, "current"),
    ({"current_ma": math.nan}, "current"),
    ({"vias": -1}, "via count"),
    ({"vias": 8.0}, "via count"),
    ({"vias": True}, "via count"),
])
def test_bad_route_figures_fail(change, message):
    values = dict(net="vdd", name="vdd strap", layer="Metal4", width_um=1.5, via_layer="Via3", vias=8)
    values.update(change)
    with pytest.raises(CurrentError, match=message):
        one(Route(**values))


def test_bad_net_current_fails():
    with pytest.raises(CurrentError, match="net 'vss'"):
        current.check([Route("vdd", "vdd strap", "Metal4", 1.5, "Via3", 8)], {"vdd": 3.0, "vss": math.inf},
                      TABLE)


def test_nothing_to_check_fails():
    with pytest.raises(CurrentError, match="no routes"):
        current.check([], SLEW, TABLE)
    with pytest.raises(CurrentError, match="no routes"):
        current.describe([])


# kit densities

def test_kit_densities():
    table = current.densities(current.tech_lef())
    assert table.wires == {"Metal1": 1.0, "Metal2": 2.0, "Metal3": 2.0, "Metal4": 2.0, "Metal5": 2.0,
                           "TopMetal1": 15.0, "TopMetal2": 16.0}
    assert table.cuts == {"Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4, "TopVia2": 10.0}


def test_kit_layer_without_figure_fails(tmp_path):
    text = current.tech_lef().read_text()
    assert text.count("DCCURRENTDENSITY AVERAGE 15 ;") == 1
    path = tmp_path / "tech.lef"
    path.write_text(text.replace("DCCURRENTDENSITY AVERAGE 15 ;", ""))
    with pytest.raises(CurrentError, match="TopMetal1 has no DCCURRENTDENSITY"):
        current.densities(path)


def test_garbled_figure_fails():
    with pytest.raises(CurrentError, match=r"Metal2: DC current density '2\.O' is not a number"):
        current.densities(CASES / "current_garbled.lef")


def test_missing_lef_fails(tmp_path):
    with pytest.raises(CurrentError, match="cannot read"):
        current.densities(tmp_path / "none.lef")
