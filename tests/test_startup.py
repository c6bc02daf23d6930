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
    volts, device = startup.offset(OTA)
    pair = HV_PMOS / (400 * 0.5) ** 0.5
    sink = HV_NMOS / (112 * 8) ** 0.5
    assert volts == pytest.approx(3 * (2 * pair ** 2 + 2 * sink ** 2) ** 0.5, rel=1e-6)
    assert volts == pytest.approx(1.676e-3, rel=0.002)
    assert device == "xchan.xlna.xota.xm10.nsg13_hv_pmos"


def test_offset_grows_as_the_pair_shrinks():
    smaller = OTA.replace("w=400u l=0.5u", "w=100u l=0.5u")
    assert startup.offset(smaller)[0] > 1.5 * startup.offset(OTA)[0]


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
