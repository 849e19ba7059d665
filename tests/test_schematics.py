import subprocess
import sys
from pathlib import Path

import pytest

XSCHEM = Path(__file__).resolve().parent.parent / "xschem"


@pytest.mark.parametrize("cell", ["aco_core", "aco_bias", "aco_ldo", "aco_buf"])
def test_committed_schematic_is_its_generators_output(cell, tmp_path):
    subprocess.run([sys.executable, str(XSCHEM / "gen" / f"{cell}.py"), str(tmp_path)], check=True,
                   capture_output=True)
    for suffix in (".sch", ".sym"):
        assert (tmp_path / f"{cell}{suffix}").read_text() == (XSCHEM / f"{cell}{suffix}").read_text()
