import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CHECK = ROOT / "layout" / "tm2_wide_space.drc"
LINES = ROOT / "tests" / "cases" / "tm2_lines.py"


def klayout(*args):
    if not shutil.which("klayout"):
        pytest.fail("klayout is not installed")
    return subprocess.run(["klayout", "-b", "-r", *map(str, args)], capture_output=True, text=True)


def tm2_check(tmp_path, left, right, gap):
    gds = tmp_path / "lines.gds"
    made = klayout(LINES, "-rd", f"out={gds}", "-rd", f"left={left}", "-rd", f"right={right}", "-rd", f"gap={gap}")
    assert made.returncode == 0 and gds.is_file(), made.stderr
    return klayout(CHECK, "-rd", f"input={gds}")


# TM2.bR: 5 um beside a line wider than 5 um over a run of more than 50 um

@pytest.mark.parametrize("left, right, gap", [(6.0, 6.0, 2.2), (6.0, 3.0, 4.99)])
def test_tm2_check_fails_beside_a_wide_line(tmp_path, left, right, gap):
    found = tm2_check(tmp_path, left, right, gap)
    assert found.returncode != 0
    assert "edge pairs" in found.stdout + found.stderr


@pytest.mark.parametrize("left, right, gap", [(6.0, 6.0, 5.0), (5.0, 5.0, 2.0), (4.67, 4.67, 2.0)])
def test_tm2_check_passes_at_the_rule(tmp_path, left, right, gap):
    found = tm2_check(tmp_path, left, right, gap)
    assert found.returncode == 0, found.stderr
    assert ": 0 edge pairs" in found.stdout


def test_tm2_check_without_a_file_fails(tmp_path):
    found = klayout(CHECK, "-rd", f"input={tmp_path / 'none.gds'}")
    assert found.returncode != 0
