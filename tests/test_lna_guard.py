import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "patches" / "nodeset_x_zero.patch"
CONFIG = os.environ.get("LNA_GUARD_CONFIG", "signoff/channel.toml")


def copy_tree(target):
    def skip(folder, names):
        ignored = {".git", "__pycache__", ".pytest_cache"}
        if Path(folder).name == "build":
            ignored.add("signoff")
        return [name for name in names if name in ignored]
    shutil.copytree(ROOT, target, ignore=skip, symlinks=True)


def test_nodeset_at_zero_fails_the_guard(tmp_path):
    # with the nodeset alone .op still finds X at the follower level, so the patch also opens the pseudo-resistor path
    copy = tmp_path / "copy"
    copy_tree(copy)
    subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=copy, check=True, capture_output=True)
    run = subprocess.run(["signoff", "sim", CONFIG, "lna", "--corner", "typ"], cwd=copy,
                         capture_output=True, text=True, timeout=900)
    logs = list((copy / "build" / "signoff").glob("*.sim.lna/spec/lna/typ/run.log"))
    assert len(logs) == 1, run.stdout + run.stderr
    log = logs[0].read_text()
    guard = re.search(r"^x_guard_mv = (\S+)", log, re.M)
    assert guard, "the deck never printed its guard"
    assert float(guard.group(1)) > 5
    assert not re.search(r"^gain_db = \S", log, re.M)
    assert "lna_gain, met" not in run.stdout
