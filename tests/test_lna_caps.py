import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_committed_array_is_the_script_output():
    typed = subprocess.run([sys.executable, str(ROOT / "cells" / "lna_caps.py")],
                           capture_output=True, text=True, check=True).stdout
    assert typed == (ROOT / "cells" / "lna_caps.sch").read_text()
