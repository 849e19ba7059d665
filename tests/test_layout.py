import os
import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
BLOCKS = ["aco_core", "aco_bias", "aco_buf"]


def klayout(*args):
    env = dict(os.environ)
    env.setdefault("PDK_ROOT", "/opt/pdk")
    env["KLAYOUT_PATH"] = os.path.join(env["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
    return subprocess.run(["klayout", "-zz", *args], cwd=ROOT, env=env, capture_output=True, text=True,
                          timeout=600)


@pytest.mark.parametrize("block", BLOCKS)
def test_drawn_block_keeps_the_wide_line_spaces(block, tmp_path):
    gds = tmp_path / f"{block}.gds"
    drawn = klayout("-rd", f"output={gds}", "-r", f"layout/{block}.py")
    assert drawn.returncode == 0 and gds.stat().st_size > 0, drawn.stdout + drawn.stderr
    checked = klayout("-rd", f"gds={gds}", "-rd", f"cell={block}", "-r", "tests/wide_space.py")
    assert checked.returncode == 0, checked.stdout + checked.stderr
    assert f"{block}: 10 wide-line space rules checked, 0 violations" in checked.stdout


def test_wide_line_check_finds_a_notch_and_a_narrow_space(tmp_path):
    gds = tmp_path / "case.gds"
    drawn = klayout("-rd", f"output={gds}", "-r", "tests/cases/wide_space_case.py")
    assert drawn.returncode == 0 and gds.stat().st_size > 0, drawn.stdout + drawn.stderr
    checked = klayout("-rd", f"gds={gds}", "-rd", "cell=case", "-r", "tests/wide_space.py")
    assert checked.returncode == 1, checked.stdout + checked.stderr
    found = [line for line in checked.stdout.splitlines() if line.startswith("case: M")]
    assert len(found) == 2, checked.stdout
    assert found[0].startswith("case: M1.e: space 0.200 um") and "at (3.400, 0.700)" in found[0]
    assert found[1].startswith("case: M2.e: space 0.225 um") and "over 1.90 um" in found[1]
    assert "case: 10 wide-line space rules checked, 2 violations" in checked.stdout
