import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import lna_margin  # noqa: E402

CASES = ROOT / "tests" / "cases"
TABLE = {"m20": ["xota.x22.nsg13_lv_pmos", "xota.x23.nsg13_lv_pmos"], "ls_m3": ["xls.x0.nsg13_hv_nmos"]}


def netlist():
    return (CASES / "margin_netlist.sp").read_text()


def test_devices_are_found_by_their_nets():
    table = lna_margin.probes(netlist())
    assert set(table) == {role for cell in lna_margin.SATURATED.values() for role, *_ in cell}
    assert table["m11"] == ["xota.x0.nsg13_lv_pmos"]
    assert table["m17"] == ["xota.x7.nsg13_hv_nmos"]
    assert table["m16"] == ["xota.x224.nsg13_hv_nmos"]
    assert table["m20"] == ["xota.x22.nsg13_lv_pmos"]
    assert table["m22"] == ["xota.x56.nsg13_lv_pmos"]
    assert table["ls_m2"] == ["xls.x13.nsg13_lv_nmos"]
    assert table["ls_m3"] == ["xls.x0.nsg13_hv_nmos"]


def test_parallel_devices_are_all_probed():
    text = netlist().replace("X22 VDD vbp t1 VDD", "X22 VDD vbp t1 VDD sg13_lv_pmos w=4.8e-05 l=2u ng=12\nX99 t1 vbp VDD VDD")
    assert lna_margin.probes(text)["m20"] == ["xota.x22.nsg13_lv_pmos", "xota.x99.nsg13_lv_pmos"]


def test_missing_device_fails():
    text = "\n".join(line for line in netlist().splitlines() if not line.startswith("X224 "))
    with pytest.raises(ValueError, match="m16"):
        lna_margin.probes(text)


def test_device_on_other_nets_fails():
    with pytest.raises(ValueError, match="ls_m4"):
        lna_margin.probes(netlist().replace("X1 VSS VBL LSN VSS", "X1 VSS VBL LSP VSS"))


def test_missing_subcircuit_fails():
    with pytest.raises(ValueError, match="level_shift"):
        lna_margin.probes(netlist().replace(".subckt level_shift", ".subckt other_cell"))


def test_margins_known_answer():
    found = lna_margin.margins((CASES / "margin_log.txt").read_text(), TABLE)
    assert found["m20"] == pytest.approx(0.030)
    assert found["ls_m3"] == pytest.approx(-0.030)


def test_worst_in_both_orders():
    assert lna_margin.worst({"m20": 0.030, "ls_m3": -0.030}) == "ls_m3"
    assert lna_margin.worst({"ls_m3": -0.030, "m20": 0.030}) == "ls_m3"
    assert lna_margin.worst({"m20": -0.030, "ls_m3": 0.030}) == "m20"
    assert lna_margin.worst({"ls_m3": 0.030, "m20": -0.030}) == "m20"


def test_no_margins_fails():
    with pytest.raises(ValueError):
        lna_margin.worst({})


def test_garbled_value_fails():
    with pytest.raises(ValueError, match="unparsed"):
        lna_margin.margins((CASES / "margin_garbled.txt").read_text(), TABLE)


def test_missing_probe_fails():
    text = (CASES / "margin_log.txt").read_text().replace("margin low xota.x23.nsg13_lv_pmos vdss = 0.100\n", "")
    with pytest.raises(ValueError, match="x23"):
        lna_margin.margins(text, TABLE)


def test_missing_sign_fails():
    text = "\n".join(line for line in (CASES / "margin_log.txt").read_text().splitlines() if " low " not in line)
    with pytest.raises(ValueError):
        lna_margin.margins(text, TABLE)


def test_non_finite_value_fails():
    text = (CASES / "margin_log.txt").read_text().replace("vds = 0.300", "vds = nan")
    with pytest.raises(ValueError):
        lna_margin.margins(text, TABLE)
