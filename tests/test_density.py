import pytest

from aitrx.density import judge, parse_currents, read_wires
from aitrx.measure import MeasureError


def wire(net, layer, width, via=None, vias=0, loads=()):
    return {"net": net, "layer": layer, "width": width, "via": via, "vias": vias,
            "loads": [list(x) for x in loads], "at": [0, 0]}


def test_metal1_over_its_limit():
    # 0.2 mA in a 0.16 um Metal1 stub: 1.25 of 1 mA/um
    cells = {"c": [wire("vdd", "Metal1", 0.16, "Via1", 1, [("x1", 1.0)])]}
    table, worst = judge(cells, {("c", "x1"): 0.2})
    assert worst[0] == pytest.approx(1.25)
    assert table[("c", "vdd", "Via1")][2] == pytest.approx(0.5)


def test_share_and_metal2_limit():
    # half of 1 mA in a 0.38 um Metal2 track: 0.5 / 0.38 / 2
    cells = {"c": [wire("tl", "Metal2", 0.38, loads=[("xt", 0.5)])]}
    _, worst = judge(cells, {("c", "xt"): 1.0})
    assert worst[0] == pytest.approx(0.5 / 0.38 / 2)


def test_via_array_and_worst_in_both_orders():
    a = wire("vss", None, None, "Via2", 4, [("xa", 1.0)])      # 1.2 mA over 4 vias: 0.75
    b = wire("vss", None, None, "Via2", 1, [("xb", 1.0)])      # 0.5 mA over 1 via: 1.25
    cur = {("c", "xa"): 1.2, ("c", "xb"): 0.5}
    for order in ([a, b], [b, a]):
        _, worst = judge({"c": order}, cur)
        assert worst[0] == pytest.approx(1.25)
        assert worst[1][4] == pytest.approx(0.5)


def test_signal_net_printed_not_judged():
    cells = {"c": [wire("outn", "Metal1", 0.16, loads=[("x", 1.0)]),
                   wire("vdd", "Metal1", 0.16, loads=[("x", 0.1)])]}
    table, worst = judge(cells, {("c", "x"): 0.4})
    assert table[("c", "outn", "Metal1")][2] == pytest.approx(2.5)
    assert worst[0] == pytest.approx(0.25)


def test_currents_parsed_and_missing_refused():
    devs = [("aitrx_pa1", "xt"), ("aitrx_pa1", "xrl1")]
    text = "current aitrx_pa1 xt 5.2e-04\ncurrent aitrx_pa1 xrl1 2.6E-04\n"
    cur = parse_currents(text, devs)
    assert cur[("aitrx_pa1", "xt")] == pytest.approx(0.52)
    with pytest.raises(MeasureError):
        parse_currents("current aitrx_pa1 xt 5.2e-04\n", devs)
    with pytest.raises(MeasureError):
        parse_currents("current aitrx_pa1 xt garbled\ncurrent aitrx_pa1 xrl1 1e-4\n", devs)


def test_no_wires_file_refused():
    with pytest.raises(MeasureError):
        read_wires([])


def test_macro_load_names_its_block():
    # the macro's TopVia2 and TopMetal2 strap carrying PA1's 2 mA: 0.2 and 2 / 3 / 16
    cells = {"aitrx_rx": [wire("vdd", "TopMetal2", 3.0, "TopVia2", 1, [("aitrx_pa1", "xt", 1.0)])]}
    table, worst = judge(cells, {("aitrx_pa1", "xt"): 2.0})
    assert table[("aitrx_rx", "vdd", "TopVia2")][2] == pytest.approx(0.2)
    assert worst[0] == pytest.approx(0.2)
    assert table[("aitrx_rx", "vdd", "TopMetal2")][2] == pytest.approx(2 / 3 / 16)
