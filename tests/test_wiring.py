import re
from pathlib import Path

import pytest

from batwire import wiring

CASES = Path(__file__).parent / "cases"


def test_coupling_counts_for_both_nets():
    totals = wiring.wiring(CASES / "wiring_rx_sa.spice")
    assert totals["dip"] * 1e15 == pytest.approx(6.0)
    assert totals["din"] * 1e15 == pytest.approx(7.25)
    assert totals["latp"] * 1e15 == pytest.approx(3.0)
    assert totals["latn"] * 1e15 == pytest.approx(5.0)
    assert totals["tailn"] * 1e15 == pytest.approx(9.25)


def test_budget_rows_in_table_order_and_over_flagged():
    totals = wiring.wiring(CASES / "wiring_rx_sa.spice")
    rows = wiring.compare(totals, wiring.budgets("rx_sa"))
    assert [row[0] for row in rows] == ["dip", "din", "latp", "latn", "ck", "ckb", "tailp", "tailn", "tail2", "headt"]
    drawn = {net: (value, within) for net, value, limit, within in rows}
    assert drawn["ckb"][0] == pytest.approx(8.5)
    assert drawn["tailn"] == (pytest.approx(9.25), False)
    assert drawn["tail2"] == (pytest.approx(8.5), False)
    assert drawn["tailp"] == (pytest.approx(3.5), True)
    assert drawn["headt"] == (pytest.approx(9.25), False)


def test_prefixed_nets_of_a_larger_netlist(tmp_path):
    text = (CASES / "wiring_rx_sa.spice").read_text()
    netlist = tmp_path / "frontend.spice"
    netlist.write_text(re.sub(r"\bdip\b", "xsaa_dip", text))
    totals = wiring.wiring(netlist)
    assert totals["xsaa_dip"] * 1e15 == pytest.approx(6.0)
    with pytest.raises(ValueError, match="xsaa_din"):
        wiring.compare(totals, {"dip": 12.0, "din": 12.0}, "xsaa_")
    rows = wiring.compare(totals, {"dip": 12.0, "din": 12.0}, "xsaa_", {"din": "din"})
    assert [(net, round(drawn, 2)) for net, drawn, limit, within in rows] == [("xsaa_dip", 6.0), ("din", 7.25)]


def test_suffixes():
    assert wiring.spice_value("2.5f") == pytest.approx(2.5e-15)
    assert wiring.spice_value("0.3pF") == pytest.approx(3e-13)
    assert wiring.spice_value("1.2e-16") == pytest.approx(1.2e-16)
    with pytest.raises(ValueError):
        wiring.spice_value("3 f")


def test_garbled_netlist_fails():
    with pytest.raises(ValueError, match="three"):
        wiring.wiring(CASES / "wiring_garbled.spice")


def test_missing_net_fails():
    totals = wiring.wiring(CASES / "wiring_rx_sa.spice")
    with pytest.raises(ValueError, match="tail3"):
        wiring.compare(totals, {"dip": 12.0, "tail3": 8.0})


def test_netlist_without_capacitors_fails(tmp_path):
    netlist = tmp_path / "bare.spice"
    netlist.write_text(".subckt rx_sa a b\nX0 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n")
    with pytest.raises(ValueError, match="no capacitors"):
        wiring.wiring(netlist)


def test_main_exit_status(capsys):
    assert wiring.main([str(CASES / "wiring_rx_sa.spice")]) == 1
    assert "over: tailn tail2 headt" in capsys.readouterr().out
    assert wiring.main([str(CASES / "wiring_garbled.spice")]) == 2
    assert wiring.main([str(CASES / "no_such.spice")]) == 2
    assert wiring.main([str(CASES / "wiring_rx_sa.spice"), "--alias", "ck"]) == 2
