import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import startup  # noqa: E402

# threshold mismatch coefficients of the kit's mismatch libraries, in V um
HV_PMOS = 0.0045
HV_NMOS = 0.007

OTA = """.subckt lna_ota VDD VSS INP INN OUTP OUTN SENSEP SENSEN VCML IB
XM8 TAIL VBP VDD VDD sg13_lv_pmos w=256u l=4u ng=32 m=1
XM9 F1 INP TAIL TAIL sg13_hv_pmos w=400u l=0.5u ng=40 m=1
XM10 F2 INN TAIL TAIL sg13_hv_pmos w=400u l=0.5u ng=40 m=1
XM11 F1 VBN VSS VSS sg13_hv_nmos w=112u l=8u ng=14 m=1
XM12 F2 VBN VSS VSS sg13_hv_nmos w=112u l=8u ng=14 m=1
XM15 OUTN VCN F1 VSS sg13_hv_nmos w=32u l=8u ng=4 m=1
.ends
"""


def test_offset_known_answer():
    volts = startup.offset(OTA)
    pair = HV_PMOS / (400 * 0.5) ** 0.5
    sink = HV_NMOS / (112 * 8) ** 0.5
    assert volts == pytest.approx(3 * (2 * pair ** 2 + 2 * sink ** 2) ** 0.5, rel=1e-6)
    assert volts == pytest.approx(1.676e-3, rel=0.002)


def test_offset_grows_as_the_pair_shrinks():
    smaller = OTA.replace("w=400u l=0.5u", "w=100u l=0.5u")
    assert startup.offset(smaller) > 1.5 * startup.offset(OTA)


def test_offset_needs_the_pair():
    with pytest.raises(startup.SimulationError):
        startup.offset(OTA.replace(" INP TAIL", " VBP TAIL"))
    with pytest.raises(startup.SimulationError):
        startup.offset(OTA.replace(".subckt lna_ota", ".subckt other_ota"))


@pytest.mark.parametrize("text, value", [("10u", 10e-6), ("0.5u", 0.5e-6), ("155u", 155e-6),
                                         ("312.5n", 312.5e-9), ("'2'", 2.0), ("1e-3", 1e-3)])
def test_spice_number(text, value):
    assert startup.spice_number(text) == pytest.approx(value)


def test_spice_number_refuses_garbage():
    with pytest.raises(startup.SimulationError):
        startup.spice_number("10 us")


def test_times_of_the_deck():
    moments = startup.times((startup.ROOT / "benches" / "startup.sp").read_text())
    assert 0 < moments["en_fall"] < moments["en_rise"] < moments["stop"]
    assert min(moments["en_fall"], moments["stop"] - moments["en_rise"]) > 140e-6


def test_times_need_the_enable_cycle():
    with pytest.raises(startup.SimulationError):
        startup.times(".param ramp=10u en_fall=155u\ntran 312.5n 310u uic\n")


def test_pwl_seen_from_a_continuation():
    params = {"ramp": 10e-6, "vdd": 1.2, "en_fall": 155e-6}
    assert startup.shift_pwl("vdd vdd 0 pwl(0 0 {ramp} {vdd})", 5e-6, params) == "vdd vdd 0 pwl(0 0.6 5e-06 1.2)"
    assert startup.shift_pwl("vdd vdd 0 pwl(0 0 {ramp} {vdd})", 20e-6, params) == "vdd vdd 0 pwl(0 1.2)"
    shifted = startup.shift_pwl("ven e 0 pwl(0 0 {ramp} {vdd} {en_fall} {vdd} {en_fall + 10n} 0)", 150e-6, params)
    assert shifted == "ven e 0 pwl(0 1.2 5e-06 1.2 5.01e-06 0)"
    with pytest.raises(startup.SimulationError):
        startup.shift_pwl("vx a 0 pwl(0 0 {nothing} 1)", 1e-6, params)


def test_continued_deck_sets_the_state_and_shifts_the_ramp():
    text = ("t\nvdd vdd 0 pwl(0 0 {ramp} {vdd})\n.control\ntran 312.5n 80u 0 20n uic\n.endc\n")
    params = {"ramp": 10e-6, "vdd": 1.2}
    continued = startup.continued_deck(text, 5e-6, 80e-6, "17n", [".ic v(a) = 1"], params)
    assert "vdd vdd 0 pwl(0 0.6 5e-06 1.2)\n" in continued
    assert "tran 312.5n 75.000000u 0 17n\n" in continued
    assert ".ic v(a) = 1\n.control" in continued
    first = startup.continued_deck(text, 0.0, 80e-6, "14n", [], params)
    assert "tran 312.5n 80.000000u 0 14n uic\n" in first and ".ic" not in first
    with pytest.raises(startup.SimulationError):
        startup.continued_deck(text.replace(" uic", ""), 5e-6, 80e-6, "17n", [], params)


def test_settle_falls_as_the_decimator_times_it():
    # the 256th rising clk edge after rst_n, and again after EN, are both high
    body = (startup.ROOT / "benches" / "startup.sp").read_text()
    params = startup.parameters(body)
    period = startup.PERIOD
    first_edge = math.ceil(params["release"] / period + 1e-9) * period
    assert params["settle_fall"] == pytest.approx(first_edge + 255 * period, abs=1e-12)
    assert params["settle_fall"] == pytest.approx(90.3125e-6, abs=1e-12)
    first_edge = math.ceil((params["en_rise"] + 10e-9) / period) * period
    assert params["settle_refall"] == pytest.approx(first_edge + 255 * period, abs=1e-12)
    assert params["settle_refall"] + startup.FIRST_WORD_AFTER < startup.times(body)["stop"]
