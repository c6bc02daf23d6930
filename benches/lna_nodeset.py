#!/usr/bin/env python3
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
SECTIONS = (("cornerMOSlv.lib", "mos_ss"), ("cornerMOShv.lib", "mos_ss"), ("cornerRES.lib", "res_wcs"),
            ("cornerCAP.lib", "cap_wcs"), ("cornerHBT.lib", "hbt_wcs"), ("cornerDIO.lib", "dio_tt"))
CELLS = ("lna_ota", "level_shift", "lna_caps", "pseudo_res", "hp_bias", "bias_gen", "settle_switch")


def deck():
    lines = ["lna open-loop nodeset from the settle-closed solution"]
    lines += [f".lib {MODELS / 'models' / name} {section}" for name, section in SECTIONS]
    lines += [".option gmin=1e-15 abstol=1e-15 reltol=1e-4 method=gear", ".temp 20", ".param vdd=1.08"]
    for cell in CELLS:
        lines.append(f".include {ROOT / 'build' / 'xschem' / (cell + '.spice')}")
    lines.append(f".include {ROOT / 'spice' / 'lna.sp'}")
    lines.append((ROOT / "benches" / "lna_harness.sp").read_text())
    lines.append("vinp sp 0 dc 0.05")
    lines.append("vinn sn 0 dc 0")
    lines.append("xlna vdd 0 inp inn outp outn outp outn cm ib_lna settle biasp biasn lna")

    # settle closed at the first point, then opened step by step, each step from the last solution
    lines += [".control", "dc vsettle 1.08 0 -0.108", "wrnodev open.ns", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    with tempfile.TemporaryDirectory() as folder:
        init = ["set num_threads=1", "set ng_nomodcheck"]
        init += [f"osdi {path}" for path in sorted((MODELS / "osdi").glob("*.osdi"))]
        Path(folder, ".spiceinit").write_text("\n".join(init) + "\n")
        Path(folder, "nodeset.sp").write_text(deck())
        result = subprocess.run(["ngspice", "-b", "nodeset.sp"], cwd=folder, capture_output=True, text=True,
                                env=dict(os.environ, SPICE_USERINIT_DIR=folder))
        log = result.stdout + result.stderr
        if result.returncode != 0 or re.search(r"(?m)^(Error|error:)|Transient op", log):
            print(log, file=sys.stderr)
            return 1
        cards = [re.sub(r"^\.ic ", ".nodeset ", line) for line in Path(folder, "open.ns").read_text().splitlines()
                 if line.startswith(".ic ")]
    (ROOT / "benches" / "lna.ns").write_text("\n".join(cards) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
