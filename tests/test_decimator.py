import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_decimator_smoke(tmp_path):
    binary = tmp_path / "decimator_smoke"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary),
                    str(ROOT / "tests/decimator_smoke.sv"), str(ROOT / "rtl/decimator.sv")],
                   check=True)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True)
    print(result.stdout)
    assert "error" not in result.stdout
    assert "decimator smoke: pass" in result.stdout
